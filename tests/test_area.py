# ==============================================================================
# test_area.py                Device area count of the blocks
# ==============================================================================
from pathlib import Path

import pytest

from gamrel import area

CASES = Path(__file__).resolve().parent / "cases"
SMALL = (CASES / "area_small.spice").read_text()


def design_of(text):
    return area.Design(area.parse_netlist(text, "case"))


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------

def test_known_netlist_by_kind():
    design = design_of(SMALL)
    top = design.area("top")
    assert top.kinds["mos"]      == pytest.approx(3 * 2.0 + 0.45 + 0.495, abs=1e-9)
    assert top.kinds["mim"]      == pytest.approx(150.0, abs=1e-9)
    assert top.kinds["resistor"] == pytest.approx(21.0, abs=1e-9)
    assert top.kinds["junction"] == pytest.approx(11.56 + 20.0, abs=1e-9)
    assert top.total             == pytest.approx(209.505, abs=1e-9)
    assert top.devices == 16
    assert top.coils == 1


def test_fingers_move_no_area():
    one = design_of(SMALL.replace("w=4 l=0.5 nf=4", "w=4 l=0.5 nf=1")).area("top").total
    assert one == pytest.approx(209.505, abs=1e-9)
    wider = design_of(SMALL.replace("w=4 l=0.5 nf=4", "w=8 l=0.5 nf=4")).area("top").total
    assert wider == pytest.approx(209.505 + 3 * 2.0, abs=1e-9)


def test_hierarchy_counted_once_an_instance():
    design = design_of(SMALL)
    assert design.area("unit").total == pytest.approx(59.0, abs=1e-9)
    assert design.area("pair").total == pytest.approx(118.0, abs=1e-9)
    rows = {name: (count, item.total) for name, count, item in area.block_rows(design, "top")}
    assert rows["pair"] == (1, pytest.approx(118.0))
    assert rows["unit"] == (3, pytest.approx(59.0))
    assert rows["coil_pi"] == (1, 0.0)
    assert "spare" not in rows


def test_one_more_instance_adds_its_cell():
    text = SMALL.replace("xu3     a b vdd vss     unit", "xu3     a b vdd vss     unit\nxu4     a b vdd vss     unit")
    assert design_of(text).area("top").total == pytest.approx(209.505 + 59.0, abs=1e-9)


def test_standard_cell_through_the_kit_netlist():
    text = ".subckt one a b y vdd vss\nxg a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\n.ends one\n"
    one = design_of(text).area("one")
    assert one.kinds["mos"] == pytest.approx(2 * 1.0 * 0.15 + 2 * 0.65 * 0.15, abs=1e-9)
    assert one.devices == 4


def test_report_lists_every_cell():
    text = area.report(design_of(SMALL), "top")
    assert "no layout factor" in text
    assert "coil pi model, not counted" in text
    names = [line.split()[0] for line in text.splitlines()[4:]]
    assert names == ["top", "pair", "unit", "coil_pi"]


# ------------------------------------------------------------------------------
# Garbled and unknown input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__nfet_01v8 w=4", "sky130_fd_pr__nokit_fet w=4"),
    ("xu3     a b vdd vss     unit", "xu3     a b vdd vss     nocell"),
    ("w=10 l=5", "w=ten l=5"),
    ("w=10 l=5", "w=10"),
    ("w=0.35 l=20", "w=0.35 l={2*10}"),
    ("nf=4", "nf=2.5"),
    ("w=10 l=5", "w=10 l=5 m=2"),
    ("w=10 l=5", "w=10 l=5 mult=2"),
    ("xu3     a b vdd vss     unit", "xu3     a b vdd     unit"),
    ("xc      a vss     ", "xc      a b vss   "),
    ("xr      a b vss         sky130", "r9 a b 1k\nxr      a b vss         sky130"),
    ("xq      vss vss a", "q1 vss vss a"),
    (".ends pair", ".ends unit"),
    (".ends spare", ""),
    ("area=20 perim=18", "perim=18"),
    ("xu1     a b vdd vss     unit", "xu1     a b vdd vss     pair"),
    (".subckt unit a b vdd vss", ".subckt unit a b vdd vss\n.param x=1"),
    ("xg      a b vss vss vdd vdd y  sky130_fd_sc_hd__nand2_1", "xg a b vss vss vdd vdd y sky130_fd_sc_hd__nokit_1"),
])
def test_garbled_or_unknown_fails(old, new):
    assert old in SMALL
    with pytest.raises(area.AreaError):
        design_of(SMALL.replace(old, new, 1)).area("top")


def test_continuation_first_fails():
    with pytest.raises(area.AreaError):
        area.parse_netlist("+ w=1\n.subckt a x\n.ends a\n")


def test_card_outside_a_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.parse_netlist("xn a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_missing_files_fail(tmp_path):
    with pytest.raises(area.AreaError):
        area.read_circuits([tmp_path / "absent.spice"])
    with pytest.raises(area.AreaError):
        area.Design(area.parse_netlist(SMALL), library=tmp_path / "absent_cells.spice")


def test_empty_circuits_folder_has_no_top(tmp_path):
    assert area.circuit_design(tmp_path).cells == {}


# ------------------------------------------------------------------------------
# Project circuits
# ------------------------------------------------------------------------------

def test_project_circuits_count():
    design = area.circuit_design()
    rows = {name: (count, item) for name, count, item in area.block_rows(design)}
    # the drawn converter's LVS matches 321 devices
    assert rows["dtc"][1].devices == 321
    assert rows["div_tspc23"][0] == 3
    assert rows["coil_pi"][0] == 1 and rows["coil_pi"][1].total == 0.0
    top = design.area(area.TOP)
    children = sum(design.area(instance.cell).total for instance in design.cells[area.TOP].instances
                   if instance.cell in design.cells)
    # the three wire-load MIMs of 2 by 2 um at the top
    assert top.total == pytest.approx(children + 12.0, rel=1e-12)
