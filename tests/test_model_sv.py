# ----------------------------------------------------------------------------
# test_model_sv.py    The real-number model in Icarus and Verilator
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from support import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import settle  # noqa: E402

SOURCES = [str(ROOT / source) for source in model_bench.MODEL_SOURCES]

# Parameters off the tt defaults, so that a default left in the model shows
PARAMETERS = {
    "ALPHA": 0.985, "K": 1.60, "BETA": 0.93, "RX": 1800.0, "RW": 500.0,
    "CZ": 0.3e-12, "RZ": 4.0e6, "T_HP": 9.0e-9, "T_BP": 5.0e-9, "T_LP": 7.5e-9, "T_NOTCH": 8.0e-9,
    "T_AP": 8.5e-9, "X_OFFSET": 2.0e-3, "W_OFFSET": -3.0e-3, "SWING_LOW": 0.7, "SWING_HIGH": 0.8,
    "R": 16000.0, "RQ": 13000.0, "R3": 14500.0, "R6": 12500.0, "R7": 13500.0, "R8": 5500.0,
    "RI": 20000.0, "RZ1": 2000.0, "RZ2": 700.0, "C4": 0.7e-12, "C8": 0.4e-12,
    "RON_R": 150.0, "RON_7": 120.0, "RON_8": 60.0, "R_DUMMY": 2200.0, "R_HOLD": 900.0,
    "C_CODE0": 5.5e-12, "C_BIT0": 0.15e-12, "C_BIT1": 0.3e-12, "C_BIT2": 0.6e-12,
    "C_BIT3": 1.2e-12, "C_BIT4": 2.4e-12,
    "T_BIAS": 300.0, "T_RDY": 700.0,
}
VDD = 3.3
VDDL = 1.2
STEP = 1.0
DEFAULT_CODE = 17


def capacitance(p, code):
    """Array capacitance at a trim code, without the Z node."""
    return p["C_CODE0"] + sum(p[f"C_BIT{bit}"] for bit in range(5) if code >> bit & 1)


def loaded(p):
    """The model's loaded gains, X-node and dummy shares and leads."""
    r4, r7, r8 = p["R"] + p["RON_R"], p["R7"] + p["RON_7"], p["R8"] + p["RON_8"]
    beta_open = p["BETA"] * (1 + 2 * p["RW"] / p["R"])
    load_hp, load_bp, load_lp = 1 / r4, 1 / p["RQ"] + 1 / r8, 1 / p["R"] + 1 / r4
    r_x1 = 1 / (2 / p["R"] + 1 / p["RQ"])
    r_x4, r_x4_ap = r4 / 2, 1 / (1 / r7 + 1 / r8)
    beta_hp = beta_open / (1 + p["RW"] * load_hp)
    return {
        "r4": r4, "r7": r7, "r8": r8, "r_x1": r_x1, "r_x4": r_x4, "r_x4_ap": r_x4_ap,
        "beta_bp": beta_open / (1 + p["RW"] * load_bp),
        "beta_lp": beta_open / (1 + p["RW"] * load_lp),
        "g_hp": p["K"] * beta_hp * p["R3"] / p["R"] * r_x1 / (r_x1 + p["RX"]),
        "g_no": p["K"] * beta_open * r_x4 / (r_x4 + p["RX"]),
        "g_ap": p["K"] * beta_open * r_x4_ap / (r_x4_ap + p["RX"]),
        "share_1": p["RX"] / (r_x1 + p["RX"]),
        "share_4": p["RX"] / (r_x4 + p["RX"]),
        "share_ap": p["RX"] / (r_x4_ap + p["RX"]),
        "dummy_4": p["R_DUMMY"] / (r_x4 + p["R_DUMMY"]),
        "dummy_ap": p["R_DUMMY"] / (r_x4_ap + p["R_DUMMY"]),
        "hp_from_4": p["RW"] / r4 / (1 + p["RW"] * load_hp),
        "bp_from_1": p["RW"] / p["RQ"] / (1 + p["RW"] * load_bp),
        "bp_from_8": p["RW"] / r8 / (1 + p["RW"] * load_bp),
        "lp_from_1": p["RW"] / p["R"] / (1 + p["RW"] * load_lp),
        "lp_from_5": p["RW"] / r4 / (1 + p["RW"] * load_lp),
        "tau_4": p["C4"] * p["R"] ** 2 / r4,
        "tau_8": p["C8"] * p["R8"] ** 2 / r8,
    }


def z_impedance(s, p, code, r_series):
    """Z node: CZ beside the array, whose lead resistor carries the array's share."""
    total = capacitance(p, code) + p["CZ"]
    share = r_series * capacitance(p, code) / total
    return 1 / (s * total / (1 + s * share * total) + 1 / p["RZ"])


def continuous(frequency, p, code=DEFAULT_CODE, all_pass=False):
    """HP, BP, LP and NOTCH over VIN of the model's equations in continuous time."""
    g = loaded(p)
    s = 2j * np.pi * frequency
    one = np.ones_like(s)

    # each signal as its coefficients on HP, BP, LP and VIN
    def signal(hp=0.0, bp=0.0, lp=0.0, vin=0.0):
        return np.stack([hp * one, bp * one, lp * one, vin * one], axis=1)

    hp_led = signal(hp=1 + s * g["tau_4"])
    bp_led = signal(bp=1 + s * g["tau_8"])
    x1 = g["share_1"] * g["r_x1"] * signal(vin=1 / p["R"], lp=1 / p["R"], bp=1 / p["RQ"])
    notch_pair = g["r_x4"] * (hp_led / g["r4"] + signal(lp=1 / g["r4"]))
    ap_pair = g["r_x4_ap"] * (signal(vin=1 / g["r7"]) + bp_led / g["r8"])
    if all_pass:
        hp_lp_end, vin_bp_end = g["dummy_4"] * notch_pair, g["share_ap"] * ap_pair
    else:
        hp_lp_end, vin_bp_end = g["share_4"] * notch_pair, g["dummy_ap"] * ap_pair

    gain = p["K"] * p["ALPHA"] / (p["RI"] + p["RX"])
    to_bp = gain * z_impedance(s, p, code, p["RZ1"])[:, None]
    to_lp = gain * z_impedance(s, p, code, p["RZ2"])[:, None]
    rows = np.stack([
        np.exp(-s * p["T_HP"])[:, None] * (-g["g_hp"] * signal(vin=1, lp=1, bp=p["R"] / p["RQ"])
                                           + g["hp_from_4"] * hp_lp_end),
        np.exp(-s * p["T_BP"])[:, None] * (g["beta_bp"] * to_bp * signal(hp=1) + g["bp_from_1"] * x1
                                           + g["bp_from_8"] * vin_bp_end),
        np.exp(-s * p["T_LP"])[:, None] * (g["beta_lp"] * to_lp * signal(bp=1) + g["lp_from_1"] * x1
                                           + g["lp_from_5"] * hp_lp_end)], axis=1)
    hp, bp, lp = np.linalg.solve(np.eye(3) - rows[..., :3], rows[..., 3:])[..., 0].T
    if all_pass:
        notch = -np.exp(-s * p["T_AP"]) * g["g_ap"] * p["R6"] * (1 / g["r7"] + bp * (1 + s * g["tau_8"]) / g["r8"])
    else:
        notch = -np.exp(-s * p["T_NOTCH"]) * g["g_no"] * p["R6"] * (hp * (1 + s * g["tau_4"]) + lp) / g["r4"]
    return hp, bp, lp, notch


def continuous_figures(p, code=DEFAULT_CODE):
    frequency = np.logspace(3, 7.5, 45001)
    _, bp, lp, _ = continuous(frequency, p, code)
    phase = np.unwrap(np.angle(lp))
    turned = np.abs(phase - phase[0]) - np.pi / 2
    i = np.nonzero(turned > 0)[0][0]
    log_f = np.log10(frequency)
    fo = 10 ** (log_f[i - 1] - turned[i - 1] * (log_f[i] - log_f[i - 1]) / (turned[i] - turned[i - 1]))
    magnitude = np.abs(bp)
    band = frequency[magnitude >= magnitude.max() * np.sqrt(0.5)]
    return fo, frequency[np.argmax(magnitude)] / (band[-1] - band[0]), lp[0]


def steady(p, vin, z_leak):
    """HP, BP and LP at rest in the notch mode with VIN held, each Z node leaking through z_leak."""
    g = loaded(p)

    def update(hp, bp, lp):
        x1 = g["share_1"] * (g["r_x1"] * ((vin + lp) / p["R"] + bp / p["RQ"]) - p["X_OFFSET"]) + p["X_OFFSET"]
        x4 = g["share_4"] * (g["r_x4"] * (hp + lp) / g["r4"] - p["X_OFFSET"]) + p["X_OFFSET"]
        dummy = g["dummy_ap"] * g["r_x4_ap"] * (vin / g["r7"] + bp / g["r8"])
        z2 = z_leak * p["K"] * (p["ALPHA"] * hp + p["X_OFFSET"]) / (p["RI"] + p["RX"])
        z3 = z_leak * p["K"] * (p["ALPHA"] * bp + p["X_OFFSET"]) / (p["RI"] + p["RX"])
        return np.array([
            -g["g_hp"] * (vin + lp + p["R"] / p["RQ"] * bp) + g["g_hp"] * p["R"] * p["X_OFFSET"] / g["r_x1"]
            + p["W_OFFSET"] + g["hp_from_4"] * x4,
            g["beta_bp"] * z2 + p["W_OFFSET"] + g["bp_from_1"] * x1 + g["bp_from_8"] * dummy,
            g["beta_lp"] * z3 + p["W_OFFSET"] + g["lp_from_1"] * x1 + g["lp_from_5"] * x4])

    # the update is affine, so its fixed point is one linear solve
    offset = update(0.0, 0.0, 0.0)
    columns = np.array([update(*unit) - offset for unit in np.eye(3)]).T
    return np.linalg.solve(np.eye(3) - columns, offset)


# ============================================================================
# Builds
# ============================================================================

def write_parameters(folder, parameters):
    model_bench.write_parameters(folder, parameters)


def icarus_with(folder, parameters):
    folder.mkdir(parents=True)
    write_parameters(folder, parameters)
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                    f"-Pcopquad_model_tb.STEP={STEP}", *SOURCES], check=True)
    return lambda *arguments: ["vvp", "-n", str(folder / "model.vvp"), *arguments]


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    write_parameters(folder, PARAMETERS)
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp"),
                    f"-Pcopquad_model_tb.STEP={STEP}", *SOURCES], check=True)
    return lambda *arguments: ["vvp", "-n", str(folder / "model.vvp"), *arguments]


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("verilator")
    write_parameters(folder, PARAMETERS)
    subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                    "-Wno-VARHIDDEN", "-I" + str(folder), "--top-module", "copquad_model_tb",
                    f"-GSTEP={STEP}", "-Mdir", str(folder / "obj"), "-j", "1", *SOURCES],
                   check=True, capture_output=True, text=True)
    return lambda *arguments: [str(folder / "obj" / "Vcopquad_model_tb"), *arguments]


def simulate(command, folder, mode, *plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command(f"+mode={mode}", f"+folder={folder}", *plusargs),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def simulator(request):
    return request.getfixturevalue(request.param)


# ============================================================================
# Known answers, both simulators
# ============================================================================

def test_tones_follow_equations(simulator, tmp_path):
    simulate(simulator, tmp_path, "ac", "+f_start=3e5", "+f_stop=4e6", "+per_decade=40")
    figures = model_bench.model_ac(tmp_path)
    fo, q, dc = continuous_figures(PARAMETERS)
    assert figures["fo_mhz"] * 1e6 == pytest.approx(fo, rel=2e-3)
    assert figures["q"] == pytest.approx(q, rel=5e-3)
    assert figures["lp_dc_gain"] == pytest.approx(dc.real, rel=2e-4)


@pytest.mark.parametrize("code", [0, 31])
def test_trim_code_follows_equations(simulator, tmp_path, code):
    # the default code sits between, so a code that did not reach the
    # capacitance would miss by 20 % or more
    fo, _, _ = continuous_figures(PARAMETERS, code)
    simulate(simulator, tmp_path, "ac", f"+f_start={fo / 1.6:.6g}", f"+f_stop={fo * 1.6:.6g}",
             "+per_decade=40", "+rest_ns=5000", "+hold_ns=0", f"+trim={code}")
    assert not (tmp_path / "dc.dat").exists()
    assert model_bench.model_fo(tmp_path, -1.0) * 1e6 == pytest.approx(fo, rel=2e-3)


def test_dc_gain_counts_the_summing_nodes(simulator, tmp_path):
    # X4 follows LP through r5, and r4 carries HP's share of it through Rw,
    # which lifts the gain above r2/r1. With RZ at 4 Mohm the BP feedback
    # through rq lowers it again.
    simulate(simulator, tmp_path, "ac", "+f_start=1e6", "+f_stop=1.1e6", "+per_decade=10")
    gain = model_bench.read_values(tmp_path / "dc.dat", ["lp_dc_gain"])["lp_dc_gain"]
    high = steady(PARAMETERS, 0.05, PARAMETERS["RZ"])[2]
    low = steady(PARAMETERS, -0.05, PARAMETERS["RZ"])[2]
    assert gain == pytest.approx((high - low) / 0.1, rel=2e-4)
    assert abs(gain) != pytest.approx(1.0, rel=1e-3)


def test_offset_follows_equations(simulator, tmp_path):
    simulate(simulator, tmp_path, "ac", "+f_start=1e6", "+f_stop=1.1e6", "+per_decade=10")
    offset = model_bench.read_values(tmp_path / "dc.dat", ["lp_offset_mv"])["lp_offset_mv"]
    assert offset == pytest.approx(1e3 * steady(PARAMETERS, 0.0, PARAMETERS["RZ"])[2], rel=1e-3)


def test_all_pass_follows_equations(simulator, tmp_path):
    simulate(simulator, tmp_path, "ac", "+ap=1", "+f_start=3e5", "+f_stop=3e6", "+per_decade=10",
             "+hold_ns=0")
    frequency, (_, _, _, notch) = model_bench.read(tmp_path, "ac.dat", 4, complex_values=True)
    expected = continuous(frequency, PARAMETERS, all_pass=True)[3]
    assert np.allclose(notch, expected, rtol=3e-3, atol=0)


def test_all_pass_ideal(tmp_path):
    # Unity gains, no loads, leads or offsets, and r7 = r6, r8 = r6 rq / (2 r1)
    # make NOTCH an exact all-pass about fo = 1 / (2 pi RI C) = 0.99 MHz
    # with Q = rq / sqrt(r1 r3), apart from the one step of loop delay.
    ideal = dict(PARAMETERS, ALPHA=1.0, K=1.0, BETA=1.0, RX=0.0, RW=0.0, CZ=0.0, RZ=1e15,
                 T_HP=STEP * 1e-9, T_BP=0.0, T_LP=0.0, T_NOTCH=0.0, T_AP=0.0, X_OFFSET=0.0, W_OFFSET=0.0,
                 R=16e3, RQ=13e3, R3=16e3, R6=16e3, R7=16e3, R8=6.5e3, RZ1=0.0, RZ2=0.0, C4=0.0, C8=0.0,
                 RON_R=0.0, RON_7=0.0, RON_8=0.0)
    simulate(icarus_with(tmp_path / "build", ideal), tmp_path, "ac", "+ap=1", "+f_start=2e5", "+f_stop=5e6",
             "+per_decade=20", "+hold_ns=0")
    frequency, (lp, _, _, notch) = model_bench.read(tmp_path, "ac.dat", 4, complex_values=True)
    fo = model_bench.lp_fo_mhz(frequency, lp, -1.0, 30.0) * 1e6
    assert fo == pytest.approx(1 / (2 * np.pi * 20e3 * capacitance(ideal, DEFAULT_CODE)), rel=5e-3)
    assert np.all(np.abs(20 * np.log10(np.abs(notch))) < 0.2)
    phase = np.degrees(np.unwrap(np.angle(-notch)))
    assert np.interp(np.log10(fo), np.log10(frequency), phase) == pytest.approx(-180.0, abs=1.0)


def test_modes_load_alike(tmp_path):
    # With the dummy equal to Rx, HP, BP and LP must not tell the modes apart.
    command = icarus_with(tmp_path / "build", dict(PARAMETERS, R_DUMMY=PARAMETERS["RX"]))
    outputs = []
    for mode in (0, 1):
        simulate(command, tmp_path / str(mode), "ac", f"+ap={mode}", "+f_start=5e5", "+f_stop=2e6",
                 "+per_decade=10", "+hold_ns=0")
        outputs.append(np.loadtxt(tmp_path / str(mode) / "ac.dat")[:, :9])
    assert np.allclose(outputs[0], outputs[1], rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("cycles", [1, 15])
def test_wake_sequence(simulator, tmp_path, cycles):
    simulate(simulator, tmp_path, "wake", f"+hold_cycles={cycles}")
    edges = model_bench.read_values(tmp_path / "edges.dat",
                                    ["en_ns", "en_l_ns", "rdy_l_ns", "release_ns", "ready_ns"])
    assert 0 < edges["en_l_ns"] - edges["en_ns"] <= 3 * 40
    assert edges["rdy_l_ns"] - edges["en_l_ns"] == pytest.approx(PARAMETERS["T_RDY"], abs=STEP)
    assert edges["release_ns"] - edges["rdy_l_ns"] == pytest.approx((cycles + 3) * 40, abs=40)
    assert edges["ready_ns"] - edges["release_ns"] == pytest.approx(40, abs=STEP)

    # Held, the Z current crosses the wake switch, so LP sits off W_OFFSET
    time, (lp, _) = model_bench.read(tmp_path, "wake.dat", 2)
    before = lp[time < edges["en_ns"] * 1e-9]
    held = lp[(time > (edges["en_l_ns"] + PARAMETERS["T_BIAS"] + 150) * 1e-9)
              & (time < edges["release_ns"] * 1e-9)]
    r_held = 1 / (1 / PARAMETERS["R_HOLD"] + 1 / PARAMETERS["RZ"])
    assert np.allclose(before, 0.3)
    assert np.allclose(held, steady(PARAMETERS, 0.3, r_held)[2], atol=1e-6)
    assert abs(held[-1] - PARAMETERS["W_OFFSET"]) > 1e-4
    assert lp[-1] == pytest.approx(-0.3, abs=0.02)
    assert settle.measure(tmp_path, 3e-3, None)["settle_us"] > (edges["release_ns"] - edges["en_ns"]) * 1e-3


def test_hold_counts_differ_by_clocks(simulator, tmp_path):
    release = {}
    for cycles in (2, 9):
        simulate(simulator, tmp_path / str(cycles), "wake", f"+hold_cycles={cycles}")
        release[cycles] = model_bench.read_values(tmp_path / str(cycles) / "edges.dat",
                                                  ["release_ns"])["release_ns"]
    assert release[9] - release[2] == pytest.approx(7 * 40, abs=STEP)


def test_swing_limits(simulator, tmp_path):
    simulate(simulator, tmp_path, "thd", "+f_hz=1e5", "+amplitude=1.5", "+periods=2",
             "+samples=100", "+settle_ns=20000")
    _, (lp,) = model_bench.read(tmp_path, "thd.dat", 1)
    assert lp.min() == pytest.approx(PARAMETERS["SWING_LOW"] - VDD / 2, abs=1e-9)
    assert lp.max() == pytest.approx(VDD / 2 - PARAMETERS["SWING_HIGH"], abs=1e-9)


def test_same_answer_in_both(icarus, verilator, tmp_path):
    outputs = []
    for name, command in (("icarus", icarus), ("verilator", verilator)):
        simulate(command, tmp_path / name, "ac", "+f_start=5e5", "+f_stop=2e6", "+per_decade=10")
        outputs.append(np.loadtxt(tmp_path / name / "ac.dat"))
    assert np.allclose(outputs[0], outputs[1], rtol=1e-9, atol=1e-12)


# ============================================================================
# Refusals
# ============================================================================

def test_no_mode_fails(icarus):
    done = subprocess.run(icarus(), capture_output=True, text=True)
    assert done.returncode != 0
    assert "no +mode" in done.stdout + done.stderr


def test_step_too_long_fails(tmp_path):
    write_parameters(tmp_path, PARAMETERS)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "model.vvp"),
                    "-Pcopquad_model_tb.STEP=10", *SOURCES], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), "+mode=ac"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "longer than the summer delay" in done.stdout


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_code_out_of_range_fails(icarus, code):
    done = subprocess.run(icarus("+mode=ac", f"+trim={code}"), capture_output=True, text=True)
    assert done.returncode != 0
    assert "outside 0 to 31" in done.stdout + done.stderr


@pytest.mark.parametrize("name, value", [("T_BP", -1e-9), ("T_LP", 70e-9)])
def test_delay_out_of_range_fails(tmp_path, name, value):
    write_parameters(tmp_path, dict(PARAMETERS, **{name: value}))
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "model.vvp"),
                    *SOURCES], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), "+mode=ac"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "position delay" in done.stdout
