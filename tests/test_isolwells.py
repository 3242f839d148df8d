# ----------------------------------------------------------------------------
# test_isolwells.py    Isolated-well junctions added to an extracted cell
# ----------------------------------------------------------------------------
import re

from support import run

NETLIST = """* cell, extracted by Magic
.subckt cell D G S VDD VSS
X0 D G s_int s_int sg13_hv_nmos w=4u l=1u
C0 G s_int 1.2f
C1 dw_2559_n16316# VSS 0.3f
.ends cell
"""

SCHEMATIC = """** sch_path: cell.sch
.subckt cell D G S VDD VSS
*.PININFO D:B G:I S:B VDD:B VSS:B
XM1 D G S_INT S_INT sg13_hv_nmos w=4u l=1u ng=1

XM2 VDD G D D sg13_hv_pmos w=4u l=1u ng=1
.ends
"""


def build(tmp_path, wells, *options, netlist=NETLIST):
    (tmp_path / "cell.spice").write_text(netlist)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    (tmp_path / "wells.txt").write_text(wells)
    return run("isolwells", tmp_path / "wells.txt", tmp_path / "cell.spice",
               tmp_path / "out.spice", tmp_path / "leak.spice",
               "--schematic", tmp_path / "schematic.spice", *options)


def capacitors(path):
    found = {}
    for name, value in re.findall(r"^(Ciso\w+) .* ([\d.]+)f$", path.read_text(), re.M):
        found[name] = float(value)
    return found


def test_isonmos_well_gives_the_kit_junctions(tmp_path):
    # the single isolated NMOS well, 8.01 x 10.81 um: 41 fF and 16 fF at tt
    result = build(tmp_path, "# net ring w l\nS_INT VDD 8.01 10.81  # MN1\n")
    assert result.code == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    lines = text.splitlines()
    assert lines.index(".ends cell") > lines.index("C0 G s_int 1.2f")
    assert "Cisow0 s_int VDD" in text and "Cisob0 VDD VSS" in text
    caps = capacitors(tmp_path / "out.spice")
    assert 37 < caps["Cisow0"] < 45
    assert 14 < caps["Cisob0"] < 18
    leak = (tmp_path / "leak.spice").read_text()
    assert "XISO0 VSS VDD VSS isolbox w=8.01u l=10.81u" in leak


def test_larger_well_has_more_capacitance(tmp_path):
    result = build(tmp_path, "S_INT VDD 8.01 10.81\nD VDD 16.02 10.81\n")
    assert result.code == 0, result.stderr
    caps = capacitors(tmp_path / "out.spice")
    assert 2.0 < caps["Cisow1"] / caps["Cisow0"] < 2.6
    assert caps["Cisob1"] > caps["Cisob0"]


def test_unknown_net_fails(tmp_path):
    result = build(tmp_path, "B7 VDD 8.01 10.81\n")
    assert result.code != 0 and "p-well net B7 is not a net of the schematic" in result.stderr


def test_schematic_net_missing_from_the_layout_fails(tmp_path):
    result = build(tmp_path, "S_INT S 8.01 10.81\n", netlist=NETLIST.replace(" S ", " "))
    assert result.code != 0 and "net S is not in the cell" in result.stderr


def test_junctions_go_on_the_ring_net(tmp_path):
    result = build(tmp_path, "S_INT D 8.01 10.81\n")
    assert result.code == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert "Cisow0 s_int D " in text and "Cisob0 D VSS " in text


def test_ring_named_by_magic_fails(tmp_path):
    # a ring that reaches no label, present in the extracted cell as a node
    result = build(tmp_path, "S_INT dw_2559_n16316# 8.01 10.81\n")
    assert result.code != 0 and not (tmp_path / "out.spice").exists()
    assert "NBulay net dw_2559_n16316# is not a net of the schematic" in result.stderr


def test_missing_ring_column_fails(tmp_path):
    result = build(tmp_path, "S_INT 8.01 10.81\n")
    assert result.code != 0 and "expected 'net ring width_um length_um'" in result.stderr


def test_missing_schematic_fails(tmp_path):
    build(tmp_path, "S_INT VDD 8.01 10.81\n")
    result = run("isolwells", tmp_path / "wells.txt", tmp_path / "cell.spice", tmp_path / "out.spice",
                 tmp_path / "leak.spice", "--schematic", tmp_path / "none.spice")
    assert result.code != 0 and "cannot read" in result.stderr
    result = run("isolwells", tmp_path / "wells.txt", tmp_path / "cell.spice", tmp_path / "out.spice",
                 tmp_path / "leak.spice")
    assert result.code != 0 and "--schematic" in result.stderr


def test_schematic_without_subcircuit_fails(tmp_path):
    build(tmp_path, "S_INT VDD 8.01 10.81\n")
    (tmp_path / "schematic.spice").write_text("XM1 D G S_INT S_INT sg13_hv_nmos w=4u l=1u\n")
    result = run("isolwells", tmp_path / "wells.txt", tmp_path / "cell.spice", tmp_path / "out.spice",
                 tmp_path / "leak.spice", "--schematic", tmp_path / "schematic.spice")
    assert result.code != 0 and "no subcircuit" in result.stderr


def test_garbled_well_list_fails(tmp_path):
    result = build(tmp_path, "S_INT VDD 8.0l 10.81\n")
    assert result.code != 0 and "not a number" in result.stderr


def test_empty_well_list_fails(tmp_path):
    result = build(tmp_path, "# nothing drawn\n")
    assert result.code != 0 and "no wells" in result.stderr


def test_nwell_junction_goes_to_the_substrate(tmp_path):
    (tmp_path / "nwells.txt").write_text("# net w l\nD 8.01 10.81\n")
    result = build(tmp_path, "S_INT VDD 8.01 10.81\n", "--nwells", tmp_path / "nwells.txt")
    assert result.code == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    match = re.search(r"^Cnwell0 D VSS ([\d.]+)f$", text, re.M)
    assert match, text
    # the outer junction of the same box, at VDD/2 rather than VDD
    outer = capacitors(tmp_path / "out.spice")["Cisob0"]
    assert 1.1 < float(match.group(1)) / outer < 1.6
    leak = (tmp_path / "leak.spice").read_text()
    assert "XNW0 VDD VDD VSS isolbox w=8.01u l=10.81u" in leak


def test_unknown_nwell_net_fails(tmp_path):
    (tmp_path / "nwells.txt").write_text("A9 8.01 10.81\n")
    result = build(tmp_path, "S_INT VDD 8.01 10.81\n", "--nwells", tmp_path / "nwells.txt")
    assert result.code != 0 and "n-well net A9 is not a net of the schematic" in result.stderr
