# ----------------------------------------------------------------------------
# test_logic.py    Tests of the sequencer bench driver and reset test
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from support import CASES, ROOT, assert_fails, run

LOGIC = CASES / "logic"
BLANK = LOGIC / "blank.sv"
RTL = ROOT / "rtl" / "copquad_seq.sv"


def rtl_copy(folder, old, new):
    """The sequencer with one line changed, in FOLDER."""
    text = RTL.read_text()
    assert text.count(old) == 1
    path = folder / "copquad_seq.sv"
    path.write_text(text.replace(old, new))
    return path


def patched(folder, patch):
    """The sequencer with a deliberate test bug from PATCH, in FOLDER."""
    (folder / "rtl").mkdir()
    shutil.copy(RTL, folder / "rtl")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(folder), "-i", str(patch)], check=True)
    return folder / "rtl" / "copquad_seq.sv"


def case_bench(tmp_path, name, *arguments):
    return run("logic", "--only", "wake", "--wake-bench", LOGIC / f"{name}_tb.sv",
               "--model", BLANK, "--out", tmp_path, *arguments)


# ============================================================================
# Known answers
# ============================================================================

def test_reset_clean(tmp_path):
    result = run("logic", "--only", "reset", "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 0, "unknown_state": 0}


def test_reset_counts_an_unreset_output(tmp_path):
    # ready stays unknown from reset at 11 ns to the first edge after the
    # release at 280 ns, one sample a nanosecond, in both sequencers
    rtl = rtl_copy(tmp_path, "            ready   <= 1'b0;\n", "")
    result = run("logic", "--only", "reset", "--rtl", rtl, "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 269, "unknown_state": 269}
    assert "bias_en 0, hold 0, ready 269" in result.stderr


def test_reset_counts_an_unreset_counter(tmp_path):
    # count stays unknown from reset at 11 ns to its first load at 920 ns,
    # and every output still reads as known
    rtl = patched(tmp_path, LOGIC / "count_without_reset.patch")
    result = run("logic", "--only", "reset", "--rtl", rtl, "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 0, "unknown_state": 909}
    assert "en_sync 0, rdy_sync 0, state 0, count 909, outputs 0" in result.stderr


@pytest.mark.parametrize("line, samples, shown", [
    # the edges at 280 and 320 ns after the release shift en and bias_rdy in
    ("            en_sync  <= 2'b00;\n", 309, "en_sync 309, rdy_sync 0"),
    ("            rdy_sync <= 2'b00;\n", 309, "en_sync 0, rdy_sync 309"),
    # the first edge after the release loads IDLE through the default branch
    ("            state   <= IDLE;\n", 269, "state 269, count 0"),
])
def test_reset_counts_other_unreset_flops(tmp_path, line, samples, shown):
    rtl = rtl_copy(tmp_path, line, "")
    result = run("logic", "--only", "reset", "--rtl", rtl, "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 0, "unknown_state": samples}
    assert shown in result.stderr


def test_failures_passed_through(tmp_path):
    result = case_bench(tmp_path, "three_failures")
    assert result.code == 0, result.stderr
    assert result.figures == {"failures": 3}


# ============================================================================
# Missing or garbled input
# ============================================================================

def test_missing_model_fails(tmp_path):
    result = run("logic", "--model", tmp_path / "copquad_model.sv", "--out", tmp_path)
    assert_fails(result, "no file")


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "    logic       rdy_s;\n", "    logic       rdy_s\n")
    result = run("logic", "--only", "reset", "--rtl", rtl, "--out", tmp_path)
    assert_fails(result, "iverilog exited")


@pytest.mark.parametrize("name, message", [
    ("no_figure", "0 lines 'logic.failures = N'"),
    ("two_figures", "2 lines 'logic.failures = N'"),
    ("vvp_stops", "vvp exited"),
    ("error_line", "simulator error"),
])
def test_garbled_bench_output_fails(tmp_path, name, message):
    assert_fails(case_bench(tmp_path, name), message)


def test_reset_bench_without_state_figure_fails(tmp_path):
    result = run("logic", "--only", "reset", "--reset-bench", LOGIC / "outputs_only_tb.sv",
                 "--out", tmp_path)
    assert_fails(result, "0 lines 'logic.unknown_state = N'")
