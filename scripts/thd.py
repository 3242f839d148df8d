#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py    LP distortion from a coherent transient window
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from wrdata import MeasureError, print_figures, read, run_folder

POINTS = 4096
HARMONICS = range(2, 11)
STEPS_PER_PERIOD = 200


def spectrum(folder, f0, periods, settle):
    """Amplitudes of the window's FFT bins, bin k at k f0 / periods."""
    time, (lp,) = read(folder, "thd.dat", 1)
    window = periods / f0
    sample = window / POINTS
    stop = time[-1]
    start = stop - window

    # record covers settling and the whole window
    if time[0] > start - settle + sample:
        raise MeasureError(
            f"record holds {(stop - time[0]) * 1e6:.3f} us, "
            f"{settle * 1e6:.3f} us of settling and {periods} periods need "
            f"{(settle + window) * 1e6:.3f} us")
    first = max(np.searchsorted(time, start) - 1, 0)
    largest_step = np.diff(time[first:]).max()
    if largest_step > 1 / (f0 * STEPS_PER_PERIOD):
        raise MeasureError(
            f"time step of {largest_step * 1e9:.1f} ns in the window, "
            f"at most {1e9 / (f0 * STEPS_PER_PERIOD):.1f} ns allowed")

    # uniform grid of exactly the window, no window function
    grid = start + sample * np.arange(POINTS)
    return np.abs(np.fft.rfft(np.interp(grid, time, lp))) * 2 / POINTS


def measure(folder, f0, periods, settle):
    amplitude = spectrum(folder, f0, periods, settle)
    fundamental = amplitude[periods]
    harmonics = np.array([amplitude[periods * h] for h in HARMONICS])
    if fundamental == 0:
        raise MeasureError("no fundamental in the window")

    return {
        "lp_thd_dbc":  20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / fundamental),
        "lp_fund_vpp": 2 * fundamental,
    }


def main():
    parser = argparse.ArgumentParser(description="LP THD from thd.dat")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    parser.add_argument("--settle", type=float, default=5e-6, help="settling before the window, s")
    arguments = parser.parse_args()
    try:
        figures = measure(run_folder(arguments.folder), arguments.f0,
                          arguments.periods, arguments.settle)
    except MeasureError as error:
        sys.exit(f"thd: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
