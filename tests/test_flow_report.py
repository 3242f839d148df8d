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
    assert result.figures == {"setup_slack_ns": pytest.approx(29.9319, abs=1e-4),
                              "hold_slack_ns": pytest.approx(0.1139, abs=1e-4),
                              "route_violations": 0,
                              "derate_pct": pytest.approx(5.0, abs=1e-6)}


# worst over corners
@pytest.mark.parametrize("lines, setup, hold", [
    (["slow setup 1.5", "slow hold 0.4", "fast setup 3.0", "fast hold 0.2"], 1.5, 0.2),
    (["fast setup 1.5", "fast hold 0.4", "slow setup 3.0", "slow hold 0.2"], 1.5, 0.2),
    (["slow setup -0.3", "fast setup 0.7", "slow hold 0.05", "fast hold -0.01"], -0.3, -0.01),
    (["fast setup 0.7", "slow setup -0.3", "fast hold -0.01", "slow hold 0.05"], -0.3, -0.01),
])
def test_worst_in_both_orders(lines, setup, hold):
    worst = flow_report.worst_slacks("\n".join(lines), ["slow", "fast"])
    assert worst == {"setup": setup, "hold": hold}


def test_flow_metric_must_agree(copy):
    (copy / CORNERS).write_text("slow setup 29.9319\nslow hold 0.3450\n"
                                "fast setup 31.0028\nfast hold 0.2139\n")
    result = report(copy)
    assert result.code != 0 and "differs" in result.stderr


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


@pytest.mark.parametrize("text", [
    "slow setup 29.9319\nslow hold 0.3450\nfast setup 31.0028\n",
    "slow setup 29.9319\nslow hold 0.3450\nfast setup 31.0028\nfast hold 0.11x9\n",
    "slow setup 29.9319\nslow hold 0.3450\nfast setup 31.0028\nfast hold\n",
    "slow setup 29.9319\nslow hold 0.3450\nslow hold 0.3450\nfast setup 31.0028\nfast hold 0.1139\n",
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
