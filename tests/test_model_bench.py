# ----------------------------------------------------------------------------
# test_model_bench.py    Tests of the model bench's own measurements
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from support import ROOT, write_wrdata

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from wrdata import MeasureError  # noqa: E402

FO = 0.96e6
Q = 0.82


def biquad(frequency, fo=FO, q=Q, sign=-1):
    s = 2j * np.pi * frequency
    w = 2 * np.pi * fo
    d = s * s + s * w / q + w * w
    return sign * w * w / d, -(w / q) * s / d, s * s / d, (s * s + w * w) / d


def write_ac(folder, fo=FO, q=Q, sign=-1, dc_gain=None, start=2e5, stop=5e6, per_decade=40):
    frequency = start * 10 ** (np.arange(int(per_decade * np.log10(stop / start)) + 1) / per_decade)
    write_wrdata(folder / "ac.dat", frequency, *biquad(frequency, fo, q, sign))
    gain = sign * 1.0 if dc_gain is None else dc_gain
    (folder / "dc.dat").write_text(f"lp_offset_mv = 1.325e+01\nlp_dc_gain = {gain:.6e}\n")


# ============================================================================
# Model tones
# ============================================================================

@pytest.mark.parametrize("fo", [0.48e6, 0.96e6, 1.92e6])
def test_model_ac_known_fo(tmp_path, fo):
    write_ac(tmp_path, fo=fo, start=fo / 5, stop=fo * 5)
    figures = model_bench.model_ac(tmp_path)
    assert figures["fo_mhz"] == pytest.approx(fo / 1e6, rel=1e-3)
    assert figures["q"] == pytest.approx(Q, rel=5e-3)
    assert figures["lp_offset_mv"] == pytest.approx(13.25)


@pytest.mark.parametrize("q", [0.6, 0.82, 1.6])
def test_model_ac_known_q(tmp_path, q):
    write_ac(tmp_path, q=q, start=FO / 10, stop=FO * 10)
    assert model_bench.model_ac(tmp_path)["q"] == pytest.approx(q, rel=5e-3)


def test_model_ac_non_inverting(tmp_path):
    write_ac(tmp_path, sign=1)
    assert model_bench.model_ac(tmp_path)["fo_mhz"] == pytest.approx(FO / 1e6, rel=1e-3)


def test_model_ac_wrong_dc_sign(tmp_path):
    write_ac(tmp_path, sign=-1, dc_gain=1.0)
    with pytest.raises(MeasureError, match="DC phase"):
        model_bench.model_ac(tmp_path)


def test_model_ac_tones_miss_fo(tmp_path):
    write_ac(tmp_path, start=1e5, stop=FO * 0.8)
    with pytest.raises(MeasureError):
        model_bench.model_ac(tmp_path)


def test_model_ac_missing_dc(tmp_path):
    write_ac(tmp_path)
    (tmp_path / "dc.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.model_ac(tmp_path)


def test_model_ac_garbled(tmp_path):
    write_ac(tmp_path)
    text = (tmp_path / "ac.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "ac.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.model_ac(tmp_path)


def test_model_ac_garbled_dc(tmp_path):
    write_ac(tmp_path)
    (tmp_path / "dc.dat").write_text("lp_offset_mv = 1.3\nlp_dc_gain = nan\n")
    with pytest.raises(MeasureError):
        model_bench.model_ac(tmp_path)


# ============================================================================
# Bias start and ready
# ============================================================================

EN = 1.5e-6
VDDL = 1.2


def write_bias(folder, tau_sink=60e-9, tau_source=60e-9, rdy=0.64e-6, stop=4e-6, en=EN):
    time = np.linspace(0, stop, 4001)
    after = np.clip(time - en, 0, None)
    on = time >= en
    sink = 10e-6 * on * (1 - np.exp(-after / tau_sink)) + 1e-12
    source = 10e-6 * on * (1 - np.exp(-after / tau_source)) + 1e-12
    en_l = VDDL * np.clip((time - en) / 1e-9 + 0.5, 0, 1)
    rdy_l = VDDL * np.clip((time - en - rdy) / 1e-9 + 0.5, 0, 1)
    cascode_n = 0.9 * np.ones_like(time)
    cascode_p = 2.4 * np.ones_like(time)
    write_wrdata(folder / "bias.dat", time, en_l, rdy_l, sink, source, cascode_n, cascode_p)


def test_bias_known(tmp_path):
    write_bias(tmp_path)
    start, ready = model_bench.bias_times(tmp_path, VDDL)
    assert start == pytest.approx(60 * np.log(20), rel=0.01)
    assert ready == pytest.approx(640, abs=1.5)


@pytest.mark.parametrize("slow", ["sink", "source"])
def test_bias_slower_line_counts(tmp_path, slow):
    taus = {"tau_sink": 40e-9, "tau_source": 40e-9}
    taus[f"tau_{slow}"] = 90e-9
    write_bias(tmp_path, **taus)
    start, _ = model_bench.bias_times(tmp_path, VDDL)
    assert start == pytest.approx(90 * np.log(20), rel=0.01)


def test_bias_ready_before_enable(tmp_path):
    write_bias(tmp_path, rdy=-1.0e-6)
    with pytest.raises(MeasureError, match="never rises after EN_L"):
        model_bench.bias_times(tmp_path, VDDL)


def test_bias_still_moving(tmp_path):
    write_bias(tmp_path, tau_sink=2e-6)
    with pytest.raises(MeasureError, match="still moves"):
        model_bench.bias_times(tmp_path, VDDL)


def test_bias_dead(tmp_path):
    write_bias(tmp_path, en=5e-6)
    with pytest.raises(MeasureError):
        model_bench.bias_times(tmp_path, VDDL)


def test_bias_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.bias_times(tmp_path, VDDL)


# ============================================================================
# Swing
# ============================================================================

def write_swing(folder, low, high, vdd=3.3):
    z = np.arange(0.05, vdd - 0.05 + 1e-9, 0.01)
    w = np.clip(0.92 * (z - vdd / 2) + vdd / 2, low, vdd - high)
    write_wrdata(folder / "swing.dat", z, w)


@pytest.mark.parametrize("low, high", [(0.75, 0.5), (0.5, 0.75)])
def test_swing_known(tmp_path, low, high):
    write_swing(tmp_path, low, high)
    assert model_bench.swing_limits(tmp_path, 3.3) == pytest.approx((low, high), abs=1e-9)


def test_swing_not_saturated(tmp_path):
    write_swing(tmp_path, 0.0, 0.0)
    with pytest.raises(MeasureError, match="still follows"):
        model_bench.swing_limits(tmp_path, 3.3)


def test_swing_dead(tmp_path):
    z = np.arange(0.05, 3.25, 0.01)
    write_wrdata(tmp_path / "swing.dat", z, np.full_like(z, 1.65))
    with pytest.raises(MeasureError, match="gain"):
        model_bench.swing_limits(tmp_path, 3.3)


# ============================================================================
# Netlist, values and small helpers
# ============================================================================

@pytest.mark.parametrize("text, value", [("40f", 40e-15), ("81.6u", 81.6e-6), ("2meg", 2e6),
                                         ("1.5", 1.5), ("3k", 3e3), ("10pF", 10e-12)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("forty")


def test_netlist_sizes():
    width, length, wire = model_bench.netlist_sizes(ROOT / "spice/copquad.spice")
    assert (width, length) == ("81.6u", "81.6u")
    assert wire == pytest.approx(40e-15)


def test_netlist_sizes_missing(tmp_path):
    (tmp_path / "copquad.spice").write_text("* nothing\n")
    with pytest.raises(model_bench.BenchError, match="XC1"):
        model_bench.netlist_sizes(tmp_path / "copquad.spice")


def test_values():
    text = "model_alpha = 9.89e-01\nother = 1\nmodel_k = 1.668\n"
    assert model_bench.values(text, ["model_alpha", "model_k"], "cfoa") == {
        "model_alpha": pytest.approx(0.989), "model_k": pytest.approx(1.668)}


def test_values_missing():
    with pytest.raises(model_bench.BenchError, match="no value for model_k"):
        model_bench.values("model_alpha = 1\n", ["model_alpha", "model_k"], "cfoa")


def test_values_garbled():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.values("model_alpha = one\n", ["model_alpha"], "cfoa")


def test_error_pct_either_order():
    assert model_bench.error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert model_bench.error_pct(0.97, 1.0) == pytest.approx(3.0)
    assert model_bench.error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        model_bench.error_pct(1.0, 0.0)


def test_same_clock():
    assert model_bench.same_clock(2201.0, 2239.0)
    assert not model_bench.same_clock(2239.0, 2241.0)
    assert not model_bench.same_clock(2241.0, 2239.0)


def test_compose(tmp_path):
    deck = model_bench.compose("benches/model_passives.sp", "/h.spice", "/n.spice", {"cap_w": "81.6u"})
    lines = deck.splitlines()
    assert lines[0].startswith("model_passives:")
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".param cap_w = 81.6u"]
    assert f".include {ROOT / 'spice/copquad.spice'}" in lines


def test_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_NETLIST"):
        model_bench.corner_from_environment()


# ============================================================================
# Failed runs
# ============================================================================

def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="failed"):
        model_bench.run(["ngspice", "-b", str(deck)], tmp_path, "run.log")


def test_command_without_corner_exits_non_zero(tmp_path):
    import subprocess
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model_bench.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not set" in done.stderr
