"""Model bench"""
import os
import pathlib
import sys
import time

import numpy as np

from measure import MeasureError, gain, ngspice
from model import ModelError, blocks, commands

OSR = 16
LEVELS = {"low": -10.0, "mid": 0.0, "high": 10.0}    # y2 common mode against vcm, mV
COMMON_MODE_TOLERANCE_MV = 2.0
COMPARATORS = range(1, 8)
# Each gain curve: its deck, the record it writes and its two keys in the block file.
GAINS = {
    "y1": ("benches/gain_y1.sp", "gain_y1.dat", "ota1_gain_y1_v", "ota1_gain_db"),
    "y2": ("benches/gain_y2.sp", "gain_y2.dat", "ota2_gain_y2_v", "ota2_gain_db"),
}

INT1_FIGURES = ("ota1_slew_v_per_us", "ota1_ugf_mhz", "int1_ron_cs_ns", "int1_sample_tau_ns")
INT2_FIGURES = ("ota2_slew_v_per_us", "ota2_ugf_mhz", "int2_ron_cs_ns", "int2_sample_tau_ns")
SETTLED = ("settled2_sump", "settled2_sumn", "settled2_cmfb", "settled2_y1d", "settled2_y1c",
           "settled1_sump", "settled1_sumn", "settled1_cmfb", "settled1_ginp", "settled1_ginn",
           "settled1_y1p", "settled1_y1n")
NOISE_FIGURES = ("noise_phase1", "noise_phase2")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def simulate(name, body, params=None, minutes=10, need=(), report=print):
    """One block run through the runner, with the CPU time that its ngspice took."""
    start = children_cpu()
    figures = ngspice.simulate(name, body, params, minutes, need)
    report(f"model_bench: {name} took {children_cpu() - start:.1f} CPU-seconds")
    return figures


def flash_names(kind, comparators=COMPARATORS):
    return [f"{kind}_{level}{comparator}" for level in LEVELS for comparator in comparators]


def nodesets(text, source):
    """Turn the .ic lines that ngspice's wrnodev writes into .nodeset lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split(None, 1)
        if fields[0].lower() != ".ic" or len(fields) < 2 or not fields[1].lower().startswith("v("):
            raise MeasureError(f"{source}:{number}: not a node voltage: {line!r}")
        lines.append(f".nodeset {fields[1]}")
    if not lines:
        raise MeasureError(f"{source}: no node voltage")
    return "\n".join(lines) + "\n"


def simulate_flash(folder):
    """Trip points of the seven comparators, one run each from its own operating point."""
    include = folder / "model_flash_nodeset.inc"
    include.write_text("* no nodesets in the run that writes them\n")
    simulate("model_flash_nodes", "benches/model_flash.sp", {"comp": 0}, minutes=5,
             need=[f"nodes_written{comparator}" for comparator in COMPARATORS])
    figures = {}
    for comparator in COMPARATORS:
        written = folder / f"model_flash_nodes{comparator}"
        if not written.is_file():
            raise MeasureError(f"{written}: operating point of comparator {comparator} not written")
        include.write_text(nodesets(written.read_text(), written))
        need = sum((flash_names(kind, [comparator]) for kind in ("trip", "taps", "y2cm")), [])
        figures.update(simulate(f"model_flash{comparator}", "benches/model_flash.sp",
                                {"comp": comparator}, minutes=5, need=need))
    return figures


def thermal_v2(phase1, phase2, osr=OSR):
    """In-band noise at the input from the noise sampled on Cs1 in each phase.

    Each phase leaves its sampled noise on the capacitors once a cycle. Sampled, it is white over
    the Nyquist band, so the band holds 1/OSR of it. The voltage across Cs1 adds to u directly.
    """
    if phase1 < 0 or phase2 < 0:
        raise MeasureError(f"negative noise power: {phase1}, {phase2}")
    return (phase1 + phase2) / osr


def trip_sets(figures):
    """Trip points and tap differences in mV, one row of seven for each y2 common mode."""
    trips = np.array([[figures[f"trip_{level}{comparator}"] for comparator in COMPARATORS]
                      for level in LEVELS])
    taps = np.array([[figures[f"taps_{level}{comparator}"] for comparator in COMPARATORS]
                     for level in LEVELS])
    return trips, taps


def threshold_error(trips, taps):
    """Largest distance of any trip point from its own tap difference, mV."""
    trips = np.asarray(trips, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if trips.shape != taps.shape or trips.size == 0:
        raise MeasureError(f"trip points {trips.shape} and taps {taps.shape} do not pair up")
    if not (np.all(np.isfinite(trips)) and np.all(np.isfinite(taps))):
        raise MeasureError("non-finite trip point or tap")
    return float(np.max(np.abs(trips - taps)))


def check_common_modes(figures, vcm):
    """Refuse a flash run whose y2 common mode missed its level."""
    for level, shift in LEVELS.items():
        for comparator in COMPARATORS:
            held = figures[f"y2cm_{level}{comparator}"]
            target = 1000.0 * vcm + shift
            if abs(held - target) > COMMON_MODE_TOLERANCE_MV:
                raise MeasureError(f"flash: y2 common mode {held:.2f} mV for comparator "
                                   f"{comparator} at level {level}, not {target:.2f} mV")


def gain_curve(output, folder):
    """Gain curve of one OTA from its DC sweep, as block-file entries."""
    deck, record, y_key, db_key = GAINS[output]
    simulate(f"gain_{output}", deck, minutes=5, need=["points"])
    midpoints, gain_db = gain.measure(folder / record, blocks.GAIN_SPAN[y_key], f"A({output})")
    return {y_key: list(midpoints), db_key: list(gain_db)}


def block_values(int1, int2, noise, flash, gains):
    """Block-figures file entries of one corner."""
    trips, _ = trip_sets(flash)
    values = {name: int1[name] for name in INT1_FIGURES}
    values.update({name: int2[name] for name in INT2_FIGURES})
    values["thermal_v2"] = thermal_v2(noise["noise_phase1"], noise["noise_phase2"])
    for index, name in enumerate(blocks.THRESHOLD_SETS):
        values[name] = list(trips[index])
    values.update(gains)
    return values


def run(report=print):
    start = time.time()
    corner = ngspice.environment("SIGNOFF_CORNER")
    folder = pathlib.Path(ngspice.environment("SIGNOFF_DIR"))
    vcm = float(ngspice.environment("SIGNOFF_VCM"))

    # simulate the integrators
    int1 = simulate("model_int1", "benches/model_int1.sp", minutes=10,
                            need=INT1_FIGURES + SETTLED)
    settled = {f"s{name[7]}_{name[9:]}": int1[name] for name in SETTLED}
    noise = simulate("model_noise", "benches/model_noise.sp", settled, minutes=5,
                             need=NOISE_FIGURES)
    int2 = simulate("model_int2", "benches/model_int2.sp", minutes=10, need=INT2_FIGURES)

    # bisect the trip points of the flash
    flash = simulate_flash(folder)
    check_common_modes(flash, vcm)
    trips, taps = trip_sets(flash)

    # sweep the gain curves
    gains = {}
    for output in GAINS:
        gains.update(gain_curve(output, folder))

    # write the block figures and run the model
    path = folder / "blocks.txt"
    comments = [f"Block figures of corner {corner}, written by measure/model_bench.py from "
                f"model_int1, model_int2, model_noise, the model_flash runs, gain_y1 and gain_y2.",
                "thermal_v2 is an estimate from .noise."]
    blocks.write(path, block_values(int1, int2, noise, flash, gains), comments)
    report(f"model_bench: {path}")
    commands.figures(path, report)

    # recorded block figures
    report(f"threshold_error = {threshold_error(trips, taps):.2f}")
    for name in INT1_FIGURES + INT2_FIGURES:
        value = int1.get(name, int2.get(name))
        report(f"{name} = {value:.4g}")
    report(f"noise_phase1_v2 = {noise['noise_phase1']:.4g}")
    report(f"noise_phase2_v2 = {noise['noise_phase2']:.4g}")
    report(f"model_bench: {time.time() - start:.0f} s of wall time")


def main():
    try:
        run()
    except (MeasureError, ModelError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
