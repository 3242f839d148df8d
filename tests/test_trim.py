# ----------------------------------------------------------------------------
# test_trim.py    Tests of the trim code search and the carry step
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from support import assert_fails, run, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_search  # noqa: E402
import trim_sweep  # noqa: E402
from trim_search import SearchError, search  # noqa: E402


def falling_table(fo_at_0=1.3, step=0.985):
    return [fo_at_0 * step ** code for code in range(32)]


def rising_table():
    return [0.8 + 0.016 * code for code in range(32)]


def nearest(table, target):
    return min(range(len(table)), key=lambda code: abs(table[code] - target))


# ============================================================================
# Search on known tables
# ============================================================================

@pytest.mark.parametrize("table", [falling_table(), rising_table()], ids=["falling", "rising"])
@pytest.mark.parametrize("target", [0.83, 0.9, 1.0, 1.0037, 1.07, 1.2])
def test_nearest_code_in_both_directions(table, target):
    code, seen = search(lambda code: table[code], target)
    assert code == nearest(table, target)
    assert len(seen) <= 8


def test_neighbour_nearer_than_the_approximation():
    # code 9 is the last one above 1.0, but code 10 lies nearer
    table = falling_table()
    target = table[10] + 0.2 * (table[9] - table[10])
    code, seen = search(lambda code: table[code], target)
    assert code == 10
    assert 9 in seen


@pytest.mark.parametrize("target, expected", [(1.5, 0), (0.5, 31)])
def test_target_outside_the_range_ends_at_an_end(target, expected):
    table = falling_table()
    code, _ = search(lambda code: table[code], target)
    assert code == expected


def test_bump_on_the_search_path_is_reported():
    # code 16 above code 0 in a falling table
    table = falling_table()
    table[16] = 1.35
    with pytest.raises(SearchError, match="not monotonic in the code: 1.3 at code 0, 1.35 at code 16"):
        search(lambda code: table[code], 1.0)


def exchanged_bits_table():
    # bits 3 and 4 exchanged at the array: code 16 switches in 8 units
    def units(code):
        return (code & 0b00111) | (code & 0b01000) << 1 | (code & 0b10000) >> 1

    return [1.3 * 0.985 ** units(code) for code in range(32)]


@pytest.mark.xfail(strict=True, reason="listed miss: the search sees only the seven codes it simulates, "
                   "which stay monotonic here; the trim_fo row catches the wrong code instead")
def test_exchanged_bits_are_reported():
    table = exchanged_bits_table()
    with pytest.raises(SearchError, match="not monotonic"):
        search(lambda code: table[code], 1.0)


def test_exchanged_bits_miss_the_trimmed_window():
    table = exchanged_bits_table()
    code, _ = search(lambda code: table[code], 1.0)
    assert abs(table[code] - 1.0) > 0.015


def test_flat_table_is_reported():
    with pytest.raises(SearchError, match="both code 0 and code 31"):
        search(lambda code: 1.0, 1.0)


# ============================================================================
# Deck plumbing
# ============================================================================

def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=3.3\n")
    text = Path(trim_search.header_at(header, -40, tmp_path)).read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n")
    with pytest.raises(trim_search.BenchError, match="one .temp line"):
        trim_search.header_at(header, 85, tmp_path)


def test_bench_without_environment_fails():
    result = run("trim_search", environment={"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert_fails(result, "not set: SIGNOFF_DIR")


# ============================================================================
# Carry step
# ============================================================================

def write_lp(path, fo):
    frequency = np.logspace(3, 7, 161)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * fo
    vin = 0.5 * np.exp(-1j * frequency / 1e7)
    write_wrdata(path, frequency, -w * w / (s * s + s * w / 0.82 + w * w) * vin, vin)


@pytest.mark.parametrize("lower, upper, step", [(1.0e6, 0.985e6, 1.5), (0.985e6, 1.0e6, -1.5228)])
def test_step_known_answer_both_orders(tmp_path, lower, upper, step):
    write_lp(tmp_path / "ac_code15.dat", lower)
    write_lp(tmp_path / "ac_code16.dat", upper)
    result = run("trim_step", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["fo_code15_mhz"] == pytest.approx(lower / 1e6, rel=2e-3)
    assert result.figures["step_pct"] == pytest.approx(step, abs=0.05)


def test_step_missing_sweep_fails(tmp_path):
    write_lp(tmp_path / "ac_code15.dat", 1e6)
    assert_fails(run("trim_step", tmp_path), "ac_code16.dat")


def test_step_garbled_sweep_fails(tmp_path):
    write_lp(tmp_path / "ac_code15.dat", 1e6)
    (tmp_path / "ac_code16.dat").write_text("1e5 0.1 nan-ish\n")
    assert_fails(run("trim_step", tmp_path), "ac_code16.dat")


# ============================================================================
# Code ladder record
# ============================================================================


def write_values(path, corner, fo_by_code, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for code, fo in fo_by_code.items():
        lines.append(f"lp_fo,{corner} temp=27.0 trim={code}.0,{fo},MHz,schematic")
        lines.append(f"bp_q,{corner} temp=27.0 trim={code}.0,0.82,,schematic")
        lines.append(f"main_typical,{corner} temp=27.0 trim={code}.0,{fo},MHz,schematic")
    path.write_text("\n".join(lines) + "\n" + extra)


def test_sweep_reads_its_corner_only(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, "tt", {0: 1.3, 1: 1.28})
    with open(values, "a") as handle:
        handle.write("lp_fo,ss_cold temp=27.0 trim=0.0,9.9,MHz,schematic\n")
    fo, q = trim_sweep.read_sweep(values, "tt")
    assert fo == {0: 1.3, 1: 1.28} and q[1] == 0.82


def test_sweep_steps_known_answer():
    fo = {code: 1.3 * 0.985 ** code for code in range(32)}
    steps, failures = trim_sweep.analyse(fo)
    assert failures == []
    assert steps[1] == pytest.approx(1.5) and steps[31] == pytest.approx(1.5)


@pytest.mark.parametrize("bump", [5, 26])
def test_sweep_reports_a_rise_wherever_it_is(bump):
    fo = {code: 1.3 * 0.985 ** code for code in range(32)}
    fo[bump] = fo[bump - 1] * 1.004
    _, failures = trim_sweep.analyse(fo)
    assert f"code {bump - 1} to {bump}: fo rises by 0.40 %, not monotonic" in failures


def test_sweep_reports_a_large_step_and_a_missing_code():
    fo = {code: 1.3 * 0.985 ** code for code in range(32)}
    fo[16] = fo[15] * 0.96
    del fo[30]
    _, failures = trim_sweep.analyse(fo)
    assert "code 15 to 16: step 4.00 % outside 0.5 to 3.0 %" in failures
    assert "code 30: no fo" in failures


def test_sweep_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, "tt", {0: "1.3x"})
    with pytest.raises(trim_sweep.SweepError, match="is not a number"):
        trim_sweep.read_sweep(values, "tt")


def test_sweep_missing_file_and_corner_fail(tmp_path):
    with pytest.raises(trim_sweep.SweepError, match="cannot read"):
        trim_sweep.read_sweep(tmp_path / "none.csv", "tt")
    values = tmp_path / "values.csv"
    write_values(values, "tt", {0: 1.3})
    with pytest.raises(trim_sweep.SweepError, match="no lp_fo value at ff_hot"):
        trim_sweep.read_sweep(values, "ff_hot")
