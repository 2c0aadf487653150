# ==============================================================================
# test_lock_grid.py           Lock-time sweep: words and records
# ==============================================================================
import importlib.util
import json

import pytest

from gamrel.spice import ROOT
from gamrel_model.registers import RESET

spec = importlib.util.spec_from_file_location("lock_grid", ROOT / "benches" / "sweeps" / "lock_grid.py")
lock_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_grid)

RECORD = ROOT / "tests" / "cases" / "plant_params_tt.json"


def test_reset_words_surround_the_reset_registers():
    words = lock_grid.reset_words()
    assert len(words) == len(set(words)) == 35
    assert (RESET["gain"], RESET["ratio"]) in words
    assert min(words) == (RESET["gain"] - 30, RESET["ratio"] - 6)
    assert max(words) == (RESET["gain"] + 30, RESET["ratio"] + 2)


def test_record_loads_with_its_corner():
    corner, params, vdd, moves = lock_grid.load(RECORD)
    assert (corner, vdd, moves) == ("tt", 1.80, 0)
    assert params.n_div == pytest.approx(29.7)


@pytest.mark.parametrize("change", [
    lambda record: record.update(corner="nokit"),
    lambda record: record["channels"]["2.97"].pop("verify_moves"),
    lambda record: record["channels"].pop("2.97"),
])
def test_garbled_record_fails(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        lock_grid.load(path)
