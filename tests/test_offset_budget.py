# ----------------------------------------------------------------------------
# test_offset_budget.py    Offset budget from mismatch sensitivities
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_budget  # noqa: E402

CASES = Path(__file__).parent / "cases" / "offset_budget"


def test_sigma_of_a_known_device():
    vt, mobility = offset_budget.sigma("nmos", 10.0, 2.0)
    assert vt == pytest.approx(0.007 / math.sqrt(20), rel=1e-9)
    assert mobility == pytest.approx(0.005 / math.sqrt(20), rel=1e-9)
    vt, _ = offset_budget.sigma("pmos", 4.0, 1.0)
    assert vt == pytest.approx(0.00225, rel=1e-9)


def test_budget_is_weighted_and_adds_in_power():
    # 1 mV of threshold moves LP by 2 mV on a 1 um2 NMOS (7 mV sigma), so its
    # share is 14 mV; the PMOS of 4 um2 moves LP 1 mV per mV (2.25 mV sigma)
    entries = [("xa.small", "nmos", 1.0, 1.0), ("xa.large", "pmos", 4.0, 1.0)]
    shifts = [(-2e-3, 0.0), (1e-3, 0.0)]
    rows, total = offset_budget.budget(entries, shifts)
    assert [row[0] for row in rows] == ["xa.small", "xa.large"]
    assert rows[0][-1] == pytest.approx(14.0, rel=1e-6)
    assert rows[1][-1] == pytest.approx(2.25, rel=1e-6)
    assert total == pytest.approx(math.hypot(14.0, 2.25), rel=1e-6)


def test_largest_first_in_both_orders():
    entries = [("xa.one", "nmos", 1.0, 1.0), ("xa.two", "nmos", 1.0, 1.0)]
    for shifts, first in (([(1e-3, 0.0), (3e-3, 0.0)], "xa.two"),
                          ([(3e-3, 0.0), (1e-3, 0.0)], "xa.one")):
        rows, _ = offset_budget.budget(entries, shifts)
        assert rows[0][0] == first


def test_mobility_step_counts_per_percent():
    entries = [("xa.one", "nmos", 1.0, 1.0)]
    rows, _ = offset_budget.budget(entries, [(0.0, 1e-3)])
    # 1 % of mobility moves LP by 1 mV, with 0.5 % sigma: 0.5 mV
    assert rows[0][5] == pytest.approx(0.5, rel=1e-6)


def test_log_of_two_devices():
    shifts = offset_budget.read_log((CASES / "two_devices.log").read_text(), 2)
    assert shifts[0] == pytest.approx((-6.823553301e-04, 9.8866436574e-04))
    assert shifts[1] == pytest.approx((1.5451913400e-03, -9.912826549e-04))


@pytest.mark.parametrize("case", ["cut_short.log", "garbled.log"])
def test_bad_log_fails(case):
    with pytest.raises(ValueError):
        offset_budget.read_log((CASES / case).read_text(), 2)


def test_log_missing_a_device_fails():
    with pytest.raises(ValueError, match="s2_delvto"):
        offset_budget.read_log((CASES / "two_devices.log").read_text(), 3)


def test_log_that_does_not_return_fails():
    text = (CASES / "two_devices.log").read_text().replace(
        "check = 2.8426027827e-08", "check = 3.1e-04")
    with pytest.raises(ValueError, match="did not return"):
        offset_budget.read_log(text, 2)


def test_devices_of_a_netlist():
    netlist = (".subckt cell A B VDD VSS\n"
               "XMN1 A B VSS VSS sg13_hv_nmos w=15u l=2u ng=3\n"
               "XMP1 A B VDD VDD sg13_hv_pmos w=60u l=1u ng=6\n"
               "XR1 A B VSS rppd w=2u l=10u\n.ends\n")
    assert offset_budget.devices(netlist) == [
        ("xmn1", "nmos", 15.0, 2.0), ("xmp1", "pmos", 60.0, 1.0)]
    with pytest.raises(ValueError):
        offset_budget.devices("XR1 A B VSS rppd w=2u l=10u\n")


def test_configuration_puts_the_cfoa_on_its_schematic():
    text = ('include = "x.toml"\n\n[[cell]]\nname      = "cfoa"\n'
            'extracted = "e.spice"\n\n[[cell]]\nname = "other"\nextracted = "o.spice"\n')
    stripped = offset_budget.schematic_config(text)
    assert '"cfoa"' not in stripped and "e.spice" not in stripped
    assert '"other"' in stripped and "o.spice" in stripped
