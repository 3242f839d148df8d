#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py    Least phase margin of a broken-loop response
# ----------------------------------------------------------------------------
# Reads loop.dat (frequency, real, imaginary of the loop gain T, as ngspice
# wrdata writes a complex vector) from the run folder or the folder given.
# At every frequency where |T| falls through 1, the margin is 180 degrees
# plus the phase of T, unwrapped from the lowest frequency and folded into
# (-180, 180]. Prints the least margin and the crossing it belongs to.

import math
import os
import sys

import numpy as np


def fail(message):
    sys.exit(f"loop_margin: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                fail(f"{path}:{number}: not a number")
            if len(values) != 3 or not all(map(math.isfinite, values)):
                fail(f"{path}:{number}: expected frequency, real and imaginary")
            rows.append(values)
    if len(rows) < 10:
        fail(f"{path}: {len(rows)} points, too few")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margins(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
            crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
            at = phase[index] + share * (phase[index + 1] - phase[index])
            margin = (180 + at) % 360
            found.append((margin - 360 if margin > 180 else margin, crossing))
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    frequency, gain = read(os.path.join(folder, "loop.dat"))
    found = margins(frequency, gain)
    if not found:
        fail("the loop gain never falls through 1 in the sweep")
    margin, crossing = min(found)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"loop_crossing_mhz = {crossing / 1e6:.4f}")


if __name__ == "__main__":
    main()
