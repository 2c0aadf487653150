# ==============================================================================
# test_edge_count.py          ref_d edges counted per reference period
# ==============================================================================
import numpy as np
import pytest

from gamrel import edge_count

VDD    = 1.8
STEP   = 5e-12
PERIOD = 10e-9
FIRST  = 2e-9
EDGE   = 50e-12
SPAN   = 4e-9
DELAYS = np.array([0.66e-9, 1.56e-9, 0.70e-9, 1.10e-9])
FALL   = 1.5e-9


def trapezoid(t, rise, fall):
    """A pulse rising at rise and falling at fall, each edge EDGE long."""
    up = np.clip((t - rise) / EDGE, 0, 1)
    down = np.clip((t - fall) / EDGE, 0, 1)
    return VDD * (up - down)


def waves(delays=DELAYS, dips=(), held_low=()):
    """Reference, and ref_d rising after each delay and falling FALL after the reference.

    dips: (period, time after its reference edge, width, lowest level) of ref_d.
    """
    count = len(delays)
    t = np.arange(0, FIRST + (count - 1) * PERIOD + SPAN + 1e-9, STEP)
    starts = FIRST + PERIOD * np.arange(count)
    ref = sum(trapezoid(t, start, start + PERIOD / 2) for start in starts)
    refd = np.zeros_like(t)
    for k, (start, delay) in enumerate(zip(starts, delays)):
        if k not in held_low:
            refd += trapezoid(t, start + delay, start + PERIOD / 2 + FALL)
    for period, after, width, lowest in dips:
        begin = starts[period] + after
        depth = (VDD - lowest) * (np.clip((t - begin) / EDGE, 0, 1) - np.clip((t - begin - width) / EDGE, 0, 1))
        refd -= depth
    return t, ref, refd


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

def test_one_edge_a_period_reads_its_delay():
    found = edge_count.periods(*waves(), VDD, SPAN)
    assert found.rises.tolist() == [1, 1, 1, 1]
    assert found.delays == pytest.approx(DELAYS, abs=1e-13)
    assert found.starts == pytest.approx(FIRST + EDGE / 2 + PERIOD * np.arange(4), abs=1e-13)
    assert np.all(found.sags < 1e-9)


def test_glitch_is_a_second_edge_in_its_period():
    found = edge_count.periods(*waves(dips=[(1, 4e-9, 0.15e-9, 0.0)]), VDD, SPAN)
    assert found.rises.tolist() == [1, 2, 1, 1]
    assert found.delays[1] == pytest.approx(DELAYS[1], abs=1e-13)
    assert found.sags[1] == pytest.approx(VDD, abs=1e-6)


def test_runt_across_half_vdd_counts_and_one_above_does_not():
    crossing = edge_count.periods(*waves(dips=[(2, 3e-9, 0.1e-9, 0.3 * VDD)]), VDD, SPAN)
    assert crossing.rises.tolist() == [1, 1, 2, 1]
    shallow = edge_count.periods(*waves(dips=[(2, 3e-9, 0.1e-9, 0.6 * VDD)]), VDD, SPAN)
    assert shallow.rises.tolist() == [1, 1, 1, 1]
    assert shallow.sags[2] == pytest.approx(0.4 * VDD, abs=1e-6)
    assert np.all(np.delete(shallow.sags, 2) < 1e-9)


def test_dip_after_the_reference_falls_is_no_sag():
    found = edge_count.periods(*waves(dips=[(0, 5.5e-9, 0.1e-9, 0.6 * VDD)]), VDD, SPAN)
    assert found.rises.tolist() == [1, 1, 1, 1]
    assert found.sags[0] < 1e-9


def test_missing_edge_reads_no_rise_and_no_delay():
    found = edge_count.periods(*waves(held_low=(3,)), VDD, SPAN)
    assert found.rises.tolist() == [1, 1, 1, 0]
    assert np.isnan(found.delays[3])


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def test_delays_on_the_table_pass():
    found = edge_count.periods(*waves(), VDD, SPAN)
    verdict = edge_count.judge(found, DELAYS - 50e-12, 2e-12)
    assert verdict["passed"]
    assert (verdict["missing"], verdict["extra"], verdict["delays_off"]) == (0, 0, 0)
    assert np.max(np.abs(verdict["errors"])) < 1e-13


def test_steps_twice_the_table_fail():
    found = edge_count.periods(*waves(), VDD, SPAN)
    halved = DELAYS[0] + (DELAYS - DELAYS[0]) / 2
    verdict = edge_count.judge(found, halved, 2e-12)
    assert not verdict["passed"]
    assert verdict["delays_off"] == 4
    excess = (DELAYS - DELAYS[0]) / 2
    assert verdict["delay_error_worst"] == pytest.approx(excess[1] - np.median(excess), abs=1e-13)
    assert verdict["delay_error_period"] == 1


def test_codes_of_two_edges_swapped_fail():
    found = edge_count.periods(*waves(), VDD, SPAN)
    swapped = DELAYS[[0, 2, 1, 3]]
    verdict = edge_count.judge(found, swapped, 2e-12)
    assert not verdict["passed"]
    assert verdict["delays_off"] == 2


def test_falling_edges_taken_for_rising_fail():
    t, ref, refd = waves()
    found = edge_count.periods(t, ref, VDD - refd, VDD, SPAN)
    assert not edge_count.judge(found, DELAYS, 2e-12)["passed"]


def test_worst_delay_error_in_either_order():
    found = edge_count.periods(*waves(), VDD, SPAN)
    for errors, worst, period in (([0, 3e-12, -5e-12, 0], -5e-12, 2), ([0, -5e-12, 3e-12, 0], -5e-12, 1)):
        verdict = edge_count.judge(found, DELAYS - np.array(errors), 4e-12)
        assert verdict["delay_error_worst"] == pytest.approx(worst, abs=1e-14)
        assert verdict["delay_error_period"] == period
        assert verdict["delays_off"] == 1


def test_most_rises_in_either_order():
    for dips, most, period in (([(1, 4e-9, 0.1e-9, 0.0), (1, 4.4e-9, 0.1e-9, 0.0), (2, 4e-9, 0.1e-9, 0.0)], 3, 1),
                               ([(1, 4e-9, 0.1e-9, 0.0), (2, 4e-9, 0.1e-9, 0.0), (2, 4.4e-9, 0.1e-9, 0.0)], 3, 2)):
        verdict = edge_count.judge(edge_count.periods(*waves(dips=dips), VDD, SPAN), DELAYS, 2e-12)
        assert (verdict["most_rises"], verdict["most_rises_period"]) == (most, period)
        assert verdict["extra"] == 3
        assert not verdict["passed"]


def test_missing_edge_fails_the_judge():
    found = edge_count.periods(*waves(held_low=(3,)), VDD, SPAN)
    verdict = edge_count.judge(found, DELAYS, 2e-12)
    assert (verdict["missing"], verdict["delays_unjudged"]) == (1, 1)
    assert not verdict["passed"]


def test_no_ref_d_edge_at_all_leaves_every_delay_unjudged():
    found = edge_count.periods(*waves(held_low=(0, 1, 2, 3)), VDD, SPAN)
    verdict = edge_count.judge(found, DELAYS, 2e-12)
    assert (verdict["missing"], verdict["delays_unjudged"], verdict["delay_error_period"]) == (4, 4, -1)
    assert not verdict["passed"]


def test_offset_common_to_every_code_drops_out_and_one_wrong_code_stands_out():
    found = edge_count.periods(*waves(), VDD, SPAN)
    expected = DELAYS - 80e-12
    expected[2] -= 30e-12
    verdict = edge_count.judge(found, expected, 2e-12)
    assert verdict["delays_off"] == 1
    assert verdict["delay_error_period"] == 2
    assert verdict["delay_error_worst"] == pytest.approx(30e-12, abs=1e-13)


# ------------------------------------------------------------------------------
# Upward tap steps
# ------------------------------------------------------------------------------

def tap_waves(t, taps, starts):
    """Tap bits, least significant first, each tap held from half a period before its edge."""
    bits = []
    for bit in range(4):
        level = np.zeros_like(t)
        for tap, start in zip(taps, starts):
            level = np.where(t >= start - PERIOD / 2, VDD * ((tap >> bit) & 1), level)
        bits.append(level)
    return bits


def test_upward_steps_of_four_taps_or_more_are_counted():
    t, ref, _ = waves()
    starts = FIRST + PERIOD * np.arange(4)
    assert edge_count.upward_steps(t, ref, tap_waves(t, [0, 4, 2, 5], starts), VDD, 4) == 1
    assert edge_count.upward_steps(t, ref, tap_waves(t, [2, 0, 5, 1], starts), VDD, 4) == 1
    assert edge_count.upward_steps(t, ref, tap_waves(t, [0, 3, 1, 4], starts), VDD, 4) == 0
    assert edge_count.upward_steps(t, ref, tap_waves(t, [15, 11, 7, 3], starts), VDD, 4) == 0
    assert edge_count.upward_steps(t, ref, tap_waves(t, [1, 8, 0, 15], starts), VDD, 4) == 2


def test_upward_steps_within_the_first_edges():
    t, ref, _ = waves()
    bits = tap_waves(t, [0, 4, 0, 5], FIRST + PERIOD * np.arange(4))
    assert edge_count.upward_steps(t, ref, bits, VDD, 4, edges=3) == 1
    assert edge_count.upward_steps(t, ref, bits, VDD, 4, edges=4) == 2
    with pytest.raises(ValueError):
        edge_count.upward_steps(t, ref, bits, VDD, 4, edges=5)


def test_upward_steps_need_edges_and_bits():
    t, ref, _ = waves()
    with pytest.raises(ValueError):
        edge_count.upward_steps(t, np.zeros_like(t), tap_waves(t, [0], [FIRST]), VDD, 4)
    with pytest.raises(ValueError):
        edge_count.upward_steps(t, ref, [], VDD, 4)
    with pytest.raises(ValueError):
        edge_count.upward_steps(t, ref, [np.zeros(t.size - 1)], VDD, 4)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_traces_of_other_lengths_fail():
    t, ref, refd = waves()
    with pytest.raises(ValueError):
        edge_count.periods(t, ref, refd[:-1], VDD, SPAN)


def test_nan_sample_fails():
    t, ref, refd = waves()
    refd[100] = np.nan
    with pytest.raises(ValueError):
        edge_count.periods(t, ref, refd, VDD, SPAN)


def test_time_running_back_fails():
    t, ref, refd = waves()
    t[200], t[201] = t[201], t[200]
    with pytest.raises(ValueError):
        edge_count.periods(t, ref, refd, VDD, SPAN)


def test_trace_ending_inside_the_last_period_fails():
    t, ref, refd = waves()
    keep = t < t[-1] - 2e-9
    with pytest.raises(ValueError):
        edge_count.periods(t[keep], ref[keep], refd[keep], VDD, SPAN)


def test_reference_that_never_rises_fails():
    t, _, refd = waves()
    with pytest.raises(ValueError):
        edge_count.periods(t, np.zeros_like(t), refd, VDD, SPAN)


def test_bad_settings_fail():
    t, ref, refd = waves()
    with pytest.raises(ValueError):
        edge_count.periods(t, ref, refd, VDD, PERIOD * 2)
    with pytest.raises(ValueError):
        edge_count.periods(t, ref, refd, -VDD, SPAN)
    found = edge_count.periods(t, ref, refd, VDD, SPAN)
    for expected, tolerance in ((DELAYS[:3], 2e-12), (np.append(DELAYS[:3], np.nan), 2e-12), (DELAYS, 0.0)):
        with pytest.raises(ValueError):
            edge_count.judge(found, expected, tolerance)
