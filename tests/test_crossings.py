# ----------------------------------------------------------------------------
# test_crossings.py    Parsing of the crossing runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"


def test_every_row_met():
    rows = crossings.parse((CASES / "cfoa_met.txt").read_text())
    assert len(rows) == 5
    assert all(status == "met" for status, _ in rows.values())
    text, good = crossings.cell(rows)
    assert good and text == "5 of 5 met"


def test_rows_not_met_are_named():
    rows = crossings.parse((CASES / "powerdown_mixed.txt").read_text())
    assert rows["powerdown_novddl"][0] == "met"
    assert rows["powerdown_current"][0] == "not measured"
    assert rows["powerdown_held"][0].startswith("missed")
    text, good = crossings.cell(rows)
    assert not good
    assert text.startswith("1 of 3 met")
    assert "powerdown_current not measured" in text
    assert "powerdown_held missed" in text


def test_order_of_rows_does_not_matter():
    lines = (CASES / "powerdown_mixed.txt").read_text().splitlines()
    flipped = "\n".join(reversed(lines))
    assert crossings.cell(crossings.parse(flipped)) == crossings.cell(
        crossings.parse("\n".join(lines)))


def test_garbled_line_fails():
    text = (CASES / "cfoa_met.txt").read_text() + "Segmentation fault\n"
    with pytest.raises(ValueError, match="unparsed"):
        crossings.parse(text)


def test_output_without_rows_fails():
    with pytest.raises(ValueError, match="no row"):
        crossings.parse("")
    first = (CASES / "cfoa_met.txt").read_text().splitlines()[0]
    with pytest.raises(ValueError, match="no row"):
        crossings.parse(first)


def test_typical_row_is_left_out_at_a_crossing():
    text, good = crossings.judge((CASES / "biquad_typical_missed.txt").read_text(), 1)
    assert good and text == "7 of 7 met"


def test_typical_row_does_not_hide_another_miss():
    text, good = crossings.judge((CASES / "biquad_notch_missed.txt").read_text(), 1)
    assert not good
    assert "notch_depth missed" in text and "main_typical" not in text


def test_exit_without_a_missed_row_fails():
    text, good = crossings.judge((CASES / "cfoa_met.txt").read_text(), 1)
    assert not good and text.startswith("signoff sim exit 1")


def test_garbled_output_fails():
    text, good = crossings.judge("row lp_fo met\n", 0)
    assert not good and text.startswith("did not run")


def test_corners_follow_includes():
    names = crossings.corners(CASES / "config", "top.toml")
    assert names == {"tt", "ss_cold", "ss_bcs"}


def test_missing_corner_is_named():
    wanted = [("a", "ss_bcs", 3.0, 85), ("b", "ff_wcs", 3.6, -40), ("c", "ss_cold", 3.6, -40)]
    assert crossings.missing_corners(CASES / "config", "top.toml", wanted) == ["ff_wcs"]
    assert crossings.missing_corners(CASES / "config", "top.toml", wanted[::-1]) == ["ff_wcs"]


def test_project_config_has_every_crossing_corner():
    root = Path(__file__).resolve().parents[1]
    assert crossings.missing_corners(root, crossings.CONFIG) == []


def test_unreadable_config_fails():
    with pytest.raises(ValueError, match="cannot read"):
        crossings.corners(CASES / "config", "broken.toml")
    with pytest.raises(ValueError, match="cannot read"):
        crossings.corners(CASES / "config", "no_include.toml")
