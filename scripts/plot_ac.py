#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_ac.py    Plots the four biquad responses from ac.dat
# ----------------------------------------------------------------------------
# Usage: plot_ac.py AC_DAT OUT_PNG [TITLE]

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wrdata import MeasureError, read


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_ac.py AC_DAT OUT_PNG [TITLE]")
    source, target = sys.argv[1:3]
    try:
        frequency, (lp, bp, hp, notch, vin) = read(
            os.path.dirname(source) or ".", os.path.basename(source), 5, complex_values=True)
    except MeasureError as error:
        sys.exit(f"plot_ac: {error}")

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, value in (("LP", lp), ("BP", bp), ("HP", hp), ("NOTCH", notch)):
        axis.semilogx(frequency, 20 * np.log10(np.abs(value / vin)), label=name)
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-60, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(sys.argv[3] if len(sys.argv) == 4 else "copquad response")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
