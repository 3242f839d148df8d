# ----------------------------------------------------------------------------
# test_settle.py    Tests of the wake-up settling time
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from support import CASES, ROOT, assert_fails, run, write_wrdata

sys.path.insert(0, str(ROOT / "scripts"))
import settle  # noqa: E402
from wrdata import MeasureError  # noqa: E402

FO = 0.96e6
ZETA = 0.61
EDGE = 0.2e-6
DELAY = 0.5e-6


def ringing(zeta, fo, elapsed):
    """Error of a unit second-order step response, elapsed seconds after the step."""
    w = 2 * np.pi * fo
    wd = w * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * w * elapsed)
    return decay * (np.cos(wd * elapsed) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * elapsed))


def settling_time(zeta, fo, band):
    """Last time the unit step response is outside +-band, on a 10 ps grid."""
    elapsed = np.arange(0, 10e-6, 10e-12)
    return elapsed[np.abs(ringing(zeta, fo, elapsed)) > band][-1]


def record(step=-0.3, zeta=ZETA, stop=5e-6, enable=None, ramp=1e-9, high=1.2):
    """LP about VMID and the enable, on uneven steps of 5 to 10 ns."""
    if enable is None:
        enable = [(0, 0), (EDGE - ramp / 2, 0), (EDGE + ramp / 2, high)]
    corners = np.array(enable)
    start = EDGE + DELAY

    # breakpoints at the enable corners and the step, as ngspice places them
    generator = np.random.default_rng(3)
    steps = generator.uniform(5e-9, 10e-9, int(stop / 5e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps), corners[:, 0], [start]))
    time = np.unique(np.append(time[time < stop], stop))

    elapsed = np.clip(time - start, 0, None)
    if zeta > 0:
        lp = step * (1 - ringing(zeta, FO, elapsed))
    else:
        lp = step * (1 - np.cos(2 * np.pi * FO * elapsed))
    return time, lp, np.interp(time, corners[:, 0], corners[:, 1])


def write_wake(folder, time, lp, enable):
    write_wrdata(folder / "wake.dat", time, lp, enable)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("step", [-0.3, 0.3])
def test_step_either_sign(tmp_path, step):
    write_wake(tmp_path, *record(step=step))
    result = run("settle", tmp_path, "--tol-v", "3e-3")

    expected = DELAY + settling_time(ZETA, FO, 0.01)
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


@pytest.mark.parametrize("zeta, tolerance", [(0.4, 3e-3), (0.61, 6e-3)])
def test_damping_and_band(tmp_path, zeta, tolerance):
    write_wake(tmp_path, *record(zeta=zeta))
    result = run("settle", tmp_path, "--tol-v", tolerance)

    expected = DELAY + settling_time(zeta, FO, tolerance / 0.3)
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_rise_after_a_fall(tmp_path):
    enable = [(0, 1.2), (0.1e-6, 1.2), (0.101e-6, 0), (EDGE - 0.5e-9, 0), (EDGE + 0.5e-9, 1.2)]
    write_wake(tmp_path, *record(enable=enable))
    result = run("settle", tmp_path)

    expected = DELAY + settling_time(ZETA, FO, 0.01)
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_level(tmp_path):
    # a 100 ns ramp: the default level crosses at its middle, 0.3 V a quarter in
    write_wake(tmp_path, *record(ramp=100e-9))
    default = run("settle", tmp_path)
    low = run("settle", tmp_path, "--level", "0.3")

    assert default.code == 0 and low.code == 0, default.stderr + low.stderr
    assert low.figures["settle_us"] - default.figures["settle_us"] == pytest.approx(0.025, abs=1e-3)


def test_ngspice_rlc_step():
    # series RLC of tests/cases/rlc_wake: 20.2 kOhm, 2.75 mH, 10 pF
    fo = 1 / (2 * np.pi * np.sqrt(2.75e-3 * 10e-12))
    zeta = 20.2e3 / 2 * np.sqrt(10e-12 / 2.75e-3)
    result = run("settle", CASES / "rlc_wake", "--tol-v", "3e-3")

    expected = DELAY + settling_time(zeta, fo, 0.01)
    assert result.code == 0, result.stderr
    assert result.figures["settle_us"] == pytest.approx(expected * 1e6, abs=3e-3)


@pytest.mark.parametrize("edge", [EDGE, EDGE + DELAY, EDGE + 2 * DELAY])
def test_settle_after_a_given_edge(edge):
    # the same record timed from another edge, before and after LP moves
    time, lp, _ = record()
    expected = EDGE + DELAY + settling_time(ZETA, FO, 0.01) - edge
    assert settle.settle_after(time, lp, edge, 3e-3) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("edge", [-1e-9, 5e-6, 6e-6])
def test_settle_after_edge_outside(edge):
    time, lp, _ = record()
    with pytest.raises(MeasureError, match="outside the record"):
        settle.settle_after(time, lp, edge, 3e-3)


def test_signoff_dir(tmp_path):
    write_wake(tmp_path, *record())
    result = run("settle", environment={"SIGNOFF_DIR": str(tmp_path)})

    assert result.code == 0, result.stderr
    assert "settle_us" in result.figures


# ============================================================================
# Missing events and bad input
# ============================================================================

def test_falling_edge_is_not_enable(tmp_path):
    enable = [(0, 1.2), (EDGE - 0.5e-9, 1.2), (EDGE + 0.5e-9, 0)]
    write_wake(tmp_path, *record(enable=enable))
    assert_fails(run("settle", tmp_path), "no rising edge")


def test_enable_never_high(tmp_path):
    time, lp, enable = record()
    write_wake(tmp_path, time, lp, np.zeros(len(time)))
    assert_fails(run("settle", tmp_path), "no rising edge")


def test_never_settles(tmp_path):
    write_wake(tmp_path, *record(zeta=0))
    assert_fails(run("settle", tmp_path), "never settles")


def test_no_step(tmp_path):
    write_wake(tmp_path, *record(step=0.0))
    assert_fails(run("settle", tmp_path), "never leaves the band")


def test_record_ends_too_soon(tmp_path):
    write_wake(tmp_path, *record(stop=2.1e-6))
    assert_fails(run("settle", tmp_path), "record ends")


def test_missing_file(tmp_path):
    assert_fails(run("settle", tmp_path), "cannot read")


def test_empty_file(tmp_path):
    (tmp_path / "wake.dat").write_text("")
    assert_fails(run("settle", tmp_path), "0 points")


def test_garbled_line(tmp_path):
    write_wake(tmp_path, *record())
    text = (tmp_path / "wake.dat").read_text().splitlines()
    text[10] = text[10][:30]
    (tmp_path / "wake.dat").write_text("\n".join(text) + "\n")
    assert_fails(run("settle", tmp_path), "line 11")


def test_nan(tmp_path):
    time, lp, enable = record()
    lp[300] = np.nan
    write_wake(tmp_path, time, lp, enable)
    assert_fails(run("settle", tmp_path), "NaN")


def test_single_vector_refused(tmp_path):
    time, lp, enable = record()
    write_wrdata(tmp_path / "wake.dat", time, lp)
    assert_fails(run("settle", tmp_path), "2 columns, expected 4")
