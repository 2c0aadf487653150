# ==============================================================================
# test_dtc_layout.py          Drawn DTC: ports, entry wires and planted short
# ==============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "dtc.py"
PATCH  = ROOT / "tests" / "faults" / "dtc_entry_short.patch"

spec = importlib.util.spec_from_file_location("dtc_layout", SCRIPT)
dtc_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_layout)

PORTS = {"in", "out", "vdd", "vss"} | {f"c{bit}" for bit in range(9)}
METAL = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}
POLY, DIFF, LICON, MCON = (66, 20), (65, 20), (66, 44), (67, 44)


def draw(script, path):
    result = subprocess.run([sys.executable, str(script), "--out", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.top_level()}


def merged(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    return gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])


def shapes(cell):
    """Every polygon and label as plain values, in a fixed order."""
    polygons = sorted((p.layer, p.datatype, tuple(np.round(p.points, 4).ravel())) for p in cell.polygons)
    labels = sorted((l.text, l.layer, l.texttype, tuple(np.round(l.origin, 4))) for l in cell.labels)
    return polygons, labels


def rail(cell, name):
    """Bounding box of the met1 rail under the port label name."""
    label = next(l for l in cell.labels if l.text == name)
    for polygon in merged(cell, (68, 20)):
        if polygon.contain(label.origin):
            return polygon.bounding_box()
    raise AssertionError(f"no met1 under {name}")


def line_wires(cell):
    """met2 shapes that start between the rails of the chain row, left to right.

    They are the 16 entry wires, one a cell, and the output wire at the right end.
    """
    floor = rail(cell, "vss")[1][1]
    ceiling = rail(cell, "vdd")[0][1]
    wires = [p for p in merged(cell, (69, 20)) if floor < p.bounding_box()[0][1] < ceiling]
    return sorted(wires, key=lambda p: p.bounding_box()[0][0])


def gap(a, b):
    """Shortest distance between two bounding boxes."""
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return float(np.hypot(max(0, bx0 - ax1, ax0 - bx1), max(0, by0 - ay1, ay0 - by1)))


def gate_reach(cell):
    """Every gate (poly over diffusion), its distance to the nearest contact on its own poly in squares, and that contact.

    The distance is taken straight from the gate's edge to the contact, so a
    contact at the far end of a bar counts the bar's length.
    """
    diffusion = merged(cell, DIFF)
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == LICON]
    found = []
    for poly in merged(cell, POLY):
        contacts = [c.bounding_box() for c in licons if all(poly.contain(*c.points))]
        for gate in gdstk.boolean([poly], diffusion, "and"):
            box = gate.bounding_box()
            nearest = min(contacts, key=lambda c: gap(box, c), default=None)
            reach = np.inf if nearest is None else gap(box, nearest)
            found.append((box, reach / dtc_layout.L_GATE, nearest))
    if not found:
        raise ValueError("the drawing holds no gate")
    return found


def height(box):
    return round(box[1][1] - box[0][1], 3)


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return draw(SCRIPT, tmp_path_factory.mktemp("dtc") / "dtc.gds")


# ------------------------------------------------------------------------------
# Product drawing
# ------------------------------------------------------------------------------

def test_script_writes_one_top_cell_named_dtc(product):
    assert list(product) == ["dtc"]


def test_every_port_is_labelled_on_its_metal(product):
    cell = product["dtc"]
    labels = [l for l in cell.labels if (l.layer, l.texttype) in METAL]
    assert sorted(l.text for l in labels) == sorted(PORTS)
    for label in labels:
        drawn = merged(cell, METAL[(label.layer, label.texttype)])
        assert any(p.contain(label.origin) for p in drawn), label.text


def test_entry_wires_are_one_shape_at_the_cell_pitch(product):
    wires = line_wires(product["dtc"])
    assert len(wires) == dtc_layout.TAPS + 1
    entry, output = wires[:-1], wires[-1]
    first = np.round(entry[0].points, 4)
    for k, wire in enumerate(entry):
        shifted = np.round(wire.points - (k * dtc_layout.PITCH, 0), 4)
        assert sorted(map(tuple, shifted)) == sorted(map(tuple, first)), f"cell {dtc_layout.TAPS - 1 - k}"
    assert output.bounding_box()[1][1] > max(w.bounding_box()[1][1] for w in entry)


def test_chain_gates_are_reached_through_short_poly(product):
    # The rising edge's gates (NAND2 p, inverter n) have their contacts beside
    # the device; the falling edge's sit across the middle of the row.
    cell = product["dtc"]
    floor, ceiling = rail(cell, "vss")[1][1], rail(cell, "vdd")[0][1]
    chain = [(box, squares) for box, squares, _ in gate_reach(cell) if floor < box[0][1] < ceiling]
    assert len(chain) == 2 * 18 * 3
    rising = [squares for box, squares in chain if height(box) in (dtc_layout.CHAIN_P, dtc_layout.INV_N)]
    assert len(rising) == 18 * 3
    assert max(rising) < 3.5
    assert max(squares for _, squares in chain) < 7.5


def test_every_unit_gate_is_strapped_on_metal(product):
    cell = product["dtc"]
    units = [found for found in gate_reach(cell) if height(found[0]) == dtc_layout.UNIT]
    assert len(units) == 31
    assert max(squares for _, squares, _ in units) < 3.0

    # each unit's nearest poly contact carries an mcon up to met1
    mcons = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MCON]
    for box, _, nearest in units:
        assert any(np.allclose(nearest, m) for m in mcons), np.round(box, 2).tolist()


def test_a_bar_contacted_at_one_end_is_caught(tmp_path):
    text = SCRIPT.read_text()
    one_end = text.replace("contacted = gates[::2]", "contacted = gates[:1]")
    assert one_end != text
    script = tmp_path / "dtc.py"
    script.write_text(one_end)
    cell = draw(script, tmp_path / "one_end.gds")["dtc"]
    units = [squares for box, squares, _ in gate_reach(cell) if height(box) == dtc_layout.UNIT]
    assert max(units) > 30


def test_gate_reach_fails_on_a_drawing_without_gates():
    with pytest.raises(ValueError):
        gate_reach(gdstk.Cell("empty"))


def test_drawing_repeats(product, tmp_path):
    again = draw(SCRIPT, tmp_path / "again.gds")
    assert shapes(again["dtc"]) == shapes(product["dtc"])


# ------------------------------------------------------------------------------
# Planted entry short
# ------------------------------------------------------------------------------

def test_entry_short_applies_and_changes_the_drawing(product, tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "layout").mkdir()
    shutil.copy(SCRIPT, tmp_path / "layout" / "dtc.py")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    faulty = draw(tmp_path / "layout" / "dtc.py", tmp_path / "fault.gds")
    assert shapes(faulty["dtc"]) != shapes(product["dtc"])
    assert len(line_wires(faulty["dtc"])) == dtc_layout.TAPS
