"""mod_dc command bench"""
import math
import os
import subprocess
import sys

import numpy as np

from measure import MeasureError, codes, gain, ngspice, post
from model.blocks import GAIN_SPAN, NOMINAL_THRESHOLDS_MV

MODULATOR_MINUTES = 20
BLOCK_MINUTES = 4
MODEL_MINUTES = 2
VIN_TOLERANCE = 1e-9
BLOCK_CHECKS = ("cm_err_mv", "sum_err_mv", "hold_shift_mv", "points")
GAIN_RUNS = (("gain_y1", "ota1_gain_y1_v", "ota1_gain_db"),
             ("gain_y2", "ota2_gain_y2_v", "ota2_gain_db"))


def children_seconds():
    """CPU seconds of the finished child processes, user and system."""
    times = os.times()
    return times.children_user + times.children_system


def gap_pct(model_level, transistor_level):
    """Distance between two mean levels as a share of the 0.8 V full scale, in percent."""
    if not (math.isfinite(model_level) and math.isfinite(transistor_level)):
        raise MeasureError(f"mean level not finite: model {model_level}, transistors {transistor_level}")
    return abs(model_level - transistor_level) / codes.FULL_SCALE * 100.0


def block_text(curves, thresholds_mv=NOMINAL_THRESHOLDS_MV):
    """Block file with the gain curves and thresholds alone."""
    lines = ["# written by measure.mod_dc: gain curves of this corner, thresholds at their taps"]
    for output_key, gain_key in ((key, db) for _, key, db in GAIN_RUNS):
        output, gain_db = curves[output_key]
        lines.append(f"{output_key} = " + " ".join(f"{value:.5f}" for value in output))
        lines.append(f"{gain_key} = " + " ".join(f"{value:.3f}" for value in gain_db))
    taps = " ".join(f"{value:g}" for value in thresholds_mv)
    lines.append(f"thresholds_low_mv = {taps}")
    lines.append(f"thresholds_mid_mv = {taps}")
    lines.append(f"thresholds_high_mv = {taps}")
    return "\n".join(lines) + "\n"


def model_levels(text, source="model"):
    """The model's two mean levels from the output of python3 -m model mean_code."""
    figures = ngspice.parse(text, source)
    missing = [name for name in ("model_mean_v", "model_mean_v_high") if name not in figures]
    if missing:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    return figures["model_mean_v"], figures["model_mean_v_high"]


def run_model(path, vin, settle):
    command = [sys.executable, "-m", "model", "mean_code", str(path), "--vin", repr(vin),
               "--settle", str(settle)]
    print("model: " + " ".join(command[1:]), flush=True)
    try:
        result = subprocess.run(command, cwd=ngspice.ROOT, capture_output=True, text=True,
                                timeout=60 * MODEL_MINUTES)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"model ran past {MODEL_MINUTES} minutes") from None
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasureError(f"model exited with {result.returncode}: {result.stderr.strip()}")
    return model_levels(result.stdout)


def modulator(folder, vin):
    """Whole-modulator transient: supply current, mean code and its error."""
    figures = ngspice.simulate("mod_dc", "benches/mod_dc.sp", minutes=MODULATOR_MINUTES,
                               need=("idd_ma",))
    averaged, recorded_vin, settle = post.dc_codes(os.path.join(folder, "codes.dat"))
    if abs(recorded_vin - vin) > VIN_TOLERANCE:
        raise MeasureError(f"record holds vin = {recorded_vin} V, the corner sets {vin} V")
    level = float(np.mean(codes.levels(averaged)))
    print(f"idd_ma = {figures['idd_ma']:.4f}")
    print(f"mean_code = {np.mean(averaged):.4f}")
    print(f"mean_err_pct = {codes.mean_error_pct(averaged, vin):.4f}")
    return level, settle


def gains(folder):
    """A(y1) and A(y2) from their DC sweeps."""
    curves = {}
    for name, output_key, gain_key in GAIN_RUNS:
        ngspice.simulate(name, f"benches/{name}.sp", minutes=BLOCK_MINUTES, need=BLOCK_CHECKS)
        output, gain_db = gain.measure(os.path.join(folder, f"{name}.dat"), GAIN_SPAN[output_key],
                                       name)
        curves[output_key] = (output, gain_db)
        inside = np.abs(output) <= GAIN_SPAN[output_key]
        print(f"{gain_key[:-3]}_mid_db = {np.interp(0.0, output, gain_db):.2f}")
        print(f"{gain_key[:-3]}_least_db = {np.min(gain_db[inside]):.2f}")
    return curves


def main():
    try:
        folder = ngspice.environment("SIGNOFF_DIR")
        vin = float(ngspice.environment("SIGNOFF_VIN"))
        start = children_seconds()
        level, settle = modulator(folder, vin)
        transient = children_seconds()
        curves = gains(folder)
        sweeps = children_seconds()
        print(f"mod_dc: {transient - start:.1f} CPU-seconds in the transient, "
              f"{sweeps - transient:.1f} in the gain sweeps")

        # model at the same input
        path = os.path.join(folder, "blocks_dc.txt")
        with open(path, "w") as handle:
            handle.write(block_text(curves))
        print("note: the thresholds sit at their taps; in the ideal loop the first flash's "
              "threshold errors move a DC mean code by less than 0.01 % FS")
        low, high = run_model(path, vin, settle)
        print(f"transistor_mean_v = {level:.6f}")
        print(f"model_gap_pct = {max(gap_pct(low, level), gap_pct(high, level)):.4f}")
    except (MeasureError, ValueError) as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
