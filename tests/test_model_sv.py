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
    "X_OFFSET": 2.0e-3, "W_OFFSET": -3.0e-3, "SWING_LOW": 0.7, "SWING_HIGH": 0.8,
    "R": 16000.0, "RQ": 13000.0, "RI": 20000.0, "R_HOLD": 900.0,
    "C_CODE0": 5.5e-12, "C_BIT0": 0.15e-12, "C_BIT1": 0.3e-12, "C_BIT2": 0.6e-12,
    "C_BIT3": 1.2e-12, "C_BIT4": 2.4e-12,
    "T_BIAS": 300.0, "T_RDY": 700.0,
}
VDD = 3.3
VDDL = 1.2
STEP = 1.0
DEFAULT_CODE = 17


def capacitance(p, code):
    """Integrating capacitance at a trim code, with the Z node."""
    return p["C_CODE0"] + p["CZ"] + sum(p[f"C_BIT{bit}"] for bit in range(5) if code >> bit & 1)


def loaded(p):
    """The model's loaded gains and X-node shares."""
    beta_open = p["BETA"] * (p["R"] / 2 + p["RW"]) / (p["R"] / 2)
    r_x1 = 1 / (2 / p["R"] + 1 / p["RQ"])
    return {
        "beta_bp": beta_open * p["RQ"] / (p["RQ"] + p["RW"]),
        "g_hp": p["K"] * beta_open * p["R"] / (p["R"] + p["RW"]) * r_x1 / (r_x1 + p["RX"]),
        "r_x1": r_x1,
        "share_1": p["RX"] / (r_x1 + p["RX"]),
        "share_4": p["RX"] / (p["R"] / 2 + p["RX"]),
        "w_hp": p["RW"] / (p["R"] + p["RW"]),
        "w_bp": p["RW"] / (p["RQ"] + p["RW"]),
        "w_lp": p["RW"] / (p["R"] / 2 + p["RW"]),
    }


def continuous(frequency, p, code=DEFAULT_CODE):
    """HP, BP and LP over VIN of the model's equations in continuous time."""
    g = loaded(p)
    s = 2j * np.pi * frequency
    summer = np.exp(-s * p["T_HP"])
    to_bp = np.exp(-s * p["T_BP"])
    to_lp = np.exp(-s * p["T_LP"])
    integrator = p["K"] * p["ALPHA"] / (p["RI"] + p["RX"]) / (s * capacitance(p, code) + 1 / p["RZ"])

    # unknowns HP, BP, LP, with X1 and X4 written out in them
    a1 = g["share_1"] * g["r_x1"]
    a4 = g["share_4"] / 2
    matrix = np.zeros((len(frequency), 3, 3), complex)
    source = np.zeros((len(frequency), 3), complex)
    matrix[:, 0] = np.stack([1 - summer * g["w_hp"] * a4, summer * g["g_hp"] * p["R"] / p["RQ"],
                             summer * (g["g_hp"] - g["w_hp"] * a4)], axis=1)
    source[:, 0] = -summer * g["g_hp"]
    matrix[:, 1] = np.stack([-to_bp * g["beta_bp"] * integrator, 1 - to_bp * g["w_bp"] * a1 / p["RQ"],
                             -to_bp * g["w_bp"] * a1 / p["R"]], axis=1)
    source[:, 1] = to_bp * g["w_bp"] * a1 / p["R"]
    matrix[:, 2] = np.stack([-to_lp * g["w_lp"] * a4 / 2,
                             -to_lp * (p["BETA"] * integrator + g["w_lp"] * a1 / p["RQ"] / 2),
                             1 - to_lp * g["w_lp"] * (a1 / p["R"] + a4) / 2], axis=1)
    source[:, 2] = to_lp * g["w_lp"] * a1 / p["R"] / 2
    hp, bp, lp = np.linalg.solve(matrix, source[..., None])[..., 0].T
    return hp, bp, lp


def continuous_figures(p, code=DEFAULT_CODE):
    frequency = np.logspace(3, 7.5, 45001)
    _, bp, lp = continuous(frequency, p, code)
    phase = np.unwrap(np.angle(lp))
    turned = np.abs(phase - phase[0]) - np.pi / 2
    i = np.nonzero(turned > 0)[0][0]
    log_f = np.log10(frequency)
    fo = 10 ** (log_f[i - 1] - turned[i - 1] * (log_f[i] - log_f[i - 1]) / (turned[i] - turned[i - 1]))
    magnitude = np.abs(bp)
    band = frequency[magnitude >= magnitude.max() * np.sqrt(0.5)]
    return fo, frequency[np.argmax(magnitude)] / (band[-1] - band[0]), lp[0]


def steady(p, vin, z_leak):
    """HP, BP and LP at rest with VIN held, each Z node leaking through z_leak."""
    g = loaded(p)

    def update(hp, bp, lp):
        x1 = g["share_1"] * (g["r_x1"] * ((vin + lp) / p["R"] + bp / p["RQ"]) - p["X_OFFSET"]) + p["X_OFFSET"]
        x4 = g["share_4"] * ((hp + lp) / 2 - p["X_OFFSET"]) + p["X_OFFSET"]
        z2 = z_leak * p["K"] * (p["ALPHA"] * hp + p["X_OFFSET"]) / (p["RI"] + p["RX"])
        z3 = z_leak * p["K"] * (p["ALPHA"] * bp + p["X_OFFSET"]) / (p["RI"] + p["RX"])
        return np.array([
            -g["g_hp"] * (vin + lp + p["R"] / p["RQ"] * bp) + g["g_hp"] * p["R"] * p["X_OFFSET"] / g["r_x1"]
            + p["W_OFFSET"] + g["w_hp"] * x4,
            g["beta_bp"] * z2 + p["W_OFFSET"] + g["w_bp"] * x1,
            p["BETA"] * z3 + p["W_OFFSET"] + g["w_lp"] * (x1 + x4) / 2])

    # the update is affine, so its fixed point is one linear solve
    offset = update(0.0, 0.0, 0.0)
    columns = np.array([update(*unit) - offset for unit in np.eye(3)]).T
    return np.linalg.solve(np.eye(3) - columns, offset)


# ============================================================================
# Builds
# ============================================================================

def write_parameters(folder, parameters):
    model_bench.write_parameters(folder, parameters)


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
