"""Common-mode settling after reset"""
import numpy as np

from measure import MeasureError

LEAST_CYCLES = 40


def settle_cycles(common_modes, target, window):
    """Count cycles up to the last one with any common mode outside target +- window.

    Each entry of common_modes holds one sample a cycle from the release of reset. A run that
    is still outside the window in its last cycle returns the number of cycles watched plus one.
    """
    if not common_modes:
        raise MeasureError("no common-mode record")
    lengths = {len(samples) for samples in common_modes}
    if len(lengths) != 1:
        raise MeasureError("common-mode records of unequal length")
    count = lengths.pop()
    if count < LEAST_CYCLES:
        raise MeasureError(f"{count} cycles watched, at least {LEAST_CYCLES} needed")
    outside = np.zeros(count, dtype=bool)
    for samples in common_modes:
        outside |= np.abs(np.asarray(samples) - target) > window
    if not outside.any():
        return 0
    last = int(np.nonzero(outside)[0][-1])
    return count + 1 if last == count - 1 else last + 1


def worst(values):
    """Return the largest of several runs' figures."""
    if not values:
        raise MeasureError("no run to compare")
    return max(values)
