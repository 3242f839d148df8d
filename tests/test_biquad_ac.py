# ----------------------------------------------------------------------------
# test_biquad_ac.py    Tests of the biquad AC figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from support import CASES, assert_fails, run, write_wrdata


def sweep(fo_mhz, q, lp_gain=-1.0, notch_zero=1.0, notch_q=None, per_decade=20):
    """Exact second-order outputs from 1 kHz to 100 MHz."""
    frequency = np.logspace(3, 8, 5 * per_decade + 1)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * fo_mhz * 1e6
    wz = w * notch_zero
    denominator = s * s + s * w / q + w * w
    zero = s * s + wz * wz if notch_q is None else s * s + s * wz / notch_q + wz * wz
    outputs = {
        "lp":    lp_gain * w * w / denominator,
        "bp":    s * w / q / denominator,
        "hp":    -s * s / denominator,
        "notch": zero / denominator,
    }
    return frequency, outputs


def all_pass(outputs, bp_weight=2.0):
    """LP and BP as given and VIN - bp_weight BP, the exact all-pass at bp_weight = 2."""
    return {"lp": outputs["lp"], "bp": outputs["bp"], "ap": 1 - bp_weight * outputs["bp"]}


def write_ac(folder, frequency, outputs, all_pass_outputs=None):
    # VIN sags and turns with frequency, so a figure taken without dividing by it is off
    vin = 0.5 * np.exp(-1j * frequency / 1e7)
    vectors = [outputs[name] * vin for name in ("lp", "bp", "hp", "notch")]
    write_wrdata(folder / "ac.dat", frequency, *vectors, vin)
    if all_pass_outputs is None:
        all_pass_outputs = all_pass(outputs)
    vectors = [all_pass_outputs[name] * vin for name in ("lp", "bp", "ap")]
    write_wrdata(folder / "ac_ap.dat", frequency, *vectors, vin)


def notch_at(q, ratio):
    return 20 * np.log10(abs(ratio ** 2 - 1) / np.hypot(ratio ** 2 - 1, ratio / q))


def hp_at(fo_mhz, q, ratio):
    return 20 * np.log10(ratio ** 2 / np.hypot(ratio ** 2 - 1, ratio / q))


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("fo_mhz, q", [(0.96, 0.82), (0.5, 2.0)])
def test_exact_biquad(tmp_path, fo_mhz, q):
    frequency, outputs = sweep(fo_mhz, q)
    write_ac(tmp_path, frequency, outputs)
    result = run("biquad_ac", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["lp_fo_mhz"] == pytest.approx(fo_mhz, rel=0.005)
    assert figures["bp_q"] == pytest.approx(q, rel=0.01)
    assert figures["lp_dc_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["notch_ratio"] == pytest.approx(1.0, rel=0.005)
    assert figures["notch_depth_db"] < -40
    assert figures["hp_hf_db"] == pytest.approx(hp_at(fo_mhz, q, 5), abs=0.02)
    assert figures["notch_lf_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["notch_hf_db"] == pytest.approx(notch_at(q, 5), abs=0.02)
    assert not any(name.startswith("ap_") for name in figures)


@pytest.mark.parametrize("fo_mhz, q", [(0.96, 0.82), (0.5, 2.0)])
def test_exact_all_pass(tmp_path, fo_mhz, q):
    frequency, outputs = sweep(fo_mhz, q)
    write_ac(tmp_path, frequency, outputs)
    result = run("biquad_ac", tmp_path, "--all-pass")

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["ap_dc_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["ap_ripple_db"] < 0.01
    assert figures["ap_fo_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["ap_phase_deg"] == pytest.approx(180.0, abs=1.0)
    assert figures["ap_fo_shift_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["ap_q_shift_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("bp_weight", [1.6, 2.4])
def test_all_pass_weight_off(tmp_path, bp_weight):
    # at fo |VIN - w BP| = |1 - w|: -4.4 dB for w = 1.6 and +3.1 dB for w = 2.4,
    # read on the 20-a-decade grid, which blunts the dip
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs, all_pass(outputs, bp_weight))
    result = run("biquad_ac", tmp_path, "--all-pass")

    expected = 20 * np.log10(abs(1 - bp_weight))
    assert result.code == 0, result.stderr
    assert result.figures["ap_fo_db"] == pytest.approx(expected, abs=0.1)
    assert result.figures["ap_ripple_db"] == pytest.approx(abs(expected), abs=0.1)


@pytest.mark.parametrize("shift", [0.97, 1.03])
def test_all_pass_mode_moves_fo_and_q(tmp_path, shift):
    frequency, outputs = sweep(0.96, 0.82)
    _, moved = sweep(0.96 * shift, 0.82 / shift)
    write_ac(tmp_path, frequency, outputs, all_pass(moved))
    result = run("biquad_ac", tmp_path, "--all-pass")

    assert result.code == 0, result.stderr
    assert result.figures["ap_fo_shift_pct"] == pytest.approx(100 * (shift - 1), abs=0.1)
    assert result.figures["ap_q_shift_pct"] == pytest.approx(100 * (1 / shift - 1), abs=0.3)


def test_all_pass_phase_of_a_low_pass(tmp_path):
    # a second-order low pass turns 90 degrees by fo, not 180
    frequency, outputs = sweep(0.96, 0.82)
    wrong = {"lp": outputs["lp"], "bp": outputs["bp"], "ap": outputs["lp"]}
    write_ac(tmp_path, frequency, outputs, wrong)
    result = run("biquad_ac", tmp_path, "--all-pass")

    assert result.code == 0, result.stderr
    assert result.figures["ap_phase_deg"] == pytest.approx(90.0, abs=1.0)


def test_notch_above_fo(tmp_path):
    frequency, outputs = sweep(0.96, 0.82, notch_zero=1.078, notch_q=20)
    write_ac(tmp_path, frequency, outputs)
    result = run("biquad_ac", tmp_path)

    dense = np.logspace(5.5, 6.5, 200001)
    s = 2j * np.pi * dense
    w, wz = 2 * np.pi * 0.96e6, 2 * np.pi * 0.96e6 * 1.078
    notch = np.abs((s * s + s * wz / 20 + wz * wz) / (s * s + s * w / 0.82 + w * w))
    assert result.code == 0, result.stderr
    assert result.figures["notch_ratio"] == pytest.approx(1.078, rel=0.005)
    depth = 20 * np.log10(notch.min() / 1.078 ** 2)
    assert result.figures["notch_depth_db"] == pytest.approx(depth, abs=0.5)


@pytest.mark.parametrize("gain, expected_db", [(-1.0, 0.0), (1.0, 0.0), (-2.0, 6.0206), (0.5, -6.0206)])
def test_lp_gain_and_sign(tmp_path, gain, expected_db):
    frequency, outputs = sweep(0.96, 0.82, lp_gain=gain)
    write_ac(tmp_path, frequency, outputs)
    result = run("biquad_ac", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["lp_dc_db"] == pytest.approx(expected_db, abs=0.01)
    assert result.figures["lp_fo_mhz"] == pytest.approx(0.96, rel=0.005)


def test_folder_from_signoff_dir(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs)
    result = run("biquad_ac", environment={"SIGNOFF_DIR": str(tmp_path)})

    assert result.code == 0, result.stderr
    assert result.figures["lp_fo_mhz"] == pytest.approx(0.96, rel=0.005)


def test_ngspice_rlc_sweep():
    # series RLC of tests/cases/rlc_biquad: 20.2 kOhm, 2.75 mH, 10 pF
    fo = 1 / (2 * np.pi * np.sqrt(2.75e-3 * 10e-12))
    q = np.sqrt(2.75e-3 / 10e-12) / 20.2e3
    result = run("biquad_ac", CASES / "rlc_biquad", "--all-pass")

    assert result.code == 0, result.stderr
    assert result.figures["lp_fo_mhz"] == pytest.approx(fo / 1e6, rel=0.005)
    assert result.figures["bp_q"] == pytest.approx(q, rel=0.01)
    assert result.figures["lp_dc_db"] == pytest.approx(0.0, abs=0.01)
    assert result.figures["notch_ratio"] == pytest.approx(1.0, rel=0.005)
    assert result.figures["hp_hf_db"] == pytest.approx(hp_at(fo / 1e6, q, 5), abs=0.02)
    assert result.figures["ap_ripple_db"] < 0.05
    assert result.figures["ap_phase_deg"] == pytest.approx(180.0, abs=1.0)


# ============================================================================
# Bad input
# ============================================================================

def test_missing_file(tmp_path):
    assert_fails(run("biquad_ac", tmp_path), "cannot read")


def test_missing_all_pass_sweep(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs)
    (tmp_path / "ac_ap.dat").unlink()
    assert_fails(run("biquad_ac", tmp_path, "--all-pass"), "ac_ap.dat")


def test_garbled_all_pass_sweep(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs)
    lines = (tmp_path / "ac_ap.dat").read_text().splitlines()
    lines[40] = lines[40][:30]
    (tmp_path / "ac_ap.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run("biquad_ac", tmp_path, "--all-pass"), "ac_ap.dat")


def test_no_folder():
    result = run("biquad_ac", environment={"SIGNOFF_DIR": ""})
    assert_fails(result, "no run folder")


def test_empty_file(tmp_path):
    (tmp_path / "ac.dat").write_text("")
    assert_fails(run("biquad_ac", tmp_path), "0 points")


def test_garbled_line(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs)
    lines = (tmp_path / "ac.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "ac.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run("biquad_ac", tmp_path), "line 41: not a number")


def test_truncated_line(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    write_ac(tmp_path, frequency, outputs)
    with open(tmp_path / "ac.dat", "a") as handle:
        handle.write(" 1.0e8 0.5\n")
    assert_fails(run("biquad_ac", tmp_path), "line 102: 2 columns, expected 15")


def test_nan(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    outputs["bp"][50] = np.nan
    write_ac(tmp_path, frequency, outputs)
    assert_fails(run("biquad_ac", tmp_path), "NaN")


def test_real_columns_refused(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    vectors = [np.abs(outputs[name]) for name in ("lp", "bp", "hp", "notch")]
    write_wrdata(tmp_path / "ac.dat", frequency, *vectors, np.ones(len(frequency)))
    assert_fails(run("biquad_ac", tmp_path), "10 columns, expected 15")


def test_coarse_sweep(tmp_path):
    frequency, outputs = sweep(0.96, 0.82, per_decade=10)
    write_ac(tmp_path, frequency, outputs)
    assert_fails(run("biquad_ac", tmp_path), "coarser than 20 points a decade")


def test_no_notch_reports_the_window_edge(tmp_path):
    # NOTCH that is only the LP response has its lowest point at 3 fo, the
    # window's edge, about -19 dB down: no notch, and the figures say so
    frequency, outputs = sweep(0.96, 0.82)
    outputs["notch"] = outputs["lp"]
    write_ac(tmp_path, frequency, outputs)
    figures = run("biquad_ac", tmp_path).figures
    assert figures["notch_ratio"] == pytest.approx(3.0, rel=0.03)
    assert figures["notch_depth_db"] == pytest.approx(-18.6, abs=0.5)


def test_notch_ignores_roll_off_far_above_fo(tmp_path):
    # a real circuit's outputs fall off far above fo: the notch at fo is
    # still found, not the lowest point at the end of the sweep
    frequency, outputs = sweep(0.96, 0.82)
    roll_off = 1 / (1 + 1j * frequency / 5e6) ** 3
    outputs["notch"] = outputs["notch"] * roll_off + 1e-3
    write_ac(tmp_path, frequency, outputs)
    figures = run("biquad_ac", tmp_path).figures
    assert figures["notch_ratio"] == pytest.approx(1.0, rel=0.02)
    assert figures["notch_depth_db"] < -30


def test_lp_phase_never_turns(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    outputs["lp"] = np.full(len(frequency), -1.0 + 0j)
    write_ac(tmp_path, frequency, outputs)
    assert_fails(run("biquad_ac", tmp_path), "never moves 90 degrees")


def test_bp_corner_outside_sweep(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    outputs["bp"] = sweep(30.0, 0.3)[1]["bp"]
    write_ac(tmp_path, frequency, outputs)
    assert_fails(run("biquad_ac", tmp_path), "-3 dB point of |BP| lies outside the sweep")


def test_bp_peak_at_sweep_end(tmp_path):
    frequency, outputs = sweep(0.96, 0.82)
    outputs["bp"] = sweep(0.96, 0.5)[1]["hp"]
    write_ac(tmp_path, frequency, outputs)
    assert_fails(run("biquad_ac", tmp_path), "|BP| peaks at an end of the sweep")
