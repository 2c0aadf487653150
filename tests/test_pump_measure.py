# ==============================================================================
# test_pump_measure.py     Pump and preset bench measurements
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name.replace('/', '_')}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump = load("pump")
bias = load("bias")


# ------------------------------------------------------------------------------
# Known pump waveform
# ------------------------------------------------------------------------------

def pulse_train(up_amp, dn_amp, lead, overlap=0.6e-9, period=10e-9, cycles=4):
    """Up on from 0 to overlap + lead, down on from 0 to overlap, each period (lead may be negative)."""
    t = np.linspace(0, cycles * period, 40001)
    phase = np.mod(t, period)
    up = (phase < overlap + max(lead, 0)).astype(float)
    dn = (phase < overlap + max(-lead, 0)).astype(float)
    return t, up, dn, up_amp * up - dn_amp * dn


def test_window_current_reads_the_plateau():
    t, _, _, current = pulse_train(500e-6, 400e-6, 2e-9)
    assert pump.window_current(t, current, [0.7e-9, 10.7e-9], [2.5e-9, 12.5e-9]) == pytest.approx(500e-6, rel=1e-3)


def test_charge_per_cycle_is_the_net_charge():
    t, _, _, current = pulse_train(500e-6, 500e-6, 40e-12)
    assert pump.charge_per_cycle(t, current, 10e-9, 0.0, 3) == pytest.approx(500e-6 * 40e-12, rel=0.05)


def test_zero_offset_finds_the_sign_of_the_static_error():
    # up 5% strong: zero net charge needs the divider to lead by 5% of the 0.6 ns overlap
    offsets = np.array([-40e-12, 0.0, 40e-12])
    charges = [pump.charge_per_cycle(*pulse_train(525e-6, 500e-6, x)[::3], 10e-9, 0.0, 3) for x in offsets]
    assert pump.zero_offset(offsets, charges) == pytest.approx(-30e-12, rel=0.05)
    charges = [pump.charge_per_cycle(*pulse_train(500e-6, 525e-6, x)[::3], 10e-9, 0.0, 3) for x in offsets]
    assert pump.zero_offset(offsets, charges) == pytest.approx(30e-12, rel=0.05)


def test_pulse_widths_of_a_known_train():
    t, up, _, _ = pulse_train(1, 1, 0.3e-9)
    assert pump.pulse_widths(t, up, 0.5) == pytest.approx(0.9e-9, rel=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_charge_falling_with_lead_is_refused():
    with pytest.raises(ValueError):
        pump.zero_offset([-40e-12, 40e-12], [1e-15, -1e-15])


def test_garbled_traces_are_refused():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pump.window_current(t, np.full(11, np.nan), [0.1e-9], [0.9e-9])
    with pytest.raises(ValueError):
        pump.window_current(t, np.ones(10), [0.1e-9], [0.9e-9])
    with pytest.raises(ValueError):
        pump.charge_per_cycle(t, np.ones(11), 10e-9, 0.0, 1)
    with pytest.raises(ValueError):
        pump.pulse_widths(t, np.zeros(11), 0.5)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(pump.spice.SimulationError):
        pump.read_offset(tmp_path, "pump_mid", 0.0)


# ------------------------------------------------------------------------------
# Preset settling
# ------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.3 + 0.6 * np.exp(-t / 40e-9)
    assert bias.settle_time(t, v, 0.0, 2e-6, 5e-3) == pytest.approx(40e-9 * np.log(0.6 / 5e-3), rel=0.01)
    rising = 0.9 - 0.6 * np.exp(-t / 80e-9)
    assert bias.settle_time(t, rising, 0.0, 2e-6, 5e-3) == pytest.approx(80e-9 * np.log(0.6 / 5e-3), rel=0.01)


def test_unsettled_trace_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        bias.settle_time(t, np.sin(2e7 * t), 0.0, 1e-6, 1e-3)
    with pytest.raises(ValueError):
        bias.settle_time(t, np.ones(1001), 0.0, 2e-6, 1e-3)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_harmonic_of_a_pulse_train():
    t, _, _, current = pulse_train(500e-6, 0.0, 0.0, overlap=1e-9)
    expected = 2 * 500e-6 / np.pi * np.sin(np.pi * 0.1)
    assert pump.harmonic(t, current, 10e-9, 0.0, 3) == pytest.approx(expected, rel=0.01)


def test_filter_transimpedance_at_the_extremes():
    values = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3, c3=0.3e-12)
    # far below the poles the integrating capacitors dominate
    assert pump.filter_transimpedance(1e3, **values) == pytest.approx(1 / (2 * np.pi * 1e3 * 41.3e-12), rel=0.01)
    # at 100 MHz C2 shunts R1 and R3-C3 divides again
    z = pump.filter_transimpedance(100e6, **values)
    assert 50 < z < 1 / (2 * np.pi * 100e6 * 1.0e-12)


def test_spur_of_a_known_ripple():
    # 1 mV at 100 MHz with 100 MHz/V: beta 1e-3, sideband -66.0 dBc
    assert pump.spur_dbc(1e-3, 100e6, 100e6) == pytest.approx(-66.02, abs=0.01)
    with pytest.raises(ValueError):
        pump.spur_dbc(1e-3, 0.0, 100e6)


# ------------------------------------------------------------------------------
# Sampler threshold
# ------------------------------------------------------------------------------

bbpd = load("sweeps/pump_bbpd")


def test_threshold_between_the_flipping_offsets():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    assert bbpd.threshold(offsets, (offsets > 7e-12).astype(int)) == pytest.approx(7.5e-12)
    assert bbpd.threshold(offsets, (offsets > -12e-12).astype(int)) == pytest.approx(-12.5e-12)


def test_threshold_refuses_a_swapped_or_flat_decision():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    with pytest.raises(ValueError):
        bbpd.threshold(offsets, (offsets < 0).astype(int))
    with pytest.raises(ValueError):
        bbpd.threshold(offsets, np.zeros(offsets.size, dtype=int))
