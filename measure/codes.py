"""Output codes of the modulator"""
import numpy as np

from measure import MeasureError

STEP = 0.1
FULL_SCALE = 0.8


def strobe_times(first, period, count):
    """Return the sampling instants of count cycles."""
    if period <= 0 or count <= 0:
        raise MeasureError("period and count must be positive")
    return first + period * np.arange(count)


def sample_bits(time, wave, instants, low, high):
    """Sample a logic waveform, refusing a sample caught in a transition."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"strobe {instants[0]:.4g}..{instants[-1]:.4g} s lies outside the record "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    values = np.interp(instants, time, wave)
    fraction = (values - low) / (high - low)
    unsure = (fraction > 0.1) & (fraction < 0.9)
    if np.any(unsure):
        where = instants[np.argmax(unsure)]
        raise MeasureError(f"logic level {values[np.argmax(unsure)]:.3f} V at {where:.4g} s is neither 0 nor 1")
    return (fraction >= 0.5).astype(int)


def decode(bits):
    """Turn bit arrays, least significant first, into codes."""
    codes = np.zeros_like(bits[0])
    for weight, bit in enumerate(bits):
        codes = codes + (bit << weight)
    return codes


def levels(codes):
    """Return the DAC level of each code, in volts."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes")
    if np.any((codes < 0) | (codes > 7)):
        raise MeasureError("code outside 0..7")
    return (codes - 3.5) * STEP


def mean_error_pct(codes, vin):
    """Return |mean(v) - vin| as a share of full scale, in percent."""
    return abs(float(np.mean(levels(codes))) - vin) / FULL_SCALE * 100.0


def shares(codes):
    """Share of each code 0 to 7 in a record."""
    codes = np.asarray(codes)
    levels(codes)
    return np.bincount(codes.astype(int), minlength=8) / codes.size
