#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    Datasheet plots from a sign-off run folder
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import biquad_ac
import settle
import thd
from datasheet_table import TableError, load_config
from noise_share import TOTAL, read_raw
from wrdata import MeasureError, read

SIZE_LIMIT = 150_000
DPI = 100

# as the wake and thd benches are judged in signoff/copquad.toml
SETTLE_TOLERANCE = 3e-3
THD_F0 = 100e3
THD_PERIODS = 4
THD_SETTLE = 5e-6
THD_SHOWN = 12
WAKE_SHOWN = (-0.5, 4.5)

PSRR_LOW = 1e3
PSRR_FO = 1e6
PSRR_CLOCK = 25e6
AP_TOP = 5.0


# ============================================================================
# Run folders
# ============================================================================

class Corners:
    """Plain corner folders (CORNER or CORNER_temp_T) and their labels."""

    def __init__(self, corners):
        self.corners = corners

    def condition(self, name):
        """(corner, temperature) of a plain run folder name, else None."""
        for corner, setting in self.corners.items():
            if name == corner:
                return corner, float(setting["temp"])
            prefix = corner + "_temp_"
            if name.startswith(prefix):
                try:
                    return corner, float(name[len(prefix):])
                except ValueError:
                    return None
        return None

    def label(self, name):
        corner, temperature = self.condition(name)
        return f"{corner}, {self.corners[corner]['vdd']:.1f} V, {temperature:g} C"

    def woken_late(self, name):
        """(corner, temperature, en time in us) of a wake folder woken after a
        long power-down (CORNER_en_time_Xu or CORNER_en_time_Xu_temp_T), else
        None. Raises on an en time that is not in microseconds."""
        for corner, setting in self.corners.items():
            prefix = corner + "_en_time_"
            if not name.startswith(prefix):
                continue
            en_time, _, temperature = name[len(prefix):].partition("_temp_")
            try:
                if not en_time.endswith("u"):
                    raise ValueError
                return corner, float(temperature or setting["temp"]), float(en_time[:-1])
            except ValueError:
                raise MeasureError(f"wake folder {name} has no en time in us") from None
        return None

    def wake_label(self, name):
        late = self.woken_late(name)
        if late is None:
            return self.label(name)
        corner, temperature, en_time = late
        return f"{corner}, {self.corners[corner]['vdd']:.1f} V, {temperature:g} C, en at {en_time:.3g} us"


def plain_runs(bench_folder, corners, data_name, keep=None):
    """{folder name: path} of the plain corner runs of one bench, or of the
    runs whose folder name keep accepts."""
    keep = keep or corners.condition
    if not os.path.isdir(bench_folder):
        raise MeasureError(f"no run folder {bench_folder}")
    runs = {}
    for name in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, name)
        if os.path.isdir(path) and keep(name):
            if not os.path.isfile(os.path.join(path, data_name)):
                raise MeasureError(f"{path} holds no {data_name}")
            runs[name] = path
    if not runs:
        raise MeasureError(f"{bench_folder} holds no corner run")
    return runs


def typical(runs, corners):
    """The tt run at 27 C."""
    for name in runs:
        if corners.condition(name) == ("tt", 27.0):
            return name
    raise MeasureError("no tt run at 27 C among " + ", ".join(runs))


def report(target, runs):
    print(f"{os.path.basename(target)} read:")
    for path in runs:
        print(f"    {path}")


def save(figure, target, source, runs):
    """Lay out, stamp with the run, write and list the run folders read."""
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(target)
    if size >= SIZE_LIMIT:
        raise MeasureError(f"{target} is {size} bytes, more than {SIZE_LIMIT}")
    report(target, runs)


# ============================================================================
# Plots
# ============================================================================

def plot_response(run, corners, target, source):
    runs = plain_runs(os.path.join(run, "biquad_ac"), corners, "ac.dat")
    fo = {name: biquad_ac.measure(path)["lp_fo_mhz"] for name, path in runs.items()}
    lowest = min(fo, key=fo.get)
    highest = max(fo, key=fo.get)
    chosen = [(typical(runs, corners), "typical"), (lowest, "lowest fo"), (highest, "highest fo")]

    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), sharex=True)
    limits = {"LP": (-60, 6), "BP": (-40, 6), "HP": (-40, 6), "NOTCH": (-50, 6)}
    for (name, why), style in zip(chosen, ("-", "--", ":")):
        frequency, (lp, bp, hp, notch, vin) = read(runs[name], "ac.dat", 5, complex_values=True)
        label = f"{corners.label(name)}, fo {fo[name]:.3f} MHz ({why})"
        for axis, (output, value) in zip(axes.flat, (("LP", lp), ("BP", bp),
                                                     ("HP", hp), ("NOTCH", notch))):
            axis.semilogx(frequency, biquad_ac.db(value / vin), style, label=label)
            axis.set_title(output, fontsize=9)
            axis.set_ylim(*limits[output])
    for axis in axes.flat:
        axis.set_xlim(1e4, 1e8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("gain (dB)", fontsize=8)
    axes[0, 0].legend(loc="lower left", fontsize=6)
    figure.suptitle(f"Response at tt and the fo extremes: {corners.label(lowest)} "
                    f"and {corners.label(highest)}", fontsize=9)
    save(figure, target, source, [runs[name] for name, _ in chosen])
    return {corners.label(name): fo[name] for name, _ in chosen}


def plot_wake(run, corners, target, source):
    runs = plain_runs(os.path.join(run, "wake"), corners, "wake.dat",
                      lambda name: corners.condition(name) or corners.woken_late(name))
    times = {name: settle.measure(path, SETTLE_TOLERANCE, None)["settle_us"]
             for name, path in runs.items()}
    slowest = max(times, key=times.get)
    chosen = [typical(runs, corners), slowest]

    figure, (full, zoom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    shown = []
    for name, colour in zip(chosen, ("C0", "C3")):
        time, (lp, start) = read(runs[name], "wake.dat", 2)
        level = 0.5 * start.max()
        edge = np.nonzero((start[:-1] < level) & (start[1:] >= level))[0][0]
        time = (time - time[edge]) * 1e6
        final = lp[time >= time[-1] - 0.02 * (time[-1] - time[0])].mean()
        label = f"{corners.wake_label(name)}, settled {times[name]:.2f} us"
        full.plot(time, lp * 1e3, colour, label=label)
        shown.append(lp[(time >= WAKE_SHOWN[0]) & (time <= WAKE_SHOWN[1])] * 1e3)
        zoom.plot(time, (lp - final) * 1e3, colour)
        for axis in (full, zoom):
            axis.axvline(times[name], color=colour, linestyle="--", linewidth=0.8)
    zoom.axhspan(-SETTLE_TOLERANCE * 1e3, SETTLE_TOLERANCE * 1e3, color="0.85")
    zoom.set_ylim(-15, 15)
    zoom.set_xlim(*WAKE_SHOWN)
    shown = np.concatenate(shown)
    margin = 0.1 * (shown.max() - shown.min())
    full.set_ylim(shown.min() - margin, shown.max() + margin)
    full.set_ylabel("LP - VMID (mV)", fontsize=8)
    zoom.set_ylabel("LP - final (mV)", fontsize=8)
    zoom.set_xlabel("time from enable (us)", fontsize=8)
    for axis in (full, zoom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    full.legend(loc="upper right", fontsize=7)
    full.set_title(f"Wake-up from enable with VIN 0.3 V above VMID, band of 1 %\n"
                   f"{corners.wake_label(chosen[0])} and {corners.wake_label(slowest)} (slowest)",
                   fontsize=9)
    save(figure, target, source, [runs[name] for name in chosen])
    return {corners.wake_label(name): times[name] for name in chosen}


def plot_thd(run, corners, target, source):
    runs = plain_runs(os.path.join(run, "thd"), corners, "thd.dat")
    figures = {name: thd.measure(path, THD_F0, THD_PERIODS, THD_SETTLE)
               for name, path in runs.items()}
    worst = max(figures, key=lambda name: figures[name]["lp_thd_dbc"])

    amplitude = thd.spectrum(runs[worst], THD_F0, THD_PERIODS, THD_SETTLE)
    shown = THD_PERIODS * THD_SHOWN
    frequency = np.arange(shown + 1) * THD_F0 / THD_PERIODS
    level = biquad_ac.db(np.maximum(amplitude[:shown + 1], 1e-12) / amplitude[THD_PERIODS])
    harmonics = np.arange(1, THD_SHOWN + 1) * THD_PERIODS

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(frequency[1:] / 1e3, level[1:], color="0.6", linewidth=0.8, label="every bin")
    markers, stems, base = axis.stem(frequency[harmonics] / 1e3, level[harmonics],
                                     bottom=-160, label="harmonics")
    base.set_visible(False)
    axis.set_ylim(-160, 5)
    axis.set_xlim(0, frequency[-1] / 1e3)
    axis.set_xlabel("frequency (kHz)", fontsize=8)
    axis.set_ylabel("LP amplitude (dBc)", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"LP spectrum, 100 kHz at 0.6 Vpp, {corners.label(worst)} (worst), "
                   f"THD {figures[worst]['lp_thd_dbc']:.1f} dBc", fontsize=9)
    save(figure, target, source, [runs[worst]])
    return {corners.label(worst): figures[worst]["lp_thd_dbc"]}


def plot_noise(run, corners, target, source):
    runs = plain_runs(os.path.join(run, "noise"), corners, "noise_density.raw")
    chosen = [name for name in runs if corners.condition(name)[0] == "tt"]
    temperatures = sorted({corners.condition(name)[1] for name in chosen})
    if temperatures != [27.0, 85.0]:
        raise MeasureError(f"noise runs at tt are at {temperatures} C, 27 and 85 C needed")
    chosen = [next(name for name in chosen if corners.condition(name)[1] == temperature)
              for temperature in temperatures]

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    totals = {}
    for name in chosen:
        path = os.path.join(runs[name], "noise_density.raw")
        names, data = read_raw(path)
        if names[0] != "frequency" or TOTAL not in names:
            raise MeasureError(f"{path}: no frequency or {TOTAL} vector")
        frequency, density = data[:, 0], data[:, names.index(TOTAL)]
        total = np.sqrt(np.trapezoid(density ** 2, frequency)) * 1e6
        totals[corners.label(name)] = total
        axis.loglog(frequency, density * 1e9,
                    label=f"{corners.label(name)}, {total:.0f} uVrms from 1 kHz to 2 MHz")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("LP noise density (nV/rtHz)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(loc="lower left", fontsize=7)
    axis.set_title("LP output noise density from .noise, tt at 27 C and 85 C", fontsize=9)
    save(figure, target, source, [runs[name] for name in chosen])
    return totals


def psrr_runs(run, extra, corners):
    """Plain psrr runs, those of the main run folder first."""
    runs = {}
    folders = [os.path.join(run, "psrr")] if os.path.isdir(os.path.join(run, "psrr")) else []
    for top in extra:
        if not os.path.isdir(top):
            raise MeasureError(f"no psrr folder {top}")
        for parent, names, files in sorted(os.walk(top)):
            names.sort()
            if os.path.basename(parent) == "psrr":
                folders.append(parent)
    for folder in folders:
        for name, path in plain_runs(folder, corners, "psrr.dat").items():
            runs.setdefault(name, path)
    if not runs:
        raise MeasureError("no psrr run in the run folder or under " + ", ".join(extra))
    return runs


def rejection(path):
    frequency, (lp, vdd) = read(path, "psrr.dat", 2, complex_values=True)
    if frequency[0] > PSRR_LOW * 1.001 or frequency[-1] < PSRR_FO:
        raise MeasureError(f"{path}/psrr.dat does not span 1 kHz to 1 MHz")
    if np.any(vdd == 0):
        raise MeasureError(f"{path}/psrr.dat: v(vdd) is zero at some frequency")
    return frequency, -biquad_ac.db(lp / vdd)


def at(frequency, value, point):
    return float(np.interp(np.log10(point), np.log10(frequency), value))


def plot_psrr(run, extra, corners, target, source):
    runs = psrr_runs(run, extra, corners)
    curves = {name: rejection(path) for name, path in runs.items()}
    low = {name: at(*curves[name], PSRR_LOW) for name in curves}
    worst = min(low, key=low.get)
    first = [typical(runs, corners), worst]
    chosen = first + [name for name in runs if name not in first]

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    results = {}
    for name in chosen:
        frequency, value = curves[name]
        points = (low[name], at(frequency, value, PSRR_FO), at(frequency, value, PSRR_CLOCK))
        results[corners.label(name)] = points
        axis.semilogx(frequency, value, linewidth=1.6 if name in first else 0.9,
                      label=f"{corners.label(name)}: {points[0]:.1f}, {points[1]:.1f}, "
                            f"{points[2]:.1f} dB")
    axis.set_xlim(1e3, 1e8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("rejection of VDD at LP (dB)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(loc="lower left", fontsize=6, title="at 1 kHz, 1 MHz and 25 MHz",
                title_fontsize=6)
    axis.set_title(f"Supply rejection, LP - VMID over VDD, every corner, "
                   f"worst at 1 kHz {corners.label(worst)}", fontsize=9)
    save(figure, target, source, [runs[name] for name in chosen])
    return results


def all_pass_curve(path):
    """Frequency over fo, AP magnitude against 1 kHz and AP phase change of one run."""
    frequency, (lp, bp, ap, vin) = read(path, "ac_ap.dat", 4, complex_values=True)
    logf = np.log10(frequency)
    fo = 10 ** biquad_ac.lp_log_fo(logf, lp / vin)
    magnitude = biquad_ac.db(ap / vin)
    phase = np.degrees(np.unwrap(np.angle(ap / vin)))
    return frequency / fo, magnitude - magnitude[0], phase - phase[0]


def plot_allpass(run, corners, target, source):
    runs = plain_runs(os.path.join(run, "biquad_modes"), corners, "ac_ap.dat")
    curves = {name: all_pass_curve(path) for name, path in runs.items()}
    band = {name: curve[1][curve[0] <= AP_TOP] for name, curve in curves.items()}
    lowest = min(band, key=lambda name: band[name].min())
    highest = max(band, key=lambda name: band[name].max())
    chosen = [(typical(runs, corners), "typical"), (lowest, "lowest"), (highest, "highest")]

    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    results = {}
    for (name, why), style in zip(chosen, ("-", "--", ":")):
        ratio, magnitude, phase = curves[name]
        extremes = (float(band[name].min()), float(band[name].max()))
        results[corners.label(name)] = extremes
        magnitude_axis.semilogx(ratio, magnitude, style,
                                label=f"{corners.label(name)}: {extremes[0]:+.2f} to "
                                      f"{extremes[1]:+.2f} dB ({why})")
        phase_axis.semilogx(ratio, phase, style)
    for axis in (magnitude_axis, phase_axis):
        axis.axvline(AP_TOP, color="0.6", linewidth=0.6)
        axis.set_xlim(1e-2, 50)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    magnitude_axis.set_ylim(-1.5, 1.5)
    magnitude_axis.set_ylabel("|AP| against 1 kHz (dB)", fontsize=8)
    magnitude_axis.legend(loc="lower left", fontsize=6)
    phase_axis.set_ylabel("phase change (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency over LP fo", fontsize=8)
    figure.suptitle("All-pass mode at tt and at the lowest and highest ripple up to 5 fo",
                    fontsize=9)
    save(figure, target, source, [runs[name] for name, _ in chosen])
    return results


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/copquad/spec",
                        help="spec folder of the run (default %(default)s)")
    parser.add_argument("--psrr", nargs="*", default=[],
                        help="folders searched for psrr runs missing from the run folder")
    parser.add_argument("--config", default="signoff/copquad.toml", help="sign-off configuration")
    parser.add_argument("--out", default="doc/plots", help="folder of the PNGs")
    parser.add_argument("--run-label", help="run named on the plots (default the folder)")
    parser.add_argument("--psrr-label", help="run of the psrr plot if not the main run")
    arguments = parser.parse_args()
    run_label = arguments.run_label or arguments.run

    try:
        config = load_config(arguments.config)
        corners = Corners({corner["name"]: corner for corner in config.get("corner", [])})
        os.makedirs(arguments.out, exist_ok=True)

        def target(name):
            return os.path.join(arguments.out, f"datasheet_{name}.png")

        results = {
            "response, LP fo (MHz)": plot_response(arguments.run, corners, target("response"),
                                                   run_label),
            "all-pass, ripple to 5 fo (dB)": plot_allpass(arguments.run, corners,
                                                          target("allpass"), run_label),
            "wake-up, settling (us)": plot_wake(arguments.run, corners, target("wake"),
                                                run_label),
            "THD (dBc)": plot_thd(arguments.run, corners, target("thd"), run_label),
            "noise (uVrms)": plot_noise(arguments.run, corners, target("noise"), run_label),
        }
        has_own = os.path.isdir(os.path.join(arguments.run, "psrr"))
        psrr_label = run_label if has_own or not arguments.psrr_label else arguments.psrr_label
        results["PSRR at 1 kHz, 1 MHz and 25 MHz (dB)"] = plot_psrr(
            arguments.run, arguments.psrr, corners, target("psrr"), psrr_label)
    except (MeasureError, TableError) as error:
        sys.exit(f"datasheet_plots: {error}")

    for title, values in results.items():
        for label, value in values.items():
            shown = ", ".join(f"{v:.4g}" for v in value) if isinstance(value, tuple) else f"{value:.4g}"
            print(f"{title}: {label}: {shown}")


if __name__ == "__main__":
    main()
