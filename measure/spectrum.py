"""In-band spectrum of a code record"""
import numpy as np

from measure import MeasureError


def coherent_bin(frequency, rate, count):
    """Return the odd bin nearest a frequency, for a coherent tone."""
    nearest = int(round(frequency / rate * count))
    return nearest if nearest % 2 else nearest + 1


def sndr_db(samples, tone_bin, band_bins):
    """SNDR of a coherent tone in bins 2..band_bins, with a Hann window.

    The tone takes its bin and one on each side, and bins 0 and 1 hold DC.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4 * band_bins:
        raise MeasureError(f"{count} samples for a band of {band_bins} bins")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite sample")
    if tone_bin < 3 or tone_bin + 1 > band_bins:
        raise MeasureError(f"tone bin {tone_bin} outside the band 3..{band_bins - 1}")

    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    tone = range(tone_bin - 1, tone_bin + 2)
    noise = [index for index in range(2, band_bins + 1) if index not in tone]
    signal_power = power[list(tone)].sum()
    noise_power = power[noise].sum()
    if signal_power <= 0:
        raise MeasureError("no tone in the record")
    if noise_power <= 0:
        raise MeasureError("no noise in the band: record too clean to measure")
    return 10.0 * np.log10(signal_power / noise_power)


def harmonic_dbc(samples, tone_bin, order):
    """Power of a harmonic of a coherent tone against the tone, with a Hann window.

    Each takes its bin and one on each side. A harmonic beyond the Nyquist bin folds back.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite sample")
    harmonic_bin = (order * tone_bin) % count
    harmonic_bin = min(harmonic_bin, count - harmonic_bin)
    if tone_bin < 2 or harmonic_bin < 2 or harmonic_bin + 1 > count // 2:
        raise MeasureError(f"harmonic {order} of bin {tone_bin} lands at bin {harmonic_bin}, too near DC or Nyquist")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal_power = power[tone_bin - 1:tone_bin + 2].sum()
    if signal_power <= 0:
        raise MeasureError("no tone in the record")
    harmonic_power = power[harmonic_bin - 1:harmonic_bin + 2].sum()
    if harmonic_power <= 0:
        return -np.inf
    return 10.0 * np.log10(harmonic_power / signal_power)
