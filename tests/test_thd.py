# ----------------------------------------------------------------------------
# test_thd.py    Tests of the LP distortion figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from support import assert_fails, run, write_wrdata

F0 = 100e3
OPTIONS = ["--f0", "100e3", "--periods", "4"]


def record(harmonics_dbc=None, offset=0.0, stop=45e-6, largest_step=10e-9, settle=True):
    """LP about VMID: 0.6 Vpp at 100 kHz plus harmonics, on uneven time steps."""
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.4, 1.0, int(2.5 * stop / largest_step)) * largest_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)

    lp = offset + 0.3 * np.sin(2 * np.pi * F0 * time + 0.4)
    for order, dbc in (harmonics_dbc or {}).items():
        lp += 0.3 * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * F0 * time + 0.3 * order)

    # a settling tail that must stay out of the window
    if settle:
        lp += np.where(time < 5e-6, 0.5 * np.exp(-time / 1e-6), 0.0)
    return time, lp


def write_thd(folder, time, lp):
    write_wrdata(folder / "thd.dat", time, lp)


# ============================================================================
# Known answers
# ============================================================================

@pytest.mark.parametrize("harmonics", [{2: -50, 3: -60}, {2: -60, 3: -50}])
def test_second_and_third(tmp_path, harmonics):
    write_thd(tmp_path, *record(harmonics))
    result = run("thd", tmp_path, *OPTIONS)

    expected = 10 * np.log10(10 ** -5 + 10 ** -6)
    assert result.code == 0, result.stderr
    assert result.figures["lp_thd_dbc"] == pytest.approx(expected, abs=0.05)
    assert result.figures["lp_fund_vpp"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("order, expected", [(10, -50.0), (11, None)])
def test_harmonic_range(tmp_path, order, expected):
    write_thd(tmp_path, *record({order: -50}))
    result = run("thd", tmp_path, *OPTIONS)

    assert result.code == 0, result.stderr
    if expected is None:
        assert result.figures["lp_thd_dbc"] < -90
    else:
        assert result.figures["lp_thd_dbc"] == pytest.approx(expected, abs=0.05)


def test_dc_offset_ignored(tmp_path):
    # 0.3 % of the 0.3 V amplitude
    write_thd(tmp_path, *record(offset=0.9e-3))
    result = run("thd", tmp_path, *OPTIONS)

    assert result.code == 0, result.stderr
    assert result.figures["lp_thd_dbc"] < -90
    assert result.figures["lp_fund_vpp"] == pytest.approx(0.6, rel=1e-3)


def test_signoff_dir(tmp_path):
    write_thd(tmp_path, *record({3: -55}))
    result = run("thd", *OPTIONS, environment={"SIGNOFF_DIR": str(tmp_path)})

    assert result.code == 0, result.stderr
    assert result.figures["lp_thd_dbc"] == pytest.approx(-55.0, abs=0.05)


# ============================================================================
# Bad input
# ============================================================================

@pytest.mark.parametrize("stop", [30e-6, 44e-6])
def test_short_record(tmp_path, stop):
    write_thd(tmp_path, *record({2: -50}, stop=stop))
    assert_fails(run("thd", tmp_path, *OPTIONS), "record holds")


def test_coarse_steps(tmp_path):
    write_thd(tmp_path, *record({2: -50}, largest_step=100e-9))
    assert_fails(run("thd", tmp_path, *OPTIONS), "time step of")


def test_missing_file(tmp_path):
    assert_fails(run("thd", tmp_path, *OPTIONS), "cannot read")


def test_empty_file(tmp_path):
    (tmp_path / "thd.dat").write_text("\n")
    assert_fails(run("thd", tmp_path, *OPTIONS), "0 points")


def test_garbled_line(tmp_path):
    write_thd(tmp_path, *record())
    with open(tmp_path / "thd.dat", "a") as handle:
        handle.write(" 4.5e-05 0.1 garbage\n")
    assert_fails(run("thd", tmp_path, *OPTIONS), "3 columns, expected 2")


def test_nan(tmp_path):
    time, lp = record()
    lp[-100] = np.nan
    write_thd(tmp_path, time, lp)
    assert_fails(run("thd", tmp_path, *OPTIONS), "NaN")


def test_time_going_back(tmp_path):
    time, lp = record()
    time[2000], time[2001] = time[2001], time[2000]
    write_thd(tmp_path, time, lp)
    assert_fails(run("thd", tmp_path, *OPTIONS), "not strictly increasing")
