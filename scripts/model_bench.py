#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    Model parameters at a corner, model against transistors
# ----------------------------------------------------------------------------

import argparse
from concurrent.futures import ThreadPoolExecutor
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import biquad_ac
import settle
from biquad_ac import crossing
from wrdata import MeasureError, print_figures, read

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/copquad_model.sv", "model/copquad_model_tb.sv", "rtl/copquad_seq.sv"]

SETTLE_TOLERANCE = 3e-3
WIRED_NODES = ["X1", "X2", "X3", "X4", "Z2", "Z3", "ZC1", "ZC2", "R7E", "R8E", "HP", "BP", "LP"]
TRIM_BITS = 5
DEFAULT_CODE = 17
OTHER_CODES = (0, 31)
ARRAY_FIGURES = ["code0"] + [f"bit{bit}" for bit in range(TRIM_BITS)]
RESISTORS = ["r", "rq", "ri", "r3", "r6", "r7", "r8", "rz1", "rz2"]
RESISTOR_ENDS = ["r", "rq", "ri", "r3", "r6", "r7", "r8"]
GATES = ["ron_r", "ron_7", "ron_8", "dummy_4", "dummy_7"]
PASSIVE_FIGURES = ([f"model_{name}_kohm" for name in RESISTORS + GATES]
                   + [f"model_{name}_end_ff" for name in RESISTOR_ENDS]
                   + ["model_hold_kohm", "model_c4_pf", "model_c8_pf"]
                   + [f"model_c{side}_{name}_pf" for side in "ab" for name in ARRAY_FIGURES])
ARRAY_MATCH = 1e-3
DUMMY_MATCH = 0.02
# The model's reference tone is at 10 kHz, because a 1 kHz tone costs about
# 50 s in Icarus. The transistors' |AP| at 10 kHz equals its 1 kHz value
# within 0.0001 dB at every corner.
AP_REFERENCE_HZ = 1e4
CFOA_FIGURES = ["model_alpha", "model_k", "model_beta", "model_rx_kohm", "model_rw_kohm",
                "model_tx_ns", "model_tk_ns", "model_tk_summer_ns", "model_tw_ns", "model_tw_light_ns",
                "model_lx_uh", "model_cy_pf", "model_cw_pf", "model_cw_light_pf",
                "model_cz_pf", "model_rz_mohm", "model_x_offset_mv", "model_w_offset_mv"]
BIAS_BAND = 0.05
CASCODE_SCALE = 10.0
FINAL_WINDOW = 0.3e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|unable to open|no such command|undefined parameter|"
                        r"too (few|many) parameters for subcircuit", re.I)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def note(message):
    """Progress line on stderr, named after the script that runs."""
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr, flush=True)


# ============================================================================
# Netlist and decks
# ============================================================================

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip(), re.I)
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def netlist_wires(path):
    """The wire load on each node, as copquad.spice draws them."""
    text = Path(path).read_text()
    wires = {match[1].upper(): spice_number(match[2])
             for match in re.finditer(r"^CW\w*\s+(\S+)\s+VSS\s+(\S+)", text, re.M | re.I)}
    missing = [node for node in WIRED_NODES if node not in wires]
    if missing:
        raise BenchError(f"{path}: no wire load on {', '.join(missing)}")
    return wires


def harness_load(path):
    """The LP load capacitor of the testbench harness."""
    match = re.search(r"^CLOAD\s+lp\s+\S+\s+(\S+)", Path(path).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"{path}: no CLOAD on lp")
    return spice_number(match[1])


def compose(bench, header, netlist, params=None, code=None):
    """Deck text: the bench's title, the corner's header and cells, the bench.

    A trim code goes last, after the harness's default, which it replaces.
    """
    lines = (ROOT / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+((?:spice|benches)/\S+)\s*$", line, re.I)
        body.append(f".include {ROOT / include[1]}" if include else line)
    if code is not None:
        ends = [index for index, line in enumerate(body) if re.fullmatch(r"\.end\s*", line, re.I)]
        if len(ends) != 1:
            raise BenchError(f"{bench}: expected one .end line, found {len(ends)}")
        body.insert(ends[0], f".param trim = {code}")
    top = [lines[0], f".include {header}", f".include {netlist}"]
    top += [f".param {name} = {value}" for name, value in (params or {}).items()]
    return "\n".join(top + body) + "\n"


def values(text, names, where):
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2].rstrip(","))
            except ValueError:
                raise BenchError(f"{where}: {match[1]} is not a number: {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is {value}")
    return found


def run(command, folder, log_name, errors=ERROR_LINE):
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = process.stdout + process.stderr
    (folder / log_name).write_text(text)
    bad = [line.strip() for line in text.splitlines() if errors.search(line)]
    if process.returncode != 0 or bad:
        reason = bad[0][:160] if bad else f"exit code {process.returncode}"
        raise BenchError(f"{' '.join(map(str, command[:2]))} failed in {folder}: {reason}")
    note(f"{folder.name} done in {time.monotonic() - start:.1f} s")
    return text


def simulate(bench, folder, corner, params=None, code=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose(bench, corner["header"], corner["netlist"], params, code))
    return run(["ngspice", "-b", str(deck)], folder, "run.log")


# ============================================================================
# Measurements
# ============================================================================

def swing_limits(folder, vdd):
    """W levels at which the follower saturates, from the sweep of Z."""
    z, (w,) = read(folder, "swing.dat", 1, min_points=20)
    gain = np.gradient(w, z)
    middle = np.argmin(np.abs(z - vdd / 2))
    if gain[middle] < 0.5:
        raise MeasureError(f"W follows Z with a gain of {gain[middle]:.3g} at VMID")
    if max(abs(gain[0]), abs(gain[-1])) > 0.05 * gain[middle]:
        raise MeasureError("W still follows Z at an end of the sweep")
    return w.min(), vdd - w.max()


def edge(time_axis, signal, level, after=-np.inf):
    """Time of the first rising crossing of level after a given time."""
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level) & (time_axis[1:] > after))[0]
    if index.size == 0:
        return None
    i = index[0]
    return time_axis[i] + (level - signal[i]) * (time_axis[i + 1] - time_axis[i]) / (signal[i + 1] - signal[i])


def bias_times(folder, vddl):
    """Bias start and RDY_L times after EN_L, in ns, from bias.dat."""
    time_axis, (en_l, rdy_l, sink, source, cascode_n, cascode_p) = read(folder, "bias.dat", 6, min_points=20)
    t_en = edge(time_axis, en_l, vddl / 2)
    if t_en is None:
        raise MeasureError("EN_L never rises")
    t_rdy = edge(time_axis, rdy_l, vddl / 2, t_en)
    if t_rdy is None:
        raise MeasureError("RDY_L never rises after EN_L")

    # final values, steady over the last two windows
    end = time_axis[-1]
    last = time_axis >= end - FINAL_WINDOW
    before = (time_axis >= end - 2 * FINAL_WINDOW) & ~last
    if np.count_nonzero(last) < 5 or np.count_nonzero(before) < 5 or end - 2 * FINAL_WINDOW < t_en:
        raise MeasureError("the record is too short after EN_L for final values")
    lines = [sink, source]
    final = [line[last].mean() for line in lines]
    earlier = [line[before].mean() for line in lines]
    if min(final) < 1e-6:
        raise MeasureError("a bias line carries under 1 uA at the end of the record")
    if any(abs(old / new - 1) > 0.01 for old, new in zip(earlier, final)):
        raise MeasureError("a bias current still moves at the end of the record")
    cascodes = [cascode_n, cascode_p]
    cascode_final = [line[last].mean() for line in cascodes]
    if any(abs(line[before].mean() - new) > 1e-3 for line, new in zip(cascodes, cascode_final)):
        raise MeasureError("a cascode line still moves at the end of the record")

    # last exit from the 5 % band
    deviation = np.max([np.abs(sink / final[0] - 1), np.abs(source / final[1] - 1),
                        CASCODE_SCALE * np.abs(cascode_n - cascode_final[0]),
                        CASCODE_SCALE * np.abs(cascode_p - cascode_final[1])], axis=0)
    outside = np.nonzero((deviation > BIAS_BAND) & (time_axis >= t_en))[0]
    if outside.size == 0:
        t_bias = t_en
    else:
        i = outside[-1]
        if i == len(time_axis) - 1:
            raise MeasureError("the bias never enters its 5 % band")
        t_bias = time_axis[i] + (deviation[i] - BIAS_BAND) * (time_axis[i + 1] - time_axis[i]) \
            / (deviation[i] - deviation[i + 1])
    return (t_bias - t_en) * 1e9, (t_rdy - t_en) * 1e9


def read_values(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    return read_values_text(text, names, path)


def read_values_text(text, names, where):
    try:
        return values(text, names, where)
    except BenchError as error:
        raise MeasureError(str(error))


def lp_fo_mhz(frequency, lp, dc_gain, start_limit_deg):
    """LP fo, 90 degrees from the phase at DC, which the sign of dc_gain gives.

    The first tone must lie within start_limit_deg of the DC phase, so that
    the phase is unwrapped onto the right turn.
    """
    if dc_gain == 0:
        raise MeasureError("the model's LP DC gain is zero")
    logf = np.log10(frequency)
    dc_phase = 0.0 if dc_gain > 0 else np.pi
    phase = np.unwrap(np.angle(lp))
    phase += 2 * np.pi * np.round((dc_phase - phase[0]) / (2 * np.pi))
    if abs(phase[0] - dc_phase) > np.radians(start_limit_deg):
        raise MeasureError("the tones start too close to fo to know the DC phase")
    log_fo = crossing(logf, np.degrees(np.abs(phase - dc_phase)), 90.0, 0, len(logf) - 1)
    if log_fo is None:
        raise MeasureError("LP phase never moves 90 degrees from its DC phase")
    return 10 ** log_fo / 1e6


def model_ac(folder):
    """LP fo and BP Q of the model's tones, as biquad_ac.py defines them."""
    frequency, (lp, bp, hp, notch) = read(folder, "ac.dat", 4, complex_values=True, min_points=10)
    dc = read_values(Path(folder) / "dc.dat", ["lp_dc_gain", "lp_offset_mv"])
    return {"fo_mhz": lp_fo_mhz(frequency, lp, dc["lp_dc_gain"], 30.0),
            "q": biquad_ac.bp_q(np.log10(frequency), bp, "tones"),
            "lp_offset_mv": dc["lp_offset_mv"],
            "lp_dc_gain": dc["lp_dc_gain"]}


def model_fo(folder, dc_gain):
    """LP fo of tones around fo alone, with the DC sign from another run."""
    frequency, (lp, _, _, _) = read(folder, "ac.dat", 4, complex_values=True, min_points=5)
    return lp_fo_mhz(frequency, lp, dc_gain, 80.0)


def model_ap_fo_db(folder, reference, dc_gain):
    """All-pass magnitude at the model's LP fo over its value at the reference tone, in dB.

    The tones around fo and the one reference tone come from two runs in
    the all-pass mode, and the DC sign from another run.
    """
    frequency, (lp, _, _, ap) = read(folder, "ac.dat", 4, complex_values=True, min_points=10)
    low, (_, _, _, ap_low) = read(reference, "ac.dat", 4, complex_values=True, min_points=1)
    if len(low) != 1 or not math.isclose(low[0], AP_REFERENCE_HZ, rel_tol=1e-6):
        raise MeasureError(f"the all-pass reference is not one tone at {AP_REFERENCE_HZ:g} Hz")
    if abs(ap_low[0]) == 0 or np.any(ap == 0):
        raise MeasureError("the all-pass output is zero")
    fo = lp_fo_mhz(frequency, lp, dc_gain, 80.0) * 1e6
    ap_db = 20 * np.log10(np.abs(ap))
    return float(np.interp(math.log10(fo), np.log10(frequency), ap_db) - 20 * math.log10(abs(ap_low[0])))


def array_capacitance(passives):
    """C1 array at code 0 and each segment's step, in F, where C2 agrees with it."""
    arrays = {}
    for name in ARRAY_FIGURES:
        first, second = passives[f"model_ca_{name}_pf"], passives[f"model_cb_{name}_pf"]
        if abs(first - second) > ARRAY_MATCH * passives["model_ca_code0_pf"]:
            raise BenchError(f"the C1 and C2 arrays differ at {name}: {first:.5g} and {second:.5g} pF")
        if first <= 0:
            raise BenchError(f"the trim array's {name} is {first:.5g} pF")
        arrays[name] = first * 1e-12
    return arrays


def trim_capacitance(arrays, code):
    """Array capacitance at a code, each segment a branch of its own."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code} outside 0 to {2 ** TRIM_BITS - 1}")
    return arrays["code0"] + sum(arrays[f"bit{bit}"] for bit in range(TRIM_BITS) if code >> bit & 1)


def error_pct(model, circuit):
    if circuit == 0:
        raise MeasureError("the transistor figure is zero")
    return 100 * abs(model - circuit) / abs(circuit)


def ap_error_db(model_db, circuit_db):
    return abs(model_db - circuit_db)


def dc_error_db(model_gain, circuit_db):
    """Distance in dB between the model's LP DC gain and the transistors'."""
    if model_gain == 0:
        raise MeasureError("the model's LP DC gain is zero")
    return abs(20 * math.log10(abs(model_gain)) - circuit_db)


def model_release(folder):
    """Model's settling from its own HOLD_L release and its RDY_L after EN_L, in us and ns."""
    edges = read_values(Path(folder) / "edges.dat", ["en_l_ns", "rdy_l_ns", "release_ns"])
    if min(edges.values()) < 0:
        raise MeasureError("the model's wake run missed an edge of EN_L, RDY_L or HOLD_L")
    if not edges["en_l_ns"] < edges["rdy_l_ns"] < edges["release_ns"]:
        raise MeasureError("the model's EN_L, RDY_L and release are out of order")
    time, (lp, _) = read(folder, "wake.dat", 2)
    settle_us = settle.settle_after(time, lp, edges["release_ns"] * 1e-9, SETTLE_TOLERANCE) * 1e6
    return settle_us, edges["rdy_l_ns"] - edges["en_l_ns"]


def circuit_release(folder, log_text):
    """Circuit's settling from its own HOLD_L edge and its RDY_L after EN_L, in us and ns."""
    times = read_values_text(log_text, ["t_en_l", "t_rdy_l"], "wake")
    if not 0 < times["t_en_l"] < times["t_rdy_l"]:
        raise MeasureError("the circuit's RDY_L does not follow its EN_L")
    settle_us = settle.measure(folder, SETTLE_TOLERANCE, None)["settle_us"]
    return settle_us, (times["t_rdy_l"] - times["t_en_l"]) * 1e9


# ============================================================================
# Model
# ============================================================================

def write_parameters(folder, parameters):
    lines = [f"    , .{name} ({float(value):.10g})" for name, value in parameters.items()]
    (folder / "model_parameters.svh").write_text(
        "// model_parameters.svh    Generated by scripts/model_bench.py\n" + "\n".join(lines) + "\n")


def build_model(folder, parameters, vdd, vddl):
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder, parameters)
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
               f"-Pcopquad_model_tb.VDD_V={vdd}", f"-Pcopquad_model_tb.VDDL_V={vddl}"]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    run(command, folder, "iverilog.log")
    return folder / "model.vvp"


def run_model(image, folder, mode, *plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), f"+mode={mode}", f"+folder={folder}", *plusargs]
    run(command, folder, f"{mode}.log", re.compile(r"error|fatal|warning", re.I))


def position_delays(cfoa, passives, wires, load):
    """Delay of each position at fo, in s, from the block benches and the wire loads.

    A summer takes the X-Z delay with X fed a current, the pole of its Z node
    on r3 or r6, and the lag of X behind its resistors, which carry the
    current. An integrator takes the Y-X and X-Z delays with Y driven, less
    the lead of the current into the capacitance on X. The W delay of every
    position is placed on its own load, linearly between the bench's two.
    C4 and C8 load HP and BP as capacitors, because X4 and the dummies that
    their far ends see are low-impedance nodes.
    """
    ohm = {name: passives[f"model_{name}_kohm"] * 1e3 for name in RESISTORS + GATES}
    end = {name: passives[f"model_{name}_end_ff"] * 1e-15 for name in RESISTOR_ENDS}
    rx = cfoa["model_rx_kohm"] * 1e3
    lx = cfoa["model_lx_uh"] * 1e-6
    cy = cfoa["model_cy_pf"] * 1e-12
    cz = cfoa["model_cz_pf"] * 1e-12
    c4 = passives["model_c4_pf"] * 1e-12
    c8 = passives["model_c8_pf"] * 1e-12

    # W delay against the whole capacitance on W
    heavy = cfoa["model_cw_pf"] * 1e-12 + 2 * end["r"]
    light = cfoa["model_cw_light_pf"] * 1e-12 + 2 * end["r"]
    if heavy <= light:
        raise BenchError("the W delay's two loads are not in order")
    slope = (cfoa["model_tw_ns"] - cfoa["model_tw_light_ns"]) * 1e-9 / (heavy - light)

    def w_delay(capacitance):
        return cfoa["model_tw_light_ns"] * 1e-9 + slope * (capacitance - light)

    def x_lag(resistance, capacitance):
        return (lx + capacitance * resistance * rx) / (resistance + rx)

    def summer(r_x, c_x, z_resistor, z_node, w_load):
        return (cfoa["model_tk_summer_ns"] * 1e-9 + x_lag(r_x, c_x)
                + ohm[z_resistor] * (cz + end[z_resistor] + wires.get(z_node, 0.0)) + w_delay(w_load))

    def integrator(x_node, w_load):
        wire = wires[x_node]
        return ((cfoa["model_tx_ns"] + cfoa["model_tk_ns"]) * 1e-9 + w_delay(w_load)
                - ohm["ri"] * (end["ri"] + wire) + rx * ohm["ri"] / (rx + ohm["ri"]) * wire)

    def parallel(*resistances):
        return 1 / sum(1 / resistance for resistance in resistances)

    r_x1 = parallel(ohm["r"], ohm["r"], ohm["rq"])
    r_x4 = parallel(ohm["r"] + ohm["ron_r"], ohm["r"] + ohm["ron_r"])
    r_x4_ap = parallel(ohm["r7"] + ohm["ron_7"], ohm["r8"] + ohm["ron_8"])
    c_x4_ap = wires["X4"] + end["r7"] + end["r8"] + wires["R7E"] + wires["R8E"]
    return {
        "T_HP":    summer(r_x1, wires["X1"] + 2 * end["r"] + end["rq"], "r3", "Z1",
                          end["r"] + c4 + wires["HP"] + cy),
        "T_BP":    integrator("X2", end["rq"] + end["r8"] + c8 + wires["BP"] + cy),
        "T_LP":    integrator("X3", 2 * end["r"] + wires["LP"] + load),
        "T_NOTCH": summer(r_x4, wires["X4"] + 2 * end["r"], "r6", "Z4", wires.get("NOTCH", 0.0)),
        "T_AP":    summer(r_x4_ap, c_x4_ap, "r6", "Z4", wires.get("NOTCH", 0.0)),
    }


def dummy_resistance(passives):
    """The dummy of the X4 input, in ohm, where the two dummies agree."""
    first, second = passives["model_dummy_4_kohm"], passives["model_dummy_7_kohm"]
    if min(first, second) <= 0 or abs(first - second) > DUMMY_MATCH * first:
        raise BenchError(f"the mode gates' dummies read {first:.5g} and {second:.5g} kohm")
    return (first + second) / 2 * 1e3


def model_parameters(cfoa, passives, wires, load, swing, bias):
    arrays = array_capacitance(passives)
    if wires["ZC1"] != wires["ZC2"]:
        raise BenchError("the wires of ZC1 and ZC2 differ, and the model has one array capacitance")
    return {
        "ALPHA":      cfoa["model_alpha"],
        "K":          cfoa["model_k"],
        "BETA":       cfoa["model_beta"],
        "RX":         cfoa["model_rx_kohm"] * 1e3,
        "RW":         cfoa["model_rw_kohm"] * 1e3,
        "CZ":         cfoa["model_cz_pf"] * 1e-12 + wires["Z2"],
        "RZ":         cfoa["model_rz_mohm"] * 1e6,
        **position_delays(cfoa, passives, wires, load),
        "X_OFFSET":   cfoa["model_x_offset_mv"] * 1e-3,
        "W_OFFSET":   cfoa["model_w_offset_mv"] * 1e-3,
        "SWING_LOW":  swing[0],
        "SWING_HIGH": swing[1],
        **{name.upper(): passives[f"model_{name}_kohm"] * 1e3 for name in RESISTORS},
        "C4":         passives["model_c4_pf"] * 1e-12,
        "C8":         passives["model_c8_pf"] * 1e-12,
        "RON_R":      passives["model_ron_r_kohm"] * 1e3,
        "RON_7":      passives["model_ron_7_kohm"] * 1e3,
        "RON_8":      passives["model_ron_8_kohm"] * 1e3,
        "R_DUMMY":    dummy_resistance(passives),
        "C_CODE0":    arrays["code0"] + wires["ZC1"],
        **{f"C_BIT{bit}": arrays[f"bit{bit}"] for bit in range(TRIM_BITS)},
        "R_HOLD":     passives["model_hold_kohm"] * 1e3,
        "T_BIAS":     bias[0],
        "T_RDY":      bias[1],
    }


# ============================================================================
# Bench
# ============================================================================

def wake_run(image, folder):
    """The model's wake time and its sequence edges, in ns."""
    run_model(image, folder, "wake", f"+trim={DEFAULT_CODE}")
    settle_us = settle.measure(folder, SETTLE_TOLERANCE, None)["settle_us"]
    edges = read_values(folder / "edges.dat", ["en_ns", "en_l_ns", "rdy_l_ns", "release_ns"])
    return settle_us, edges


def corner_from_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"])}


def bench(corner):
    folder = corner["folder"]
    vdd, vddl = corner["vdd"], corner["vddl"]
    wires = netlist_wires(ROOT / "spice/copquad.spice")
    load = harness_load(ROOT / "benches/harness.spice")

    # block benches, side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = {name: pool.submit(simulate, f"benches/model_{name}.sp", folder / name, corner)
                  for name in ("passives", "cfoa", "bias")}
        texts = {name: job.result() for name, job in blocks.items()}
    passives = values(texts["passives"], PASSIVE_FIGURES, "passives")
    cfoa = values(texts["cfoa"], CFOA_FIGURES, "cfoa")
    swing = swing_limits(folder / "cfoa", vdd)
    bias = bias_times(folder / "bias", vddl)
    parameters = model_parameters(cfoa, passives, wires, load, swing, bias)
    arrays = array_capacitance(passives)

    # The transistors' AC runs go alongside the model's, each one ngspice on
    # one thread, so that the bench takes about half as long.
    runs = [("benches/biquad_ac.sp", "biquad_ac", DEFAULT_CODE),
            ("benches/biquad_modes.sp", "biquad_modes", DEFAULT_CODE)]
    runs += [("benches/biquad_ac.sp", f"biquad_ac_code{code}", code) for code in OTHER_CODES]
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        pending = [pool.submit(simulate, deck, folder / name, corner, code=code)
                   for deck, name, code in runs]

        # model, fully at the default code and for fo alone at the others. The
        # tones of the others span their expected fo, from 1/C, by 1.6 each way.
        image = build_model(folder / "model", parameters, vdd, vddl)
        run_model(image, folder / "model_ac", "ac", "+f_start=2e5", "+f_stop=5e6", "+per_decade=40",
                  f"+trim={DEFAULT_CODE}")
        model = model_ac(folder / "model_ac")
        model_wake, edges = wake_run(image, folder / "model_wake")
        c_default = trim_capacitance(arrays, DEFAULT_CODE) + parameters["CZ"]
        model_codes = {}
        for code in OTHER_CODES:
            expected = model["fo_mhz"] * 1e6 * c_default / (trim_capacitance(arrays, code) + parameters["CZ"])
            run_model(image, folder / f"model_ac_code{code}", "ac", f"+f_start={expected / 1.6:.6g}",
                      f"+f_stop={expected * 1.6:.6g}", "+per_decade=40", "+rest_ns=5000", "+hold_ns=0",
                      f"+trim={code}")
            model_codes[code] = model_fo(folder / f"model_ac_code{code}", model["lp_dc_gain"])

        # all-pass mode, the tones around fo and the reference tone apart
        fo = model["fo_mhz"] * 1e6
        run_model(image, folder / "model_ap", "ac", "+ap=1", f"+f_start={fo / 1.6:.6g}",
                  f"+f_stop={fo * 1.6:.6g}", "+per_decade=40", "+rest_ns=5000", "+hold_ns=0",
                  f"+trim={DEFAULT_CODE}")
        run_model(image, folder / "model_ap_reference", "ac", "+ap=1", f"+f_start={AP_REFERENCE_HZ:g}",
                  f"+f_stop={AP_REFERENCE_HZ:g}", "+per_decade=1", "+rest_ns=5000", "+hold_ns=0",
                  f"+trim={DEFAULT_CODE}")
        model_ap = model_ap_fo_db(folder / "model_ap", folder / "model_ap_reference", model["lp_dc_gain"])

        for job in pending:
            job.result()

    # transistors
    circuit = biquad_ac.measure(folder / "biquad_ac")
    circuit["ap_fo_db"] = biquad_ac.measure(folder / "biquad_modes", all_pass_sweep=True)["ap_fo_db"]
    circuit_offset = values((folder / "biquad_ac/run.log").read_text(), ["lp_offset_mv"], "biquad_ac")
    circuit_codes = {code: biquad_ac.measure(folder / f"biquad_ac_code{code}")["lp_fo_mhz"]
                     for code in OTHER_CODES}

    # The transistor wake takes the model's EN_L and HOLD_L edges, and each
    # one's settling counts from its own release.
    wake_params = {"en_time": f"{edges['en_ns']}n", "en_l_time": f"{edges['en_l_ns']}n",
                   "release_time": f"{edges['release_ns']}n"}
    text = simulate("benches/model_wake.sp", folder / "wake", corner, wake_params)
    model_settle, model_rdy = model_release(folder / "model_wake")
    circuit_settle, circuit_rdy = circuit_release(folder / "wake", text)

    return {
        "fo_error_pct":         error_pct(model["fo_mhz"], circuit["lp_fo_mhz"]),
        "q_error_pct":          error_pct(model["q"], circuit["bp_q"]),
        **{f"fo_error_code{code}_pct": error_pct(model_codes[code], circuit_codes[code])
           for code in OTHER_CODES},
        "lp_dc_error_db":       dc_error_db(model["lp_dc_gain"], circuit["lp_dc_db"]),
        "wake_error_pct":       error_pct(model_settle, circuit_settle),
        "rdy_error_ns":         abs(model_rdy - circuit_rdy),
        "ap_fo_error_db":       ap_error_db(model_ap, circuit["ap_fo_db"]),
        "model_fo_mhz":         model["fo_mhz"],
        "circuit_fo_mhz":       circuit["lp_fo_mhz"],
        **{f"{side}_fo_code{code}_mhz": fo[code] for code in OTHER_CODES
           for side, fo in (("model", model_codes), ("circuit", circuit_codes))},
        "model_q":              model["q"],
        "circuit_q":            circuit["bp_q"],
        "model_lp_dc_db":       20 * math.log10(abs(model["lp_dc_gain"])),
        "circuit_lp_dc_db":     circuit["lp_dc_db"],
        "model_release_us":     model_settle,
        "circuit_release_us":   circuit_settle,
        "model_rdy_ns":         model_rdy,
        "circuit_rdy_ns":       circuit_rdy,
        "model_ap_fo_db":       model_ap,
        "circuit_ap_fo_db":     circuit["ap_fo_db"],
        "model_wake_us":        model_wake,
        "model_lp_offset_mv":   model["lp_offset_mv"],
        "circuit_lp_offset_mv": circuit_offset["lp_offset_mv"],
        "alpha":                parameters["ALPHA"],
        "k":                    parameters["K"],
        "beta":                 parameters["BETA"],
        "rx_kohm":              parameters["RX"] / 1e3,
        "rw_kohm":              parameters["RW"] / 1e3,
        "cz_pf":                parameters["CZ"] * 1e12,
        "rz_mohm":              parameters["RZ"] / 1e6,
        "hp_delay_ns":          parameters["T_HP"] * 1e9,
        "bp_delay_ns":          parameters["T_BP"] * 1e9,
        "lp_delay_ns":          parameters["T_LP"] * 1e9,
        "notch_delay_ns":       parameters["T_NOTCH"] * 1e9,
        "ap_delay_ns":          parameters["T_AP"] * 1e9,
        "r_kohm":               parameters["R"] / 1e3,
        "ri_kohm":              parameters["RI"] / 1e3,
        **{f"c_code{code}_pf": trim_capacitance(arrays, code) * 1e12 for code in (DEFAULT_CODE, *OTHER_CODES)},
        "hold_kohm":            parameters["R_HOLD"] / 1e3,
        "swing_low_v":          parameters["SWING_LOW"],
        "swing_high_v":         parameters["SWING_HIGH"],
        "bias_ns":              parameters["T_BIAS"],
    }


def main():
    argparse.ArgumentParser(description="Model parameters from block benches at the corner in "
                                        "the SIGNOFF_ environment, and the model against the transistors"
                            ).parse_args()
    start = time.monotonic()
    try:
        figures = bench(corner_from_environment())
    except (BenchError, MeasureError) as error:
        sys.exit(f"model: {error}")
    note(f"bench done in {time.monotonic() - start:.1f} s")
    print_figures(figures)


if __name__ == "__main__":
    main()
