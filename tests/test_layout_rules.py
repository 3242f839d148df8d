# ----------------------------------------------------------------------------
# test_layout_rules.py    LU.b and wide-metal spacing on small drawn cases
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from support import run

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes):
    """Write a one-cell GDS from (layer name, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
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
