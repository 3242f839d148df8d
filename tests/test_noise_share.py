# ----------------------------------------------------------------------------
# test_noise_share.py    Noise contributors from a known noise plot
# ----------------------------------------------------------------------------
import pytest

from support import assert_fails, run

BASE = """inoise_total = 2.5e-04
onoise_total = 2.0e-04
onoise_total_n.xdut.xcore.xa3.xmpm1.nsg13_hv_pmos = {pmos:.6e}
onoise_total_n.xdut.xcore.xa3.xmpm1.nsg13_hv_pmos_idid = 5.0e-05
onoise_total_n.xdut.xcore.xa3.xmnm1.nsg13_hv_nmos = {nmos:.6e}
onoise_total_n.xdut.xcore.xri2.nr1 = 4.0e-05
onoise_total_n.xdut.xcore.xri2.nr1_body thermal noise = 3.0e-05
onoise_total_n.xdut.xcore.xri1.nr1_body thermal noise = 4.0e-05
onoise_total_n.xdut.xcore.xri1.nr1_body 1/f noise = 1.0e-06
"""


def write(folder, text):
    (folder / "noise_totals.txt").write_text(text)


@pytest.mark.parametrize("pmos, nmos", [(9e-5, 7e-5), (7e-5, 9e-5)])
def test_ranking_and_rppd_sum_in_either_order(tmp_path, pmos, nmos):
    write(tmp_path, BASE.format(pmos=pmos, nmos=nmos))
    result = run("noise_share", tmp_path)
    assert result.code == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("contributor")]
    first = "xmpm1" if pmos > nmos else "xmnm1"
    assert first in lines[0]
    assert "90.0 uVrms, 20.2 %" in "\n".join(lines)
    # 3e-5 and 4e-5 in power: 5e-5, not their sum of 7e-5
    assert result.figures["rppd_thermal_uvrms"] == pytest.approx(50.0, rel=1e-3)


def test_missing_file(tmp_path):
    assert_fails(run("noise_share", tmp_path), "cannot read")


def test_garbled_line(tmp_path):
    write(tmp_path, BASE.format(pmos=9e-5, nmos=7e-5) + "onoise_total_x = nan\n")
    assert_fails(run("noise_share", tmp_path), "not 'name = value'")


def test_no_rppd_thermal_noise(tmp_path):
    text = "\n".join(line for line in BASE.format(pmos=9e-5, nmos=7e-5).splitlines()
                     if "thermal" not in line)
    write(tmp_path, text)
    assert_fails(run("noise_share", tmp_path), "no rppd body thermal noise")
