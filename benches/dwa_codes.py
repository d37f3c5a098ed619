#!/usr/bin/env python3
# Thermometer codes of the ideal loop
"""Write the flash codes of the ideal loop for a -3 dBFS sine as PWL sources."""

import argparse
import math

PERIOD = 15.625e-9
STEP = 0.1
FULL_SCALE = 0.8
THRESHOLDS = [STEP * (j - 3) for j in range(7)]


# ideal loop, a1 = 1/2 and c2 = 2
# Bit j of thermo is high when y2 exceeds the j-th threshold from the bottom.
def loop_codes(cycles, amplitude, frequency):
    y1 = y2 = 0.0
    codes = []
    for n in range(cycles):
        count = sum(y2 > threshold for threshold in THRESHOLDS)
        v = (count - 3.5) * STEP
        u = amplitude * math.sin(2 * math.pi * frequency * n * PERIOD)
        y1, y2 = y1 + 0.5 * (u - v), y2 + 2.0 * (y1 - v)
        codes.append(count)
    return codes


# DWA reference model, as in the testbench
def selections(codes):
    pointer = 0
    rows = []
    for count in codes:
        rows.append([int((element - pointer) % 7 < count) for element in range(7)])
        pointer = (pointer + count) % 7
    return rows


def pwl_lines(codes, start, delay, edge, vdd):
    lines = []
    for bit in range(7):
        points = [(0.0, 0.0)]
        level = 0.0
        for n, count in enumerate(codes):
            new = vdd if count > bit else 0.0
            if new != level:
                t = start + n * PERIOD + delay
                points += [(t, level), (t + edge, new)]
                level = new
        text = " ".join(f"{t:.4e} {value:g}" for t, value in points)
        lines.append(f"vthermo{bit} thermo{bit} 0 pwl({text})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--start-cycle", type=int, default=3)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    # sine at -3 dBFS on bin 2 of 256 cycles (500 kHz)
    amplitude = FULL_SCALE / 2 * 10 ** (-3 / 20)
    frequency = 2 / (256 * PERIOD)
    codes = loop_codes(args.cycles, amplitude, frequency)

    start = args.start_cycle * PERIOD
    with open(args.output, "w") as out:
        out.write("* thermometer codes written by benches/dwa_codes.py\n")
        out.write(f"* codes: {' '.join(str(c) for c in codes)}\n")
        out.write("\n".join(pwl_lines(codes, start, 1.0e-9, 100e-12, args.vdd)) + "\n")
    histogram = [codes.count(k) for k in range(8)]
    print(f"dwa_codes: {len(codes)} codes, counts of 0 to 7: {histogram}, mean {sum(codes) / len(codes):.3f}")
    sel0 = sum(row[0] for row in selections(codes)) / len(codes)
    print(f"sel0_expected = {sel0:.4f}")


if __name__ == "__main__":
    main()
