"""OTA gain against output swing"""
import os

import numpy as np

from measure import MeasureError

COLUMNS = ("y_v", "vid_v")
LEAST_POINTS = 6


def read(path):
    """Read a gain sweep written by wrdata: output y_v and summing-node difference vid_v."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: gain sweep missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < LEAST_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {LEAST_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return tuple(data[:, header.index(name)] for name in COLUMNS)


def curve(output, difference):
    """Gain A = -dy/dvid in dB at the midpoints of the sweep, with the midpoints in volts.

    The summing-node difference is taken as positive input minus negative, so a loop with
    negative feedback gives a falling vid and a positive gain.
    """
    output = np.asarray(output, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if output.shape != difference.shape or output.size < 2:
        raise MeasureError("gain sweep: output and difference differ in length or are too short")
    if np.any(np.diff(output) <= 0):
        raise MeasureError("gain sweep: output is not ascending")
    gain = -np.diff(output) / np.diff(difference)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("gain sweep: gain not positive everywhere (the loop is not negative feedback)")
    return (output[1:] + output[:-1]) / 2, 20.0 * np.log10(gain)


def check_span(midpoints, span, name):
    """Refuse a curve that does not reach -span..span."""
    if midpoints[0] > -span or midpoints[-1] < span:
        raise MeasureError(f"{name}: gain known from {midpoints[0]:.3f} to {midpoints[-1]:.3f} V, "
                           f"needs -{span} to {span} V")


def measure(path, span, name):
    """Gain curve of one sweep record, checked against the span the model needs."""
    midpoints, gain_db = curve(*read(path))
    check_span(midpoints, span, name)
    return midpoints, gain_db
