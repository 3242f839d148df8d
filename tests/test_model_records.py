# ----------------------------------------------------------------------------
# test_model_records.py    Tests of the model records' measurements
# ----------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from support import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_records  # noqa: E402
from wrdata import MeasureError  # noqa: E402

PERIODS = 16
SAMPLES = 200


def tone(h2_dbc=None, h3_dbc=None, spur_dbc=None, amplitude=0.3):
    phase = 2 * np.pi * np.arange(PERIODS * SAMPLES) / SAMPLES
    signal = amplitude * np.sin(phase) + 0.01
    if h2_dbc is not None:
        signal += amplitude * 10 ** (h2_dbc / 20) * np.sin(2 * phase + 0.3)
    if h3_dbc is not None:
        signal += amplitude * 10 ** (h3_dbc / 20) * np.cos(3 * phase)
    if spur_dbc is not None:
        signal += amplitude * 10 ** (spur_dbc / 20) * np.sin(phase * 37 / PERIODS)
    return signal


def test_spectrum_known():
    figures = model_records.spectrum(tone(h2_dbc=-70, h3_dbc=-60), PERIODS)
    expected = 10 * np.log10(10 ** -7 + 10 ** -6)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("h2, h3, worst", [(-50, -65, 50), (-65, -50, 50)])
def test_spectrum_worst_either_order(h2, h3, worst):
    assert model_records.spectrum(tone(h2_dbc=h2, h3_dbc=h3), PERIODS)["sfdr_db"] == pytest.approx(worst, abs=0.01)


def test_spectrum_spur_off_harmonics():
    figures = model_records.spectrum(tone(h3_dbc=-80, spur_dbc=-55), PERIODS)
    assert figures["sfdr_db"] == pytest.approx(55, abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(-80, abs=0.01)


def test_spectrum_not_coherent():
    with pytest.raises(MeasureError, match="whole number"):
        model_records.spectrum(tone()[:-3], PERIODS)


def test_spectrum_garbled():
    signal = tone()
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        model_records.spectrum(signal, PERIODS)


def test_spectrum_silent():
    with pytest.raises(MeasureError, match="no tone"):
        model_records.spectrum(np.zeros(PERIODS * SAMPLES), PERIODS)


def lowpass(frequency, f_3db=1.0e6, gain=1.0):
    s = 1j * frequency / f_3db
    return -gain / (1 + np.sqrt(2) * s + s * s)


def test_response_known():
    frequency = np.logspace(3, np.log10(50e6), 94)
    figures = model_records.response_figures(frequency, lowpass(frequency, gain=2.0))
    assert figures["f_3db_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["dc_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)
    assert figures["points"][10e6] == pytest.approx(20 * np.log10(2) - 40, abs=0.1)


def test_response_short():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError, match="does not reach"):
        model_records.response_figures(frequency, lowpass(frequency))


def test_response_flat():
    frequency = np.logspace(3, np.log10(50e6), 94)
    with pytest.raises(MeasureError, match="never falls"):
        model_records.response_figures(frequency, np.ones_like(frequency))
