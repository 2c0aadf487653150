# ==============================================================================
# test_div_sweep.py           Divider sweep cases and their verdict
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("div_sweep", ROOT / "benches" / "sweeps" / "div_sweep.py")
div_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div_sweep)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_every_case_once():
    cases = div_sweep.cases()
    assert len(cases) == 3 * 3 * 6 * 4
    assert len(set(cases)) == len(cases)
    assert ("ff", 1.89, 105, 3.04) in cases and ("ss", 1.71, -40, 2.40) in cases


def test_passives_follow_the_transistors():
    assert div_sweep.PROCESSES == {"tt": "nom", "ss": "high", "ff": "low"}


def test_chosen_values_keep_the_sweep_order():
    assert div_sweep.cases(["ff", "tt"], [1.89], [105, -40], [3.04]) == [
        ("tt", 1.89, -40, 3.04), ("tt", 1.89, 105, 3.04), ("ff", 1.89, -40, 3.04), ("ff", 1.89, 105, 3.04)]


def test_values_outside_the_sweep_fail():
    with pytest.raises(ValueError):
        div_sweep.cases(temperatures=[125])
    with pytest.raises(ValueError):
        div_sweep.cases(frequencies=[3.0])
    with pytest.raises(ValueError):
        div_sweep.cases(processes=[])


def test_labels_differ_by_sign_of_temperature():
    assert div_sweep.label(("ff", 1.89, -40, 3.04)) == "ff_1p89v_m40c_3p04g"
    assert div_sweep.label(("ff", 1.89, 40, 3.04)) == "ff_1p89v_40c_3p04g"


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def result(**figures):
    return dict(case=("tt", 1.80, 27, 3.04), figures=figures, error=None, cpu_seconds=30.0)


def test_verdict_on_counts():
    assert div_sweep.verdict(result(count_errors=0, delay_ps=500.0)) is None
    assert div_sweep.verdict(result(count_errors=1)) == "1 count errors"
    assert div_sweep.verdict(result(count_errors=24)) == "24 count errors"


def test_verdict_fails_a_run_without_counts():
    failed = result()
    failed["error"] = "divider: 2 out edges after the start, 8 expected"
    assert div_sweep.verdict(failed) == failed["error"]
    assert div_sweep.verdict(result(delay_ps=500.0)) is not None
    assert div_sweep.verdict(result(count_errors=-1)) is not None
    assert div_sweep.verdict(result(count_errors=0.0)) is not None
    assert div_sweep.verdict(result(count_errors=None)) is not None


def test_line_marks_a_failed_case():
    good = result(count_errors=0, counted_min=29, counted_max=31, delay_ps=512.3, power_mw=4.2)
    bad = result(count_errors=24, counted_min=13, counted_max=15, delay_ps=480.0, power_mw=4.6)
    assert "FAIL" not in div_sweep.line(good) and "count_errors =  0" in div_sweep.line(good)
    assert "FAIL (24 count errors)" in div_sweep.line(bad) and "counted 13 to 15" in div_sweep.line(bad)
