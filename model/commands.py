"""Commands of the model"""
import time

import numpy as np

from measure import MeasureError, spectrum
from model import ModelError, blocks, closed_form, loop
from model.loop import A1, C2, FULL_SCALE_POWER, OSR, STEP, WARMUP
from model.settling import integration_error

THERMAL_SEED = 1
OFFSET_SEEDS = range(20)
SPEC_OFFSET_SIGMA = 0.015
# Comparator 7 of comp_offset at tt, 30 samples, in the CI run on commit 830d59a (comparator 4
# gave 8.3 mV). Type the next figure in here when comp_offset runs again.
MEASURED_OFFSET_SIGMA = 0.0149

# mod_sine's record: tone bin 7 of 1024 samples from 16 cycles after reset. Reset is released
# 3 cycles after the tone starts, and each code is strobed half a cycle into its cycle.
SINE_SAMPLES = 1024
SINE_TONE_BIN = 7
SINE_WARMUP = 16
SINE_START_CYCLES = 3 + 16 + 0.5
DITHER_V2 = 1e-12
BAND_SEEDS = range(20)
MEAN_SETTLE = 10
MEAN_CYCLES = 128

SWEEP_SLEW = (20e6, 60e6, 200e6)
SWEEP_UGF = (30e6, 100e6, 300e6)
SWEEP_RON_CS = 0.1e-9
GAUSSIAN_SEED = 11


def dbfs(power):
    return 10.0 * np.log10(power / FULL_SCALE_POWER) if power > 0 else -np.inf


def integrators(figures):
    return (loop.Integrator.from_stage(figures.stage1, A1),
            loop.Integrator.from_stage(figures.stage2, C2))


def offsets(sigma, seeds=OFFSET_SEEDS):
    """Random comparator offsets, one row of seven for each seed."""
    return np.array([np.random.default_rng(seed).normal(0.0, sigma, 7) for seed in seeds])


def percentiles(values):
    """10th and 90th percentiles, linear interpolation."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("percentiles of an empty or non-finite set")
    return tuple(np.percentile(values, (10, 90)))


def outer_share(levels):
    """Share of the codes 0 and 7 in each record of output levels."""
    codes = np.rint(np.asarray(levels) / STEP + 3.5)
    if np.any((codes < 0) | (codes > 7)):
        raise ModelError("output level outside the codes 0 to 7")
    return np.mean((codes == 0) | (codes == 7), axis=-1)


def band(figures, thresholds, seeds=BAND_SEEDS):
    """SNDR, HD3 and share of the outer codes of mod_sine's record, one entry per dither seed."""
    first, second = integrators(figures)
    phase = 2.0 * np.pi * SINE_TONE_BIN * SINE_START_CYCLES / SINE_SAMPLES
    tone = loop.tone(SINE_SAMPLES, SINE_WARMUP, loop.AMPLITUDE, SINE_TONE_BIN, phase)
    dither = np.concatenate([loop.thermal(DITHER_V2, 1, tone.size, seed) for seed in seeds])
    levels = loop.run(tone + dither, thresholds, first, second)[:, SINE_WARMUP:]
    try:
        sndr = [spectrum.sndr_db(row, SINE_TONE_BIN, SINE_SAMPLES // (2 * OSR)) for row in levels]
        hd3 = [spectrum.harmonic_dbc(row, SINE_TONE_BIN, 3) for row in levels]
    except MeasureError as error:
        raise ModelError(f"spectrum: {error}") from None
    return np.array(sndr), np.array(hd3), outer_share(levels)


def figures(path, report=print, offset_runs=True, band_runs=True):
    """SNDR, settling and thermal figures of one corner's block file."""
    start = time.process_time()
    figures = blocks.read(path)
    first, second = integrators(figures)
    inputs = loop.tone() + loop.thermal(figures.thermal_v2, 1, loop.COUNT + WARMUP, THERMAL_SEED)

    # run the three simulated threshold sets and the nominal one
    report(f"model: {path}: three simulated threshold sets and the nominal one")
    sets = np.array([figures.thresholds_low, figures.thresholds_mid, figures.thresholds_high,
                     loop.NOMINAL_THRESHOLDS])
    levels, first_input, _ = loop.run(np.repeat(inputs, 4, axis=0), sets, first, second, record=True)
    low, mid, high, nominal = loop.sndr_db(levels)
    sndr, worse = loop.worse(low, mid, high)

    # add random offsets to the worse set
    spec_p10 = measured_p10 = None
    if offset_runs:
        report(f"model: {2 * len(OFFSET_SEEDS)} runs with random comparator offsets")
        unit = offsets(1.0)
        shifted = np.concatenate([sets[worse] + SPEC_OFFSET_SIGMA * unit,
                                  sets[worse] + MEASURED_OFFSET_SIGMA * unit])
        spread = loop.sndr_db(loop.run(np.repeat(inputs, len(shifted), axis=0), shifted, first,
                                       second))
        spec_p10 = np.percentile(spread[:len(unit)], 10)
        measured_p10 = np.percentile(spread[len(unit):], 10)

    # settle in closed form with the gated run's sigma
    sigma = first_input[worse, WARMUP:].std()
    stage = figures.stage1
    settling = closed_form.settling_power(sigma, A1, stage.slew, stage.tau, stage.sample_tau)

    report(f"model: sigma of v_s {sigma * 1e3:.1f} mV, worse set "
           f"{blocks.THRESHOLD_SETS[worse]}")
    report("note: thermal_dbfs is an estimate from .noise (thermal_v2 of the block file)")
    report(f"sndr_db = {sndr:.2f}")
    report(f"settling_dbfs = {dbfs(settling['total']):.1f}")
    report(f"thermal_dbfs = {dbfs(figures.thermal_v2):.1f}")
    report(f"sndr_thresholds_low_db = {low:.2f}")
    report(f"sndr_thresholds_mid_db = {mid:.2f}")
    report(f"sndr_thresholds_high_db = {high:.2f}")
    report(f"sndr_nominal_thresholds_db = {nominal:.2f}")
    if offset_runs:
        report(f"model: random offsets on the worse set, 10th percentile of seeds "
               f"{OFFSET_SEEDS.start} to {OFFSET_SEEDS.stop - 1}")
        report(f"sndr_offset15_p10_db = {spec_p10:.2f}")
        report(f"sndr_offset_measured_p10_db = {measured_p10:.2f}")
    if band_runs:
        report(f"model: mod_sine's record ({SINE_SAMPLES} samples, tone bin {SINE_TONE_BIN}, "
               f"{SINE_WARMUP} cycles after reset) on the worse set, no thermal noise, "
               f"dither of {DITHER_V2:g} V^2 with seeds {BAND_SEEDS.start} to {BAND_SEEDS.stop - 1}")
        sndr_band, hd3_band, share_band = band(figures, sets[worse])
        for name, values in (("sndr", sndr_band), ("hd3", hd3_band)):
            low_value, high_value = percentiles(values)
            unit = "db" if name == "sndr" else "dbc"
            report(f"band_{name}_p10_{unit} = {low_value:.2f}")
            report(f"band_{name}_p90_{unit} = {high_value:.2f}")
        low_value, high_value = percentiles(share_band)
        report(f"band_outer_share_p10 = {low_value:.4f}")
        report(f"band_outer_share_p90 = {high_value:.4f}")
    report(f"model: {time.process_time() - start:.1f} CPU-seconds")


def mean_code(path, vin, settle=MEAN_SETTLE, report=print):
    """Mean DAC level at a DC input, the record of the mod_dc bench.

    Only the gain curves and thresholds are read, because a DC mean code needs no settling
    figures.
    """
    if not np.isfinite(vin):
        raise ModelError(f"--vin {vin} is not a finite voltage")
    if settle < 0:
        raise ModelError(f"--settle {settle} is not a cycle count")
    figures = blocks.read(path, dc_only=True)
    first, second = integrators(figures)
    sets = np.array([figures.thresholds_low, figures.thresholds_high])
    low, high = loop.mean_level(vin, sets, first, second, settle=settle, cycles=MEAN_CYCLES)
    report(f"model: {path}: {settle} settling and {MEAN_CYCLES} recorded cycles at {vin} V")
    report(f"model_mean_v = {low:.6f}")
    report(f"model_mean_v_high = {high:.6f}")


def sweep_points():
    slew, ugf = np.meshgrid(SWEEP_SLEW, SWEEP_UGF, indexing="ij")
    return slew.ravel(), ugf.ravel()


def settling_fit(report=print):
    """Closed form against the time-domain settling noise over a slew-rate and GBW sweep."""
    start = time.process_time()
    slew, ugf = sweep_points()
    tau = 1.0 / (2.0 * np.pi * ugf) + SWEEP_RON_CS
    report(f"model: {slew.size} points, ideal gain and thresholds, no thermal noise")
    first = loop.Integrator(A1, slew=slew, tau=tau)
    second = loop.Integrator(C2)
    inputs = np.repeat(loop.tone()[None, :], slew.size, axis=0)
    _, first_input, first_error = loop.run(inputs, loop.NOMINAL_THRESHOLDS, first, second,
                                           record=True)

    # Pass a Gaussian v_s with the PSD of eq. (6) through the same error, to tell the fit's own
    # error from the loop's departure from the Gaussian of eq. (5).
    white = np.random.default_rng(GAUSSIAN_SEED).normal(0.0, 1.0, loop.COUNT + 2)
    gaussian = white[2:] - 2.0 * white[1:-1] + white[:-2]
    gaussian /= gaussian.std()

    report("SR V/us  GBW MHz  sigma mV  time dBFS  closed dBFS  gap dB  paper dBFS  paper gap dB"
           "  Gaussian dBFS")
    gaps = []
    for index in range(slew.size):
        sigma = first_input[index, WARMUP:].std()
        measured = loop.inband_power(first_error[index, WARMUP:] / A1, loop.tone_bins())
        error = integration_error(sigma * gaussian, A1, slew[index], tau[index])
        reference = loop.inband_power(error / A1)
        closed = closed_form.settling_power(sigma, A1, slew[index], tau[index])["total"]
        paper = closed_form.settling_power(sigma, A1, slew[index], tau[index],
                                           method="paper")["total"]
        gap = dbfs(closed) - dbfs(measured)
        gaps.append(gap)
        report(f"{slew[index] / 1e6:7.0f}  {ugf[index] / 1e6:7.0f}  {sigma * 1e3:8.1f}  "
               f"{dbfs(measured):9.1f}  {dbfs(closed):11.1f}  {gap:6.1f}  {dbfs(paper):10.1f}  "
               f"{dbfs(paper) - dbfs(measured):12.1f}  {dbfs(reference):13.1f}")
    worst = max(gaps, key=abs)
    report(f"model: {time.process_time() - start:.1f} CPU-seconds")
    report(f"gap_db = {abs(worst):.1f}")
    return gaps
