#!/usr/bin/env python3
# DWA current figures
"""Read the mean current of dwa_current.sp and check the DAC element use against the model."""

import re
import sys

TOLERANCE = 0.03


def figure(text, name):
    # ngspice lists the param measures a second time as failed, so take the numbers it printed
    numbers = set()
    for value in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M):
        try:
            numbers.add(float(value))
        except ValueError:
            pass
    if len(numbers) != 1:
        sys.exit(f"error: {len(numbers)} values of {name} in the log")
    return numbers.pop()


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: dwa_current_check.py LOG CODES_LOG")
    log = open(sys.argv[1]).read()
    codes = open(sys.argv[2]).read()
    current = figure(log, "idd_ua")
    duty = figure(log, "sel0_duty")
    expected = figure(codes, "sel0_expected")

    # the netlist must rotate as the reference model does
    print(f"dwa_current: sel0 high {duty:.3f} of the time, {expected:.3f} in the model")
    if abs(duty - expected) > TOLERANCE:
        sys.exit("error: the netlist's sel0 does not follow the reference model")
    if current <= 0:
        sys.exit(f"error: the supply delivers {current} uA")
    print(f"idd_ua = {current:.2f}")


if __name__ == "__main__":
    main()
