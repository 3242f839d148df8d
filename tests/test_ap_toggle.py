# ----------------------------------------------------------------------------
# test_ap_toggle.py    Tests of the mode-change figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from support import assert_fails, run, write_wrdata

T_FIRST = 5e-6
T_STEP = 1.25e-6
EDGES = [T_FIRST + k * T_STEP for k in range(8)]
T_STOP = T_FIRST + 8 * T_STEP
STEP = 5e-9


def record(tau_ap=50e-9, tau_notch=100e-9, glitches=((5.01e-6, 2e-3), (6.26e-6, -5e-3)),
           control=None, taus=None):
    """Copy T approaching copy A after each rising edge and copy N after each
    falling one, with time constants (taus, one an edge, overrides them)."""
    time = np.arange(0, T_STOP + STEP / 2, STEP)
    phase = 2 * np.pi * 100e3 * time
    notch_n = 1.65 + 0.3 * np.sin(phase)
    notch_a = 1.65 + 0.3 * np.sin(phase + 1.0)
    notch_t = notch_n.copy()
    mode = np.zeros_like(time)
    taus = taus or [tau_ap if k % 2 == 0 else tau_notch for k in range(len(EDGES))]
    stops = EDGES[1:] + [np.inf]
    for k, (start, stop) in enumerate(zip(EDGES, stops)):
        window = (time >= start) & (time < stop)
        target = notch_a if k % 2 == 0 else notch_n
        first = np.nonzero(window)[0][0]
        offset = notch_t[first - 1] - target[first]
        notch_t[window] = target[window] + offset * np.exp(-(time[window] - start) / taus[k])
        mode[window] = 1.2 if k % 2 == 0 else 0.0

    lp_n = 1.65 - 0.3 * np.sin(phase - 0.2)
    lp_t = lp_n.copy()
    for at, height in glitches:
        lp_t += height * np.exp(-((time - at) / 10e-9) ** 2)
    if control is None:
        control = mode
    return time, [notch_t, notch_n, notch_a, lp_t, lp_n, control]


def settle_ns(time, target_error, start, stop):
    """Last sample in [start, stop) with the error above 3 mV, plus one step, from start."""
    outside = np.nonzero((time >= start) & (time < stop) & (np.abs(target_error) > 3e-3))[0]
    return (time[outside[-1] + 1] - start) * 1e9


def expected(time, vectors):
    """Settling after each edge, into the all-pass mode and back."""
    notch_t, notch_n, notch_a, _, _, control = vectors
    high = control > 0.6
    starts = list(time[1:][high[1:] != high[:-1]])
    stops = starts[1:] + [np.inf]
    into_ap = [settle_ns(time, notch_t - notch_a, start, stop) for start, stop in zip(starts[0::2], stops[0::2])]
    into_notch = [settle_ns(time, notch_t - notch_n, start, stop) for start, stop in zip(starts[1::2], stops[1::2])]
    return into_ap, into_notch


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

    into_ap, into_notch = expected(time, vectors)
    assert result.code == 0, result.stderr
    assert result.figures["ap_settle_ns"] == pytest.approx(max(into_ap), abs=1)
    assert result.figures["notch_settle_ns"] == pytest.approx(max(into_ap + into_notch), abs=1)
    # about tau ln(100 / 0.3 * 0.5): a factor of 2 in either time constant shows
    assert 4.5 * min(tau_ap, tau_notch) * 1e9 < result.figures["notch_settle_ns"] < 7 * max(tau_ap, tau_notch) * 1e9


@pytest.mark.parametrize("slow", [2, 6])
def test_slowest_edge_counts(tmp_path, slow):
    taus = [50e-9] * 8
    taus[slow] = 150e-9
    time, vectors = record(taus=taus)
    write(tmp_path, time, vectors)
    result = run("ap_toggle", tmp_path)

    into_ap, _ = expected(time, vectors)
    assert result.code == 0, result.stderr
    assert result.figures["ap_settle_ns"] == pytest.approx(into_ap[slow // 2], abs=1)
    assert result.figures["ap_settle_ns"] > 1.5 * sorted(into_ap)[-2]


@pytest.mark.parametrize("glitches, expected_mv", [
    (((5.01e-6, 2e-3), (13.76e-6, -5e-3)), 5.0),
    (((5.01e-6, -5e-3), (13.76e-6, 2e-3)), 5.0),
    (((8.76e-6, 1e-3),), 1.0),
])
def test_lp_disturbance(tmp_path, glitches, expected_mv):
    time, vectors = record(glitches=glitches)
    write(tmp_path, time, vectors)
    result = run("ap_toggle", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["lp_disturb_mv"] == pytest.approx(expected_mv, rel=0.02)


def test_glitch_before_the_toggle_is_not_counted(tmp_path):
    time, vectors = record(glitches=((3e-6, 8e-3), (5.01e-6, 1e-3)))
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
    assert_fails(run("ap_toggle", tmp_path), "alternate from a rising one")


def test_too_few_edges(tmp_path):
    time, vectors = record()
    vectors[-1] = np.where((time >= EDGES[0]) & (time < EDGES[1]), 1.2, 0.0)
    write(tmp_path, time, vectors)
    assert_fails(run("ap_toggle", tmp_path), "expected 8 mode edges, found 2")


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
