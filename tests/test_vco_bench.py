# ==============================================================================
# test_vco_bench.py           Known-answer tests of the oscillator bench
# ==============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

NS = 1e-9


def sine(frequency, stop, amplitude=1.0, step=None):
    step = step or 1 / (frequency * 50)
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * math.pi * frequency * t + 0.3)


# ------------------------------------------------------------------------------
# Frequency of one control step
# ------------------------------------------------------------------------------

def test_frequency_of_short_window():
    t, v = sine(2.95e9, 0.85 * NS)
    assert vco.half_cycle_frequency(t, v) == pytest.approx(2.95e9, rel=2e-4)


def test_frequency_tells_octaves_apart():
    t, v = sine(1.475e9, 2 * NS)
    assert vco.half_cycle_frequency(t, v) == pytest.approx(1.475e9, rel=2e-4)
    assert abs(vco.half_cycle_frequency(t, v) - 2.95e9) > 1e9


def test_frequency_needs_crossings():
    t, v = sine(1e9, 1.2 * NS)
    with pytest.raises(spice.SimulationError):
        vco.half_cycle_frequency(t, v)
    with pytest.raises(spice.SimulationError):
        vco.half_cycle_frequency(t, np.full_like(t, 0.4))


def test_frequency_rejects_garbled_trace():
    t, v = sine(3e9, NS)
    v[10] = np.nan
    with pytest.raises(ValueError):
        vco.half_cycle_frequency(t, v)


# ------------------------------------------------------------------------------
# Band and Kvco of one code
# ------------------------------------------------------------------------------

def linear_curve(vdd, gain, f0=2.9e9):
    vtunes = vco.sweep_points(vdd)
    return vtunes, [f0 + gain * (vtune - vdd / 2) for vtune in vtunes]


def test_sweep_holds_ends_locks_and_pairs():
    points = vco.sweep_points(1.8)
    assert points == [0.3, 0.35, 0.45, 0.55, 0.8, 0.9, 1.0, 1.25, 1.35, 1.45, 1.5]
    assert vco.control_points(1.71) == pytest.approx([0.3, 0.405, 0.855, 1.305, 1.41])


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_band_and_kvco_of_a_line(vdd):
    vtunes, frequencies = linear_curve(vdd, 60e6)
    band, kvco = vco.band_figures(vtunes, frequencies, vdd)
    assert band[0] == pytest.approx(2.9e9 + 60e6 * (0.3 - vdd / 2))
    assert band[1] == pytest.approx(2.9e9 + 60e6 * (vdd / 2 - 0.3))
    assert kvco == pytest.approx([60e6] * 3)


def test_kvco_keeps_its_sign_and_order():
    vtunes, frequencies = linear_curve(1.8, -45e6)
    band, kvco = vco.band_figures(vtunes, frequencies, 1.8)
    assert kvco == pytest.approx([-45e6] * 3)
    assert band[0] < band[1]
    reverse = list(reversed(vtunes)), list(reversed(frequencies))
    assert vco.band_figures(*reverse, 1.8)[1] == pytest.approx([-45e6] * 3)


def test_kvco_at_each_lock_point():
    vtunes = vco.sweep_points(1.8)
    frequencies = [2.9e9 + 30e6 * v + 20e6 * v * v for v in vtunes]
    _, kvco = vco.band_figures(vtunes, frequencies, 1.8)
    assert kvco == pytest.approx([30e6 + 40e6 * lock for lock in (0.45, 0.9, 1.35)])


def test_band_figures_reject_short_or_partial_sweeps():
    vtunes, frequencies = linear_curve(1.8, 60e6)
    with pytest.raises(ValueError):
        vco.band_figures(vtunes[1:], frequencies[1:], 1.8)
    with pytest.raises(ValueError):
        vco.band_figures(vtunes, frequencies[:-1], 1.8)
    without_pair = [v for v in vtunes if v != 1.0]
    with pytest.raises(ValueError):
        vco.band_figures(without_pair, frequencies[:len(without_pair)], 1.8)


# ------------------------------------------------------------------------------
# Start-up figures
# ------------------------------------------------------------------------------

def startup_wave(growth_ns, kick, register, dip=None):
    t = np.arange(0, vco.STARTUP_STOP, 6e-12)
    rising = 1 - np.exp(-np.clip(t - vco.KICK_AT, 0, None) / (growth_ns * NS))
    amplitude = np.where(t < vco.TRIM_AT, kick * rising, register)
    if dip is not None:
        amplitude = np.where((t > vco.TRIM_AT + 150e-9) & (t < vco.TRIM_AT + 250e-9), dip, amplitude)
    return t, amplitude * np.sin(2 * math.pi * 3e9 * t)


def test_startup_time_and_amplitudes():
    t, v = startup_wave(5.0, 1.8, 1.2)
    startup_ns, kick, register, trim = vco.startup_figures(t, v)
    assert startup_ns == pytest.approx(5.0 * math.log(10), abs=0.2)
    assert kick == pytest.approx(1.8, rel=0.01)
    assert register == pytest.approx(1.2, rel=0.01)
    assert trim == pytest.approx(1.2, rel=0.01)


def test_startup_amplitudes_keep_their_order():
    t, v = startup_wave(5.0, 1.2, 1.8)
    _, kick, register, _ = vco.startup_figures(t, v)
    assert kick == pytest.approx(1.2, rel=0.01)
    assert register == pytest.approx(1.8, rel=0.01)


def test_startup_smallest_amplitude_over_trim():
    t, v = startup_wave(5.0, 1.8, 1.2, dip=0.4)
    _, _, register, trim = vco.startup_figures(t, v)
    assert trim == pytest.approx(0.4, rel=0.01)
    assert register == pytest.approx(1.2, rel=0.01)


def test_trim_codes_step_down_together():
    codes = vco.trim_codes(dict(vg=10, vb=7), dict(vg=2, vb=2))
    assert [c["vg"] for c in codes] == [10, 9, 8, 7, 6, 5, 4, 3, 2]
    assert [c["vb"] for c in codes] == [7, 6, 5, 4, 3, 2, 2, 2, 2]
    assert vco.REGISTER_AT == pytest.approx(vco.TRIM_AT + 7 * vco.TRIM_STEP)


def test_startup_fails_when_core_stops_during_trim():
    t, v = startup_wave(5.0, 1.8, 1.2)
    v[(t > vco.TRIM_AT + 300e-9) & (t < vco.TRIM_AT + 320e-9)] = 0.0
    with pytest.raises(spice.SimulationError):
        vco.startup_figures(t, v)


def test_startup_fails_without_oscillation():
    t = np.arange(0, vco.STARTUP_STOP, 6e-12)
    with pytest.raises(spice.SimulationError):
        vco.startup_figures(t, 1e-3 * np.sin(2 * math.pi * 3e9 * t) * (t < 2e-9))


def test_startup_fails_when_core_stops_after_step():
    t, v = startup_wave(5.0, 1.8, 1.2)
    v[t > vco.REGISTER_AT + 1e-9] = 0.0
    with pytest.raises(spice.SimulationError):
        vco.startup_figures(t, v)


# ------------------------------------------------------------------------------
# Operating-point check of the bank
# ------------------------------------------------------------------------------

def plates(code, vdd=1.8):
    return {f"plate_{side}{bit}": (0.0 if (code >> bit) & 1 else vdd) for bit in range(5) for side in "pn"}


def test_plates_pass_at_their_levels():
    vco.check_plates(plates(8), 8, 1.8)
    vco.check_plates(plates(23, 1.71), 23, 1.71)


def test_false_operating_point_fails():
    values = plates(0)
    values["plate_n3"] = -5.48
    with pytest.raises(spice.SimulationError):
        vco.check_plates(values, 0, 1.8)


def test_plates_of_another_code_fail():
    with pytest.raises(spice.SimulationError):
        vco.check_plates(plates(8), 16, 1.8)


def test_missing_plate_fails():
    values = plates(5)
    del values["plate_p2"]
    with pytest.raises(spice.SimulationError):
        vco.check_plates(values, 5, 1.8)


def test_time_mean_weighs_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    values = np.array([2.0, 2.0, 0.0, 0.0, 0.0])
    assert vco.time_mean(t, values) == pytest.approx((2.0 + 0.1) / 3.0)
