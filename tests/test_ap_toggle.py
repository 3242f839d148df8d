# ----------------------------------------------------------------------------
# test_ap_toggle.py    Tests of the mode-change figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from support import assert_fails, run, write_wrdata

T_AP = 10e-6
T_NOTCH = 14e-6
STEP = 5e-9


def record(tau_ap=50e-9, tau_notch=100e-9, glitches=((10.01e-6, 2e-3), (14.01e-6, -5e-3)),
           control=None):
    """Copy T approaching copy A after T_AP and copy N after T_NOTCH with time constants."""
    time = np.arange(0, 18e-6 + STEP / 2, STEP)
    phase = 2 * np.pi * 100e3 * time
    notch_n = 1.65 + 0.3 * np.sin(phase)
    notch_a = 1.65 + 0.3 * np.sin(phase + 1.0)
    notch_t = notch_n.copy()
    into_ap = (time >= T_AP) & (time < T_NOTCH)
    weight = np.exp(-(time[into_ap] - T_AP) / tau_ap)
    notch_t[into_ap] = notch_a[into_ap] + weight * (notch_n[into_ap] - notch_a[into_ap])
    back = time >= T_NOTCH
    start = notch_a[back][0] - notch_n[back][0]
    notch_t[back] = notch_n[back] + start * np.exp(-(time[back] - T_NOTCH) / tau_notch)

    lp_n = 1.65 - 0.3 * np.sin(phase - 0.2)
    lp_t = lp_n.copy()
    for at, height in glitches:
        lp_t += height * np.exp(-((time - at) / 10e-9) ** 2)
    if control is None:
        control = np.where(into_ap, 1.2, 0.0)
    return time, [notch_t, notch_n, notch_a, lp_t, lp_n, control]


def settle_ns(time, target_error, start):
    """Last sample past start with the error above 3 mV, plus one step, from start."""
    outside = np.nonzero((time >= start) & (np.abs(target_error) > 3e-3))[0]
    return (time[outside[-1] + 1] - start) * 1e9


def write(folder, time, vectors):
    write_wrdata(folder / "ap_toggle.dat", time, *vectors)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("tau_ap, tau_notch", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_settling_both_ways(tmp_path, tau_ap, tau_notch):
    time, vectors = record(tau_ap, tau_notch)
    write(tmp_path, time, vectors)
    result = run("ap_toggle", tmp_path)

    notch_t, notch_n, notch_a = vectors[:3]
    window = time < T_NOTCH
    expected_ap = settle_ns(time[window], (notch_t - notch_a)[window], T_AP)
    expected_notch = settle_ns(time, notch_t - notch_n, T_NOTCH)
    assert result.code == 0, result.stderr
    assert result.figures["ap_settle_ns"] == pytest.approx(expected_ap, abs=1)
    assert result.figures["notch_settle_ns"] == pytest.approx(max(expected_ap, expected_notch), abs=1)
    # about tau ln(100 / 0.3 * 0.5): a factor of 2 in either time constant shows
    assert 4.5 * min(tau_ap, tau_notch) * 1e9 < result.figures["notch_settle_ns"] < 7 * max(tau_ap, tau_notch) * 1e9


@pytest.mark.parametrize("glitches, expected", [
    (((10.01e-6, 2e-3), (14.01e-6, -5e-3)), 5.0),
    (((10.01e-6, -5e-3), (14.01e-6, 2e-3)), 5.0),
    (((10.01e-6, 1e-3),), 1.0),
])
def test_lp_disturbance(tmp_path, glitches, expected):
    time, vectors = record(glitches=glitches)
    write(tmp_path, time, vectors)
    result = run("ap_toggle", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["lp_disturb_mv"] == pytest.approx(expected, rel=0.02)


def test_glitch_before_the_toggle_is_not_counted(tmp_path):
    time, vectors = record(glitches=((5e-6, 8e-3), (10.01e-6, 1e-3)))
    write(tmp_path, time, vectors)
    result = run("ap_toggle", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["lp_disturb_mv"] == pytest.approx(1.0, rel=0.02)


# ============================================================================
# Bad input
# ============================================================================

def test_no_toggle(tmp_path):
    time, vectors = record()
    vectors[-1] = np.zeros_like(time)
    write(tmp_path, time, vectors)
    assert_fails(run("ap_toggle", tmp_path), "never toggles")


def test_edges_in_wrong_order(tmp_path):
    time, vectors = record()
    vectors[-1] = np.where(vectors[-1] > 0, 0.0, 1.2)
    write(tmp_path, time, vectors)
    assert_fails(run("ap_toggle", tmp_path), "rising and then one falling")


def test_never_settles(tmp_path):
    time, vectors = record(tau_notch=5e-6)
    write(tmp_path, time, vectors)
    assert_fails(run("ap_toggle", tmp_path), "does not settle")


def test_missing_file(tmp_path):
    assert_fails(run("ap_toggle", tmp_path), "cannot read")


def test_garbled_file(tmp_path):
    time, vectors = record()
    write(tmp_path, time, vectors)
    lines = (tmp_path / "ap_toggle.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "ap_toggle.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run("ap_toggle", tmp_path), "ap_toggle")
