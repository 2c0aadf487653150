# ==============================================================================
# test_vco_bias_step.py       Known-answer tests of the bias step bench
# ==============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gamrel import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("vco_bias_step", ROOT / "benches" / "vco_bias_step.py")
step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(step)

NS = 1e-9


def exponential(start, before, after, tau, stop=100 * NS, dt=0.1 * NS):
    t = np.arange(0, stop, dt)
    v = np.where(t < start, before, after + (before - after) * np.exp(-np.clip(t - start, 0, None) / tau))
    return t, v


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settling_of_an_exponential():
    t, v = exponential(10 * NS, 0.0, 0.06, 8 * NS)
    settled = step.settle_time(t, v, 10 * NS, 100 * NS, 0.06, 2e-3)
    assert settled == pytest.approx(8 * NS * math.log(30), abs=0.2 * NS)


def test_settling_ignores_samples_before_the_step():
    t, v = exponential(10 * NS, 0.0, 0.06, 8 * NS)
    v[t < 10 * NS] = 5.0
    assert step.settle_time(t, v, 10 * NS, 100 * NS, 0.06, 2e-3) < 30 * NS


def test_late_excursion_counts():
    t, v = exponential(10 * NS, 0.0, 0.06, 2 * NS)
    v[(t > 70 * NS) & (t < 71 * NS)] += 5e-3
    assert step.settle_time(t, v, 10 * NS, 100 * NS, 0.06, 2e-3) == pytest.approx(61 * NS, abs=0.2 * NS)


def test_never_settling_is_infinite():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    assert math.isinf(step.settle_time(t, 1e6 * t, 0.0, 100 * NS, 0.05, 2e-3))


def test_already_settled_is_zero():
    t = np.arange(0, 100 * NS, 0.1 * NS)
    assert step.settle_time(t, np.full_like(t, 0.5), 10 * NS, 90 * NS, 0.5005, 2e-3) == 0.0


def test_settling_rejects_bad_traces():
    t, v = exponential(10 * NS, 0.0, 0.06, 8 * NS)
    with pytest.raises(ValueError):
        step.settle_time(t, v[:-1], 10 * NS, 100 * NS, 0.06, 2e-3)
    v[50] = np.nan
    with pytest.raises(ValueError):
        step.settle_time(t, v, 10 * NS, 100 * NS, 0.06, 2e-3)
    with pytest.raises(ValueError):
        step.settle_time(t, np.zeros_like(t), 200 * NS, 300 * NS, 0.0, 2e-3)


# ------------------------------------------------------------------------------
# Cycle means and frequency
# ------------------------------------------------------------------------------

def test_cycle_means_remove_the_ripple():
    t = np.arange(0, 20 * NS, 2e-12)
    vd = np.sin(2 * math.pi * 3e9 * t + 0.2)
    ripple = 0.12 + 0.02 * np.sin(2 * math.pi * 6e9 * t) + 0.01 * np.sin(2 * math.pi * 3e9 * t + 1.0)
    mids, edges, (means,) = step.cycle_means(t, vd, (ripple,))
    assert mids.size == edges.size - 1 == means.size
    assert np.max(np.abs(means - 0.12)) < 2e-5


def test_cycle_means_need_a_running_core():
    t = np.arange(0, 20 * NS, 2e-12)
    with pytest.raises(spice.SimulationError):
        step.cycle_means(t, 1e-3 * np.ones_like(t), (t,))


def test_frequency_trace_of_a_chirp_free_sine():
    edges = np.arange(60) / 2.95e9 + 0.1e-9
    times, frequencies = step.frequency_trace(edges, 8)
    assert frequencies == pytest.approx(np.full(52, 2.95e9), rel=1e-9)
    assert times[0] == pytest.approx((edges[0] + edges[8]) / 2)
    with pytest.raises(ValueError):
        step.frequency_trace(edges[:8], 8)


def test_final_value_is_the_mean_of_the_last_span():
    times = np.arange(0, 100, 1.0)
    values = np.where(times > 90, 2.0, 0.0)
    assert step.final_value(times, values, 99.0, span=8.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        step.final_value(times, values, 200.0, span=8.0)


# ------------------------------------------------------------------------------
# Schedule and ideal levels
# ------------------------------------------------------------------------------

def test_schedule_covers_the_run_in_order():
    stretches = step.windows()
    assert stretches[0][:2] == ("start", 0.0)
    assert stretches[-1][2] == step.STOP
    for (_, _, stop, _), (_, start, _, _) in zip(stretches, stretches[1:]):
        assert stop == start


def test_ideal_levels_span_the_ranges():
    assert step.ideal_gate(0) == pytest.approx(0.5)
    assert step.ideal_gate(15) == pytest.approx(1.2)
    assert step.ideal_body(7) == pytest.approx(0.42)
