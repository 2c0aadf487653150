# ==============================================================================
# test_crossings.py           Crossing runs and their count judgement
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))
spec = importlib.util.spec_from_file_location("crossings_bench", ROOT / "benches" / "sweeps" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


# ------------------------------------------------------------------------------
# Count judgement
# ------------------------------------------------------------------------------

def test_no_count_error_passes():
    lines = ["count_errors_29_3g04 = 0", "count_errors = 0", "delay_ps = 480"]
    assert crossings.count_failures("divider_synth", lines) == []
    assert crossings.count_failures("divider", ["count_errors = 0"]) == []


def test_count_errors_above_the_limit_fail():
    misses = crossings.count_failures("divider_synth", ["count_errors_29_3g04 = 0", "count_errors = 45"])
    assert misses == ["count_errors = 45, above the limit of 0"]
    assert crossings.count_failures("divider", ["count_errors = 1"]) != []
    assert crossings.count_failures("divider", ["count_errors = 2"], {"divider": 2}) == []
    assert crossings.count_failures("divider", ["count_errors = 3"], {"divider": 2}) != []


def test_missing_or_garbled_count_fails():
    assert crossings.count_failures("divider_synth", ["delay_ps = 480"]) != []
    assert crossings.count_failures("divider_synth", []) != []
    assert crossings.count_failures("divider_synth", ["count_errors = nan"]) != []
    assert crossings.count_failures("divider_synth", ["count_errors = 1.5"]) != []
    assert crossings.count_failures("divider_synth", ["count_errors = -1"]) != []
    assert crossings.count_failures("divider_synth", ["count_errors = 0", "count_errors = 0"]) != []


def test_benches_without_counts_are_not_judged():
    assert crossings.count_failures("vco", ["band_ghz = 2.9"]) == []


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_hot_high_labels_run_the_held_row_alone():
    pairs = crossings.runs(["ss_cold", "ff_hot_high", "tt_hot_high"], ["vco", "divider_synth"])
    assert pairs == [("ss_cold", "vco"), ("ss_cold", "divider_synth"),
                     ("ff_hot_high", "divider_synth"), ("tt_hot_high", "divider_synth")]
    assert crossings.runs(["ff_hot_high"], ["vco", "divider"]) == []


def test_hot_high_conditions():
    assert crossings.conditions("ff_hot_high")[:4] == ("ff", 1.89, 105, "low")
    assert crossings.conditions("tt_hot_high")[:4] == ("tt", 1.89, 105, "nom")
    assert crossings.conditions("ff_hot")[:4] == ("ff", 1.71, 105, "low")
    assert set(crossings.HOT_HIGH).isdisjoint(crossings.spice.CROSSINGS)
