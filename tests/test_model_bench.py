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
# All-pass mode
# ============================================================================

def write_all_pass(folder, reference, weight, scale=0.8, start=2e5, stop=5e6, reference_hz=1e4):
    """NOTCH = -scale (1 + weight BPn), with BPn = -(wo/Q) s / D, -1 at fo.

    A weight of 2 is the exact all-pass. The LP column carries the biquad
    whose phase gives fo.
    """
    for where, frequency in ((folder, start * 10 ** (np.arange(int(40 * np.log10(stop / start)) + 1) / 40)),
                             (reference, np.array([reference_hz]))):
        where.mkdir(parents=True, exist_ok=True)
        lp, bp, hp, _ = biquad(frequency)
        write_wrdata(where / "ac.dat", frequency, lp, bp, hp, -scale * (1 + weight * bp))


@pytest.mark.parametrize("weight, level", [(2.0, 1.0), (2.1, 1.1), (1.9, 0.9)])
def test_model_ap_fo_known(tmp_path, weight, level):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", weight)
    found = model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)
    assert found == pytest.approx(20 * np.log10(level), abs=0.01)


def test_model_ap_fo_around_fo(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1, start=FO / 1.6, stop=FO * 1.6)
    found = model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)
    assert found == pytest.approx(20 * np.log10(1.1), abs=0.01)


def test_model_ap_fo_wrong_sign(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1, start=FO / 1.6, stop=FO * 1.6)
    with pytest.raises(MeasureError, match="DC phase"):
        model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", 1.0)


def test_model_ap_fo_needs_the_reference_tone(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1, reference_hz=1e3)
    with pytest.raises(MeasureError, match="reference"):
        model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)


def test_model_ap_fo_missing_reference(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1)
    (tmp_path / "reference" / "ac.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)


def test_model_ap_fo_missing_sweep(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1)
    (tmp_path / "sweep" / "ac.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)


def test_model_ap_fo_dead_output(tmp_path):
    write_all_pass(tmp_path / "sweep", tmp_path / "reference", 2.1, scale=0.0)
    with pytest.raises(MeasureError, match="zero"):
        model_bench.model_ap_fo_db(tmp_path / "sweep", tmp_path / "reference", -1.0)


@pytest.mark.parametrize("model_db, circuit_db", [(0.05, -0.1), (-0.1, 0.05)])
def test_ap_error_either_order(model_db, circuit_db):
    assert model_bench.ap_error_db(model_db, circuit_db) == pytest.approx(0.15)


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
# Trim codes
# ============================================================================

ARRAY = {"code0": 7.0, "bit0": 0.17, "bit1": 0.35, "bit2": 0.69, "bit3": 1.38, "bit4": 2.77}


def array_figures(first=ARRAY, second=ARRAY):
    return {f"model_c{side}_{name}_pf": values[name] for side, values in (("a", first), ("b", second))
            for name in values}


def test_array_capacitance():
    arrays = model_bench.array_capacitance(array_figures())
    assert arrays == pytest.approx({name: value * 1e-12 for name, value in ARRAY.items()})


@pytest.mark.parametrize("code, total", [(0, 7.0), (1, 7.17), (16, 9.77), (17, 9.94), (31, 12.36)])
def test_trim_capacitance(code, total):
    arrays = model_bench.array_capacitance(array_figures())
    assert model_bench.trim_capacitance(arrays, code) == pytest.approx(total * 1e-12)


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_capacitance_out_of_range(code):
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.trim_capacitance(model_bench.array_capacitance(array_figures()), code)


@pytest.mark.parametrize("swap", [False, True])
def test_arrays_differ(swap):
    other = dict(ARRAY, bit3=1.40)
    figures = array_figures(other, ARRAY) if swap else array_figures(ARRAY, other)
    with pytest.raises(model_bench.BenchError, match="differ at bit3"):
        model_bench.array_capacitance(figures)


def test_array_dead_segment():
    dead = dict(ARRAY, bit2=0.0)
    with pytest.raises(model_bench.BenchError, match="bit2"):
        model_bench.array_capacitance(array_figures(dead, dead))


@pytest.mark.parametrize("fo", [0.78e6, 1.33e6])
def test_model_fo_around_fo(tmp_path, fo):
    write_ac(tmp_path, fo=fo, start=fo / 1.6, stop=fo * 1.6)
    (tmp_path / "dc.dat").unlink()
    assert model_bench.model_fo(tmp_path, -1.0) == pytest.approx(fo / 1e6, rel=1e-3)


def test_model_fo_wrong_sign(tmp_path):
    write_ac(tmp_path, start=FO / 1.6, stop=FO * 1.6)
    with pytest.raises(MeasureError, match="DC phase"):
        model_bench.model_fo(tmp_path, 1.0)


def test_model_fo_tones_above_fo(tmp_path):
    write_ac(tmp_path, start=FO * 1.1, stop=FO * 3)
    with pytest.raises(MeasureError, match="DC phase"):
        model_bench.model_fo(tmp_path, -1.0)


def test_model_fo_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.model_fo(tmp_path, -1.0)


# ============================================================================
# Wake from the release
# ============================================================================

def step_record(release, settle, stop=5e-6, final=-0.3, points=5001):
    """LP held at zero, released at release, a ramp into final that ends settle later."""
    time = np.linspace(0, stop, points)
    return time, final * np.clip((time - release) / settle, 0, 1)


def write_edges(folder, en_l=1600.5, rdy_l=2241.5, release=2680.5):
    (folder / "edges.dat").write_text(f"en_ns = 1500.0\nen_l_ns = {en_l:.6f}\nrdy_l_ns = {rdy_l:.6f}\n"
                                      f"release_ns = {release:.6f}\nready_ns = 2720.5\nclock_ns = 40.0\n")


def test_model_release_known(tmp_path):
    time, lp = step_record(2.6805e-6, 1.0e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, (time >= 1.5e-6) * 1.2)
    write_edges(tmp_path)
    settle_us, rdy_ns = model_bench.model_release(tmp_path)

    # the ramp crosses the 3 mV band 1 % short of its end
    assert settle_us == pytest.approx(0.99, abs=2e-4)
    assert rdy_ns == pytest.approx(641.0)


def test_model_release_counts_from_the_release(tmp_path):
    time, lp = step_record(2.6805e-6, 1.0e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, (time >= 1.5e-6) * 1.2)
    write_edges(tmp_path, release=2600.5)
    assert model_bench.model_release(tmp_path)[0] == pytest.approx(1.07, abs=2e-4)


@pytest.mark.parametrize("edges, message", [
    ({"rdy_l": -1.0}, "missed an edge"),
    ({"release": -1.0}, "missed an edge"),
    ({"rdy_l": 2700.0}, "out of order"),
    ({"en_l": 2300.0}, "out of order")])
def test_model_release_bad_edges(tmp_path, edges, message):
    time, lp = step_record(2.6805e-6, 1.0e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, (time >= 1.5e-6) * 1.2)
    write_edges(tmp_path, **edges)
    with pytest.raises(MeasureError, match=message):
        model_bench.model_release(tmp_path)


def test_model_release_missing(tmp_path):
    write_edges(tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        model_bench.model_release(tmp_path)


def test_circuit_release_known(tmp_path):
    # the mark crosses 0.6 V at 2681.5 ns and LP leaves 1 ns later
    time, lp = step_record(2.6825e-6, 0.95e-6)
    mark = 1.2 * np.clip((time - 2.6810e-6) / 1e-9, 0, 1)
    write_wrdata(tmp_path / "wake.dat", time, lp, mark)
    settle_us, rdy_ns = model_bench.circuit_release(tmp_path, "t_en_l = 1.601e-06\nt_rdy_l = 2.2417e-06\n")
    assert settle_us == pytest.approx(0.001 + 0.99 * 0.95, abs=2e-4)
    assert rdy_ns == pytest.approx(640.7)


def test_circuit_release_rdy_before_enable(tmp_path):
    time, lp = step_record(2.6815e-6, 0.95e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, 1.2 * (time > 2.681e-6))
    with pytest.raises(MeasureError, match="does not follow"):
        model_bench.circuit_release(tmp_path, "t_en_l = 2.3e-06\nt_rdy_l = 2.2417e-06\n")


def test_circuit_release_no_rdy(tmp_path):
    time, lp = step_record(2.6815e-6, 0.95e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, 1.2 * (time > 2.681e-6))
    with pytest.raises(MeasureError, match="no value for t_rdy_l"):
        model_bench.circuit_release(tmp_path, "t_en_l = 1.601e-06\nt_rdy_l failed!\n")


def test_circuit_release_never_released(tmp_path):
    time, lp = step_record(2.6815e-6, 0.95e-6)
    write_wrdata(tmp_path / "wake.dat", time, lp, np.zeros_like(time))
    with pytest.raises(MeasureError, match="no rising edge"):
        model_bench.circuit_release(tmp_path, "t_en_l = 1.601e-06\nt_rdy_l = 2.2417e-06\n")


# ============================================================================
# Position delays
# ============================================================================

CFOA = {"model_rx_kohm": 2.0, "model_lx_uh": 0.0, "model_cy_pf": 0.0, "model_cz_pf": 0.0,
        "model_tx_ns": 1.0, "model_tk_ns": 4.0, "model_tk_summer_ns": 6.0,
        "model_tw_ns": 2.0, "model_tw_light_ns": 1.4, "model_cw_pf": 1.0, "model_cw_light_pf": 0.1}
PASSIVES = {"model_r_kohm": 16.0, "model_rq_kohm": 13.0, "model_ri_kohm": 24.0, "model_r3_kohm": 14.0,
            "model_r6_kohm": 12.0, "model_r7_kohm": 13.0, "model_r8_kohm": 5.0, "model_rz1_kohm": 1.8,
            "model_rz2_kohm": 0.5, "model_ron_r_kohm": 0.0, "model_ron_7_kohm": 0.0, "model_ron_8_kohm": 0.0,
            "model_dummy_4_kohm": 2.0, "model_dummy_7_kohm": 2.0, "model_c4_pf": 0.0, "model_c8_pf": 0.0,
            **{f"model_{name}_end_ff": 0.0 for name in model_bench.RESISTOR_ENDS}}
NO_WIRES = dict.fromkeys(model_bench.WIRED_NODES, 0.0)


def test_delays_bare():
    # W delay falls 0.6 ns over 0.9 pF, so an unloaded W takes 1.4 - 0.1 x 2/3 ns
    delays = model_bench.position_delays(CFOA, PASSIVES, NO_WIRES, 0.0)
    unloaded = 1.4 - 0.1 * 0.6 / 0.9
    assert delays["T_HP"] == pytest.approx((6.0 + unloaded) * 1e-9)
    assert delays["T_NOTCH"] == pytest.approx((6.0 + unloaded) * 1e-9)
    assert delays["T_AP"] == pytest.approx((6.0 + unloaded) * 1e-9)
    assert delays["T_BP"] == pytest.approx((5.0 + unloaded) * 1e-9)
    assert delays["T_LP"] == pytest.approx((5.0 + unloaded) * 1e-9)


def test_delays_loads():
    delays = model_bench.position_delays(CFOA, PASSIVES, NO_WIRES, 1.0e-12)
    assert delays["T_LP"] == pytest.approx((5.0 + 2.0 - 0.1 * 0.6 / 0.9 + 0.6 / 0.9 * 0.1) * 1e-9)

    # Z-node pole of the summers on r3 and r6
    cfoa = dict(CFOA, model_cz_pf=0.2)
    shift = {name: value - delays[name] for name, value in
             model_bench.position_delays(cfoa, PASSIVES, NO_WIRES, 1.0e-12).items()}
    assert shift["T_HP"] == pytest.approx(14e3 * 0.2e-12)
    assert shift["T_NOTCH"] == pytest.approx(12e3 * 0.2e-12)
    assert shift["T_AP"] == pytest.approx(12e3 * 0.2e-12)
    assert shift["T_BP"] == pytest.approx(0.0) and shift["T_LP"] == pytest.approx(0.0)


def test_delays_x_lead():
    # capacitance on X2 leads the integrator by RI C, less what Rx || RI lags
    wires = dict(NO_WIRES, X2=50e-15)
    delays = model_bench.position_delays(CFOA, PASSIVES, NO_WIRES, 0.0)
    loaded = model_bench.position_delays(CFOA, PASSIVES, wires, 0.0)
    assert loaded["T_BP"] - delays["T_BP"] == pytest.approx(-24e3 * 50e-15 + 24e3 * 2e3 / 26e3 * 50e-15)
    assert loaded["T_LP"] == pytest.approx(delays["T_LP"])


def test_delays_x_lag():
    # the summer's X current lags its resistors through Lx and C on X1
    cfoa = dict(CFOA, model_lx_uh=1.0)
    wires = dict(NO_WIRES, X1=100e-15)
    r_x1 = 1 / (2 / 16e3 + 1 / 13e3)
    delays = model_bench.position_delays(CFOA, PASSIVES, NO_WIRES, 0.0)
    loaded = model_bench.position_delays(cfoa, PASSIVES, wires, 0.0)
    assert loaded["T_HP"] - delays["T_HP"] == pytest.approx((1e-6 + 100e-15 * r_x1 * 2e3) / (r_x1 + 2e3))
    assert loaded["T_NOTCH"] - delays["T_NOTCH"] == pytest.approx(1e-6 / (8e3 + 2e3))
    r_x4_ap = 1 / (1 / 13e3 + 1 / 5e3)
    assert loaded["T_AP"] - delays["T_AP"] == pytest.approx(1e-6 / (r_x4_ap + 2e3))


def test_delays_leads():
    # C4 and C8 load HP and BP alone, at 2/3 ns a pF of W load
    passives = dict(PASSIVES, model_c4_pf=0.6, model_c8_pf=0.45)
    delays = model_bench.position_delays(CFOA, PASSIVES, NO_WIRES, 0.0)
    loaded = model_bench.position_delays(CFOA, passives, NO_WIRES, 0.0)
    shift = {name: loaded[name] - delays[name] for name in delays}
    assert shift["T_HP"] == pytest.approx(0.4e-9)
    assert shift["T_BP"] == pytest.approx(0.3e-9)
    assert shift["T_LP"] == pytest.approx(0.0) and shift["T_NOTCH"] == pytest.approx(0.0)


def test_delays_gates():
    # each gate's Ron adds to its resistor at X4
    passives = dict(PASSIVES, model_ron_r_kohm=1.0, model_ron_7_kohm=0.5, model_ron_8_kohm=0.25)
    cfoa = dict(CFOA, model_lx_uh=1.0)
    delays = model_bench.position_delays(cfoa, passives, NO_WIRES, 0.0)
    bare = model_bench.position_delays(CFOA, passives, NO_WIRES, 0.0)
    assert delays["T_NOTCH"] - bare["T_NOTCH"] == pytest.approx(1e-6 / (8.5e3 + 2e3))
    r_x4_ap = 1 / (1 / 13.5e3 + 1 / 5.25e3)
    assert delays["T_AP"] - bare["T_AP"] == pytest.approx(1e-6 / (r_x4_ap + 2e3))


FULL_CFOA = dict(CFOA, model_alpha=0.99, model_k=1.6, model_beta=0.92, model_rw_kohm=0.6,
                 model_rz_mohm=60.0, model_x_offset_mv=1.0, model_w_offset_mv=4.0)
FULL_PASSIVES = dict(PASSIVES, model_hold_kohm=0.66, **array_figures())


def test_parameters_from_the_benches():
    wires = dict(NO_WIRES, ZC1=10e-15, ZC2=10e-15)
    passives = dict(FULL_PASSIVES, model_ron_7_kohm=0.11, model_c8_pf=0.49)
    parameters = model_bench.model_parameters(FULL_CFOA, passives, wires, 0.0, (0.7, 0.75), (370.0, 640.0))
    assert parameters["R3"] == pytest.approx(14e3) and parameters["R6"] == pytest.approx(12e3)
    assert parameters["R7"] == pytest.approx(13e3) and parameters["R8"] == pytest.approx(5e3)
    assert parameters["RZ1"] == pytest.approx(1.8e3) and parameters["RZ2"] == pytest.approx(0.5e3)
    assert parameters["RON_7"] == pytest.approx(110.0) and parameters["C8"] == pytest.approx(0.49e-12)
    assert parameters["C_CODE0"] == pytest.approx(7.01e-12)


def test_parameters_array_wires_differ():
    wires = dict(NO_WIRES, ZC1=10e-15, ZC2=20e-15)
    with pytest.raises(model_bench.BenchError, match="ZC1 and ZC2"):
        model_bench.model_parameters(FULL_CFOA, FULL_PASSIVES, wires, 0.0, (0.7, 0.75), (370.0, 640.0))


def test_dummy_resistance():
    assert model_bench.dummy_resistance(PASSIVES) == pytest.approx(2000.0)


@pytest.mark.parametrize("first, second", [(2.0, 2.1), (2.1, 2.0), (0.0, 0.0)])
def test_dummies_differ(first, second):
    passives = dict(PASSIVES, model_dummy_4_kohm=first, model_dummy_7_kohm=second)
    with pytest.raises(model_bench.BenchError, match="dummies"):
        model_bench.dummy_resistance(passives)


def test_delays_loads_out_of_order():
    with pytest.raises(model_bench.BenchError, match="not in order"):
        model_bench.position_delays(dict(CFOA, model_cw_light_pf=1.0), PASSIVES, NO_WIRES, 0.0)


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


def test_netlist_wires():
    wires = model_bench.netlist_wires(ROOT / "spice/copquad.spice")
    assert wires["Z2"] == pytest.approx(40e-15)
    assert wires["X1"] == pytest.approx(60e-15)
    assert wires["X3"] == pytest.approx(30e-15)
    assert wires["LP"] == pytest.approx(60e-15)


def test_netlist_wires_missing(tmp_path):
    text = (ROOT / "spice/copquad.spice").read_text()
    (tmp_path / "copquad.spice").write_text(text.replace("CWX3 X3 VSS 30f\n", ""))
    with pytest.raises(model_bench.BenchError, match="no wire load on X3"):
        model_bench.netlist_wires(tmp_path / "copquad.spice")


def test_harness_load():
    assert model_bench.harness_load(ROOT / "benches/harness.spice") == pytest.approx(1e-12)


def test_harness_load_missing(tmp_path):
    (tmp_path / "harness.spice").write_text("CRDY rdy_l 0 5f\n")
    with pytest.raises(model_bench.BenchError, match="CLOAD"):
        model_bench.harness_load(tmp_path / "harness.spice")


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


@pytest.mark.parametrize("model_gain, circuit_db, error", [
    (-1.0, 0.0, 0.0), (1.0, 0.0, 0.0), (-1.0116, 0.0, 0.1), (-0.98855, 0.0, 0.1),
    (-1.0, 0.1, 0.1), (-1.0, -0.1, 0.1)])
def test_dc_error_db(model_gain, circuit_db, error):
    assert model_bench.dc_error_db(model_gain, circuit_db) == pytest.approx(error, abs=1e-3)


def test_dc_error_db_dead_model():
    with pytest.raises(MeasureError, match="zero"):
        model_bench.dc_error_db(0.0, 0.03)


def test_compose(tmp_path):
    deck = model_bench.compose("benches/model_passives.sp", "/h.spice", "/n.spice", {"cap_w": "81.6u"})
    lines = deck.splitlines()
    assert lines[0].startswith("model_passives:")
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".param cap_w = 81.6u"]
    assert f".include {ROOT / 'spice/copquad.spice'}" in lines


def test_compose_code_last():
    deck = model_bench.compose("benches/biquad_ac.sp", "/h.spice", "/n.spice", code=31).splitlines()
    harness = deck.index(f".include {ROOT / 'benches/harness.spice'}")
    assert deck[-2:] == [".param trim = 31", ".end"]
    assert harness < len(deck) - 2


@pytest.mark.parametrize("ends", [0, 2])
def test_compose_code_needs_one_end(tmp_path, monkeypatch, ends):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/deck.sp").write_text("title\nR1 a 0 1k\n" + ".end\n" * ends)
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError, match="one .end line"):
        model_bench.compose("benches/deck.sp", "/h.spice", "/n.spice", code=0)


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
