# ----------------------------------------------------------------------------
# test_flow_report.py    Figures from the sequencer's ORFS reports
# ----------------------------------------------------------------------------
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402
from support import CASES, run  # noqa: E402
from wrdata import MeasureError  # noqa: E402

RUN = CASES / "flow" / "run"
BASE = Path("ihp-sg13g2") / "copquad_seq" / "base"
CORNERS = Path("reports") / BASE / "6_corners.rpt"
FINISH = Path("logs") / BASE / "6_report.json"
ROUTE = Path("logs") / BASE / "5_2_route.json"
SDC = Path("results") / BASE / "6_final.sdc"


def report(folder):
    return run("flow_report", folder, "--design", "copquad_seq", "--platform", "ihp-sg13g2")


@pytest.fixture
def copy(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


# known answer
def test_run_excerpt():
    result = report(RUN)
    assert result.code == 0, result.stderr
    assert result.figures == {"setup_slack_ns": pytest.approx(30.6527, abs=1e-4),
                              "hold_slack_ns": pytest.approx(0.1270, abs=1e-4),
                              "reg_setup_slack_ns": pytest.approx(38.1439, abs=1e-4),
                              "reg_hold_slack_ns": pytest.approx(0.1270, abs=1e-4),
                              "recovery_slack_ns": pytest.approx(30.6527, abs=1e-4),
                              "removal_slack_ns": pytest.approx(0.3054, abs=1e-4),
                              "route_violations": 0,
                              "derate_pct": pytest.approx(5.0, abs=1e-6)}
    assert ("worst reg_setup 38.1439 ns at slow, state[2]$_DFF_PN0_/Q to count[1]$_DFFE_PN0P_/D"
            in result.stderr)
    assert "worst removal 0.3054 ns at fast, rst_n to rdy_sync[0]$_DFF_PN0_/RESET_B" in result.stderr


# worst over corners
def corner_report(slacks):
    """A report in which every check has slack 5 ns, setup and hold 1 ns, but SLACKS."""
    lines = []
    for corner in ("slow", "fast"):
        for check in flow_report.CHECKS:
            slack = slacks.get((corner, check), 1.0 if check in ("setup", "hold") else 5.0)
            lines.append(f"{corner} {check} {slack:.4f} {corner}_{check}/Q {corner}_{check}/D")
    return "\n".join(lines)


@pytest.mark.parametrize("check", flow_report.CHECKS)
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_in_both_orders(check, worse):
    better = "fast" if worse == "slow" else "slow"
    low, high = (0.25, 0.75) if check in ("setup", "hold") else (2.5, 3.5)
    text = corner_report({(worse, check): low, (better, check): high})
    worst = flow_report.worst_paths(text, ["slow", "fast"])
    assert worst[check] == (low, worse, f"{worse}_{check}/Q", f"{worse}_{check}/D")


def test_negative_slack_is_worst():
    text = corner_report({("slow", "setup"): -0.3, ("fast", "setup"): 0.7,
                          ("slow", "reg_setup"): -0.3, ("fast", "hold"): -0.01,
                          ("fast", "removal"): -0.01})
    worst = flow_report.worst_paths(text, ["slow", "fast"])
    assert worst["setup"][:2] == (-0.3, "slow") and worst["hold"][:2] == (-0.01, "fast")
    assert worst["removal"][:2] == (-0.01, "fast")


@pytest.mark.parametrize("check, part", [("setup", "reg_setup"), ("setup", "recovery"),
                                         ("hold", "reg_hold"), ("hold", "removal")])
def test_part_below_the_whole_fails(check, part):
    text = corner_report({("fast", part): 0.5})
    with pytest.raises(MeasureError, match=f"{part} slack 0.5 ns is below the worst {check}"):
        flow_report.worst_paths(text, ["slow", "fast"])


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_flow_metric_must_agree(copy, check):
    metrics = json.loads((copy / FINISH).read_text())
    metrics[f"finish__timing__{check}__ws"] += 0.002
    (copy / FINISH).write_text(json.dumps(metrics))
    result = report(copy)
    assert result.code != 0 and f"{check} slack" in result.stderr and "differs" in result.stderr


# derate
@pytest.mark.parametrize("sdc, expected", [
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", 5.0),
    ("set_timing_derate -early 0.90\nset_timing_derate -late 1.05\n", 5.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n", 5.0),
    ("set_timing_derate -early 0.975\nset_timing_derate -late 1.05\n", 2.5),
    ("set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05 -cell_delay\n"
     "set_timing_derate -early 0.95 -net_delay\nset_timing_derate -late 1.05 -net_delay\n", 5.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
     "set_timing_derate -late 1.02 -data -net_delay\n", 2.0),
    ("set_timing_derate -early 0.95 -cell_delay\nset_timing_derate -late 1.05\n", 0.0),
    ("set_timing_derate -late 1.05\n", 0.0),
    ("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n", -5.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
     "set_timing_derate -cell_check -late 1.01\n", 5.0),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
     "set_timing_derate -late 1.03 [get_cells {u1}]\n", 3.0),
    ("create_clock -name clk -period 40.0 [get_ports {clk}]\n", 0.0),
    ("set_timing_derate -early\\\n    0.95\nset_timing_derate -late\\\n    1.05\n", 5.0),
    ("set_false_path\\\n    -from [list [get_ports {en}]\\\n    [get_ports {bias_rdy}]]\n"
     "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", 5.0),
])
def test_derate(sdc, expected):
    assert flow_report.derate_pct(sdc) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sdc", ["set_timing_derate -late\n",
                                 "set_timing_derate -late 1.O5\n",
                                 "set_timing_derate 1.05\n",
                                 "set_timing_derate -early -late 1.05\n"])
def test_derate_garbled(sdc):
    with pytest.raises(MeasureError):
        flow_report.derate_pct(sdc)


# missing and garbled reports
@pytest.mark.parametrize("name", [CORNERS, FINISH, ROUTE, SDC])
def test_missing_report(copy, name):
    (copy / name).unlink()
    result = report(copy)
    assert result.code != 0 and "missing report" in result.stderr
    assert result.figures == {}


def rewritten(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


WHOLE = (RUN / CORNERS).read_text()


@pytest.mark.parametrize("text", [
    rewritten(WHOLE, "fast   removal   0.3054 rst_n rdy_sync[0]$_DFF_PN0_/RESET_B\n", ""),
    rewritten(WHOLE, "0.3054", "0.3O54"),
    rewritten(WHOLE, "0.3054 rst_n rdy_sync[0]$_DFF_PN0_/RESET_B", "0.3054"),
    rewritten(WHOLE, "0.3054 rst_n rdy_sync[0]$_DFF_PN0_/RESET_B", "0.3054 rst_n"),
    rewritten(WHOLE, "fast   removal", "fast   release"),
    WHOLE + "fast   hold      0.1270 state[3]$_DFF_PN0_/Q state[2]$_DFF_PN0_/D\n",
    "slow setup 29.9319\nslow hold 0.3450\nfast setup 31.0028\nfast hold 0.1139\n",
    "",
])
def test_garbled_corner_report(copy, text):
    (copy / CORNERS).write_text(text)
    result = report(copy)
    assert result.code != 0
    assert result.figures == {}


@pytest.mark.parametrize("name, edit", [
    (FINISH, lambda metrics: metrics.pop("finish__timing__hold__ws")),
    (FINISH, lambda metrics: metrics.update({"finish__timing__setup__ws": "N/A"})),
    (ROUTE, lambda metrics: metrics.pop("detailedroute__route__drc_errors")),
    (ROUTE, lambda metrics: metrics.update({"detailedroute__route__drc_errors": 1.5})),
])
def test_garbled_metrics(copy, name, edit):
    metrics = json.loads((copy / name).read_text())
    edit(metrics)
    (copy / name).write_text(json.dumps(metrics))
    result = report(copy)
    assert result.code != 0 and result.figures == {}


def test_cut_metrics(copy):
    text = (copy / ROUTE).read_text()
    (copy / ROUTE).write_text(text[:len(text) // 2])
    result = report(copy)
    assert result.code != 0 and "garbled" in result.stderr


def test_violations_counted(copy):
    metrics = json.loads((copy / ROUTE).read_text())
    metrics["detailedroute__route__drc_errors"] = 7
    (copy / ROUTE).write_text(json.dumps(metrics))
    result = report(copy)
    assert result.code == 0 and result.figures["route_violations"] == 7
