# ==============================================================================
# test_bias_start.py          Start-up figures of the bias generator bench
# ==============================================================================
import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("bias_start", ROOT / "benches" / "bias_start.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

US     = 1e-6
ENABLE = 0.2 * US
SPAN   = 0.2 * US


def approach(before, after, tau, start=ENABLE, stop=4 * US, dt=1e-9):
    t = np.arange(0, stop + dt / 2, dt)
    v = np.where(t < start, before, after + (before - after) * np.exp(-np.clip(t - start, 0, None) / tau))
    return t, v


# ------------------------------------------------------------------------------
# Start time
# ------------------------------------------------------------------------------

def test_start_time_of_an_exponential():
    t, v = approach(0.0, 50e-6, 0.1 * US)
    expected = 0.1 * US * math.log(1 / 0.02)
    assert bench.start_time(t, v, ENABLE, 0.02, SPAN) == pytest.approx(expected, abs=2e-9)


def test_start_time_doubles_with_tau():
    short = bench.start_time(*approach(0.0, 50e-6, 0.1 * US), ENABLE, 0.02, SPAN)
    long = bench.start_time(*approach(0.0, 50e-6, 0.2 * US), ENABLE, 0.02, SPAN)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_falling_and_rising_outputs_agree():
    rising = bench.start_time(*approach(0.3, 0.9, 0.1 * US), ENABLE, 0.02, SPAN)
    falling = bench.start_time(*approach(1.5, 0.9, 0.1 * US), ENABLE, 0.02, SPAN)
    expected = 0.1 * US * math.log(0.6 / 0.018)
    assert rising == pytest.approx(expected, abs=2e-9)
    assert falling == pytest.approx(expected, abs=2e-9)


def test_a_late_excursion_counts():
    t, v = approach(0.0, 50e-6, 0.05 * US)
    v = v.copy()
    v[(t > 1.5 * US) & (t < 1.6 * US)] = 40e-6
    assert bench.start_time(t, v, ENABLE, 0.02, SPAN) == pytest.approx(1.6 * US - ENABLE, abs=2e-9)


def test_band_edge_is_judged_on_the_settled_value():
    t, v = approach(0.0, 50e-6, 0.1 * US)
    assert bench.start_time(t, v, ENABLE, 0.04, SPAN) < bench.start_time(t, v, ENABLE, 0.02, SPAN)


def test_an_output_already_in_band_starts_at_once():
    t = np.linspace(0, 4 * US, 4001)
    assert bench.start_time(t, np.full_like(t, 50e-6), ENABLE, 0.02, SPAN) == 0.0


def test_a_trace_still_moving_fails():
    t = np.linspace(0, 4 * US, 4001)
    with pytest.raises(ValueError):
        bench.start_time(t, 1e-6 + t * 10, ENABLE, 0.02, SPAN)


def test_an_output_that_never_started_fails():
    t = np.linspace(0, 4 * US, 4001)
    with pytest.raises(ValueError):
        bench.start_time(t, np.zeros_like(t), ENABLE, 0.02, SPAN)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "enable", "band", "empty"])
def test_start_time_rejects_garbled_input(garble):
    t, v = approach(0.0, 50e-6, 0.1 * US)
    enable, band = ENABLE, 0.02
    if garble == "nan":
        v = v.copy()
        v[100] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "order":
        t = t[::-1]
    elif garble == "enable":
        enable = 5 * US
    elif garble == "band":
        band = 2.0
    else:
        t, v = t[:0], v[:0]
    with pytest.raises(ValueError):
        bench.start_time(t, v, enable, band, SPAN)


# ------------------------------------------------------------------------------
# Settled value and enable edge
# ------------------------------------------------------------------------------

def test_settled_value_averages_an_alternating_trace():
    t = np.arange(0, 4 * US, 2e-9)
    v = np.where(np.arange(t.size) % 2, 52.4e-6, 47.5e-6)
    assert bench.settled_value(t, v, SPAN) == pytest.approx(49.95e-6, rel=2e-3)


def test_settled_value_takes_only_the_last_span():
    t = np.linspace(0, 4 * US, 4001)
    v = np.where(t < 3.5 * US, 10e-6, 50e-6)
    assert bench.settled_value(t, v, SPAN) == pytest.approx(50e-6)


def test_settled_value_rejects_a_span_longer_than_the_trace():
    t = np.linspace(0, 4 * US, 401)
    with pytest.raises(ValueError):
        bench.settled_value(t, np.ones_like(t), 5 * US)


def test_edge_time_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * US
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert bench.edge_time(t, v, 0.9) == pytest.approx(1.5 * US)


@pytest.mark.parametrize("levels", [[0.0, 0.0, 0.0, 0.0], [1.8, 1.8, 1.8, 1.8]])
def test_edge_time_needs_a_rising_enable(levels):
    t = np.array([0.0, 1.0, 2.0, 3.0]) * US
    with pytest.raises(ValueError):
        bench.edge_time(t, np.array(levels), 0.9)


# ------------------------------------------------------------------------------
# Worst output, rails and agreement
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert bench.worst({"iref_cp": 0.2, "vpreset": 0.3}) == ("vpreset", 0.3)
    assert bench.worst({"vpreset": 0.3, "iref_cp": 0.2}) == ("vpreset", 0.3)


@pytest.mark.parametrize("figures", [{}, {"iref_cp": float("nan"), "vpreset": 0.1}])
def test_worst_rejects_empty_or_nan(figures):
    with pytest.raises(ValueError):
        bench.worst(figures)


def test_within_rails_passes_a_physical_point():
    bench.within_rails({"va": [0.72], "vb": [0.0, 0.72], "pg": [1.8, 0.62]}, 1.8, 0.2)


@pytest.mark.parametrize("trace", [[2.91], [-14.0], [float("nan")], []])
def test_within_rails_rejects_a_false_solution(trace):
    with pytest.raises(ValueError):
        bench.within_rails({"va": [0.72], "vb": trace}, 1.71, 0.2)


def test_within_rails_needs_traces():
    with pytest.raises(ValueError):
        bench.within_rails({}, 1.8, 0.2)


def test_agree_passes_within_tolerance_both_ways():
    bench.agree({"iref_cp": 49.9e-6, "vpreset": 0.902}, {"iref_cp": 49.95e-6, "vpreset": 0.901}, 5e-3)
    bench.agree({"iref_cp": 50.0e-6, "vpreset": 0.900}, {"iref_cp": 49.95e-6, "vpreset": 0.901}, 5e-3)


@pytest.mark.parametrize("settled", [16.99e-6, 99.9e-6, 49.0e-6])
def test_agree_rejects_a_core_off_its_point(settled):
    with pytest.raises(ValueError):
        bench.agree({"iref_cp": settled}, {"iref_cp": 49.95e-6}, 5e-3)


@pytest.mark.parametrize("operating", [{"iref_cml": 49.95e-6}, {"iref_cp": 0.0}, {"iref_cp": float("nan")}])
def test_agree_rejects_garbled_points(operating):
    with pytest.raises(ValueError):
        bench.agree({"iref_cp": 49.95e-6}, operating, 5e-3)


# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------

def traces_with(taus):
    t, _ = approach(0.0, 1.0, 0.1 * US)
    finals = dict(iref_cp=50e-6, iref_cml=49e-6, iref_vco=51e-6, vpreset=0.9)
    return t, {key: approach(1.5 if key == "vpreset" else 0.0, finals[key], taus[key])[1] for key in finals}


def test_start_figures_take_the_slowest_output():
    taus = dict(iref_cp=0.05 * US, iref_cml=0.05 * US, iref_vco=0.05 * US, vpreset=0.1 * US)
    t, traces = traces_with(taus)
    figures = bench.start_figures(t, traces, ENABLE)
    expected = 1e6 * 0.1 * US * math.log(0.6 / 0.018)
    assert figures["start_time_us"] == pytest.approx(expected, abs=0.003)
    assert figures["iref_cp_start_us"] == pytest.approx(1e6 * 0.05 * US * math.log(50), abs=0.003)
    assert figures["iref_cml_ua"] == pytest.approx(49.0, rel=1e-4)
    assert figures["iref_vco_ua"] == pytest.approx(51.0, rel=1e-4)
    assert figures["vpreset_v"] == pytest.approx(0.9, rel=1e-4)


def test_start_figures_worst_follows_the_slow_output():
    fast, slow = 0.05 * US, 0.2 * US
    first = traces_with(dict(iref_cp=slow, iref_cml=fast, iref_vco=fast, vpreset=fast))
    second = traces_with(dict(iref_cp=fast, iref_cml=fast, iref_vco=slow, vpreset=fast))
    one = bench.start_figures(*first, ENABLE)
    two = bench.start_figures(*second, ENABLE)
    assert one["start_time_us"] == pytest.approx(one["iref_cp_start_us"])
    assert two["start_time_us"] == pytest.approx(two["iref_vco_start_us"])
    assert one["start_time_us"] == pytest.approx(1e6 * slow * math.log(50), abs=0.003)


def test_start_figures_need_every_output():
    t, traces = traces_with(dict(iref_cp=0.05 * US, iref_cml=0.05 * US, iref_vco=0.05 * US, vpreset=0.05 * US))
    del traces["vpreset"]
    with pytest.raises(ValueError):
        bench.start_figures(t, traces, ENABLE)


def test_operating_point_lacking_a_value_fails():
    values = {f"op_{key}": 0.5 for key in (*bench.OUTPUTS, *bench.CORE)}
    del values["op_vb"]
    with pytest.raises(spice.SimulationError):
        bench.operating_point(values)


def test_a_run_without_its_trace_fails(tmp_path, monkeypatch):
    log = "\n".join(f"op_{key} = 0.5" for key in (*bench.OUTPUTS, *bench.CORE))
    monkeypatch.setattr(bench.spice, "run", lambda text, workdir, name: log)
    corner = SimpleNamespace(vdd=1.8, workdir=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n")
    with pytest.raises(spice.SimulationError):
        bench.measure_corner(corner)


def test_deck_steps_the_enable_through_a_kit_buffer(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "h", netlist=tmp_path / "n")
    text = bench.start_deck(corner, "start")
    assert "xen_buf   en_s 0 0 vdd vdd en" in text
    assert "sky130_fd_sc_hd__buf_2" in text and "dc {vdd} pwl(0 0" in text
    assert "bypass" not in text
    assert text.count("sky130_fd_pr__nfet_01v8 w=25.6 l=1") == 3
