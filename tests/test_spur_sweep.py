# ==============================================================================
# test_spur_sweep.py          Spur sweep from reset: channels and summary
# ==============================================================================
import importlib.util
import json

import pytest

from gamrel.spice import ROOT

spec = importlib.util.spec_from_file_location("spur_sweep", ROOT / "benches" / "sweeps" / "spur_sweep.py")
spur_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spur_sweep)

RECORD = ROOT / "tests" / "cases" / "model_params_tt.json"


def test_channels_near_the_integers_and_over_the_range():
    found = spur_sweep.channels()
    assert len(found) == len(set(found)) == 171
    assert found[0] == 2_900_200_000 and found[-1] == 3_040_000_000
    assert 3_000_000_000 not in found and 2_999_800_000 in found and 3_010_000_000 in found
    assert 2_915_000_000 in found and 2_915_200_000 not in found


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_either_way(order):
    results = [(2.9012e9, -41.0, ""), (3.0020e9, -30.5, ""), (2.9100e9, None, "no tone")][::order]
    worst, missed, judged = spur_sweep.summary(results)
    assert worst == (3.0020e9, -30.5) and missed == [3.0020e9] and judged == 2


def test_summary_without_a_judged_channel_fails():
    with pytest.raises(ValueError):
        spur_sweep.summary([(2.91e9, None, "no tone")])


def test_one_channel_from_the_example_record():
    f_hz, level, note = spur_sweep.one((RECORD, 1.8, 2.9012e9))
    assert f_hz == 2.9012e9 and level < -40 and note.startswith("gain ")


@pytest.mark.parametrize("change", [lambda record: record.update(corner="nokit"), lambda record: record.pop("corner")])
def test_garbled_record_fails(tmp_path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        spur_sweep.corner_supply(path)
    with pytest.raises(ValueError):
        spur_sweep.corner_supply(tmp_path / "missing.json")
