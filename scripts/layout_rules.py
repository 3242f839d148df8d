#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py    LU.b, wide-metal spacing and NBulay ties on a GDS
# ----------------------------------------------------------------------------
# Usage: layout_rules.py GDS [--cell NAME] [--layers LYP]
# Prints one line for each rule with its count of violations and the first
# places, and exits 1 when any rule is violated and 2 when the input can't
# be read.

import argparse
import os
import re
import sys

import klayout.db as db

LU_B_DISTANCE = 20.0
SUPPLY        = "VDD"

# rule, layers, width over which the rule applies, parallel run, spacing
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
NEEDED = ["Activ", "pSD", "GatPoly", "Cont", "NWell", "nBuLay"] + METALS + VIAS


class RuleError(Exception):
    pass


def read_layer_map(path):
    """Drawing and text layers of the kit's KLayout layer properties, as
    Metal1 and Metal1.text to (layer, datatype)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")
    layers = {}
    for name, purpose, layer, datatype in re.findall(
            r"<name>\s*(\w+)\.(drawing|text)\s*</name>\s*<source>\s*(\d+)/(\d+)", text):
        layers[name if purpose == "drawing" else f"{name}.text"] = (int(layer), int(datatype))
    for purpose, names in (("drawing", NEEDED), ("text", [f"{metal}.text" for metal in METALS])):
        missing = [name for name in names if name not in layers]
        if missing:
            raise RuleError(f"{path}: no {purpose} layer for " + ", ".join(missing))
    return layers


def read_layout(path, cell_name):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def micron(layout, value):
    return int(round(value / layout.dbu))


def lu_b(layout, cell, layers):
    """N+ Activ farther than 20 um from a P+ tie of its own isolated p-well,
    or of the substrate outside every NBulay and n-well. Each piece of NBulay
    not under NWell is one isolated p-well."""
    activ = region(layout, cell, layers, "Activ")
    psd = region(layout, cell, layers, "pSD")
    nwell = region(layout, cell, layers, "NWell")
    buried = region(layout, cell, layers, "nBuLay")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = micron(layout, LU_B_DISTANCE)
    wells = buried - nwell

    far = (nplus - buried) - (ties - buried).sized(reach)
    for well in wells.each():
        inside = db.Region(well)
        far += (nplus & inside) - (ties & inside).sized(reach)
    return far.merged(), wells.count()


def ring_ties(layout, cell, layers):
    """NBulay that reaches no VDD label of the top cell. NBulay joins the NWell
    over it (its ring), NWell joins the N+ Activ inside it (the ring tap), Cont
    joins Activ outside the gates and GatPoly to Metal1, and the vias lead on
    up to TopMetal2. P+ Activ in an n-well and all Activ outside one join Cont
    only, because toward the wells they are junctions or p-well taps."""
    buried = region(layout, cell, layers, "nBuLay")
    if buried.is_empty():
        return buried, "no NBulay"

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    drawn = {}
    for name in NEEDED:
        index = layout.find_layer(*layers[name])
        drawn[name] = l2n.make_layer(index if index is not None else layout.layer(*layers[name]), name)
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    tap = (diffusion - drawn["pSD"]) & drawn["NWell"]
    other = diffusion - tap
    l2n.register(tap, "tap")
    l2n.register(other, "diffusion")

    stack = [drawn["nBuLay"], drawn["NWell"], tap, drawn["Cont"], drawn["Metal1"]]
    for via, metal in zip(VIAS, METALS[1:]):
        stack += [drawn[via], drawn[metal]]
    for layer in stack + [other, drawn["GatPoly"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(other, drawn["Cont"])
    l2n.connect(drawn["GatPoly"], drawn["Cont"])
    l2n.extract_netlist()

    supply, labels = db.Region(), 0
    for metal in METALS:
        index = layout.find_layer(*layers[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text.string != SUPPLY:
                continue
            labels += 1
            net = l2n.probe_net(drawn[metal], db.Point(shape.text.x, shape.text.y))
            if net is not None:
                supply += l2n.shapes_of_net(net, drawn["nBuLay"], True)
    checked = f"{buried.count()} NBulay to {SUPPLY}" + ("" if labels else f", no {SUPPLY} label in {cell.name}")
    return buried.not_interacting(supply), checked


def wide_spacing(layout, cell, layers, name, width, run, spacing):
    metal = region(layout, cell, layers, name)
    half = micron(layout, width / 2)
    wide = metal.sized(-half).sized(half) & metal
    return metal.separation_check(wide, micron(layout, spacing), False, db.Metrics.Euclidian,
                                  None, micron(layout, run) + 1, None)


def places(layout, shapes, count=3):
    found = []
    for shape in shapes.each():
        box = shape.bbox()
        found.append(f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})")
        if len(found) == count:
            break
    return ", ".join(found)


def check(gds, cell_name, lyp):
    layers = read_layer_map(lyp)
    layout, cell = read_layout(gds, cell_name)
    far, wells = lu_b(layout, cell, layers)
    results = [("LU.b", far.count(), places(layout, far), f"{wells} isolated p-wells and the substrate")]
    untied, checked = ring_ties(layout, cell, layers)
    results.append(("ring tie", untied.count(), places(layout, untied), checked))
    for rule, names, width, run, spacing in WIDE_RULES:
        for name in names:
            errors = wide_spacing(layout, cell, layers, name, width, run, spacing)
            results.append((f"{rule} {name}", errors.count(), places(layout, errors), ""))
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    args = parser.parse_args()
    try:
        results = check(args.gds, args.cell, args.layers)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    failed = 0
    for rule, count, where, checked in results:
        status = "FAIL" if count else "pass"
        print(f"{status}  {rule:16s} {count} violations" + (f" at {where}" if count else "")
              + (f" ({checked})" if checked else ""))
        failed += count
    print(f"layout_rules: {args.gds}: {failed} violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
