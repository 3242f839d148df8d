#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    Block benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Runs the shortest bench of each block at the crossings and writes a table."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ============================================================================
# Crossings and benches
# ============================================================================
# Transistor corners keep their locked passives at the other supply and
# temperature end. The last four pair the transistors with the opposite
# passives, through the project corners ss_bcs and ff_wcs of
# signoff/copquad.toml.
CROSSINGS = [
    ("ss 3.0 V 85 C",           "ss_cold", 3.0, 85),
    ("ff 3.6 V -40 C",          "ff_hot",  3.6, -40),
    ("ff 3.0 V 85 C",           "ff_hot",  3.0, 85),
    ("ss 3.6 V -40 C",          "ss_cold", 3.6, -40),
    ("ss, bcs, 3.0 V 85 C",     "ss_bcs",  3.0, 85),
    ("ss, bcs, 3.6 V -40 C",    "ss_bcs",  3.6, -40),
    ("ff, wcs, 3.6 V -40 C",    "ff_wcs",  3.6, -40),
    ("ff, wcs, 3.0 V 85 C",     "ff_wcs",  3.0, 85),
]

CONFIG = "signoff/copquad.toml"

# block, its shortest bench
BENCHES = [
    ("cfoa",          "cfoa"),
    ("bias_gen",      "startup"),
    ("follower_trim", "trim_loop"),
    ("level_shifter", "powerdown"),
    ("vddl_detector", "vddl_loss"),
    ("copquad",       "biquad_ac"),
    ("copquad loop",  "loop"),
    ("trim_array",    "trim_step"),
    ("wake_switch",   "wake"),
]

# rows whose limit holds at the typical corner alone
TYPICAL_ONLY = ["main_typical"]

# ============================================================================
# Corners of the configuration
# ============================================================================
def corners(root, config):
    """Names of the [[corner]] entries of a configuration and the files that
    it includes. Raises on a missing or unreadable file."""
    names = set()
    pending = [config]
    while pending:
        path = Path(root) / pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from error
        names.update(corner["name"] for corner in data.get("corner", []))
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
    return names


def missing_corners(root, config, crossings=CROSSINGS):
    """Corners that the crossings use and the configuration lacks."""
    have = corners(root, config)
    return sorted({corner for _, corner, _, _ in crossings} - have)


# ============================================================================
# Output of signoff sim
# ============================================================================
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURES = re.compile(r"^(\S+) (\S+)( [^:]*)?: (.*)$")
IGNORED = re.compile(r"^(Not a sign-off\.|Schematic of |Extracted )")


def parse(text):
    """Rows and their status from what signoff sim printed. A status other
    than met is kept as printed. Raises on a line that it does not know and
    on output without any row."""
    rows = {}
    figures = 0
    for line in text.splitlines():
        line = line.rstrip()
        if not line or IGNORED.match(line):
            continue
        match = ROW.match(line)
        if match:
            name, status, detail = match.groups()
            if status.startswith("met"):
                rows[name] = ("met", detail)
            elif status.startswith("not measured"):
                rows[name] = ("not measured", detail)
            else:
                rows[name] = (status, detail)
            continue
        if FIGURES.match(line):
            figures += 1
            continue
        raise ValueError(f"unparsed line: {line}")
    if not rows:
        raise ValueError("no row in the output")
    return rows


def cell(rows):
    """Table cell: rows met, and each row that was not, with its detail."""
    bad = [(name, status, detail) for name, (status, detail) in sorted(rows.items())
           if status != "met"]
    text = f"{len(rows) - len(bad)} of {len(rows)} met"
    for name, status, detail in bad:
        value = detail.split(" (")[0].split(" at ")[0]
        text += f"; {name} {status} ({value[:60]})"
    return text, not bad


# ============================================================================
# Runs
# ============================================================================
def run_one(root, config, out, bench, crossing):
    label, corner, vdd, temp = crossing
    folder = out / bench / corner / f"v{vdd}_t{temp}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--samples", "0",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (out / "logs").mkdir(parents=True, exist_ok=True)
    log = out / "logs" / f"{bench}_{corner}_v{vdd}_t{temp}.log"
    log.write_text(result.stdout + result.stderr)
    text, good = judge(result.stdout, result.returncode)
    return bench, label, text, good


def judge(output, code):
    """Cell of one run. A row whose limit holds at the typical corner alone is
    left out, and a miss of it alone explains an exit status of 1."""
    try:
        rows = parse(output)
    except ValueError as error:
        return f"did not run: {error}"[:120], False
    typical = {name: rows.pop(name) for name in TYPICAL_ONLY if name in rows}
    if not rows:
        return "no row but the typical-corner rows", False
    text, good = cell(rows)
    explained = code == 1 and good and any(status != "met" for status, _ in typical.values())
    if code != 0 and not explained:
        return f"signoff sim exit {code}; " + text, False
    return text, good


def revision(root):
    """Commit of the run, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


RULE = ".. " + "-" * 76


def table(results, benches, crossings, command, started, commit):
    lines = [
        RULE,
        ".. crossings.rst    Block benches at the crossings of the ranges",
        RULE,
        ".. Generated by scripts/crossings.py (make crossings). Do not edit.",
        "",
        "==============================",
        "Block benches at the crossings",
        "==============================",
        "",
        f"Run: ``{command}`` at {commit}, started {started} UTC, one run of each bench at",
        "each crossing without mismatch samples, with the CFOA extracted and the other",
        "cells on their schematics. Each cell counts the bench's rows that were met and",
        "names every row that was not. main_typical, whose limit holds at the typical",
        "corner alone, is left out.",
        "",
    ]
    for number, (bench_label, bench) in enumerate(benches, 1):
        title = f"{number}. {bench} ({bench_label})"
        lines += [title, "=" * len(title), "",
                  f"The {bench} bench gave the results below at each crossing.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Crossing", "     - Result"]
        for crossing in crossings:
            text, _ = results[(bench, crossing[0])]
            lines += [f"   * - {crossing[0]}", f"     - {text}"]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args()

    root = Path(args.root).resolve()
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    config = Path(CONFIG)
    missing = missing_corners(root, config)
    if missing:
        print(f"crossings: {config} has no corner {', '.join(missing)}", file=sys.stderr)
        return 1

    benches = [b for b in BENCHES if not args.bench or b[1] in args.bench]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    jobs = [(bench, crossing) for _, bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run_one(root, config, out, *job), jobs))

    results = {(bench, label): (text, good) for bench, label, text, good in done}
    command = "make crossings" if not args.bench else "scripts/crossings.py " + " ".join(
        f"--bench {b}" for b in args.bench)
    (root / args.table).write_text(table(results, benches, CROSSINGS, command, started, revision(root)) + "\n")
    failed = sum(1 for _, good in results.values() if not good)
    print(f"crossings: {len(results) - failed} of {len(results)} bench runs met every row; table in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
