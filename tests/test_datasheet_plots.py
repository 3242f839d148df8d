# ----------------------------------------------------------------------------
# test_datasheet_plots.py    Tests of the corner choice of the datasheet plots
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from support import ROOT, assert_fails, run, write_wrdata

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CONFIG = "tests/cases/datasheet/config.toml"
CORNERS = datasheet_plots.Corners({
    "tt":      {"vdd": 3.3, "temp": 27},
    "ss_cold": {"vdd": 3.0, "temp": -40},
    "ff_hot":  {"vdd": 3.6, "temp": 85},
})


def write_biquad(folder, fo, q=0.82):
    """Ideal LP, BP, HP and notch with VIN of 1, as biquad_ac.sp writes them."""
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 8, 201)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * fo * 1e6
    d = s ** 2 + s * w / q + w ** 2
    write_wrdata(folder / "ac.dat", frequency, -w ** 2 / d, -s * w / q / d, -s ** 2 / d,
                 (s ** 2 + w ** 2) / d, np.ones_like(s))
    write_wrdata(folder / "ac_ap.dat", frequency, -w ** 2 / d, -s * w / q / d,
                 -(s ** 2 - s * w / q + w ** 2) / d, np.ones_like(s))


def write_wake(folder, tau, edge=1.5e-6):
    """LP settling to -0.3 V with time constant tau after a start edge, 1 ns
    steps to 6 us after the edge."""
    folder.mkdir(parents=True)
    time = np.linspace(0, edge + 6e-6, round((edge + 6e-6) / 1e-9) + 1)
    start = np.where(time >= edge, 1.0, 0.0)
    lp = np.where(time >= edge, -0.3 * (1 - np.exp(-(time - edge) / tau)), 0.0)
    write_wrdata(folder / "wake.dat", time, lp, start)


def write_psrr(folder, rejection_db):
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 8, 201)
    lp = 10 ** (-rejection_db / 20) * np.exp(-1j * frequency / 1e7)
    write_wrdata(folder / "psrr.dat", frequency, lp, np.ones_like(lp))


# ============================================================================
# Worst corner, both orders
# ============================================================================

@pytest.mark.parametrize("slow, fast", [("ss_cold_temp_85", "ff_hot_temp_-40"),
                                        ("ff_hot_temp_-40", "ss_cold_temp_85")])
def test_response_fo_extremes(tmp_path, slow, fast):
    write_biquad(tmp_path / "biquad_ac" / "tt", 0.95)
    write_biquad(tmp_path / "biquad_ac" / slow, 0.77)
    write_biquad(tmp_path / "biquad_ac" / fast, 1.22)
    fo = datasheet_plots.plot_response(tmp_path, CORNERS, tmp_path / "response.png", "test")

    assert list(fo) == [CORNERS.label("tt"), CORNERS.label(slow), CORNERS.label(fast)]
    assert list(fo.values()) == pytest.approx([0.95, 0.77, 1.22], rel=0.01)
    assert (tmp_path / "response.png").stat().st_size < 150_000


@pytest.mark.parametrize("taus", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_wake_slowest(tmp_path, taus):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    write_wake(tmp_path / "wake" / "ss_cold", taus[0])
    write_wake(tmp_path / "wake" / "ff_hot", taus[1])
    settle = datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")

    slowest = "ss_cold" if taus[0] > taus[1] else "ff_hot"
    assert list(settle) == [CORNERS.label("tt"), CORNERS.label(slowest)]
    assert settle[CORNERS.label(slowest)] == pytest.approx(0.5 * np.log(100), rel=0.01)


@pytest.mark.parametrize("taus", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_wake_slowest_after_long_power_down(tmp_path, taus):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    write_wake(tmp_path / "wake" / "ss_cold", taus[0])
    write_wake(tmp_path / "wake" / "ss_cold_en_time_40.5u_temp_85", taus[1], edge=40.5e-6)
    write_wake(tmp_path / "wake" / "ss_cold_hold_cycles_15", 0.9e-6)
    settle = datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")

    late = "ss_cold, 3.0 V, 85 C, en at 40.5 us"
    slowest = CORNERS.label("ss_cold") if taus[0] > taus[1] else late
    assert list(settle) == [CORNERS.label("tt"), slowest]
    assert settle[slowest] == pytest.approx(0.5 * np.log(100), rel=0.01)


def test_wake_late_folder_at_own_temperature(tmp_path):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    write_wake(tmp_path / "wake" / "ff_hot_en_time_20u", 0.4e-6, edge=20e-6)
    settle = datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")

    assert list(settle)[1] == "ff_hot, 3.6 V, 85 C, en at 20 us"


def test_wake_garbled_en_time(tmp_path):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    write_wake(tmp_path / "wake" / "ss_cold_en_time_40.5x_temp_85", 0.4e-6, edge=40.5e-6)
    with pytest.raises(MeasureError, match="no en time in us"):
        datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")


def test_wake_late_folder_without_data(tmp_path):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    (tmp_path / "wake" / "ss_cold_en_time_40.5u_temp_85").mkdir()
    with pytest.raises(MeasureError, match="holds no wake.dat"):
        datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")


@pytest.mark.parametrize("levels", [(38.0, 45.0), (45.0, 38.0)])
def test_psrr_worst(tmp_path, levels):
    write_psrr(tmp_path / "psrr" / "tt", 48.0)
    write_psrr(tmp_path / "psrr" / "ss_cold", levels[0])
    write_psrr(tmp_path / "psrr" / "ff_hot", levels[1])
    results = datasheet_plots.plot_psrr(tmp_path, [], CORNERS, tmp_path / "psrr.png", "test")

    worst = "ss_cold" if levels[0] < levels[1] else "ff_hot"
    other = "ff_hot" if worst == "ss_cold" else "ss_cold"
    assert list(results) == [CORNERS.label("tt"), CORNERS.label(worst), CORNERS.label(other)]
    assert results[CORNERS.label(worst)][0] == pytest.approx(38.0, abs=0.01)
    assert results[CORNERS.label("tt")][0] == pytest.approx(48.0, abs=0.01)


def write_all_pass(folder, fo, weight):
    """Exact biquad with VIN - weight BP at NOTCH, the all-pass at weight 2."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(3, 8, 201)
    s = 2j * np.pi * frequency
    w = 2 * np.pi * fo * 1e6
    d = s ** 2 + s * w / 0.82 + w ** 2
    bp = s * w / 0.82 / d
    write_wrdata(folder / "ac_ap.dat", frequency, -w ** 2 / d, -bp, -(1 - weight * bp),
                 np.ones_like(s))


@pytest.mark.parametrize("low, high", [("ss_cold_temp_85", "ff_hot_temp_-40"),
                                       ("ff_hot_temp_-40", "ss_cold_temp_85")])
def test_allpass_ripple_extremes(tmp_path, low, high):
    # at fo |1 - w| is 0.9 (-0.92 dB) for w = 1.9 and 1.1 (+0.83 dB) for w = 2.1
    write_all_pass(tmp_path / "biquad_modes" / "tt", 0.95, 2.0)
    write_all_pass(tmp_path / "biquad_modes" / low, 0.77, 1.9)
    write_all_pass(tmp_path / "biquad_modes" / high, 1.22, 2.1)
    results = datasheet_plots.plot_allpass(tmp_path, CORNERS, tmp_path / "ap.png", "test")

    assert list(results) == [CORNERS.label("tt"), CORNERS.label(low), CORNERS.label(high)]
    assert results[CORNERS.label(low)][0] == pytest.approx(-0.92, abs=0.05)
    assert results[CORNERS.label(high)][1] == pytest.approx(0.83, abs=0.05)
    assert max(abs(v) for v in results[CORNERS.label("tt")]) < 0.01
    assert (tmp_path / "ap.png").stat().st_size < 150_000


def test_allpass_without_its_sweep(tmp_path):
    write_biquad(tmp_path / "biquad_modes" / "tt", 0.95)
    (tmp_path / "biquad_modes" / "tt" / "ac_ap.dat").unlink()
    with pytest.raises(MeasureError, match="ac_ap.dat"):
        datasheet_plots.plot_allpass(tmp_path, CORNERS, tmp_path / "ap.png", "test")


def test_psrr_from_extra_folder(tmp_path):
    write_psrr(tmp_path / "other" / "tt" / "spec" / "psrr" / "tt", 48.0)
    write_psrr(tmp_path / "other" / "ff" / "spec" / "psrr" / "ff_hot", 41.0)
    results = datasheet_plots.plot_psrr(tmp_path / "run", [tmp_path / "other"], CORNERS,
                                        tmp_path / "psrr.png", "test")
    assert results[CORNERS.label("ff_hot")][0] == pytest.approx(41.0, abs=0.01)


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_run_folder(tmp_path):
    result = run("datasheet_plots", tmp_path / "spec", "--config", CONFIG,
                 "--out", tmp_path / "plots")
    assert_fails(result, "no run folder")


def test_no_typical_run(tmp_path):
    write_psrr(tmp_path / "psrr" / "ss_cold", 40.0)
    with pytest.raises(MeasureError, match="no tt run at 27 C"):
        datasheet_plots.plot_psrr(tmp_path, [], CORNERS, tmp_path / "psrr.png", "test")


def test_garbled_psrr(tmp_path):
    write_psrr(tmp_path / "psrr" / "tt", 48.0)
    path = tmp_path / "psrr" / "tt" / "psrr.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet_plots.plot_psrr(tmp_path, [], CORNERS, tmp_path / "psrr.png", "test")


def test_missing_data_file(tmp_path):
    write_wake(tmp_path / "wake" / "tt", 0.2e-6)
    (tmp_path / "wake" / "ss_cold").mkdir()
    with pytest.raises(MeasureError, match="holds no wake.dat"):
        datasheet_plots.plot_wake(tmp_path, CORNERS, tmp_path / "wake.png", "test")
