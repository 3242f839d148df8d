# ----------------------------------------------------------------------------
# test_noise_share.py    Noise contributors from a known density plot
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from support import assert_fails, run

FREQUENCY = np.logspace(3, math.log10(2e6), 40)
BANDWIDTH = FREQUENCY[-1] - FREQUENCY[0]
PMOS = "onoise_n.xdut.xcore.xa3.xmpm1.nsg13_hv_pmos"
NMOS = "onoise_n.xdut.xcore.xa3.xmnm1.nsg13_hv_nmos"


def densities(pmos, nmos, total_scale=1.0):
    """White densities in V/sqrt(Hz); every device's generators add in power to its own vector."""
    vectors = [
        (PMOS, pmos), (PMOS + "_idid", 0.8 * pmos), (PMOS + "_flicker", 0.6 * pmos),
        (PMOS + "_flicker", 0.0),
        (NMOS, nmos), (NMOS + "_idid", nmos),
        ("onoise_n.xdut.xcore.xri2.nr1", 3e-8),
        ("onoise_n.xdut.xcore.xri2.nr1_body thermal noise", 3e-8),
        ("onoise_n.xdut.xcore.xri1.nr1", 5e-8),
        ("onoise_n.xdut.xcore.xri1.nr1_body thermal noise", 4e-8),
        ("onoise_n.xdut.xcore.xri1.nr1_body 1/f noise", 3e-8),
        ("onoise_rref_thermal", 1e-8),
    ]
    owners = [value for name, value in vectors
              if not any(other != name and name.startswith(other + "_") for other, _ in vectors)]
    total = math.sqrt(sum(value ** 2 for value in owners)) * total_scale
    return [("inoise_spectrum", 1e-7)] + vectors + [("onoise_spectrum", total)]


def write_raw(folder, vectors, points=None):
    names = ["frequency"] + [name for name, _ in vectors]
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for _, value in vectors]
    (folder / "noise_density.raw").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("pmos, nmos", [(9e-8, 7e-8), (7e-8, 9e-8)])
def test_ranking_shares_and_rppd_sum_in_either_order(tmp_path, pmos, nmos):
    write_raw(tmp_path, densities(pmos, nmos))
    result = run("noise_share", tmp_path)
    assert result.code == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("contributor")]
    first, second = ("xmpm1", "xmnm1") if pmos > nmos else ("xmnm1", "xmpm1")
    assert first in lines[0] and second in lines[1]
    power = [9e-8 ** 2, 7e-8 ** 2, 3e-8 ** 2, 5e-8 ** 2, 1e-8 ** 2]
    share = 100 * power[0] / sum(power)
    assert f"{9e-8 * math.sqrt(BANDWIDTH) * 1e6:.1f} uVrms, {share:.1f} %" in lines[0]
    # shares add up to the whole
    total = sum(float(line.split(", ")[1].split(" %")[0]) for line in lines)
    assert total == pytest.approx(100, abs=0.3)
    # 3e-8 and 4e-8 add in power to 5e-8, not 7e-8
    assert result.figures["rppd_thermal_uvrms"] == pytest.approx(
        5e-8 * math.sqrt(BANDWIDTH) * 1e6, rel=1e-3)


def test_contributors_that_miss_the_total_fail(tmp_path):
    write_raw(tmp_path, densities(9e-8, 7e-8, total_scale=1.4))
    assert_fails(run("noise_share", tmp_path), "contributors add to")


def test_missing_file(tmp_path):
    assert_fails(run("noise_share", tmp_path), "cannot read")


def test_garbled_value(tmp_path):
    write_raw(tmp_path, densities(9e-8, 7e-8))
    path = tmp_path / "noise_density.raw"
    path.write_text(path.read_text().replace("\t7.000000000000000e-08", "\tseven", 1))
    assert_fails(run("noise_share", tmp_path), "not a number")


def test_cut_short(tmp_path):
    write_raw(tmp_path, densities(9e-8, 7e-8), points=len(FREQUENCY) + 1)
    assert_fails(run("noise_share", tmp_path), "values, expected")


def test_no_rppd_thermal_noise(tmp_path):
    vectors = [(name.replace("body thermal noise", "body shot noise"), value)
               for name, value in densities(9e-8, 7e-8)]
    write_raw(tmp_path, vectors)
    assert_fails(run("noise_share", tmp_path), "no rppd body thermal noise")
