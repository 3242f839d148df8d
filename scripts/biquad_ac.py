#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# biquad_ac.py    Filter figures from the biquad AC sweep
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from wrdata import MeasureError, print_figures, read, run_folder

HALF_POWER_DB = 20 * np.log10(np.sqrt(0.5))
POINTS_PER_DECADE = 20
NOTCH_WINDOW = 3.0
PASSBAND_RATIO = 5.0


def db(value):
    return 20 * np.log10(np.abs(value))


def crossing(x, y, level, first, last):
    """x where y first crosses level, walking from index first towards last."""
    step = 1 if last > first else -1
    for i in range(first, last, step):
        j = i + step
        if (y[i] - level) * (y[j] - level) <= 0 and y[i] != y[j]:
            return x[i] + (level - y[i]) * (x[j] - x[i]) / (y[j] - y[i])
    return None


def vertex(x, y, i):
    """Vertex of the parabola through points i-1, i, i+1."""
    if i == 0 or i == len(x) - 1:
        return None
    a, b, c = np.polyfit(x[i - 1:i + 2], y[i - 1:i + 2], 2)
    if a == 0:
        return None
    return -b / (2 * a), c - b * b / (4 * a)


def bp_q(logf, bp, span):
    """Q of BP from its peak and half-power points over log10 frequency."""
    bp_db = db(bp)
    last = len(logf) - 1
    peak_index = int(np.argmax(bp_db))
    peak = vertex(logf, bp_db, peak_index)
    if peak is None:
        raise MeasureError(f"|BP| peaks at an end of the {span}")
    lower = crossing(logf, bp_db, peak[1] + HALF_POWER_DB, peak_index, 0)
    upper = crossing(logf, bp_db, peak[1] + HALF_POWER_DB, peak_index, last)
    if lower is None or upper is None:
        raise MeasureError(f"a -3 dB point of |BP| lies outside the {span}")
    return 10 ** peak[0] / (10 ** upper - 10 ** lower)


def lp_log_fo(logf, lp):
    """log10 of LP fo, where its phase has moved 90 degrees from the DC phase."""
    phase = np.degrees(np.unwrap(np.angle(lp)))
    log_fo = crossing(logf, np.abs(phase - phase[0]), 90.0, 0, len(logf) - 1)
    if log_fo is None:
        raise MeasureError("LP phase never moves 90 degrees from its DC phase")
    return log_fo


def sweep(folder, name, columns):
    frequency, vectors = read(
        folder, name, columns, complex_values=True, min_points=POINTS_PER_DECADE)
    vin = vectors[-1]
    if np.any(vin == 0):
        raise MeasureError(f"{name}: v(vin,vmid) is zero at some frequency")
    logf = np.log10(frequency)
    if np.diff(logf).max() > 1.001 / POINTS_PER_DECADE:
        raise MeasureError(f"{name}: sweep is coarser than {POINTS_PER_DECADE} points a decade")
    return logf, [vector / vin for vector in vectors[:-1]]


def all_pass(folder, notch_fo, notch_q):
    """All-pass figures from the AP-mode sweep, LP fo and Q against the notch mode's."""
    logf, (lp, bp, ap) = sweep(folder, "ac_ap.dat", 4)
    log_fo = lp_log_fo(logf, lp)
    fo = 10 ** log_fo
    q = bp_q(logf, bp, "all-pass sweep")

    # ripple against the 1 kHz value from 1 kHz to 5 fo
    log_top = np.log10(PASSBAND_RATIO * fo)
    if log_top > logf[-1]:
        raise MeasureError("the all-pass sweep ends below 5 fo")
    ap_db = db(ap) - db(ap[0])
    band = logf <= log_top
    ripple = np.append(ap_db[band], np.interp(log_top, logf, ap_db))

    phase = np.degrees(np.unwrap(np.angle(ap)))
    return {
        "ap_dc_db":         db(ap[0]),
        "ap_ripple_db":     np.abs(ripple).max(),
        "ap_fo_db":         np.interp(log_fo, logf, ap_db),
        "ap_phase_deg":     abs(np.interp(log_fo, logf, phase) - phase[0]),
        "ap_fo_shift_pct":  100 * (fo / notch_fo - 1),
        "ap_q_shift_pct":   100 * (q / notch_q - 1),
    }


def measure(folder, all_pass_sweep=False):
    logf, (lp, bp, hp, notch) = sweep(folder, "ac.dat", 5)

    log_fo = lp_log_fo(logf, lp)
    fo = 10 ** log_fo

    # BP Q from the half-power points
    q = bp_q(logf, bp, "sweep")

    # notch: the lowest |NOTCH| within a factor of 3 of fo, since the outputs
    # of the real circuit roll off far above fo. Inside that window it is
    # refined on the complex parabola in log f through the lowest sample and
    # its neighbours, because |NOTCH| alone is too sharp for a parabola. A
    # minimum on the window's edge is no notch and is reported as it is.
    window = np.nonzero(np.abs(logf - log_fo) <= np.log10(NOTCH_WINDOW))[0]
    lowest = int(window[np.argmin(np.abs(notch[window]))])
    log_notch, notch_min = logf[lowest], np.abs(notch[lowest])
    if window[0] < lowest < window[-1]:
        around = slice(lowest - 1, lowest + 2)
        parabola = np.polyfit(logf[around], notch[around], 2)
        fine = np.linspace(logf[lowest - 1], logf[lowest + 1], 2001)
        notch_fine = np.abs(np.polyval(parabola, fine))
        log_notch = fine[np.argmin(notch_fine)]
        notch_min = notch_fine.min()
    if notch_min == 0:
        raise MeasureError("|NOTCH| is exactly zero at its minimum")

    # HP and the upper notch passband at 5 fo, where both are flat within
    # 0.1 dB of their ideal response at Q = 0.82
    log_hf = np.log10(PASSBAND_RATIO * fo)
    if log_hf > logf[-1]:
        raise MeasureError("the sweep ends below 5 fo")

    figures = {
        "lp_fo_mhz":      fo / 1e6,
        "bp_q":           q,
        "lp_dc_db":       db(lp[0]),
        "notch_ratio":    10 ** log_notch / fo,
        "notch_depth_db": db(notch_min) - db(notch[0]),
        "hp_hf_db":       np.interp(log_hf, logf, db(hp)),
        "notch_lf_db":    db(notch[0]),
        "notch_hf_db":    np.interp(log_hf, logf, db(notch)),
    }
    if all_pass_sweep:
        figures.update(all_pass(folder, fo, q))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Filter figures from ac.dat")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--all-pass", action="store_true",
                        help="also read ac_ap.dat, the all-pass copy of biquad_modes")
    arguments = parser.parse_args()
    try:
        figures = measure(run_folder(arguments.folder), arguments.all_pass)
    except MeasureError as error:
        sys.exit(f"biquad_ac: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
