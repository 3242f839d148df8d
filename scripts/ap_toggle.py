#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ap_toggle.py    NOTCH settling and LP disturbance at a mode change
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from wrdata import MeasureError, print_figures, read, run_folder

TOLERANCE = 3e-3
EDGES = 8


def edges(time, control):
    """Times where the mode control crosses half its swing: EDGES of them,
    rising first and then alternating."""
    level = 0.5 * (control.max() + control.min())
    if control.max() - control.min() < 0.5:
        raise MeasureError("the mode control never toggles")
    high = control > level
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) != EDGES:
        raise MeasureError(f"expected {EDGES} mode edges, found {len(changes)}")
    for number, index in enumerate(changes):
        if bool(high[index + 1]) != (number % 2 == 0):
            raise MeasureError("the mode edges do not alternate from a rising one")
    return [time[index + 1] for index in changes]


def settle_ns(time, value, target, start, stop):
    """Time from start until value stays within TOLERANCE of target up to
    stop, the next edge's first sample, which belongs to that edge."""
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("fewer than 10 samples between the edges")
    outside = np.nonzero(window & (np.abs(value - target) > TOLERANCE))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= stop:
        raise MeasureError(f"NOTCH does not settle within {TOLERANCE * 1e3:.0f} mV "
                           f"before {stop * 1e6:.3g} us")
    return (time[last + 1] - start) * 1e9


def measure(folder):
    time, (notch_t, notch_n, notch_a, lp_t, lp_n, control) = read(folder, "ap_toggle.dat", 6)
    starts = edges(time, control)
    stops = starts[1:] + [time[-1]]

    into_ap = [settle_ns(time, notch_t, notch_a, start, stop)
               for start, stop in zip(starts[0::2], stops[0::2])]
    into_notch = [settle_ns(time, notch_t, notch_n, start, stop)
                  for start, stop in zip(starts[1::2], stops[1::2])]

    after = time >= starts[0]
    return {
        "notch_settle_ns":  max(into_ap + into_notch),
        "ap_settle_ns":     max(into_ap),
        "lp_disturb_mv":    1e3 * np.abs(lp_t - lp_n)[after].max(),
    }


def main():
    parser = argparse.ArgumentParser(description="Mode-change figures from ap_toggle.dat")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        figures = measure(run_folder(arguments.folder))
    except MeasureError as error:
        sys.exit(f"ap_toggle: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
