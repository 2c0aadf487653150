# ==============================================================================
# test_measure.py             Known-answer tests of the bench measurements
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))

from gamrel.measure import (band_coverage, crossings, delayed_edges, dtc_range_step, frequency, kvco,  # noqa: E402
                            lock_figures, mean_power, min_overlap, phase_errors,
                            window_mean)
import delay  # noqa: E402
import gmid  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9


def same(actual, expected):
    """Element-wise match to 1 ppm, with no absolute floor to hide picosecond errors."""
    return np.allclose(actual, expected, rtol=1e-6, atol=1e-18)


def sine_from_edges(edges, points=64):
    """A sine rising through zero at each given time but the last, where the trace ends."""
    t = []
    phase = []
    for k in range(len(edges) - 1):
        span = np.linspace(edges[k], edges[k + 1], points, endpoint=False)
        t.append(span)
        phase.append(2 * math.pi * (k + (span - edges[k]) / (edges[k + 1] - edges[k])))
    t = np.concatenate(t + [[edges[-1]]])
    phase = np.concatenate(phase + [[2 * math.pi * (len(edges) - 1)]])
    return t, np.sin(phase - 1e-9)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_triangle_rise_and_fall():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert same(crossings(t, v, 0.5), [0.25, 2.25])
    assert same(crossings(t, v, 0.5, "fall"), [1.75, 3.75])
    assert same(crossings(t, v, 1.5, "rise"), [0.75, 2.75])
    assert same(crossings(t, v, 0.5, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_uneven_samples():
    t = [0.0, 0.1, 3.0]
    v = [0.0, 0.0, 3.0]
    assert same(crossings(t, v, 1.0), [0.1 + 2.9 / 3])


def test_crossings_through_a_sample_on_the_level():
    assert same(crossings([0, 1, 2], [0, 1, 2], 1.0), [1.0])
    assert same(crossings([0, 1, 2], [2, 1, 0], 1.0, "fall"), [1.0])
    assert same(crossings([0, 1, 2, 3], [0, 1, 1, 2], 1.0, "both"), [1.0])


def test_crossings_none_found():
    assert crossings([0, 1, 2], [0, 0.2, 0.1], 0.5).size == 0


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0], [0]),
    ([], []),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_crossings_rejects_bad_traces(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_sine():
    t = np.linspace(0, 10 / 3.0e9, 2001)
    v = 0.9 + 0.4 * np.sin(2 * math.pi * 3.0e9 * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(3.0e9, rel=1e-6)


def test_frequency_skips_start_up_edges():
    edges = [0, 1 * NS, 2 * NS, 3 * NS, 3.5 * NS, 4 * NS, 4.5 * NS, 5 * NS]
    t, v = sine_from_edges(edges)
    assert frequency(t, v, 0.0, skip=3) == pytest.approx(2e9, rel=1e-6)
    assert frequency(t, v, 0.0) == pytest.approx(6 / (4.5 * NS), rel=1e-6)


def test_frequency_needs_three_edges():
    t, v = sine_from_edges([0, 1 * NS, 2 * NS])
    with pytest.raises(ValueError):
        frequency(t, v, 0.0)
    with pytest.raises(ValueError):
        frequency(*sine_from_edges([0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]), 0.0, skip=3)


# ------------------------------------------------------------------------------
# kvco
# ------------------------------------------------------------------------------

def test_kvco_linear_both_signs():
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    assert same(kvco(2.9e9 + 60e6 * v, v), 60e6)
    assert same(kvco(3.1e9 - 60e6 * v, v), -60e6)


def test_kvco_central_difference_on_a_curve():
    v = np.array([0.0, 0.5, 1.0, 1.5])
    f = 1e9 + 40e6 * v ** 2
    assert same(kvco(f, v), [40e6 * 1.0, 40e6 * 2.0])


def test_kvco_uneven_steps_use_the_outer_neighbours():
    v = np.array([0.0, 0.5, 1.0, 2.0])
    f = 1e9 + 40e6 * v ** 2
    assert same(kvco(f, v), [40e6 * 1.0, 40e6 * 3.75 / 1.5])


def test_kvco_two_points():
    assert same(kvco([3.0e9, 3.05e9], [0.4, 0.9]), [1e8])


@pytest.mark.parametrize("f, v", [
    ([1, 2, 3], [0, 1]),
    ([1], [0]),
    ([1, float("nan"), 3], [0, 1, 2]),
    ([1, 2, 3], [0, 1, 1]),
])
def test_kvco_rejects_bad_input(f, v):
    with pytest.raises(ValueError):
        kvco(f, v)


# ------------------------------------------------------------------------------
# band_coverage and min_overlap
# ------------------------------------------------------------------------------

def test_coverage_of_overlapping_bands():
    bands = [(2.85e9, 2.95e9), (2.93e9, 3.01e9), (2.99e9, 3.08e9)]
    assert band_coverage(bands) == pytest.approx((2.85e9, 3.08e9))
    assert band_coverage(bands[::-1]) == pytest.approx((2.85e9, 3.08e9))
    assert band_coverage([(b, a) for a, b in bands]) == pytest.approx((2.85e9, 3.08e9))


def test_coverage_split_by_a_gap_keeps_the_widest_stretch():
    assert band_coverage([(1, 2), (3, 6), (5.5, 7)]) == pytest.approx((3, 7))
    assert band_coverage([(1, 4), (3.5, 5), (6, 7)]) == pytest.approx((1, 5))


def test_overlap_falling_with_code_rising_with_vtune():
    # Each pair is (f at the low end of vtune, f at the high end), codes ascending.
    bands = [(3.00e9, 3.10e9), (2.96e9, 3.05e9), (2.92e9, 2.98e9)]
    assert min_overlap(bands) == pytest.approx(0.02e9)
    assert min_overlap(bands[::-1]) == pytest.approx(0.02e9)
    assert min_overlap([(b, a) for a, b in bands]) == pytest.approx(0.02e9)


def test_overlap_worst_pair_in_either_place():
    assert min_overlap([(1.0, 3.0), (2.5, 5.0), (3.5, 6.0)]) == pytest.approx(0.5)
    assert min_overlap([(3.5, 6.0), (2.5, 5.0), (1.0, 3.0)]) == pytest.approx(0.5)
    assert min_overlap([(1.0, 3.0), (1.5, 4.0), (3.5, 6.0)]) == pytest.approx(0.5)


def test_overlap_reads_the_real_overlap_not_the_corner_difference():
    # f(code + 1) at low vtune minus f(code) at high vtune would read -150 MHz here.
    assert min_overlap([(3.00e9, 3.10e9), (2.95e9, 3.05e9)]) == pytest.approx(50e6)


def test_overlap_negative_for_a_gap():
    assert min_overlap([(1.0, 2.0), (2.5, 3.0)]) == pytest.approx(-0.5)
    assert min_overlap([(2.5, 3.0), (1.0, 2.0)]) == pytest.approx(-0.5)


def test_overlap_pairs_codes_not_sorted_bands():
    assert min_overlap([(1.0, 3.0), (4.0, 6.0), (2.0, 5.0)]) == pytest.approx(-1.0)


@pytest.mark.parametrize("bands", [[], [(1.0,)], [(1.0, float("nan")), (1.0, 2.0)], [[1, 2, 3], [4, 5, 6]]])
def test_bands_reject_bad_input(bands):
    with pytest.raises(ValueError):
        band_coverage(bands)
    with pytest.raises(ValueError):
        min_overlap(bands)


def test_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        min_overlap([(1.0, 2.0)])


# ------------------------------------------------------------------------------
# dtc_range_step
# ------------------------------------------------------------------------------

def test_dtc_range_and_step():
    assert dtc_range_step([0.0, 1.0, 3.0, 3.5]) == pytest.approx((3.5, 2.0))
    assert dtc_range_step([0.0, 2.0, 3.0, 3.5]) == pytest.approx((3.5, 2.0))


def test_dtc_step_counts_a_backward_carry():
    assert dtc_range_step([0.0, 1.0, 3.0, 0.5, 1.5]) == pytest.approx((1.5, 2.5))


def test_dtc_range_keeps_its_sign():
    assert dtc_range_step([3.5, 3.0, 1.0, 0.0]) == pytest.approx((-3.5, 2.0))


@pytest.mark.parametrize("delays", [[], [1.0], [0.0, float("nan"), 1.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_dtc_rejects_bad_input(delays):
    with pytest.raises(ValueError):
        dtc_range_step(delays)


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

def reference(count=20):
    return np.arange(count) * 10 * NS


def test_phase_error_late_and_early():
    ref = reference()
    assert same(phase_errors(ref + 30 * PS, ref), 30 * PS)
    assert same(phase_errors(ref - 40 * PS, ref), -40 * PS)


def test_phase_error_pairs_nearest_edge_up_to_half_a_period():
    ref = reference()
    offsets = np.where(np.arange(ref.size) % 2 == 0, 4.9 * NS, -4.9 * NS)
    assert same(phase_errors(ref + offsets, ref), offsets)


def test_phase_error_ignores_unpaired_edges_outside():
    ref = reference()
    div = np.concatenate(([-10 * NS], ref + 30 * PS, [ref[-1] + 10 * NS]))
    errors = phase_errors(div, ref)
    assert errors.size == ref.size
    assert same(errors, 30 * PS)


def test_phase_error_rejects_a_missing_edge():
    div = np.delete(reference() + 30 * PS, 7)
    with pytest.raises(ValueError):
        phase_errors(div, reference())


def test_phase_error_rejects_an_extra_edge():
    div = np.sort(np.append(reference() + 30 * PS, 75 * NS))
    with pytest.raises(ValueError):
        phase_errors(div, reference())


def test_phase_error_rejects_a_stopped_divider():
    with pytest.raises(ValueError):
        phase_errors(reference(12) + 30 * PS, reference(20))


@pytest.mark.parametrize("div, ref", [
    ([], reference()),
    (reference(), [0.0]),
    (reference()[::-1], reference()),
    (np.append(reference()[:-1], np.nan), reference()),
])
def test_phase_error_rejects_bad_input(div, ref):
    with pytest.raises(ValueError):
        phase_errors(div, ref)


# ------------------------------------------------------------------------------
# delayed_edges
# ------------------------------------------------------------------------------

def test_delayed_edges_one_each():
    ref = reference()
    assert delayed_edges(ref, ref + np.where(np.arange(ref.size) % 2, 0.7 * NS, 0.9 * NS), 2 * NS) == (0, 0)


def test_delayed_edge_missing():
    ref = reference()
    assert delayed_edges(ref, np.delete(ref + 0.8 * NS, 4), 2 * NS) == (1, 0)


def test_delayed_edge_extra_inside_and_outside_the_reach():
    ref = reference()
    close = np.sort(np.append(ref + 0.8 * NS, 31.5 * NS))
    assert delayed_edges(ref, close, 2 * NS) == (0, 1)
    far = np.sort(np.append(ref + 0.8 * NS, [35 * NS, 36 * NS]))
    assert delayed_edges(ref, far, 2 * NS) == (0, 2)
    assert delayed_edges(ref, np.append(-1 * NS, ref + 0.8 * NS), 2 * NS) == (0, 1)


def test_delayed_edges_swapped_in_time_fail_both_ways():
    ref = reference()
    assert delayed_edges(ref, ref - 0.8 * NS, 2 * NS) == (ref.size, ref.size)
    assert delayed_edges(ref + 0.8 * NS, ref, 2 * NS) == (ref.size, ref.size)


@pytest.mark.parametrize("source, delayed, reach", [
    ([], reference(), 2 * NS),
    (reference()[::-1], reference(), 2 * NS),
    (reference(), np.append(reference()[:-1], np.nan), 2 * NS),
    (reference(), reference(), 0.0),
    (reference(), reference(), 10 * NS),
])
def test_delayed_edges_reject_bad_input(source, delayed, reach):
    with pytest.raises(ValueError):
        delayed_edges(source, delayed, reach)


# ------------------------------------------------------------------------------
# lock_figures
# ------------------------------------------------------------------------------

def settled(start, deviations, hold=50, centre=10 * PS):
    tail = np.full(hold, centre)
    tail[:len(deviations)] += deviations
    return np.concatenate(([start], np.linspace(start, centre, 30)[1:], tail))


def test_lock_figures_known_answer():
    e = settled(300 * PS, [2 * PS, -5 * PS, 3 * PS])
    start, wander = lock_figures(e)
    assert start == pytest.approx(290 * PS)
    assert wander == pytest.approx(5 * PS)


def test_lock_figures_worst_either_sign_and_start_below():
    start, wander = lock_figures(settled(-300 * PS, [-2 * PS, 5 * PS, -3 * PS]))
    assert start == pytest.approx(310 * PS)
    assert wander == pytest.approx(5 * PS)


def test_lock_figures_uses_only_the_hold_window():
    e = np.concatenate(([100.0], np.full(20, 50.0), np.full(10, 1.0)))
    e[-1] = 3.0
    start, wander = lock_figures(e, hold=10)
    assert start == pytest.approx(100.0 - 1.2)
    assert wander == pytest.approx(1.8)


@pytest.mark.parametrize("e, hold", [(np.zeros(50), 50), ([], 50), (np.append(np.zeros(60), np.nan), 50),
                                     (np.zeros(10), 0)])
def test_lock_figures_rejects_bad_input(e, hold):
    with pytest.raises(ValueError):
        lock_figures(e, hold)


# ------------------------------------------------------------------------------
# mean_power
# ------------------------------------------------------------------------------

def test_power_of_a_steady_draw_is_positive():
    t = np.linspace(0, 1e-6, 11)
    assert mean_power(t, np.full(11, -2e-3), 1.8, 0, 1e-6) == pytest.approx(3.6e-3)


def test_power_is_time_weighted():
    t = np.concatenate((np.linspace(0, 1e-6, 101), [2e-6]))
    i = np.concatenate((np.full(101, -1e-3), [-3e-3]))
    assert mean_power(t, i, 1.0, 0, 2e-6) == pytest.approx((1e-3 + 2e-3) / 2)


def test_power_window_ends_between_samples():
    t = np.array([0.0, 1.0, 4.0])
    i = -np.array([0.0, 1.0, 4.0])
    assert mean_power(t, i, 2.0, 0.5, 2.5) == pytest.approx(2.0 * 1.5)


@pytest.mark.parametrize("t, i, vdd, t0, t1", [
    ([0, 1, 2], [0, 1], 1.8, 0, 1),
    ([0, 1, 2], [0, 1, 2], 1.8, 0, 3),
    ([0, 1, 2], [0, 1, 2], 1.8, 1, 1),
    ([0, 1, 2], [0, 1, 2], 0.0, 0, 1),
    ([0, 1, 2], [0, float("nan"), 2], 1.8, 0, 1),
    ([], [], 1.8, 0, 1),
])
def test_power_rejects_bad_input(t, i, vdd, t0, t1):
    with pytest.raises(ValueError):
        mean_power(t, i, vdd, t0, t1)


# ------------------------------------------------------------------------------
# window_mean
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-6, 101)
    assert window_mean(t, 2 * t / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)


def test_window_mean_keeps_the_sign():
    t = np.array([0.0, 1.0, 3.0])
    assert window_mean(t, np.array([-1.0, -1.0, -3.0]), 1.0, 3.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("t, v, t0, t1", [
    ([0, 1, 2], [0, 1], 0, 1),
    ([0, 1, 2], [0, 1, 2], -1, 1),
    ([0, 1, 2], [0, 1, 2], 1, 0.5),
    ([0, 1, 2], [0, float("inf"), 2], 0, 1),
])
def test_window_mean_rejects_bad_input(t, v, t0, t1):
    with pytest.raises(ValueError):
        window_mean(t, v, t0, t1)


# ------------------------------------------------------------------------------
# Sizing-table helpers
# ------------------------------------------------------------------------------

def test_gm_id_lookup_takes_the_strong_inversion_crossing():
    table = gmid.load_table(CASES / "gmid_two_humps.csv")
    density, transit, gate = gmid.at_gm_id(table, 0.15, 0.9, 15)
    assert gate == pytest.approx(0.65)
    assert density == pytest.approx(2.5e-6)
    assert transit == pytest.approx(5e9)
    assert gmid.at_gm_id(table, 0.15, 0.9, 10)[2] == pytest.approx(0.8)


def test_gm_id_lookup_rejects_out_of_range():
    table = gmid.load_table(CASES / "gmid_two_humps.csv")
    with pytest.raises(ValueError):
        gmid.at_gm_id(table, 0.15, 0.9, 30)
    with pytest.raises(ValueError):
        gmid.at_gm_id(table, 0.5, 0.9, 10)


def test_gm_id_table_rejects_a_garbled_file(tmp_path):
    text = (CASES / "gmid_two_humps.csv").read_text().replace("0.700,", "0.700;", 1)
    (tmp_path / "garbled.csv").write_text(text)
    with pytest.raises(ValueError):
        gmid.load_table(tmp_path / "garbled.csv")
    (tmp_path / "empty.csv").write_text("# header only\nl_um,vds_v\n")
    with pytest.raises(ValueError):
        gmid.load_table(tmp_path / "empty.csv")
    with pytest.raises(FileNotFoundError):
        gmid.load_table(tmp_path / "missing.csv")


def inverter_waveforms(fall_delay, rise_delay, vdd=1.8):
    """Linear input and output edges of 20 ps and 40 ps around known delays."""
    t = np.arange(0, 8 * NS, 1 * PS)
    a = np.interp(t, [0, 1 * NS, 1.02 * NS, 5 * NS, 5.02 * NS], [0, 0, vdd, vdd, 0])
    out_fall = 1.01 * NS + fall_delay
    out_rise = 5.01 * NS + rise_delay
    y = np.interp(t, [0, out_fall - 20 * PS, out_fall + 20 * PS, out_rise - 20 * PS, out_rise + 20 * PS],
                  [vdd, vdd, 0, 0, vdd])
    return t, a, y


def test_inverter_delays_keep_their_edges():
    t, a, y = inverter_waveforms(30 * PS, 55 * PS)
    fall_delay, rise_delay, fall_time, rise_time = delay.edge_figures(t, a, y, 1.8)
    assert fall_delay == pytest.approx(30 * PS, abs=0.01 * PS)
    assert rise_delay == pytest.approx(55 * PS, abs=0.01 * PS)
    assert fall_time == pytest.approx(24 * PS, abs=0.01 * PS)
    assert rise_time == pytest.approx(24 * PS, abs=0.01 * PS)
    swapped = delay.edge_figures(*inverter_waveforms(55 * PS, 30 * PS), 1.8)
    assert swapped[:2] == pytest.approx((55 * PS, 30 * PS), abs=0.01 * PS)


def test_inverter_without_output_edge_fails():
    t, a, _ = inverter_waveforms(30 * PS, 55 * PS)
    with pytest.raises(ValueError):
        delay.edge_figures(t, a, np.full(t.size, 1.8), 1.8)


def test_inverter_too_slow_for_the_half_period_fails():
    with pytest.raises(ValueError):
        delay.edge_figures(*inverter_waveforms(4.2 * NS, 300 * PS), 1.8)
