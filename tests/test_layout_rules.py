# ----------------------------------------------------------------------------
# test_layout_rules.py    Layout rules on drawn cases and the drawn CFOA
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from support import CASES, ROOT, run

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, labels=()):
    """Write a one-cell GDS from (layer name, x0, y0, x1, y1) in um and
    (layer name, text, x, y) labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def violations(result, rule):
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) > 3 and " ".join(fields[1:3]) == rule:
            return int(fields[3])
        if len(fields) > 2 and fields[1] == rule and fields[2].isdigit():
            return int(fields[2])
    raise AssertionError(f"no line for {rule} in:\n{result.stdout}{result.stderr}")


def nplus_and_tie(distance):
    # 2 x 2 um N+ Activ, its far edge 'distance' from a P+ tie
    return [("Activ", 0, 0, 2, 2),
            ("Activ", 2 + distance, 0, 2.3 + distance, 2),
            ("pSD", 1.9 + distance, -0.1, 2.4 + distance, 2.1)]


@pytest.mark.parametrize("distance, count", [(17.5, 0), (18.5, 1)])
def test_lu_b_tap_distance(tmp_path, distance, count):
    # the N+ edge at x = 0 lies distance + 2 from the tie
    result = run("layout_rules", draw(tmp_path / "lu.gds", nplus_and_tie(distance)))
    assert violations(result, "LU.b") == count
    assert result.code == (1 if count else 0)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    shapes = nplus_and_tie(30) + [("NWell", -1, -1, 3, 3)]
    result = run("layout_rules", draw(tmp_path / "lu.gds", shapes))
    assert violations(result, "LU.b") == 0 and result.code == 0


def test_lu_b_isolated_well_needs_its_own_tap(tmp_path):
    # the tie sits beside the N+ but outside the NBulay under it
    shapes = nplus_and_tie(3) + [("nBuLay", -1, -1, 3, 3)]
    result = run("layout_rules", draw(tmp_path / "lu.gds", shapes))
    assert violations(result, "LU.b") == 1 and result.code == 1


# ============================================================================
# LU.b, each isolated well on its own taps
# ============================================================================

def isolated_well(x0, x1):
    # NBulay from x0 to x1, 10 um high, under a 1 um NWell ring on its edge
    return [("nBuLay", x0, 0, x1, 10),
            ("NWell", x0 - 0.5, -0.5, x1 + 0.5, 0.5), ("NWell", x0 - 0.5, 9.5, x1 + 0.5, 10.5),
            ("NWell", x0 - 0.5, 0.5, x0 + 0.5, 9.5), ("NWell", x1 - 0.5, 0.5, x1 + 0.5, 9.5)]


def nplus(x):
    return [("Activ", x, 4, x + 2, 6)]


def ptap(x):
    return [("Activ", x, 4, x + 0.3, 6), ("pSD", x - 0.1, 3.9, x + 0.4, 6.1)]


def mirrored(shapes):
    return [(name, -x1, y0, -x0, y1) for name, x0, y0, x1, y1 in shapes]


def two_wells(own_tap):
    # well A from 0 to 30 um with its N+ at its right end, well B beside it
    # with its tap 5 um from that N+
    return (isolated_well(0, 30) + nplus(26) + ptap(own_tap)
            + isolated_well(32, 42) + ptap(33) + nplus(38))


@pytest.mark.parametrize("own_tap, count", [(2, 1), (7.5, 1), (8.5, 0), (23, 0)])
@pytest.mark.parametrize("mirror", [False, True])
def test_lu_b_counts_only_the_wells_own_taps(tmp_path, own_tap, count, mirror):
    # A's own tap at 2, 7.5 or 8.5 um leaves the far edge of A's N+ 25.7,
    # 20.2 or 19.2 um away
    shapes = two_wells(own_tap)
    result = run("layout_rules", draw(tmp_path / "wells.gds", mirrored(shapes) if mirror else shapes))
    # the rings are left untied, which the ring tie reports
    assert violations(result, "LU.b") == count, result.stdout
    assert "(2 isolated p-wells and the substrate)" in result.stdout
    if count:
        x = float(re.search(r"LU.b .* at \(([-\d.]+),", result.stdout).group(1))
        assert 26 < abs(x) <= 28 and (x < 0) == mirror


@pytest.mark.parametrize("tie, count", [(-33, 1), (-27, 0)])
def test_lu_b_substrate_ignores_a_wells_tap(tmp_path, tie, count):
    # substrate N+ 11.3 um from a well's tap, and 24.7 or 18.7 um from a substrate tie
    shapes = isolated_well(0, 30) + ptap(1) + nplus(20) + ptap(21) + nplus(-10) + ptap(tie)
    result = run("layout_rules", draw(tmp_path / "lu.gds", shapes))
    assert violations(result, "LU.b") == count, result.stdout
    assert ("(-9.000, 5.000)" in result.stdout) == bool(count)


# ============================================================================
# Ring tie, each NBulay and its ring on the VDD label
# ============================================================================

def ring_tap(x, via=True, kind="N+"):
    # N+ tap in the ring's left side, Cont to Metal1, Via1 to the Metal2 track
    shapes = [("Activ", x - 0.4, 4, x + 0.4, 6), ("Cont", x - 0.1, 4.9, x + 0.1, 5.1),
              ("Metal1", x - 0.4, 4.5, x + 0.4, 5.5)]
    if kind == "P+":
        shapes.append(("pSD", x - 0.45, 3.95, x + 0.45, 6.05))
    if via:
        shapes.append(("Via1", x - 0.1, 4.9, x + 0.1, 5.1))
    return shapes


TRACK = [("Metal2", -20, 4.6, 33, 5.4)]
LABEL = [("Metal2.text", "VDD", -19, 5)]


@pytest.mark.parametrize("tied, places", [
    ((True, True), []),
    ((False, True), ["(5.000, 5.000)"]),
    ((True, False), ["(25.000, 5.000)"]),
    ((False, False), ["(5.000, 5.000)", "(25.000, 5.000)"]),
])
def test_ring_tie_finds_each_untied_well(tmp_path, tied, places):
    shapes = TRACK[:]
    for x0, via in zip((0, 20), tied):
        shapes += isolated_well(x0, x0 + 10) + ring_tap(x0, via)
    result = run("layout_rules", draw(tmp_path / "rings.gds", shapes, LABEL))
    assert violations(result, "ring tie") == len(places), result.stdout
    assert result.code == (1 if places else 0)
    assert "(2 NBulay to VDD)" in result.stdout
    for place in places:
        assert place in result.stdout


@pytest.mark.parametrize("case", ["P+ tap", "ring beside the NBulay", "label off the metal", "VSS label"])
def test_ring_tie_needs_the_whole_path(tmp_path, case):
    well = isolated_well(0, 10)
    tap = ring_tap(0, kind="P+" if case == "P+ tap" else "N+")
    label = LABEL
    if case == "ring beside the NBulay":
        well = [("nBuLay", 1, 1, 9, 9)] + well[1:]
    if case == "label off the metal":
        label = [("Metal2.text", "VDD", -19, 7)]
    if case == "VSS label":
        label = [("Metal2.text", "VSS", -19, 5)]
    result = run("layout_rules", draw(tmp_path / "ring.gds", TRACK + well + tap, label))
    assert violations(result, "ring tie") == 1 and result.code == 1, result.stdout
    if case == "VSS label":
        assert "no VDD label in case" in result.stdout


def test_ring_tie_finds_nbulay_without_a_ring(tmp_path):
    shapes = TRACK + isolated_well(0, 10) + ring_tap(0) + [("nBuLay", 30, 0, 40, 10)]
    result = run("layout_rules", draw(tmp_path / "ring.gds", shapes, LABEL))
    assert violations(result, "ring tie") == 1 and "(35.000, 5.000)" in result.stdout


def pair(layer, width, gap, run_length, other=0.3):
    return [(layer, 0, 0, width, run_length), (layer, width + gap, 0, width + gap + other, run_length)]


@pytest.mark.parametrize("layer, width, gap, run_length, rule, count", [
    ("Metal1", 0.5, 0.20, 5, "M1.e Metal1", 1),
    ("Metal1", 0.5, 0.22, 5, "M1.e Metal1", 0),
    ("Metal1", 0.5, 0.20, 0.9, "M1.e Metal1", 0),
    ("Metal1", 0.3, 0.20, 5, "M1.e Metal1", 0),
    ("Metal2", 0.4, 0.23, 5, "Mn.e Metal2", 1),
    ("Metal2", 0.4, 0.24, 5, "Mn.e Metal2", 0),
    ("Metal2", 0.39, 0.23, 5, "Mn.e Metal2", 0),
    ("Metal3", 10.5, 0.5, 12, "Mn.f Metal3", 1),
    ("Metal3", 10.5, 0.6, 12, "Mn.f Metal3", 0),
    ("Metal3", 10.5, 0.5, 9, "Mn.f Metal3", 0),
    ("TopMetal2", 5.5, 4.9, 60, "TM2.bR TopMetal2", 1),
    ("TopMetal2", 5.5, 5.0, 60, "TM2.bR TopMetal2", 0),
    ("TopMetal2", 5.5, 4.9, 45, "TM2.bR TopMetal2", 0),
])
def test_wide_metal_spacing(tmp_path, layer, width, gap, run_length, rule, count):
    other = 3.0 if layer == "TopMetal2" else 0.3
    result = run("layout_rules", draw(tmp_path / "metal.gds", pair(layer, width, gap, run_length, other)))
    assert violations(result, rule) == count, result.stdout
    assert result.code == (1 if count else 0)


def test_wide_shape_on_the_right_is_found_too(tmp_path):
    shapes = [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.5, 0, 1.1, 5)]
    result = run("layout_rules", draw(tmp_path / "metal.gds", shapes))
    assert violations(result, "M1.e Metal1") == 1 and result.code == 1


def test_missing_layout_fails(tmp_path):
    result = run("layout_rules", tmp_path / "none.gds")
    assert result.code == 2 and "no layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    result = run("layout_rules", path)
    assert result.code == 2 and "cannot read" in result.stderr


def test_layer_map_without_metal_fails(tmp_path):
    lyp = tmp_path / "short.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0</source></properties></layer-properties>\n")
    result = run("layout_rules", draw(tmp_path / "lu.gds", nplus_and_tie(3)), "--layers", lyp)
    assert result.code == 2 and "no drawing layer for" in result.stderr


# ============================================================================
# Drawn CFOA with MN7's ring untied
# ============================================================================

@pytest.fixture(scope="module")
def floating_ring(tmp_path_factory):
    """The CFOA drawn by Magic, as the Makefile does, from a copy of
    layout/cfoa with the floating-ring patch applied."""
    folder = tmp_path_factory.mktemp("floating_ring")
    shutil.copytree(ROOT / "layout" / "cfoa", folder / "layout" / "cfoa")
    subprocess.run(["git", "apply", str(CASES / "layout_rules" / "mn7_ring_floating.patch")],
                   cwd=folder, check=True)
    subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "build/gds/cfoa.gds"],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    return folder


def widest_well(path):
    """Box of the widest piece of NBulay outside NWell, which is MN7's p-well."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    shapes = {name: db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name])))
              for name in ("nBuLay", "NWell", "Activ", "pSD")}
    well = max((shapes["nBuLay"] - shapes["NWell"]).each(), key=lambda polygon: polygon.bbox().width())
    return layout, cell, shapes, well.bbox()


def place(result, rule):
    match = re.search(rf"FAIL  {re.escape(rule)} +\d+ violations at \(([-\d.]+), ([-\d.]+)\)", result.stdout)
    assert match, result.stdout
    return db.DPoint(float(match.group(1)), float(match.group(2)))


def test_floating_ring_fails_the_ring_tie(floating_ring):
    gds = floating_ring / "build" / "gds" / "cfoa.gds"
    result = run("layout_rules", gds, "--cell", "cfoa")
    assert violations(result, "ring tie") == 1 and result.code == 1, result.stdout
    assert violations(result, "LU.b") == 0
    layout, cell, shapes, well = widest_well(gds)
    assert well.to_dtype(layout.dbu).contains(place(result, "ring tie"))


def test_floating_ring_is_refused_by_isolwells(floating_ring):
    schematic = ROOT / "build" / "xschem" / "cfoa.spice"
    assert schematic.is_file(), "make netlists writes the schematic netlist"
    (floating_ring / "build" / "xschem").mkdir()
    shutil.copy(schematic, floating_ring / "build" / "xschem")
    subprocess.run(["signoff", "extract", "layout/cfoa/extract.toml", "cfoa"],
                   cwd=floating_ring, check=True, capture_output=True, timeout=120)
    gds = floating_ring / "build" / "gds"
    wells = [line.split() for line in (gds / "cfoa_wells.txt").read_text().splitlines()
             if not line.startswith("#")]
    assert [ring for net, ring, *_ in wells if ring != "VDD"] == [ring for net, ring, *_ in wells if net == "W"]
    result = run("isolwells", gds / "cfoa_wells.txt", floating_ring / "build" / "extracted" / "cfoa.spice",
                 floating_ring / "out.spice", floating_ring / "leak.spice",
                 "--nwells", gds / "cfoa_nwells.txt", "--schematic", floating_ring / "build" / "xschem" / "cfoa.spice")
    assert result.code != 0 and not (floating_ring / "out.spice").exists()
    assert re.search(r"NBulay net \S+# is not a net of the schematic", result.stderr), result.stderr


def test_well_tapped_at_one_end_fails_lu_b(floating_ring, tmp_path):
    # MN7's p-well taps kept within 3 um of its left end, the taps of the
    # neighbouring wells left as drawn
    layout, cell, shapes, well = widest_well(floating_ring / "build" / "gds" / "cfoa.gds")
    cut = db.Region(db.Box(well.left + int(3 / layout.dbu), well.bottom, well.right, well.top))
    activ = layout.find_layer(*LAYERS["Activ"])
    kept = shapes["Activ"] - (shapes["Activ"] & shapes["pSD"] & cut)
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(kept)
    layout.write(str(tmp_path / "cut.gds"))
    result = run("layout_rules", tmp_path / "cut.gds", "--cell", "cfoa")
    assert violations(result, "LU.b") == 1, result.stdout
    assert well.to_dtype(layout.dbu).contains(place(result, "LU.b"))
