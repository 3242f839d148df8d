# ----------------------------------------------------------------------------
# test_fingers.py    Merging of parallel MOS fingers
# ----------------------------------------------------------------------------
import pytest

from support import run

HEAD = "* case\n.subckt cell A B G VDD VSS\n"
TAIL = "C0 A VSS 1.5f\n.ends cell\n"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(token.split("=") for token in fields[6:]))
    return found


def merged(tmp_path, body):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + body + TAIL)
    target = tmp_path / "out.spice"
    result = run("fingers", source, target)
    return result, target


def test_flipped_fingers_keep_areas_on_their_nets(tmp_path):
    # A carries 1p and 7p, B carries 2p and 3p, the second finger written the other way round
    body = ("X0 A G B VSS sg13_hv_nmos w=5u l=1u as=2p ad=1p ps=6u pd=5u pre_layout=0\n"
            "X1 B G A VSS sg13_hv_nmos w=5u l=1u as=7p ad=3p ps=9u pd=7u pre_layout=0\n")
    result, target = merged(tmp_path, body)
    assert result.code == 0, result.stderr
    found = devices(target)
    assert list(found) == ["X0"]
    nodes, params = found["X0"]
    assert nodes == ["A", "G", "B", "VSS", "sg13_hv_nmos"]
    assert params["w"] == "10u" and params["ng"] == "2" and params["l"] == "1u"
    assert params["ad"] == "8p" and params["as"] == "5p"
    assert params["pd"] == "14u" and params["ps"] == "13u"
    assert params["pre_layout"] == "0"
    assert "C0 A VSS 1.5f" in target.read_text()


def test_other_gate_width_or_bulk_stays_apart(tmp_path):
    body = ("X0 A G B VSS sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u\n"
            "X1 A B B VSS sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u\n"
            "X2 A G B VSS sg13_hv_nmos w=2.5u l=1u as=1p ad=1p ps=5u pd=5u\n"
            "X3 A G B A sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u\n"
            "X4 A G B VDD sg13_hv_pmos w=5u l=1u as=1p ad=1p ps=5u pd=5u\n")
    result, target = merged(tmp_path, body)
    assert result.code == 0, result.stderr
    assert sorted(devices(target)) == ["X0", "X1", "X2", "X3", "X4"]
    assert all(params["ng"] == "1" for _, params in devices(target).values())


def test_finger_count_adds_given_ng(tmp_path):
    body = ("X0 A G B VSS sg13_hv_nmos w=10u l=1u ng=2 as=1p ad=1p ps=5u pd=5u\n"
            "X1 A G B VSS sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u\n")
    result, target = merged(tmp_path, body)
    assert result.code == 0, result.stderr
    _, params = devices(target)["X0"]
    assert params["ng"] == "3" and params["w"] == "15u"


@pytest.mark.parametrize("body, message", [
    ("X0 A G B VSS sg13_hv_nmos w=5u l=1u as=1p ps=5u pd=5u\n", "no ad"),
    ("X0 A G B VSS sg13_hv_nmos w=5u l=1u as=1q ad=1p ps=5u pd=5u\n", "not a number"),
    ("X0 A G B VSS sg13_hv_nmos w=5u l=1u m=2 as=1p ad=1p ps=5u pd=5u\n", "m is not 1"),
    ("X0 A G B VSS sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u pre_layout=0\n"
     "X1 A G B VSS sg13_hv_nmos w=5u l=1u as=1p ad=1p ps=5u pd=5u pre_layout=1\n", "differ"),
    ("R0 A B 1k\n", "no MOSFET"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    result, target = merged(tmp_path, body)
    assert result.code != 0 and message in result.stderr, result.stderr
    assert not target.exists()


def test_missing_file_fails(tmp_path):
    result = run("fingers", tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.code != 0 and "none.spice" in result.stderr
