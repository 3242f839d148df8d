# ----------------------------------------------------------------------------
# test_wireload.py    Estimated wire loads added to a cell netlist
# ----------------------------------------------------------------------------
import subprocess
import sys

from support import ROOT

NETLIST = """* cell
.subckt cell A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u
.ends
"""


def run(tmp_path, table):
    (tmp_path / "cell.spice").write_text(NETLIST)
    (tmp_path / "loads.txt").write_text(table)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wireload.py"), "cell",
                           str(tmp_path / "cell.spice"), str(tmp_path / "loads.txt")],
                          capture_output=True, text=True)


def test_loads_go_inside_the_subcircuit(tmp_path):
    result = run(tmp_path, "# cell net fF\ncell A 30 wire\nother A 99 not this cell\ncell B 5 wire\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines.index("CWIRE0 A VSS 30f") < lines.index(".ends")
    assert "CWIRE1 B VSS 5f" in lines
    assert "99f" not in result.stdout


def test_unknown_net_fails(tmp_path):
    result = run(tmp_path, "cell C 30 no such net\n")
    assert result.returncode != 0 and "net C is not in cell" in result.stderr


def test_garbled_capacitance_fails(tmp_path):
    result = run(tmp_path, "cell A 3O0 typed with a letter\n")
    assert result.returncode != 0 and "not a capacitance" in result.stderr
