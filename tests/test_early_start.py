# ==============================================================================
# test_early_start.py         DTC code change with the divider early
# ==============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import extracted, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("early_start_bench", ROOT / "benches" / "early_start.py")
early_start = importlib.util.module_from_spec(spec)
spec.loader.exec_module(early_start)

VDD    = 1.8
STEP   = 5e-12
PERIOD = early_start.PERIOD


def square(t, rises, high):
    wave = np.zeros_like(t)
    for rise in rises:
        wave += VDD * ((t >= rise) & (t < rise + high))
    return wave


def waves(glitch=None, drop=None, lead=1e-9):
    """Reference, ref_d 0.7 ns behind it, and a divider lead ahead of ref_d, over the bench's cycles."""
    t = np.arange(0, early_start.stop_time(), STEP)
    rises = early_start.FIRST_REF + PERIOD * np.arange(early_start.CYCLES)
    ref = square(t, rises, PERIOD / 2)
    delayed = [rise + 0.7e-9 for index, rise in enumerate(rises) if index != drop]
    refd = square(t, delayed, PERIOD / 2)
    if glitch is not None:
        refd += square(t, [glitch], 0.2e-9)
    div = square(t, rises + 0.7e-9 - lead, early_start.HIGH)
    return t, ref, refd, div


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_clean_run_has_no_edge_error_and_reads_the_lead():
    figures = early_start.edge_figures(*waves(), VDD)
    assert figures["edge_errors"] == figures["second_edges"] == 0
    assert figures["lead_min_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["lead_max_ns"] == pytest.approx(1.0, abs=0.01)
    assert early_start.is_case(figures)


def test_glitch_while_ref_d_is_low_counts_two_extra_edges():
    glitch = early_start.FIRST_REF + PERIOD + 6e-9
    figures = early_start.edge_figures(*waves(glitch=glitch), VDD)
    assert (figures["rise_extra"], figures["fall_extra"]) == (1, 1)
    assert figures["edge_errors"] == 2
    assert figures["second_edges"] == 1
    assert not early_start.is_case(figures)


def test_missing_ref_d_edge_fails():
    figures = early_start.edge_figures(*waves(drop=2), VDD)
    assert (figures["rise_missing"], figures["fall_missing"]) == (1, 1)


def test_lead_outside_the_case_is_refused():
    for lead in (0.5e-9, 1.5e-9):
        assert not early_start.is_case(early_start.edge_figures(*waves(lead=lead), VDD))


def test_run_with_a_stopped_divider_fails():
    t, ref, refd, _ = waves()
    with pytest.raises(ValueError):
        early_start.edge_figures(t, ref, refd, np.zeros_like(t), VDD)


def toggles(t, times):
    return VDD * (np.searchsorted(np.asarray(times), t, side="right") % 2)


def test_code_changes_inside_each_edge_passage_are_counted():
    t, ref, refd, _ = waves()
    falls = early_start.FIRST_REF + PERIOD / 2 + PERIOD * np.arange(early_start.CYCLES - 1)
    inside = early_start.change_timing(t, ref, refd, [toggles(t, np.append(1e-9, falls + 0.4e-9))], VDD, 2e-9)
    assert (inside["changes_inside_fall"], inside["changes_inside_rise"]) == (early_start.CYCLES - 1, 0)
    assert inside["changes_while_high"] == early_start.CYCLES - 1
    assert inside["change_after_fall_min_ns"] == pytest.approx(0.4, abs=0.01)
    assert inside["change_after_rise_max_ns"] == pytest.approx(-4.6, abs=0.01)
    after = early_start.change_timing(t, ref, refd, [toggles(t, falls + 0.8e-9)], VDD, 2e-9)
    assert after["changes_inside_fall"] == 0
    assert after["changes_while_high"] == 0
    rises = falls + PERIOD / 2
    during = early_start.change_timing(t, ref, refd, [toggles(t, rises + 0.3e-9)], VDD, 2e-9)
    assert (during["changes_inside_rise"], during["changes_inside_fall"]) == (early_start.CYCLES - 1, 0)
    assert during["changes_while_high"] == early_start.CYCLES - 1
    high = early_start.change_timing(t, ref, refd, [toggles(t, rises + 2.5e-9)], VDD, 2e-9)
    assert (high["changes_inside_rise"], high["changes_inside_fall"]) == (0, 0)
    assert high["changes_while_high"] == early_start.CYCLES - 1


def test_tap_bits_moving_together_are_one_change_in_either_order():
    t, ref, refd, _ = waves()
    falls = early_start.FIRST_REF + PERIOD / 2 + PERIOD * np.arange(early_start.CYCLES - 1)
    first, second = toggles(t, falls + 0.8e-9), toggles(t, falls + 1.0e-9)
    for bits in ([first, second], [second, first]):
        timing = early_start.change_timing(t, ref, refd, bits, VDD, 2e-9)
        assert timing["change_after_fall_min_ns"] == pytest.approx(0.8, abs=0.01)
        assert timing["change_after_fall_max_ns"] == pytest.approx(0.8, abs=0.01)
        assert timing["changes_inside_fall"] == timing["changes_inside_rise"] == 0


def test_run_with_no_code_change_fails():
    t, ref, _, _ = waves()
    with pytest.raises(ValueError):
        early_start.change_timing(t, ref, ref, [np.zeros_like(t)], VDD, 2e-9)


def test_fraction_steps_the_tap_up_four_taps_at_each_wrap():
    taps_per_period = early_start.RESET["gain"] / early_start.RESET["ratio"]
    assert (1 - early_start.FRACTION) * taps_per_period >= early_start.UPWARD
    assert (1 - (early_start.FRACTION + 0.1)) * taps_per_period < early_start.UPWARD


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_divider_edge_patch_applies_to_a_copy(tmp_path):
    patch = ROOT / "tests" / "faults" / "dtc_code_divider_edge.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "gamrel_frac.sv", tmp_path / "rtl")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / "rtl" / "gamrel_frac.sv").read_text()
    assert "code[8:5] <= code_next[8:5]" in patched
    assert patched != (ROOT / "rtl" / "gamrel_frac.sv").read_text()


# ------------------------------------------------------------------------------
# Transistor runs at tt
# ------------------------------------------------------------------------------

# The divider 1 ns early, and early and late so that a code moved on its
# falling edge would move while the rising or the falling reference edge is
# inside the converter. Loaded on the falling edge of ref_d it never does.
CASES = [early_start.EARLY, early_start.INSIDE_RISE, early_start.INSIDE_FALL]


@pytest.fixture(scope="module")
def static(tmp_path_factory):
    """The word's static delays at tt, made once for the three runs."""
    workdir = tmp_path_factory.mktemp("early_static")
    return early_start.static_delays(extracted.corner("tt", early_start.CELLS, workdir))


@pytest.mark.parametrize("early", CASES, ids=["early_1ns", "lead_rise", "lead_fall"])
def test_no_extra_reference_edge_through_code_changes(tmp_path, capsys, static, early):
    corner = extracted.corner("tt", early_start.CELLS, tmp_path)
    before = spice.cpu_minutes()
    figures = early_start.run(corner, tmp_path, early, static)
    minutes = spice.cpu_minutes() - before
    with capsys.disabled():
        print(f"\nearly-start run at tt, divider {early * 1e9:+.2f} ns: edge_errors = {figures['edge_errors']}, "
              f"second_edges = {figures['second_edges']}, upward_steps = {figures['upward_steps']}, "
              f"lead {figures['lead_min_ns']:.3f} to {figures['lead_max_ns']:.3f} ns, "
              f"code_changes = {figures['code_changes']}, cpu_minutes = {minutes:.2f}")
    assert figures["edge_errors"] == figures["second_edges"] == 0
    assert figures["code_changes"] >= early_start.CYCLES - 1
    assert figures["upward_steps"] >= 2
    assert early_start.is_case(figures, early)
    assert figures["changes_inside_rise"] == figures["changes_inside_fall"] == 0
    assert early_start.passed(figures, early)
