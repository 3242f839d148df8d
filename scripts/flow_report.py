#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    Slack, route and derate figures of an ORFS run
# ----------------------------------------------------------------------------
# The slacks are the worst of the per-corner report that flow/corners.tcl adds
# to the final stage. Its setup and hold cover every path and must agree with
# the flow's own worst-slack metrics, and no register-to-register or reset
# check may be worse than them. The derate is the least margin that the final
# SDC sets, early and late, on cell and net delays of clock and data paths. A
# combination that no set_timing_derate covers counts as 0 %.

import argparse
import itertools
import json
import re
import shlex
import sys
from pathlib import Path

from wrdata import MeasureError, print_figures

CHECKS = ("setup", "hold", "reg_setup", "reg_hold", "recovery", "removal")
WITHIN = {"setup": ("reg_setup", "recovery"), "hold": ("reg_hold", "removal")}
CORNER_LINE = re.compile(r"(\S+)\s+(\S+)\s+(-?\d+(?:\.\d+)?)\s+(\S+)\s+(\S+)")
AGREEMENT_NS = 1e-3


def worst_paths(text, corners):
    """Worst path of each check over CORNERS: slack, corner, start and end."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match or match.group(2) not in CHECKS:
            raise MeasureError(f"corner report line {number} is not 'CORNER CHECK SLACK START END': {line!r}")
        corner, check, slack, start, end = match.groups()
        if (corner, check) in found:
            raise MeasureError(f"corner report gives {check} at {corner} twice")
        found[corner, check] = (float(slack), corner, start, end)

    worst = {}
    for check in CHECKS:
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise MeasureError(f"corner report has no {check} slack at {', '.join(missing)}")
        worst[check] = min((found[corner, check] for corner in corners), key=lambda path: path[0])

    for check, parts in WITHIN.items():
        for part in parts:
            if worst[part][0] < worst[check][0] - AGREEMENT_NS:
                raise MeasureError(f"{part} slack {worst[part][0]} ns is below the worst {check} "
                                   f"slack {worst[check][0]} ns")
    return worst


def metric(metrics, key):
    if key not in metrics:
        raise MeasureError(f"metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"metric {key} is not a number: {value!r}")
    return value


# derates
EDGES = ("early", "late")
TYPES = ("cell_delay", "net_delay")
PATHS = ("clock", "data")
TRANSITIONS = ("rise", "fall")


def derate_pct(sdc_text):
    factors = {}
    specific = []
    # write_sdc breaks long commands with a backslash at the end of the line
    for command in re.sub(r"\\\n\s*", " ", sdc_text).splitlines():
        if command.split()[:1] != ["set_timing_derate"]:
            continue
        words = shlex.split(command, comments=True)
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise MeasureError(f"set_timing_derate without a factor: {command!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise MeasureError(f"set_timing_derate factor is not a number: {command!r}") from None
        unknown = flags - set(EDGES + TYPES + PATHS + TRANSITIONS + ("cell_check",))
        if unknown or len(flags & set(EDGES)) != 1:
            raise MeasureError(f"set_timing_derate not understood: {command!r}")
        if "cell_check" in flags and not flags & set(TYPES):
            continue
        edge = (flags & set(EDGES)).pop()
        margin = round(100 * ((1 - factor) if edge == "early" else (factor - 1)), 9)
        if len(values) > 1:
            specific.append(margin)
            continue
        chosen = [tuple(flags & set(group)) or group for group in (TYPES, PATHS, TRANSITIONS)]
        for combination in itertools.product(*chosen):
            factors[(edge, *combination)] = margin

    every = itertools.product(EDGES, TYPES, PATHS, TRANSITIONS)
    return min([factors.get(combination, 0.0) for combination in every] + specific)


# run folder
def read_text(path):
    if not path.is_file():
        raise MeasureError(f"missing report: {path}")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"garbled metrics in {path}: {error}") from None


def figures(work, design, platform, corners, variant="base"):
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant
    results = work / "results" / platform / design / variant

    worst = worst_paths(read_text(reports / "6_corners.rpt"), corners)
    finish = read_json(logs / "6_report.json")
    for check in ("setup", "hold"):
        flow_worst = metric(finish, f"finish__timing__{check}__ws")
        if abs(flow_worst - worst[check][0]) > AGREEMENT_NS:
            raise MeasureError(f"{check} slack {worst[check][0]} ns of the corner report differs from "
                               f"the flow's worst {flow_worst} ns")

    violations = metric(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise MeasureError(f"route violations are not a count: {violations}")

    found = {f"{check}_slack_ns": worst[check][0] for check in CHECKS}
    found["route_violations"] = int(violations)
    found["derate_pct"] = derate_pct(read_text(results / "6_final.sdc"))
    return found, worst


def main():
    parser = argparse.ArgumentParser(description="Figures of an ORFS run")
    parser.add_argument("work", type=Path, help="the ORFS WORK_HOME of the run")
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", required=True)
    parser.add_argument("--corners", default="slow,fast")
    arguments = parser.parse_args()
    try:
        found, worst = figures(arguments.work, arguments.design, arguments.platform,
                               arguments.corners.split(","))
    except MeasureError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for check in CHECKS:
        slack, corner, start, end = worst[check]
        print(f"flow_report: worst {check} {slack:.4f} ns at {corner}, {start} to {end}", file=sys.stderr)
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
