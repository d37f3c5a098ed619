"""Figures from the records of the modulator benches

Run by signoff after a deck, from the project root: python3 -m measure.post BENCH.
The deck leaves its records in $SIGNOFF_DIR.
"""
import glob
import os
import sys

import numpy as np

from measure import MeasureError, codes, record, spectrum, startup

OSR = 16
SINE_SAMPLES = 1024
CM_WINDOW = 0.02


def read_codes(path, count):
    """Sample the three dout bits of a record at its strobe instants."""
    data = record.read(path)
    time = record.column(data, "time")
    instants = codes.strobe_times(record.constant(data, "tfirst"), record.constant(data, "tper"), count)
    high = record.constant(data, "vhigh")
    bits = [codes.sample_bits(time, record.column(data, f"d{index}"), instants, 0.0, high)
            for index in range(3)]
    return data, codes.decode(bits)


def cycle_count(data, name):
    """A cycle count that the deck wrote into its record."""
    count = record.constant(data, name)
    if count < 1 or count != round(count):
        raise MeasureError(f"column {name!r} holds {count}, not a cycle count")
    return int(count)


def dc_codes(path):
    """The averaged codes of a DC record, after the settling cycles that the deck wrote."""
    data = record.read(path)
    settle = cycle_count(data, "settle")
    averaged = cycle_count(data, "averaged")
    _, code = read_codes(path, settle + averaged)
    return code[settle:], record.constant(data, "vin"), settle


def mod_dc(folder):
    averaged, vin, _ = dc_codes(os.path.join(folder, "codes.dat"))
    print(f"mean_code = {np.mean(averaged):.4f}")
    print(f"mean_err_pct = {codes.mean_error_pct(averaged, vin):.4f}")


def mod_sine(folder):
    data, code = read_codes(os.path.join(folder, "codes.dat"), SINE_SAMPLES)
    tone = int(round(record.constant(data, "tonebin")))
    sndr = spectrum.sndr_db(codes.levels(code), tone, SINE_SAMPLES // (2 * OSR))
    print(f"sndr_db = {sndr:.2f}")


def startup_run(path):
    data = record.read(path)
    time = record.column(data, "time")
    cycles = int(round(record.constant(data, "cycles")))
    instants = codes.strobe_times(record.constant(data, "tfirst"), record.constant(data, "tper"), cycles)
    common = [np.interp(instants, time, record.column(data, name)) for name in ("y1cm", "y2cm")]
    return startup.settle_cycles(common, record.constant(data, "vcm"), CM_WINDOW)


def run_startup(folder):
    paths = sorted(glob.glob(os.path.join(folder, "startup_*.dat")))
    if len(paths) < 2:
        raise MeasureError(f"{folder}: expected a startup record for each CMFB start, found {len(paths)}")
    figures = []
    for path in paths:
        figure = startup_run(path)
        print(f"settle_cycles_{os.path.basename(path)[8:-4]} = {figure}")
        figures.append(figure)
    print(f"settle_cycles = {startup.worst(figures)}")


BENCHES = {"mod_dc": mod_dc, "mod_sine": mod_sine, "startup": run_startup}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
