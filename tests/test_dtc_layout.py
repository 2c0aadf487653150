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
