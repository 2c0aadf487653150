# ==============================================================================
# test_settle_bench.py        Behavioural oscillator, divider count and settle figures
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import settle  # noqa: E402
from gamrel import cosim, settle_models, spice  # noqa: E402

VDD = 1.8

# quadratic f = A v^2 + B v + C over 0.8 to 1.1 V
A, B, C = -5e6, 80e6, 2.88e9
POINTS = np.array([0.8, 0.95, 1.1])


def quadratic(v):
    return A * v ** 2 + B * v + C


# ------------------------------------------------------------------------------
# Oscillator curve
# ------------------------------------------------------------------------------

def test_curve_meets_the_target_on_the_quadratic():
    target = quadratic(0.9)
    curve = settle_models.curve(POINTS, quadratic(POINTS), target)
    assert curve.vlock == pytest.approx(0.9, abs=1e-9)
    assert curve.k1 == pytest.approx(2 * A * 0.9 + B, rel=1e-6)
    assert curve.k2 == pytest.approx(A, rel=1e-6)
    assert curve.frequency(POINTS) == pytest.approx(quadratic(POINTS), abs=1.0)


def test_curve_takes_the_points_in_either_order():
    target = quadratic(1.0)
    forward = settle_models.curve(POINTS, quadratic(POINTS), target)
    backward = settle_models.curve(POINTS[::-1], quadratic(POINTS[::-1]), target)
    assert backward == forward


def test_curve_runs_on_its_end_tangents_outside_the_points():
    curve = settle_models.curve(POINTS, quadratic(POINTS), quadratic(0.9))
    high_slope = 2 * A * 1.1 + B
    low_slope = 2 * A * 0.8 + B
    assert curve.frequency(1.3) == pytest.approx(quadratic(1.1) + 0.2 * high_slope, abs=1.0)
    assert curve.frequency(0.5) == pytest.approx(quadratic(0.8) - 0.3 * low_slope, abs=1.0)


@pytest.mark.parametrize("vtunes, frequencies, target", [
    (POINTS, quadratic(POINTS)[::-1], quadratic(0.9)),           # falling with vtune
    (POINTS, quadratic(POINTS), quadratic(1.2)),                  # target beyond the points
    (POINTS[:2], quadratic(POINTS[:2]), quadratic(0.9)),          # two points
    (np.array([0.8, np.nan, 1.1]), quadratic(POINTS), quadratic(0.9)),
    (np.array([0.8, 0.805, 1.1]), quadratic(POINTS), quadratic(0.9)),
])
def test_curve_refuses_bad_points(vtunes, frequencies, target):
    with pytest.raises(ValueError):
        settle_models.curve(vtunes, frequencies, target)


# ------------------------------------------------------------------------------
# Divider counts and timing
# ------------------------------------------------------------------------------

def test_counts_as_asked_pass():
    settle_models.check_counts([29, 30, 29, 30], [29, 30, 29, 30])


@pytest.mark.parametrize("counted, asked", [([29, 30, 30, 30], [29, 30, 29, 30]),
                                            ([29, 30, 29, 30], [29, 30, 29, 31])])
def test_a_wrong_ratio_is_caught(counted, asked):
    with pytest.raises(spice.SimulationError, match="counted"):
        settle_models.check_counts(counted, asked)


def test_counts_of_unequal_length_fail():
    with pytest.raises(ValueError):
        settle_models.check_counts([29, 30], [29, 30, 29])
    with pytest.raises(ValueError):
        settle_models.check_counts([], [])


def test_counted_cycles_on_a_ramp():
    frequency = 2.95e9
    t = np.linspace(0, 50e-9, 5001)
    cycles = frequency * t
    edges = np.cumsum([3.0, 29, 30, 29]) / frequency
    assert list(settle_models.counted_cycles(t, cycles, edges)) == [29, 30, 29]


def test_counted_cycles_refuse_a_part_cycle():
    frequency = 2.95e9
    t = np.linspace(0, 50e-9, 5001)
    edges = np.array([3.0, 32.5]) / frequency
    with pytest.raises(ValueError):
        settle_models.counted_cycles(t, frequency * t, edges)


def test_asked_ratios_read_the_bits_after_each_edge():
    t = np.linspace(0, 40e-9, 4001)
    edges = np.array([5e-9, 15e-9, 25e-9, 35e-9])
    # p 13 (29) after the first edge, then 14 (30), then 13
    words = np.where((t > 15.2e-9) & (t < 25.2e-9), 14, 13)
    bits = [VDD * ((words >> bit) & 1) for bit in range(4)]
    assert list(settle_models.asked_ratios(t, bits, edges, VDD)) == [29, 30, 29]
    with pytest.raises(ValueError):
        settle_models.asked_ratios(t, bits[:3], edges, VDD)
    with pytest.raises(ValueError):
        settle_models.asked_ratios(t, bits, np.array([39e-9, 39.9e-9]), VDD)


def pulses(t, rises, rise=40e-12, high=5e-9):
    v = np.zeros_like(t)
    for start in rises:
        v += VDD * (np.clip((t - start) / rise, 0, 1) - np.clip((t - start - high) / rise, 0, 1))
    return v


def test_rise_and_high_times_of_known_pulses():
    t = np.arange(0, 40e-9, 1e-12)
    for rise, high in ((40e-12, 5e-9), (80e-12, 3e-9)):
        v = pulses(t, [5e-9, 15e-9, 25e-9], rise, high)
        assert settle_models.rise_times(t, v, VDD) == pytest.approx(0.8 * rise, abs=0.5e-12)
        assert settle_models.high_times(t, v, VDD) == pytest.approx(high, abs=0.5e-12)
    with pytest.raises(ValueError):
        settle_models.rise_times(t, np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        settle_models.high_times(t, np.zeros_like(t), VDD)


@pytest.mark.parametrize("delay, rises, highs", [(np.nan, [40e-12], [5e-9]), (-1e-12, [40e-12], [5e-9]),
                                                 (500e-12, [], [5e-9]), (500e-12, [40e-12], [20e-9])])
def test_divider_timing_refuses_garbled_figures(delay, rises, highs):
    with pytest.raises(ValueError):
        settle_models.divider_timing(delay, rises, highs)


def test_count_plusargs_in_ps():
    timing = settle_models.DividerTiming(delay=540e-12, rise=40e-12, high=5.4e-9)
    args = settle_models.count_plusargs(timing, 44)
    assert "+first_count=44" in args
    assert "+fall_delay=5275.000" in args
    with pytest.raises(ValueError):
        settle_models.count_plusargs(settle_models.DividerTiming(540e-12, 40e-12, 1.5e-9), 44)
    with pytest.raises(ValueError):
        settle_models.count_plusargs(timing, 2 ** settle_models.COUNT_BITS)


# ------------------------------------------------------------------------------
# Settle figures
# ------------------------------------------------------------------------------

def square(t, rises, width=5e-9, edge=50e-12):
    v = np.zeros_like(t)
    for start in rises:
        v += VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def edge_trains(errors):
    ref = 20e-9 + 10e-9 * np.arange(len(errors))
    t = np.arange(0, ref[-1] + 20e-9, 5e-12)
    return t, square(t, ref - 25e-12), square(t, ref + np.asarray(errors) - 25e-12)


def test_settle_figures_of_a_phase_step():
    k = np.arange(120)
    errors = -10e-12 + 500e-12 * np.exp(-k / 8.0)
    t, refd, div = edge_trains(errors)
    measured, _, _, figures = settle.settle_figures(t, refd, div, VDD)
    assert measured == pytest.approx(errors, abs=0.2e-12)
    assert figures["start_error_ps"] == pytest.approx(500.0, abs=0.5)
    assert figures["hold_wander_ps"] < 0.5


def test_settle_figures_take_the_worst_wander_of_either_sign():
    for sign in (1, -1):
        errors = np.zeros(100)
        errors[0] = 500e-12
        errors[70] = sign * 30e-12
        errors[90] = -sign * 10e-12
        t, refd, div = edge_trains(errors)
        _, _, _, figures = settle.settle_figures(t, refd, div, VDD)
        mean = (30e-12 - 10e-12) * sign / settle.HOLD
        assert figures["hold_wander_ps"] == pytest.approx(abs(sign * 30e-12 - mean) * 1e12, abs=0.3)


def test_settle_figures_fail_without_divider_edges():
    t, refd, _ = edge_trains(np.zeros(80))
    with pytest.raises(ValueError):
        settle.settle_figures(t, refd, np.zeros_like(t), VDD)


# ------------------------------------------------------------------------------
# Model decks on a held control voltage
# ------------------------------------------------------------------------------

CURVE = settle_models.Curve(vlock=0.9, f0=2.95e9, k1=65e6, k2=-3e6, low=-0.2, high=0.1)
TIMING = settle_models.DividerTiming(delay=540e-12, rise=40e-12, high=5.4e-9)


def model_run(tmp_path, nint, vtune, sources=settle_models.SOURCES):
    corner = spice.dev_corner("tt", [], tmp_path)
    settings = cosim.FracSettings(nint=nint, frac=0.0, fractional=False)
    settle_models.logic_block(Path(tmp_path), settings, TIMING, 44, sources=sources)
    return settle_models.model_run(corner, Path(tmp_path), CURVE, TIMING, 0.4e-12, vtune, 60e-9)


@pytest.mark.parametrize("nint, vtune", [(29, 0.9), (31, 0.7)])
def test_model_divides_by_the_modulus(tmp_path, nint, vtune):
    t_div, counted, asked = model_run(tmp_path, nint, vtune)
    frequency = float(CURVE.frequency(vtune))
    assert t_div[0] == pytest.approx(44 / frequency + TIMING.delay, abs=0.1e-12)
    assert np.diff(t_div) == pytest.approx(nint / frequency, abs=0.1e-12)
    assert list(counted) == [nint] * counted.size
    settle_models.check_counts(counted, asked)


def test_model_counting_wrong_is_caught(tmp_path):
    text = (ROOT / "rtl" / "sim" / "settle_loop.sv").read_text()
    assert "ratio      = 16 + p;" in text
    wrong = tmp_path / "settle_loop_wrong.sv"
    wrong.write_text(text.replace("ratio      = 16 + p;", "ratio      = 17 + p;"))
    sources = list(cosim.FRAC_SOURCES) + [wrong]
    _, counted, asked = model_run(tmp_path / "run", 29, 0.9, sources)
    with pytest.raises(spice.SimulationError, match="counted 30 periods where 29"):
        settle_models.check_counts(counted, asked)


def test_model_run_without_its_trace_fails(tmp_path):
    corner = spice.dev_corner("tt", [], tmp_path)
    with pytest.raises(spice.SimulationError):
        settle_models.model_run(corner, Path(tmp_path), CURVE, TIMING, 0.4e-12, 0.9, 60e-9)


# ------------------------------------------------------------------------------
# Comparison with the transistor loop
# ------------------------------------------------------------------------------

def test_compare_finds_the_largest_cycle_in_either_order():
    base = 400e-12 * np.exp(-np.arange(100) / 10.0)
    other = base + 20e-12
    other[7] += 35e-12
    other[30] -= 12e-12
    forward = settle.compare_errors(base, other, 100)
    backward = settle.compare_errors(other, base, 100)
    assert forward["cycle"] == backward["cycle"] == 7
    assert forward["largest_ps"] == pytest.approx(-35.0, abs=0.01)
    assert backward["largest_ps"] == pytest.approx(35.0, abs=0.01)
    assert forward["largest_raw_ps"] == pytest.approx(-55.0, abs=0.01)


def test_compare_refuses_short_or_garbled_runs():
    with pytest.raises(ValueError):
        settle.compare_errors(np.zeros(40), np.zeros(100), 40)
    bad = np.zeros(100)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        settle.compare_errors(bad, np.zeros(100), 100)


def test_read_errors_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        settle.read_errors(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("1,2,3\n4,5,6\n")
    with pytest.raises(ValueError):
        settle.read_errors(garbled)
    good = tmp_path / "good.csv"
    good.write_text("# header\n1e-8,5e-10\n2e-8,4e-10\n")
    times, errors = settle.read_errors(good)
    assert errors == pytest.approx([5e-10, 4e-10])
