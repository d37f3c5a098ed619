"""Time-domain Gazrel loop"""
import dataclasses

import numpy as np

from measure import MeasureError, spectrum
from model import ModelError
from model.settling import WINDOW, integration_error, sampling_error

RATE = 64e6
OSR = 16
STEP = 0.1
A1 = 0.5
C2 = 2.0
ELEMENTS = np.full(7, STEP)
NOMINAL_THRESHOLDS = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])
FULL_SCALE_POWER = 0.080

COUNT = 32768
WARMUP = 1024
TONE_BIN = 256
BAND_BINS = COUNT // (2 * OSR)
AMPLITUDE = 0.4 / np.sqrt(2.0)


@dataclasses.dataclass
class Integrator:
    """One integrator with its settling and gain. Array fields run one loop per entry."""
    coefficient: float
    slew: object = None          # V/s, None for complete settling
    tau: object = None           # s, integration phase
    sample_tau: object = None    # s, sampling phase
    gain_y: object = None        # V, None for infinite gain
    gain_db: object = None

    @classmethod
    def from_stage(cls, stage, coefficient):
        return cls(coefficient, stage.slew, stage.tau, stage.sample_tau, stage.gain_y, stage.gain_db)

    def errors(self, v_s, window):
        """Sampling and integration errors for the inputs v_s."""
        sampled = 0.0
        if self.sample_tau is not None:
            sampled = sampling_error(v_s, self.sample_tau, window)
        integrated = 0.0
        if self.slew is not None:
            integrated = integration_error(v_s, self.coefficient, self.slew, self.tau, window)
        return sampled, integrated

    def leak(self, y):
        """Pole and input gain of the integrator at output y.

        Charge is conserved on the summing node, which sits at -y/A with the OTA in hold and in
        the integration phase. With a = Cs/Ci, the island of Cs's top plate and Ci gives
            -Cs x - Ci y[n] (1 + 1/A) = -Cs v - Cs y[n+1]/A - Ci y[n+1] (1 + 1/A)
        so that
            y[n+1] = (1 + 1/A) / (1 + (1 + a)/A) y[n] + a / (1 + (1 + a)/A) (x - v).
        A is taken at y[n], because the gain varies little over one step.
        """
        if self.gain_y is None:
            return 1.0, 1.0
        gain = 10.0 ** (np.interp(y, self.gain_y, self.gain_db) / 20.0)
        denominator = 1.0 + (1.0 + self.coefficient) / gain
        return (1.0 + 1.0 / gain) / denominator, 1.0 / denominator

    def step(self, y, v_s, window=WINDOW):
        """Next output and the integration error of this step."""
        sampled, integrated = self.errors(v_s, window)
        pole, gain = self.leak(y)
        return pole * y + gain * (self.coefficient * (v_s - sampled) - integrated), integrated


def dwa_levels(elements=ELEMENTS):
    """DAC level for each pointer and code, with the elements rotated by the DWA."""
    elements = np.asarray(elements, dtype=float)
    if elements.shape != (7,):
        raise ModelError(f"7 DAC elements needed, not {elements.size}")
    table = np.empty((7, 8))
    for pointer in range(7):
        for code in range(8):
            chosen = (np.arange(7) - pointer) % 7 < code
            table[pointer, code] = 0.5 * np.sum(np.where(chosen, elements, -elements))
    return table


def run(inputs, thresholds, first, second, elements=ELEMENTS, window=WINDOW, record=False,
        rotate=True):
    """Run the loop on inputs (runs x samples) and return the output codes as levels.

    The output is the code k read as (k - 3.5) STEP, the digital output, while the loop feeds
    back the analog level of the elements chosen, so element mismatch shows in the output.

    With record, also return the first integrator's input v_s and its integration error.
    Without rotate, the pointer stays at element 0 (a plain thermometer DAC).
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, count = inputs.shape
    thresholds = np.broadcast_to(np.atleast_2d(thresholds), (runs, 7))
    levels = dwa_levels(elements)

    y1 = np.zeros(runs)
    y2 = np.zeros(runs)
    pointer = np.zeros(runs, dtype=int)
    output = np.empty((runs, count))
    if record:
        first_input = np.empty((runs, count))
        first_error = np.empty((runs, count))

    for index in range(count):
        # quantize y2 and rotate the elements
        code = np.count_nonzero(y2[:, None] > thresholds, axis=1)
        v = levels[pointer, code]
        if rotate:
            pointer = (pointer + code) % 7
        output[:, index] = (code - 3.5) * STEP

        # integrate both stages on the same DAC level
        v_s1 = inputs[:, index] - v
        y1_next, error1 = first.step(y1, v_s1, window)
        y2, _ = second.step(y2, y1 - v, window)
        y1 = y1_next
        if record:
            first_input[:, index] = v_s1
            first_error[:, index] = error1

    if record:
        return output, first_input, first_error
    return output


def tone(count=COUNT, warmup=WARMUP, amplitude=AMPLITUDE, tone_bin=TONE_BIN, phase=0.0):
    """Coherent -3 dBFS tone with the given phase at the first recorded sample."""
    index = np.arange(-warmup, count)
    return amplitude * np.sin(2.0 * np.pi * tone_bin * index / count + phase)


def thermal(thermal_v2, runs, length, seed):
    """White noise whose power in the band is thermal_v2."""
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, np.sqrt(thermal_v2 * OSR), (runs, length))


def sndr_db(levels, warmup=WARMUP):
    """SNDR of each run's record past the warm-up."""
    levels = np.atleast_2d(levels)
    try:
        return np.array([spectrum.sndr_db(row[warmup:], TONE_BIN, BAND_BINS) for row in levels])
    except MeasureError as error:
        raise ModelError(f"spectrum: {error}") from None


def worse(*values):
    """Return the lowest SNDR and which of the values it is."""
    if not all(np.isfinite(value) for value in values):
        raise ModelError(f"SNDR not finite: {', '.join(str(value) for value in values)}")
    index = int(np.argmin(values))
    return values[index], index


def inband_power(sequence, exclude=(), band_bins=BAND_BINS):
    """In-band power of a sequence from its Hann-windowed spectrum.

    The mean density over bins 2..band_bins, less those in exclude, is spread over the whole
    band, so excluded bins count as their neighbours.
    """
    sequence = np.asarray(sequence, dtype=float)
    count = sequence.size
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((sequence - sequence.mean()) * window)) ** 2
    bins = [index for index in range(2, band_bins + 1) if index not in set(exclude)]
    density = power[bins].mean() * 2.0 / (count * np.sum(window ** 2))
    return density * band_bins


def tone_bins(tone_bin=TONE_BIN):
    return range(tone_bin - 1, tone_bin + 2)


def mean_level(vin, thresholds, first, second, settle=32, cycles=128, elements=ELEMENTS):
    """Mean DAC level over cycles after settle cycles from rest at a DC input."""
    inputs = np.full((np.atleast_2d(thresholds).shape[0], settle + cycles), float(vin))
    levels = run(inputs, thresholds, first, second, elements)
    return levels[:, settle:].mean(axis=1)
