#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_step.py    fo step between two trim codes
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from biquad_ac import lp_log_fo
from wrdata import MeasureError, print_figures, read, run_folder

POINTS_PER_DECADE = 20


def lp_fo(folder, name):
    """LP fo of one sweep, as biquad_ac takes it."""
    frequency, (lp, vin) = read(folder, name, 2, complex_values=True, min_points=POINTS_PER_DECADE)
    if np.any(vin == 0):
        raise MeasureError(f"{name}: v(vin,vmid) is zero at some frequency")
    logf = np.log10(frequency)
    if np.diff(logf).max() > 1.001 / POINTS_PER_DECADE:
        raise MeasureError(f"{name}: sweep is coarser than {POINTS_PER_DECADE} points a decade")
    try:
        return 10 ** lp_log_fo(logf, lp / vin)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")


def measure(folder, lower, upper):
    """fo fall from the lower code to the upper, in percent of the lower code's fo."""
    fo_lower = lp_fo(folder, f"ac_code{lower}.dat")
    fo_upper = lp_fo(folder, f"ac_code{upper}.dat")
    return {
        f"fo_code{lower}_mhz": fo_lower / 1e6,
        f"fo_code{upper}_mhz": fo_upper / 1e6,
        "step_pct":            100 * (fo_lower - fo_upper) / fo_lower,
    }


def main():
    parser = argparse.ArgumentParser(description="fo step between two trim codes")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--codes", nargs=2, type=int, default=[15, 16], metavar=("LOWER", "UPPER"))
    arguments = parser.parse_args()
    try:
        figures = measure(run_folder(arguments.folder), *arguments.codes)
    except MeasureError as error:
        sys.exit(f"trim_step: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
