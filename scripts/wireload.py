#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wireload.py    Adds estimated wire loads to a cell netlist
# ----------------------------------------------------------------------------
# Usage: wireload.py CELL NETLIST TABLE > OUT
# Each table row "cell net fF estimate" becomes a capacitor from the net to
# VSS inside the cell's subcircuit. A row naming a net that the cell does not
# have, or a cell with no subcircuit, is an error.

import re
import sys


def read_table(path, cell):
    loads = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split(None, 3)
            if len(fields) < 3:
                raise SystemExit(f"{path}:{number}: expected 'cell net fF estimate'")
            if fields[0] != cell:
                continue
            try:
                femto = float(fields[2])
            except ValueError:
                raise SystemExit(f"{path}:{number}: '{fields[2]}' is not a capacitance in fF")
            if not femto > 0:
                raise SystemExit(f"{path}:{number}: capacitance must be positive")
            loads.append((fields[1], femto))
    return loads


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: wireload.py CELL NETLIST TABLE")
    cell, netlist, table = sys.argv[1:]
    text = open(netlist).read()
    lines = text.splitlines()

    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    if start is None:
        raise SystemExit(f"{netlist}: no subcircuit {cell}")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SystemExit(f"{netlist}: subcircuit {cell} has no .ends")

    body = " ".join(lines[start:end]).upper()
    nets = set(re.findall(r"[^\s=()]+", body))
    added = []
    for index, (net, femto) in enumerate(read_table(table, cell)):
        if net.upper() not in nets:
            raise SystemExit(f"{table}: net {net} is not in {cell}")
        added.append(f"CWIRE{index} {net} VSS {femto:g}f")

    header = ["* estimated wire loads from " + table] if added else []
    sys.stdout.write("\n".join(lines[:end] + header + added + lines[end:]) + "\n")


if __name__ == "__main__":
    main()
