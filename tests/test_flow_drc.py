# ----------------------------------------------------------------------------
# test_flow_drc.py    Kit's DRC count on the sequencer's own flop
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_drc  # noqa: E402
from support import assert_fails, run  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
FLOP = "sg13g2_dfrbpq_1"
BOUNDARY = (189, 4)


def flop_pair(path, gap_um):
    """Two of the sequencer's flops in a row, GAP_UM apart."""
    cells = db.Layout()
    cells.read(str(CELLS))
    layout = db.Layout()
    layout.dbu = cells.dbu
    top = layout.create_cell("copquad_seq")
    flop = layout.create_cell(FLOP)
    flop.copy_tree(cells.cell(FLOP))
    width = flop.bbox_per_layer(layout.layer(*BOUNDARY)).width()
    top.insert(db.CellInstArray(flop.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(flop.cell_index(), db.Trans(width + round(gap_um / layout.dbu), 0)))
    layout.write(str(path))
    return path


def deck(gds, folder):
    return run("flow_drc", gds, "--top", "copquad_seq", "--out", folder)


# ============================================================================
# Known answers from the kit's deck
# ============================================================================

def test_abutted_flops_are_clean(tmp_path):
    result = deck(flop_pair(tmp_path / "pair.gds", 0.0), tmp_path / "drc")
    assert result.code == 0, result.stderr
    assert result.figures == {"klayout_drc_violations": 0}


def test_flops_0u1_apart_break_spacing(tmp_path):
    # the supply rails on Metal1 and the taps on Activ, at the top and bottom
    result = deck(flop_pair(tmp_path / "pair.gds", 0.1), tmp_path / "drc")
    assert result.code == 0, result.stderr
    assert result.figures == {"klayout_drc_violations": 4}
    assert "flow_drc: Act.b 2" in result.stderr and "flow_drc: M1.b 2" in result.stderr


def test_missing_gds_fails(tmp_path):
    assert_fails(deck(tmp_path / "pair.gds", tmp_path / "drc"), "no GDS")


# ============================================================================
# Report database and log
# ============================================================================

def database(rules, items):
    categories = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    markers = "".join(f"<item><category>'{rule}'</category><cell>top</cell></item>" for rule in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><categories>{categories}"
            f"</categories><cells/><items>{markers}</items></report-database>")


LOG = ("metal1_drw has 34 polygons\nmetal1_pin has 12 polygons\nmetal2_pin has 0 polygons\n"
       "Total no. of polygons in the design is 340\n"
       "KLayout DRC run for tables 'main' completed in 5.1 seconds\n")


def test_markers_by_rule():
    markers = flow_drc.count_markers(database(["M1.b", "Act.b", "V1.a"], ["M1.b", "Act.b", "M1.b"]))
    assert markers == {"M1.b": 2, "Act.b": 1}


@pytest.mark.parametrize("text, message", [
    (database(["M1.b"], ["M1.b"])[:-40], "garbled"),
    (database(["M1.b"], ["M2.b"]), "undeclared rule"),
    (database(["M1.b"], []).replace("<items></items>", ""), "lacks"),
    ("<report-database/>", "lacks"),
    ("", "garbled"),
])
def test_garbled_database(text, message):
    with pytest.raises(MeasureError, match=message):
        flow_drc.count_markers(text)


def test_log_of_a_finished_run():
    flow_drc.check_log(LOG)


@pytest.mark.parametrize("old, new, message", [
    ("KLayout DRC run for tables 'main' completed", "", "completed"),
    ("design is 340", "design is 0", "polygons"),
    ("Total no. of polygons", "Polygons", "polygons"),
    ("metal1_pin has 12", "metal1_pin has 0", "no pin shapes"),
])
def test_log_of_a_broken_run(old, new, message):
    with pytest.raises(MeasureError, match=message):
        flow_drc.check_log(LOG.replace(old, new))


def finished(folder, items):
    folder.mkdir()
    (folder / "pair_copquad_seq_main.lyrdb").write_text(database(["M1.b"], items))
    (folder / "pair_copquad_seq_main.log").write_text(LOG)
    return folder


@pytest.mark.parametrize("items, status", [([], 0), (["M1.b", "M1.b"], 1)])
def test_status_agrees(tmp_path, items, status):
    markers = flow_drc.violations(finished(tmp_path / "drc", items), "pair", "copquad_seq", status)
    assert sum(markers.values()) == len(items)


@pytest.mark.parametrize("items, status, message", [
    ([], 1, "wrote no markers"),
    (["M1.b"], 0, "passed but wrote markers"),
])
def test_status_disagrees(tmp_path, items, status, message):
    with pytest.raises(MeasureError, match=message):
        flow_drc.violations(finished(tmp_path / "drc", items), "pair", "copquad_seq", status)


@pytest.mark.parametrize("suffix", [".lyrdb", ".log"])
def test_missing_report(tmp_path, suffix):
    folder = finished(tmp_path / "drc", [])
    (folder / f"pair_copquad_seq_main{suffix}").unlink()
    with pytest.raises(MeasureError, match="missing report"):
        flow_drc.violations(folder, "pair", "copquad_seq", 0)
