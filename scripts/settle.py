#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py    LP settling time after the enable edge
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from wrdata import MeasureError, print_figures, read, run_folder

FINAL_SHARE = 0.02
FINAL_SAMPLES = 5
HOLD_AFTER = 0.5e-6


def interpolate(time, value, i, level):
    """Time where value crosses level between samples i and i + 1."""
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def measure(folder, tolerance, level):
    time, (lp, enable) = read(folder, "wake.dat", 2)
    if level is None:
        level = 0.5 * enable.max()

    # enable rising edge
    rising = np.nonzero((enable[:-1] < level) & (enable[1:] >= level))[0]
    if rising.size == 0:
        raise MeasureError(f"no rising edge of the enable through {level:.4g} V")
    edge = interpolate(time, enable, rising[0], level)

    return {"settle_us": settle_after(time, lp, edge, tolerance) * 1e6}


def settle_after(time, lp, edge, tolerance):
    """Seconds from edge until LP enters its final band for good."""
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"the edge at {edge * 1e6:.4g} us lies outside the record")

    # final value
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    if np.count_nonzero(tail) < FINAL_SAMPLES:
        raise MeasureError(f"only {np.count_nonzero(tail)} samples in the last "
                           f"{FINAL_SHARE:.0%} of the record")
    final = lp[tail].mean()

    # entry into the band for good
    outside = np.nonzero((np.abs(lp - final) > tolerance) & (time > edge))[0]
    if outside.size == 0:
        raise MeasureError("LP never leaves the band after the edge")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("LP never settles into the band")
    bound = final + np.sign(lp[last] - final) * tolerance
    entry = interpolate(time, lp, last, bound)
    if time[-1] - entry < HOLD_AFTER:
        raise MeasureError(f"record ends {(time[-1] - entry) * 1e6:.3f} us after settling, "
                           f"{HOLD_AFTER * 1e6:.1f} us needed for a trusted final value")
    return entry - edge


def main():
    parser = argparse.ArgumentParser(description="LP settling time from wake.dat")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--tol-v", type=float, default=3e-3, help="half width of the band, V")
    parser.add_argument("--level", type=float, help="enable threshold (default half its maximum)")
    arguments = parser.parse_args()
    try:
        figures = measure(run_folder(arguments.folder), arguments.tol_v, arguments.level)
    except MeasureError as error:
        sys.exit(f"settle: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
