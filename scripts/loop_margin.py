#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py    Least phase margin of a broken-loop response
# ----------------------------------------------------------------------------
# At every frequency where |T| falls through 1, the margin is 180 degrees
# plus the phase of T, unwrapped from the lowest frequency and folded into
# (-180, 180]. The least margin over all such crossings is printed.

import math
import sys

import numpy as np

from wrdata import MeasureError, print_figures, read, run_folder


def margins(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for i in range(len(frequency) - 1):
        if magnitude[i] >= 1 > magnitude[i + 1]:
            share = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
            crossing = frequency[i] * (frequency[i + 1] / frequency[i]) ** share
            margin = (180 + phase[i] + share * (phase[i + 1] - phase[i])) % 360
            found.append((margin - 360 if margin > 180 else margin, crossing))
    return found


def measure(folder):
    frequency, (gain,) = read(folder, "loop.dat", 1, complex_values=True, min_points=10)
    found = margins(frequency, gain)
    if not found:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    margin, crossing = min(found)
    return {"phase_margin_deg": margin, "loop_crossing_mhz": crossing / 1e6}


def main():
    try:
        print_figures(measure(run_folder(sys.argv[1] if len(sys.argv) > 1 else None)))
    except MeasureError as error:
        sys.exit(f"loop_margin: {error}")


if __name__ == "__main__":
    main()
