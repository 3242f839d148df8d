#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_drc.py    Kit's main KLayout DRC rules on a routed GDS
# ----------------------------------------------------------------------------
# The kit's main rule set runs without its density deck, its extra rules and
# its antenna deck. Density and fill belong to the chip, and the flow checks
# antennas itself. Every marker that the main set writes is counted.

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from wrdata import MeasureError, print_figures

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
OPTIONS = ["--mp=1", "--density_thr=1", "--run_mode=deep",
           "--disable_extra_rules", "--no_density"]
TIME_LIMIT_S = 600

COMPLETED = re.compile(r"KLayout DRC run for tables 'main' completed")
POLYGONS = re.compile(r"Total no\. of polygons in the design is (\d+)")
PIN_POLYGONS = re.compile(r"\b\w+_pin has (\d+) polygons")


def count_markers(text):
    """Markers by rule of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"garbled report database: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise MeasureError("report database lacks its categories or items")

    rules = {category.findtext("name") for category in root.find("categories").findall("category")}
    markers = Counter()
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise MeasureError(f"marker of an undeclared rule {rule!r}")
        markers[rule] += 1
    return markers


def check_log(text):
    """The deck ran to its end over a layout with shapes and pins."""
    if not COMPLETED.search(text):
        raise MeasureError("the deck's log does not show the main rules completed")
    polygons = POLYGONS.findall(text)
    if len(polygons) != 1 or int(polygons[0]) == 0:
        raise MeasureError("the deck's log does not show the layout's polygons")
    if sum(int(count) for count in PIN_POLYGONS.findall(text)) == 0:
        raise MeasureError("the deck saw no pin shapes on the kit's pin layers")


def violations(folder, stem, top, status):
    """Markers by rule of a finished run in FOLDER, its deck's exit STATUS."""
    name = f"{stem}_{top}_main"
    for suffix in (".lyrdb", ".log"):
        if not (folder / (name + suffix)).is_file():
            raise MeasureError(f"missing report: {folder / (name + suffix)}")
    check_log((folder / f"{name}.log").read_text())
    markers = count_markers((folder / f"{name}.lyrdb").read_text())

    # the deck exits 1 on markers and on failures alike
    if status != 0 and not markers:
        raise MeasureError(f"the deck exited with {status} and wrote no markers")
    if status == 0 and markers:
        raise MeasureError("the deck passed but wrote markers")
    return markers


def run_deck(gds, folder, top):
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    if not deck.is_file():
        raise MeasureError(f"no DRC deck at {deck}")
    if not gds.is_file():
        raise MeasureError(f"no GDS at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck), f"--path={gds}", f"--run_dir={folder}",
               f"--topcell={top}", *OPTIONS]
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the deck ran past {TIME_LIMIT_S} s") from None
    (folder / "run_drc.log").write_text(process.stdout + process.stderr)
    return violations(folder, gds.stem, top, process.returncode)


def main():
    parser = argparse.ArgumentParser(description="kit's main KLayout DRC rules on a GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--out", type=Path, required=True, help="run folder of the deck")
    arguments = parser.parse_args()
    try:
        markers = run_deck(arguments.gds, arguments.out, arguments.top)
    except MeasureError as error:
        print(f"flow_drc: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(markers.items()):
        print(f"flow_drc: {rule} {count}", file=sys.stderr)
    print_figures({"klayout_drc_violations": sum(markers.values())})
    return 0


if __name__ == "__main__":
    sys.exit(main())
