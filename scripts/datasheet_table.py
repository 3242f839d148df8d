#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_table.py    Electrical characteristics table from values.csv
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib

HEADER = ["row", "where", "value", "unit"]
VIEW_COLUMNS = ("view", "netlist")
EXTRACTED = re.compile(r"^\* (\S+), extracted by the project$")
STATISTIC = re.compile(r"^(\S+), (\w+) of (\d+) samples$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
CELL_NAMES = {"cfoa": "CFOA"}
SETTING_UNITS = {"temp": " C", "vdd": " V"}
TYPICAL_TEMP = 27.0


# Characteristics in the order of the table, with their datasheet names.
# Every other row checks the design rather than the part, and must be named
# below or belong to one of the groups, so that a new row fails here until
# it is placed.
CHARACTERISTICS = {
    "lp_fo":              "LP pole frequency fo",
    "bp_q":               "Q at BP",
    "bp_q_mismatch":      "Q at BP over mismatch samples",
    "lp_dc_gain":         "LP gain at DC against unity",
    "lp_offset_mean":     "LP offset from VMID",
    "lp_offset_systematic": "LP offset from VMID without mismatch",
    "lp_offset_max":      "LP offset from VMID over mismatch samples",
    "lp_offset":          "LP offset sigma, untrimmed",
    "notch_position":     "Notch frequency over LP fo",
    "notch_depth_balanced": "Notch depth below the notch passband",
    "notch_passband_low": "NOTCH gain at 1 kHz",
    "notch_passband_high": "NOTCH gain at five times fo",
    "hp_passband":        "HP gain at five times fo",
    "ap_flatness":        "AP magnitude ripple, 1 kHz to five times fo",
    "ap_phase":           "AP phase change from DC to fo",
    "ap_toggle_settle":   "NOTCH settling after AP_L changes",
    "ap_toggle_lp":       "LP disturbance while AP_L changes",
    "lp_thd":             "LP THD at 100 kHz, 0.6 Vpp",
    "lp_thd_mismatch":    "LP THD over mismatch samples",
    "lp_noise":           "LP output noise, 1 kHz to 2 MHz",
    "psrr_lp_1k":         "Rejection of VDD at LP, 1 kHz",
    "psrr_lp_1k_45":      "Rejection of VDD at LP, 1 kHz, project target",
    "psrr_lp_1m":         "Rejection of VDD at LP, 1 MHz",
    "power":              "Active power at 3.3 V and 27 C",
    "power_every_corner": "Active power",
    "powerdown_current":  "Supply current, powered down",
    "powerdown_novddl":   "Supply current, powered down without VDDL",
    "vddl_loss_current":  "Supply current 10 us after VDDL is lost while running",
    "wake_settle":        "Wake time, enable to LP within 1 %",
    "wake_hold_counts":   "Wake time at hold counts 1 and 15",
    "wake_slow_hot":      "Wake time at ss_cold and 85 C after 40 us powered down",
    "wake_vdd_after_en":  "Wake time with en high before VDD, from VDD",
    "trim_fo":            "LP fo at the searched trim code, 27 C",
    "trim_fo_low":        "Lowest LP fo at the searched code, -40 to 85 C",
    "trim_fo_high":       "Highest LP fo at the searched code, -40 to 85 C",
    "trim_q_low":         "Lowest Q at the searched code, -40 to 85 C",
    "trim_q_high":        "Highest Q at the searched code, -40 to 85 C",
    "trim_noise":         "LP output noise at the searched code, 85 C",
}
VERIFICATION = {
    "main_typical", "loop_stability", "loop_gain_margin", "trim_phase_margin",
    "trim_gain_margin", "powerdown_held", "powerdown_held_novddl", "vddl_loss_held",
    "wake_sequence", "wake_vdd_after_en_sequence", "rppd_thermal_noise",
    "trim_code_range", "trim_step", "trim_switch_tau", "notch_ratio", "notch_depth",
    "hp_gain", "ap_lp_fo", "ap_bp_q", "mode_gate_ron",
}
VERIFICATION_GROUPS = ("bias_", "cfoa_", "model_", "logic_", "flow_")


class TableError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def load_config(path):
    """The configuration with its included files; their lists add up."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")

    included = config.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name).items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            else:
                merged.setdefault(key, value)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key].extend(value)
        else:
            merged[key] = value
    return merged


def characteristics(specs):
    """Characteristic rows of the configuration in the table's order."""
    names = [spec["name"] for spec in specs]
    for name in names:
        if name not in CHARACTERISTICS and name not in VERIFICATION \
                and not name.startswith(VERIFICATION_GROUPS):
            raise TableError(f"row {name} is neither a characteristic nor a verification row")
    return [name for name in CHARACTERISTICS if name in names]


# ============================================================================
# Values
# ============================================================================

def read_values(path):
    """Rows of one values.csv as (row, where, value, unit, view)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0][:4] != HEADER or len(lines[0]) != 5 \
            or lines[0][4] not in VIEW_COLUMNS:
        raise TableError(f"{path}: header is not {','.join(HEADER)},view")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise TableError(f"{path} line {number}: {len(fields)} fields, expected 5")
        row, where, text, unit, view = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: not a number: {text[:40]}")
        if not math.isfinite(value) or not row or not where or not view:
            raise TableError(f"{path} line {number}: empty or non-finite field")
        values.append((row, where, value, unit, view))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def extracted_cells(run, bench):
    """Cells that every run of BENCH simulated as extracted."""
    folder = os.path.join(run, bench)
    if not os.path.isdir(folder):
        raise TableError(f"no run folder {folder}")
    found = None
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "cells.spice")
        if not os.path.isdir(os.path.join(folder, name)):
            continue
        try:
            with open(path) as handle:
                cells = {match.group(1) for match in map(EXTRACTED.match, handle) if match}
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}")
        if found is not None and cells != found:
            raise TableError(f"runs of {bench} differ in their extracted cells")
        found = cells
    if found is None:
        raise TableError(f"{folder} holds no run")
    return found


def view_text(view, cells):
    if view == "schematic" and cells:
        names = ", ".join(CELL_NAMES.get(cell, cell) for cell in sorted(cells))
        return f"extracted {names}, other cells schematic"
    return view


# ============================================================================
# Table
# ============================================================================

def number(value):
    return f"{value:.4g}" if value is not None else ""


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = ""
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def is_typical(where, corners):
    """A tt value at 27 C and tt's own supply, whatever else it sets."""
    fields = where.split()
    if fields[0] != "tt" or "tt" not in corners:
        return False
    for field in fields[1:]:
        key, equals, setting = field.partition("=")
        if not equals:
            return False
        if key in ("temp", "vdd"):
            own = TYPICAL_TEMP if key == "temp" else corners["tt"]["vdd"]
            try:
                if float(setting) != float(own):
                    return False
            except ValueError:
                return False
    return True


def conditions(entries):
    """Corners and settings that a row's values cover."""
    corners, settings = [], {}
    for where, _, _ in entries:
        statistic = STATISTIC.match(where)
        sample = SAMPLE.match(where)
        if statistic or sample:
            corners.append((statistic or sample).group(1))
            continue
        fields = where.split()
        corners.append(fields[0])
        for field in fields[1:]:
            key, _, setting = field.partition("=")
            settings.setdefault(key, [])
            if setting not in settings[key]:
                settings[key].append(setting)
    text = ", ".join(dict.fromkeys(corners))
    for key, chosen in settings.items():
        text += f"; {key} " + ", ".join(chosen) + SETTING_UNITS.get(key, "")
    return text


def summarise(spec, entries, corners):
    """Minimum, typical, maximum and view of one row's values."""
    views = {view for _, _, view in entries}
    if len(views) != 1:
        raise TableError(f"row {spec['name']} mixes views: {', '.join(sorted(views))}")
    view = views.pop()
    values = [value for _, value, _ in entries]

    statistic = [STATISTIC.match(where) for where, _, _ in entries]
    if any(statistic):
        if len(entries) != 1:
            raise TableError(f"row {spec['name']}: a statistic and other values")
        match = statistic[0]
        return None, values[0], None, f"{view}, {match.group(2)} of {match.group(3)} " \
                                      f"mismatch samples at {match.group(1)}"

    samples = [SAMPLE.match(where) for where, _, _ in entries]
    if any(samples):
        if not all(samples):
            raise TableError(f"row {spec['name']}: mismatch samples and corner values")
        return min(values), None, max(values), f"{view}, {len(values)} mismatch samples"

    typical = [value for where, value, _ in entries if is_typical(where, corners)]
    return min(values), typical[0] if len(typical) == 1 else None, max(values), view


def cell(text):
    return str(text).replace("\n", " ").strip() or " "


def write_table(config, value_files, label, generator, name="datasheet_table.rst"):
    specs = config.get("spec", [])
    names = [spec["name"] for spec in specs]
    if len(set(names)) != len(names):
        raise TableError("a row name appears twice in the configuration")
    shown = characteristics(specs)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}

    # values by row, each with its view
    rows = {name: [] for name in names}
    seen = set()
    for path in value_files:
        run = os.path.dirname(path) or "."
        for row, where, value, unit, view in read_values(path):
            if row not in rows:
                raise TableError(f"{path}: row {row} is not in the configuration")
            spec = specs[names.index(row)]
            if unit != spec.get("unit", ""):
                raise TableError(f"{path}: row {row} in {unit or 'no unit'}, "
                                 f"the configuration says {spec.get('unit') or 'none'}")
            if (row, where) in seen:
                raise TableError(f"{path}: row {row} at {where} given twice")
            seen.add((row, where))
            bench = spec["figure"].split(".")[0]
            rows[row].append((where, value, view_text(view, extracted_cells(run, bench))))

    source = f"Generated by {generator} from {', '.join(value_files)} ({label}). " \
             "Do not edit by hand."
    lead = f"The electrical characteristics below come from the {label}. Minimum and " \
           "maximum are taken over every corner, temperature and setting that a row " \
           "covers, and typical is the tt value at 27 C and 3.3 V where the row has one. " \
           "A row that the run did not measure says so. Rows that check the design " \
           "rather than state a figure of the part are left out."
    rule = ".. " + "-" * 76
    lines = [rule, f".. {name}    Electrical characteristics of the datasheet", rule,
             ".. " + textwrap.fill(source, 76, subsequent_indent="   ",
                                   break_long_words=False, break_on_hyphens=False),
             "",
             textwrap.fill(lead, 78),
             "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 30 7 7 7 5 12 18 14",
        "",
    ]
    heading = ["Characteristic", "Min", "Typ", "Max", "Unit", "Limit", "Conditions", "View"]
    table = [heading]
    for spec in (specs[names.index(row)] for row in shown):
        entries = rows[spec["name"]]
        about = f"{CHARACTERISTICS[spec['name']]} (``{spec['name']}``)"
        if entries:
            low, typical, high, view = summarise(spec, entries, corners)
            where = conditions(entries)
        else:
            low = typical = high = None
            view, where = "not measured in this run", ""
        table.append([about, number(low), number(typical), number(high),
                      spec.get("unit", ""), limit_text(spec), where, view])
    for row in table:
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(text)}" for text in row[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="datasheet table from spec/values.csv")
    parser.add_argument("values", nargs="+", help="values.csv of the run, then any more")
    parser.add_argument("--run", required=True, help="the run, as the table names it")
    parser.add_argument("--config", default="signoff/copquad.toml", help="sign-off configuration")
    parser.add_argument("--out", default="doc/datasheet_table.rst", help="RST file written")
    arguments = parser.parse_args()
    try:
        text = write_table(load_config(arguments.config), arguments.values, arguments.run,
                           "scripts/datasheet_table.py", os.path.basename(arguments.out))
    except (TableError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"wrote {arguments.out} from {', '.join(arguments.values)}")


if __name__ == "__main__":
    main()
