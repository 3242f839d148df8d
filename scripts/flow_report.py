#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    Slack, route and derate figures of an ORFS run
# ----------------------------------------------------------------------------
# The slacks are the worst of the per-corner report that flow/corners.tcl adds
# to the final stage, and must agree with the flow's own worst-slack metrics.
# The derate is the least margin that the final SDC sets, early and late, on
# cell and net delays of clock and data paths. A combination that no
# set_timing_derate covers counts as 0 %.

import argparse
import itertools
import json
import re
import shlex
import sys
from pathlib import Path

from wrdata import MeasureError, print_figures

CORNER_LINE = re.compile(r"(\S+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)")
AGREEMENT_NS = 1e-3


def worst_slacks(text, corners):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"corner report line {number} is not 'CORNER setup|hold SLACK': {line!r}")
        corner, check, slack = match.groups()
        if (corner, check) in found:
            raise MeasureError(f"corner report gives {check} at {corner} twice")
        found[corner, check] = float(slack)

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise MeasureError(f"corner report has no {check} slack at {', '.join(missing)}")
        worst[check] = min(found[corner, check] for corner in corners)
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
    for command in sdc_text.splitlines():
        words = shlex.split(command, comments=True)
        if not words or words[0] != "set_timing_derate":
            continue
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

    worst = worst_slacks(read_text(reports / "6_corners.rpt"), corners)
    finish = read_json(logs / "6_report.json")
    for check in ("setup", "hold"):
        flow_worst = metric(finish, f"finish__timing__{check}__ws")
        if abs(flow_worst - worst[check]) > AGREEMENT_NS:
            raise MeasureError(f"{check} slack {worst[check]} ns of the corner report differs from "
                               f"the flow's worst {flow_worst} ns")

    violations = metric(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise MeasureError(f"route violations are not a count: {violations}")

    return {"setup_slack_ns": worst["setup"],
            "hold_slack_ns": worst["hold"],
            "route_violations": int(violations),
            "derate_pct": derate_pct(read_text(results / "6_final.sdc"))}


def main():
    parser = argparse.ArgumentParser(description="Figures of an ORFS run")
    parser.add_argument("work", type=Path, help="the ORFS WORK_HOME of the run")
    parser.add_argument("--design", required=True)
    parser.add_argument("--platform", required=True)
    parser.add_argument("--corners", default="slow,fast")
    arguments = parser.parse_args()
    try:
        found = figures(arguments.work, arguments.design, arguments.platform,
                        arguments.corners.split(","))
    except MeasureError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
