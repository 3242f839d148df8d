#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# isolwells.py    Isolated-well junctions that Magic does not extract
# ----------------------------------------------------------------------------
# Usage: isolwells.py WELLS EXTRACTED OUT_EXTRACTED OUT_LEAKAGE --schematic SPICE
#                     [--nwells NWELLS]
# WELLS lists "net ring width_um length_um" for each isolated p-well, as the
# layout driver writes it, with the NBulay node as Magic names it. The kit's
# isolbox gives each well's two junction capacitances at tt and 27 C: p-well
# to NBulay with the p-well at VDD/2 and NBulay at VDD, and NBulay to
# substrate with the p-well shorted to NBulay. NWELLS lists the follower PMOS
# n-wells as "net width_um length_um". The kit has no model of a plain n-well,
# so each takes the isolbox's outer junction to the substrate at VDD/2. Both
# are added as capacitors to the extracted cell, which OUT_EXTRACTED receives.
# OUT_LEAKAGE is a subcircuit cfoa_wells (VDD VSS) of the same isolboxes for
# the power-down testbench. Every well net must be a net of the schematic
# netlist SPICE, so a ring that reaches no label, which Magic names itself,
# is refused.

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

FREQUENCY = 1e6


def read_wells(path, columns):
    """Rows of the well list, the nets as text and the sizes as numbers."""
    try:
        table = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    wells = []
    for number, line in enumerate(table, 1):
        # Magic's own node names end in '#', so only a '#' after a space opens a comment.
        fields = re.sub(r"(^|\s)#.*", "", line).split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise SystemExit(f"{path}:{number}: expected '{' '.join(columns)}'")
        try:
            width, length = float(fields[-2]), float(fields[-1])
        except ValueError:
            raise SystemExit(f"{path}:{number}: size is not a number")
        if not (width > 2.1 and length > 2.1):
            raise SystemExit(f"{path}:{number}: an isolbox must be wider than 2.1 um")
        wells.append((*fields[:-2], width, length))
    if not wells:
        raise SystemExit(f"{path}: no wells")
    return wells


def read_cell(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}")
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s", line, re.I)), None)
    if start is None:
        raise SystemExit(f"{path}: no subcircuit")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SystemExit(f"{path}: subcircuit has no .ends")
    nets = {}
    for line in lines[start:end]:
        if not line.split() or line.startswith("*") or "=" in line.split()[0]:
            continue
        for token in line.split()[1:]:
            if "=" not in token:
                nets.setdefault(token.upper(), token)
    return lines, start, end, nets


def junctions(wells, vdd, kit, nwells=()):
    """Return (p-well to NBulay, NBulay to substrate) in farads for each well,
    and the junction to the substrate of each n-well."""
    deck = ["isolbox junction capacitance",
            f".lib {kit}/ngspice/models/cornerDIO.lib dio_tt",
            ".temp 27",
            f"VSUP nbl 0 {vdd}"]
    for index, (*_, width, length) in enumerate(wells):
        deck += [f"VPW{index} pw{index} 0 dc {vdd / 2} ac 1",
                 f"XPW{index} pw{index} nbl 0 isolbox w={width}u l={length}u",
                 f"VNB{index} nb{index} 0 dc {vdd} ac 1",
                 f"XNB{index} nb{index} nb{index} 0 isolbox w={width}u l={length}u"]
    for index, (*_, width, length) in enumerate(nwells):
        deck += [f"VNW{index} nw{index} 0 dc {vdd / 2} ac 1",
                 f"XNW{index} nw{index} nw{index} 0 isolbox w={width}u l={length}u"]
    names = []
    for index in range(len(wells)):
        names += [f"i(vpw{index})", f"i(vnb{index})"]
    names += [f"i(vnw{index})" for index in range(len(nwells))]
    deck += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    deck += [f"print imag({name})" for name in names]
    deck += [".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "isolbox.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    if run.returncode != 0:
        raise SystemExit("isolwells.py: ngspice failed\n" + run.stdout[-2000:] + run.stderr[-2000:])
    values = {}
    for match in re.finditer(r"imag\((i\(v\w+\))\)\s*=\s*(\S+)", run.stdout, re.I):
        values[match.group(1).lower()] = abs(float(match.group(2))) / (2 * math.pi * FREQUENCY)
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit("isolwells.py: ngspice printed no value for " + ", ".join(missing))
    return ([(values[f"i(vpw{index})"], values[f"i(vnb{index})"]) for index in range(len(wells))],
            [values[f"i(vnw{index})"] for index in range(len(nwells))])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wells")
    parser.add_argument("extracted")
    parser.add_argument("out_extracted")
    parser.add_argument("out_leakage")
    parser.add_argument("--nwells")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")

    wells = read_wells(args.wells, ["net", "ring", "width_um", "length_um"])
    nwells = read_wells(args.nwells, ["net", "width_um", "length_um"]) if args.nwells else []
    named = [("p-well", net) for net, ring, *_ in wells] + [("NBulay", ring) for net, ring, *_ in wells]
    named += [("n-well", net) for net, *_ in nwells]
    schematic = read_cell(args.schematic)[3]
    for kind, net in named:
        if net.upper() not in schematic:
            raise SystemExit(f"{args.wells}: {kind} net {net} is not a net of the schematic {args.schematic}")
    lines, start, end, nets = read_cell(args.extracted)
    for net in [net for kind, net in named] + ["VDD", "VSS"]:
        if net.upper() not in nets:
            raise SystemExit(f"{args.extracted}: net {net} is not in the cell")
    vss = nets["VSS"]
    caps, nwell_caps = junctions(wells, args.vdd, kit, nwells)

    added = [f"* isolated-well junctions from {args.wells}, kit isolbox at tt, 27 C"]
    for index, ((net, ring, width, length), (well, buried)) in enumerate(zip(wells, caps)):
        added.append(f"Cisow{index} {nets[net.upper()]} {nets[ring.upper()]} {well * 1e15:.3f}f")
        added.append(f"Cisob{index} {nets[ring.upper()]} {vss} {buried * 1e15:.3f}f")
    if nwells:
        added.append(f"* n-well junctions from {args.nwells}, isolbox outer junction at tt, 27 C")
    for index, ((net, width, length), well) in enumerate(zip(nwells, nwell_caps)):
        added.append(f"Cnwell{index} {nets[net.upper()]} {vss} {well * 1e15:.3f}f")
    with open(args.out_extracted, "w") as out:
        out.write("\n".join(lines[:end] + added + lines[end:]) + "\n")

    leakage = ["* isolated wells of one cfoa, from " + args.wells,
               "* Each p-well is taken to VSS and each n-well to VDD, which gives its",
               "* junction the whole supply and so bounds the leakage from above.",
               ".subckt cfoa_wells VDD VSS"]
    for index, (net, ring, width, length) in enumerate(wells):
        leakage.append(f"XISO{index} VSS VDD VSS isolbox w={width:g}u l={length:g}u")
    for index, (net, width, length) in enumerate(nwells):
        leakage.append(f"XNW{index} VDD VDD VSS isolbox w={width:g}u l={length:g}u")
    leakage.append(".ends cfoa_wells")
    with open(args.out_leakage, "w") as out:
        out.write("\n".join(leakage) + "\n")

    for (net, ring, width, length), (well, buried) in zip(wells, caps):
        print(f"{net:5s} {width:7.2f} x {length:6.2f} um  {well * 1e15:6.1f} fF to NBulay on {ring}  "
              f"{buried * 1e15:6.1f} fF NBulay to substrate", file=sys.stderr)
    for (net, width, length), well in zip(nwells, nwell_caps):
        print(f"{net:5s} {width:7.2f} x {length:6.2f} um  {well * 1e15:6.1f} fF n-well to substrate",
              file=sys.stderr)


if __name__ == "__main__":
    main()
