#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py    Long records of the real-number model
# ----------------------------------------------------------------------------

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_bench
import settle
from wrdata import MeasureError, read

ROOT = model_bench.ROOT
CONFIG = "signoff/copquad.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
HOLD_COUNTS = list(range(16))
RESPONSE = {"f_start": 1e3, "f_stop": 50e6, "per_decade": 20}
RESPONSE_POINTS_HZ = [100e3, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6]
TONE_HZ = 100e3
PERIODS = 256
SAMPLES = 1000
AMPLITUDES_VPP = [0.6, 1.2, 1.6, 2.0, 2.4]
HARMONICS = range(2, 10)


class RecordError(Exception):
    pass


# ============================================================================
# Spectrum
# ============================================================================

def spectrum(signal, periods):
    """THD and SFDR in dBc of a coherently sampled tone of the given periods."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 16 * periods or signal.size % periods:
        raise MeasureError(f"{signal.size} samples are no whole number of samples a period")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the record holds NaN or infinite values")
    bins = np.abs(np.fft.rfft(signal - signal.mean())) / signal.size * 2
    fundamental = bins[periods]
    if fundamental == 0:
        raise MeasureError("the record holds no tone")
    harmonics = [bins[k * periods] for k in HARMONICS if k * periods < bins.size]
    thd = 10 * np.log10(np.sum(np.square(harmonics)) / fundamental ** 2)
    spurs = np.delete(bins, [0, periods])
    sfdr = 20 * np.log10(fundamental / spurs.max())
    return {"thd_dbc": thd, "sfdr_db": sfdr, "amplitude_v": fundamental, "bins": bins}


def response_figures(frequency, lp):
    """DC gain, -3 dB frequency and the LP gain at the record's points."""
    gain_db = 20 * np.log10(np.abs(lp))
    log_f = np.log10(frequency)
    below = np.nonzero(gain_db < gain_db[0] - 3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the LP gain never falls 3 dB below its start")
    i = below[0]
    level = gain_db[0] - 3.0103
    f_3db = 10 ** (log_f[i - 1] + (level - gain_db[i - 1]) * (log_f[i] - log_f[i - 1])
                   / (gain_db[i] - gain_db[i - 1]))
    points = {}
    for f in RESPONSE_POINTS_HZ:
        if not frequency[0] * (1 - 1e-9) <= f <= frequency[-1] * (1 + 1e-9):
            raise MeasureError(f"the record does not reach {f:.3g} Hz")
        points[f] = np.interp(np.log10(f), log_f, gain_db)
    return {"dc_db": gain_db[0], "f_3db_mhz": f_3db / 1e6, "points": points}


# ============================================================================
# Runs
# ============================================================================

def run(command, cwd=ROOT, timeout=1800):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise RecordError(f"{' '.join(map(str, command[:3]))} failed: {' | '.join(tail)[:300]}")
    return done.stdout


def model_bench_at(corner, out):
    """The model bench at a corner; its parameters, figures and supplies."""
    run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)])
    folder = out / "spec" / "model" / corner
    parameters = (folder / "model" / "model_parameters.svh").read_text()
    figures = model_bench.values((folder / "command.log").read_text(),
                                 ["fo_error_pct", "q_error_pct", "wake_error_pct", "model_fo_mhz",
                                  "model_q", "model_wake_us"], f"{corner} command.log")
    header = (folder / "header.spice").read_text()
    supplies = {}
    for name in ("vdd", "vddl"):
        match = re.search(rf"^\.param {name}=(\S+)", header, re.M)
        if not match:
            raise RecordError(f"{corner}: no {name} in the header")
        supplies[name] = float(match[1])
    return parameters, figures, supplies


def build(folder, parameters, supplies):
    """Verilator image of the testbench with a corner's parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_parameters.svh").write_text(parameters)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", f"-I{folder}", "--top-module", "copquad_model_tb",
         f"-GVDD_V={supplies['vdd']}", f"-GVDDL_V={supplies['vddl']}", "-Mdir", str(folder / "obj"), "-j", "1",
         *[str(ROOT / source) for source in model_bench.MODEL_SOURCES]])
    return folder / "obj" / "Vcopquad_model_tb"


def simulate(image, folder, mode, *plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    text = run([str(image), f"+mode={mode}", f"+folder={folder}", *plusargs], cwd=folder)
    if re.search(r"error|fatal", text, re.I):
        raise RecordError(f"{mode} run reported an error in {folder}")


def records_at(corner, build_folder):
    out = build_folder / corner
    if out.exists():
        shutil.rmtree(out)
    result = {"corner": corner}
    try:
        parameters, result["bench"], supplies = model_bench_at(corner, out / "bench")
        image = build(out / "verilator", parameters, supplies)

        simulate(image, out / "response", "ac", *[f"+{key}={value}" for key, value in RESPONSE.items()])
        frequency, (lp, _, _, _) = read(out / "response", "ac.dat", 4, complex_values=True)
        result["response"] = response_figures(frequency, lp)
        result["response"].update(frequency=frequency, lp=lp)

        result["spectrum"] = {}
        amplitudes = AMPLITUDES_VPP if corner == "tt" else AMPLITUDES_VPP[:1]
        for vpp in amplitudes:
            folder = out / f"thd_{vpp}"
            simulate(image, folder, "thd", f"+f_hz={TONE_HZ}", f"+amplitude={vpp / 2}",
                     f"+periods={PERIODS}", f"+samples={SAMPLES}")
            _, (samples,) = read(folder, "thd.dat", 1, min_points=PERIODS * SAMPLES)
            result["spectrum"][vpp] = spectrum(samples, PERIODS)

        result["wake"] = {}
        for count in HOLD_COUNTS:
            folder = out / f"wake_{count}"
            simulate(image, folder, "wake", f"+hold_cycles={count}")
            result["wake"][count] = settle.measure(folder, model_bench.SETTLE_TOLERANCE, None)["settle_us"]
        result["wake_trace"] = read(out / "wake_15", "wake.dat", 2)
    except (RecordError, MeasureError, model_bench.BenchError, OSError, subprocess.TimeoutExpired) as error:
        result["error"] = str(error)
    return result


# ============================================================================
# Plots and document
# ============================================================================

def plot(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [result for result in results if "error" not in result]
    folder.mkdir(parents=True, exist_ok=True)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for result in good:
        response = result["response"]
        axis.semilogx(response["frequency"], 20 * np.log10(np.abs(response["lp"])), label=result["corner"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("LP gain (dB)")
    axis.set_ylim(-100, 10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "model_lp_response.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for result in good:
        for vpp, record in result["spectrum"].items():
            if result["corner"] != "tt" or vpp not in (0.6, 2.4):
                continue
            bins = record["bins"][:PERIODS * 12]
            level = 20 * np.log10(np.maximum(bins / record["amplitude_v"], 1e-12))
            axis.plot(np.arange(bins.size) * TONE_HZ / PERIODS / 1e3, level, label=f"{vpp} Vpp", lw=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("LP (dBc)")
    axis.set_ylim(-240, 5)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "model_spectrum.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for result in good:
        axis.plot(list(result["wake"]), list(result["wake"].values()), "o-", label=result["corner"])
    axis.axhline(3.0, color="k", lw=0.8, ls="--")
    axis.set_xlabel("hold count (0 selects 8)")
    axis.set_ylabel("enable to LP within 1 % (us)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(folder / "model_wake.png")
    plt.close(figure)


def table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def heading(title):
    return [title, "=" * len(title), ""]


def document(results, path, command, commit, started, plots):
    rule = ".. " + "-" * 76
    lines = [rule, f".. {path.name}    Long records of the real-number model", rule,
             ".. Generated by scripts/model_records.py (make records). Do not edit.", "",
             "=============", "Model records", "=============", "",
             f"These records come from ``{command}`` at commit {commit}, started {started}. "
             "At each corner the model bench (``signoff sim signoff/copquad.toml model``) first "
             "takes the model's parameters from the CFOA, passive and bias benches, and the records "
             "then run the model of model/copquad_model.sv in Verilator with those parameters. "
             "Every figure below is the model's, not the transistors'.", ""]

    lines += heading("1. Model against transistors") + [
              "The model bench's own comparison at each corner is given in the table below.", ""]
    rows = []
    for result in results:
        bench = result.get("bench")
        if bench:
            rows.append([result["corner"], f"{bench['model_fo_mhz']:.4f}", f"{bench['fo_error_pct']:.2f}",
                         f"{bench['model_q']:.4f}", f"{bench['q_error_pct']:.2f}",
                         f"{bench['model_wake_us']:.3f}", f"{bench['wake_error_pct']:.2f}"])
        else:
            rows.append([result["corner"], "failed", "", "", "", "", ""])
    lines += table(["Corner", "fo (MHz)", "fo error (%)", "Q", "Q error (%)", "wake (us)",
                    "wake error from release (%)"], rows)

    lines += heading("2. LP response") + [
              "The LP response was taken from 1 kHz to 50 MHz with 20 tones a decade. "
              "The table gives its DC gain, its -3 dB frequency and its gain at fixed frequencies.", ""]
    header = ["Corner", "DC (dB)", "-3 dB (MHz)"] + [f"{f / 1e6:g} MHz (dB)" for f in RESPONSE_POINTS_HZ]
    rows = []
    for result in results:
        response = result.get("response")
        if response:
            rows.append([result["corner"], f"{response['dc_db']:.3f}", f"{response['f_3db_mhz']:.4f}"]
                        + [f"{response['points'][f]:.2f}" for f in RESPONSE_POINTS_HZ])
        else:
            rows.append([result["corner"], "failed"] + [""] * (len(header) - 2))
    lines += table(header, rows)
    lines += [f".. image:: {plots}/model_lp_response.png", ""]

    lines += heading("3. Spectrum") + [
              f"A {TONE_HZ / 1e3:g} kHz tone was recorded over {PERIODS} periods with {SAMPLES} samples "
              f"a period after 20 us of settling. THD sums harmonics {HARMONICS.start} to {HARMONICS.stop - 1}, "
              "and SFDR is the largest other bin against the tone. The model has no weak nonlinearity, "
              "only the W swing limits, so below clipping both figures show the numerical floor. "
              "The transistor THD is that of the thd bench. The table gives both figures at each corner "
              "and amplitude.", ""]
    rows = []
    for result in results:
        for vpp, record in result.get("spectrum", {}).items():
            rows.append([result["corner"], f"{vpp}", f"{record['thd_dbc']:.1f}", f"{record['sfdr_db']:.1f}"])
        if "spectrum" not in result:
            rows.append([result["corner"], "failed", "", ""])
    lines += table(["Corner", "Amplitude (Vpp)", "THD (dBc)", "SFDR (dB)"], rows)
    lines += ["The plot shows tt at 0.6 and 2.4 Vpp. At 0.6 Vpp every bin but the tone sits at the "
              "numerical floor near the bottom of the axis, so only the harmonics of 2.4 Vpp stand out.", "",
              f".. image:: {plots}/model_spectrum.png", ""]

    lines += heading("4. Wake-up over hold counts") + [
              "The sequencer of rtl/copquad_seq.sv wakes the model with VIN 0.3 V above VMID. "
              "The table gives the time from en to LP within 3 mV (1 %) of its final value for every "
              "hold count (0 selects the default of 8), against the limit of 3 us.", ""]
    rows = []
    for count in HOLD_COUNTS:
        row = [str(count)]
        for result in results:
            value = result.get("wake", {}).get(count)
            row.append(f"{value:.3f}" if value is not None else "failed")
        rows.append(row)
    lines += table(["Hold count"] + [f"{result['corner']} (us)" for result in results], rows)
    lines += [f".. image:: {plots}/model_wake.png", ""]

    failures = [result for result in results if "error" in result]
    lines += heading("5. Failures")
    if failures:
        lines += ["The runs below failed, and their figures above are missing.", ""]
        lines += [f"- {result['corner']}: {result['error']}" for result in failures]
    else:
        lines += ["No run failed."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Long records of the real-number model")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", default="doc/records.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--build", default="build/records")
    arguments = parser.parse_args()

    started = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"
    command = "make records" if os.environ.get("MAKELEVEL") else " ".join(["scripts/model_records.py", *sys.argv[1:]])
    build_folder = (ROOT / arguments.build).resolve()

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda corner: records_at(corner, build_folder), arguments.corners))

    plot(results, ROOT / arguments.plots)
    document(results, ROOT / arguments.doc, command, commit, started, Path(arguments.plots).relative_to("doc")
             if arguments.plots.startswith("doc/") else arguments.plots)
    failed = [result["corner"] for result in results if "error" in result]
    for result in results:
        if "error" in result:
            print(f"model_records: {result['corner']}: {result['error']}", file=sys.stderr)
    print(f"model_records: wrote {arguments.doc}" + (f", failed at {', '.join(failed)}" if failed else ""))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
