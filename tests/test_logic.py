# ----------------------------------------------------------------------------
# test_logic.py    Tests of the sequencer bench driver and reset test
# ----------------------------------------------------------------------------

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


def case_bench(tmp_path, name, *arguments):
    return run("logic", "--only", "wake", "--wake-bench", LOGIC / f"{name}_tb.sv",
               "--model", BLANK, "--out", tmp_path, *arguments)


# ============================================================================
# Known answers
# ============================================================================

def test_reset_clean(tmp_path):
    result = run("logic", "--only", "reset", "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 0}


def test_reset_counts_an_unreset_output(tmp_path):
    # ready stays unknown from reset at 11 ns to the first edge after the
    # release at 280 ns, one sample a nanosecond
    rtl = rtl_copy(tmp_path, "            ready   <= 1'b0;\n", "")
    result = run("logic", "--only", "reset", "--rtl", rtl, "--out", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures == {"unknown_outputs": 269}
    assert "bias_en 0, hold 0, ready 269" in result.stderr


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
