# ==============================================================================
# test_dtc_circuit.py         DTC fine field weights and set levels
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "dtc.spice"

spec = importlib.util.spec_from_file_location("dtc_layout", ROOT / "layout" / "dtc.py")
dtc_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_layout)


def devices(text):
    """Kit MOSFET instances of a subcircuit text: name to (d, g, s, b, model, w, l)."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("xm"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words[6:] if "=" in word)
        if len(words) < 6 or "w" not in params or "l" not in params:
            raise ValueError(f"unparsed device line: {line}")
        found[words[0]] = (*words[1:6], float(params["w"]), float(params["l"]))
    if not found:
        raise ValueError("no devices")
    return found


def units(found, bit):
    return {name: dev for name, dev in found.items() if dev[1] == "fine" and dev[0] == f"x{bit}"}


# ------------------------------------------------------------------------------
# Fine field
# ------------------------------------------------------------------------------

def test_units_are_binary_weighted_and_alike():
    found = devices(NETLIST.read_text())
    shapes = set()
    for bit in range(5):
        bit_units = units(found, bit)
        assert len(bit_units) == 2 ** bit
        for d, g, s, b, model, w, l in bit_units.values():
            assert (d, s, b, model) == (f"x{bit}", f"x{bit}", "vdd", "sky130_fd_pr__pfet_01v8")
            shapes.add((w, l))
    assert len(shapes) == 1
    assert sum(len(units(found, bit)) for bit in range(5)) == sum(
        1 for dev in found.values() if dev[1] == "fine" and dev[0] == dev[2] and dev[0].startswith("x"))


def test_set_bit_puts_its_units_at_vdd():
    # Two inversions from the code bit, so a set bit holds the units' channel at vdd
    found = devices(NETLIST.read_text())
    for bit in range(5):
        assert found[f"xmp_xb{bit}"][:2] == (f"xb{bit}", f"c{bit}")
        assert found[f"xmn_xb{bit}"][:2] == (f"xb{bit}", f"c{bit}")
        assert found[f"xmp_x{bit}"][:2] == (f"x{bit}", f"xb{bit}")
        assert found[f"xmn_x{bit}"][:2] == (f"x{bit}", f"xb{bit}")


def test_switch_inverters_scale_with_the_unit_count():
    found = devices(NETLIST.read_text())
    for side in ("p", "n"):
        base = found[f"xm{side}_x0"][5]
        for bit in range(5):
            assert found[f"xm{side}_x{bit}"][5] == pytest.approx(base * 2 ** bit)


def test_a_swapped_weight_is_caught():
    text = NETLIST.read_text()
    moved = re.sub(r"(?m)^(xmcp4_15\s+)x4(\s+fine\s+)x4", r"\1x3\2x3", text)
    assert moved != text
    found = devices(moved)
    assert len(units(found, 3)) == 9 and len(units(found, 4)) == 15


# ------------------------------------------------------------------------------
# Chain and fine path against the drawing
# ------------------------------------------------------------------------------

def test_every_chain_cell_has_the_drawn_sizes():
    found = devices(NETLIST.read_text())
    cells = [str(k) for k in range(17)] + ["o"]
    expected = {"xmpa_y": dtc_layout.CHAIN_P, "xmpb_y": dtc_layout.CHAIN_P, "xmna_y": dtc_layout.CHAIN_N,
                "xmnb_y": dtc_layout.CHAIN_N, "xmp_w": dtc_layout.INV_P, "xmn_w": dtc_layout.INV_N}
    for cell in cells:
        for prefix, width in expected.items():
            assert found[prefix + cell][5] == pytest.approx(width), prefix + cell


def test_fine_path_has_the_drawn_sizes():
    found = devices(NETLIST.read_text())
    for stage, (wn, wp) in (("drv", dtc_layout.DRIVER), ("ob", dtc_layout.OB), ("out", dtc_layout.OUT)):
        assert (found[f"xmn_{stage}"][5], found[f"xmp_{stage}"][5]) == pytest.approx((wn, wp)), stage
    assert {dev[5] for dev in units(found, 4).values()} == {dtc_layout.UNIT}


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        devices("* nothing here\n")
    with pytest.raises(ValueError):
        devices("xmcp0_0 x0 fine x0 vdd sky130_fd_pr__pfet_01v8 l=0.15\n")
