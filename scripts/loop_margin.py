#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py    Phase and gain margins of broken-loop responses
# ----------------------------------------------------------------------------
# At every frequency where |T| falls through 1, the phase margin is 180
# degrees plus the phase of T, unwrapped from the lowest frequency and folded
# into (-180, 180]. The gain margin is -20 log10 |T| where the unwrapped phase
# passes an odd multiple of 180 degrees above the highest unity crossing. The
# least of each is printed. A loop with no such phase crossing in the sweep
# gets no gain margin figure, and a line says so.

import argparse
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


def gain_margins(frequency, gain, above):
    magnitude = np.abs(gain)
    turns = (np.degrees(np.unwrap(np.angle(gain))) + 180) / 360
    found = []
    for i in range(len(frequency) - 1):
        if frequency[i + 1] <= above or math.floor(turns[i]) == math.floor(turns[i + 1]):
            continue
        level = max(math.floor(turns[i]), math.floor(turns[i + 1]))
        share = (level - turns[i]) / (turns[i + 1] - turns[i])
        crossing = frequency[i] * (frequency[i + 1] / frequency[i]) ** share
        if crossing <= above:
            continue
        log_magnitude = (1 - share) * math.log(magnitude[i]) + share * math.log(magnitude[i + 1])
        found.append((-20 * log_magnitude / math.log(10), crossing))
    return found


def loop_figures(frequency, gain, prefix=""):
    unity = margins(frequency, gain)
    if not unity:
        raise MeasureError(f"the {prefix or 'loop'} gain never falls through 1 in the sweep")
    margin, crossing = min(unity)
    figures = {f"{prefix}phase_margin_deg": margin,
               f"{prefix}{'crossing' if prefix else 'loop_crossing'}_mhz": crossing / 1e6}
    phase_crossings = gain_margins(frequency, gain, max(f for _, f in unity))
    if phase_crossings:
        figures[f"{prefix}gain_margin_db"] = min(phase_crossings)[0]
    return figures


def measure(folder, data, loops):
    frequency, gains = read(folder, data, len(loops) or 1, complex_values=True, min_points=10)
    if not loops:
        return loop_figures(frequency, gains[0])
    figures = {}
    for name, gain in zip(loops, gains):
        figures.update(loop_figures(frequency, gain, name + "_"))
    for kind in ("phase_margin_deg", "gain_margin_db"):
        values = [figures.get(f"{name}_{kind}") for name in loops]
        if None not in values:
            figures[kind] = min(values)
    return figures


def main():
    parser = argparse.ArgumentParser(description="phase and gain margins of loop gains")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--data", default="loop.dat", help="wrdata file of complex loop gains")
    parser.add_argument("--loops", default="", help="names of the loops in the file, with commas")
    arguments = parser.parse_args()
    loops = [name for name in arguments.loops.split(",") if name]
    try:
        figures = measure(run_folder(arguments.folder), arguments.data, loops)
    except MeasureError as error:
        sys.exit(f"loop_margin: {error}")
    for name in loops or [""]:
        if f"{name + '_' if name else ''}gain_margin_db" not in figures:
            print(f"no phase crossing above the gain crossover of the {name or 'loop'} in the sweep, "
                  "so no gain margin")
    print_figures(figures)


if __name__ == "__main__":
    main()
