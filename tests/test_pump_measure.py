# ==============================================================================
# test_pump_measure.py     Pump and preset bench measurements
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gamrel import pump_measure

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

def pulse_train(up_amp, dn_amp, lead, overlap=0.6e-9, period=10e-9, cycles=4, points=40001):
    """Up on from 0 to overlap + lead, down on from 0 to overlap - lead, each period."""
    t = np.linspace(0, cycles * period, points)
    phase = np.mod(t, period)
    up = (phase < overlap + max(lead, 0)).astype(float)
    dn = (phase < overlap + max(-lead, 0)).astype(float)
    return t, up, dn, up_amp * up - dn_amp * dn


def doublet(amplitude, width, period=10e-9, cycles=4):
    """+amplitude for width, then -amplitude for width, each period."""
    t = np.linspace(0, cycles * period, 80001)
    phase = np.mod(t, period)
    current = amplitude * ((phase < width).astype(float) - ((phase >= width) & (phase < 2 * width)))
    return t, current


def test_window_current_reads_the_plateau():
    t, _, _, current = pulse_train(500e-6, 400e-6, 2e-9)
    assert pump_measure.window_current(t, current, [0.7e-9, 10.7e-9], [2.5e-9, 12.5e-9]) == \
        pytest.approx(500e-6, rel=1e-3)


def test_charge_per_cycle_is_the_net_charge():
    t, _, _, current = pulse_train(500e-6, 500e-6, 40e-12)
    assert pump_measure.charge_per_cycle(t, current, 10e-9, 0.0, 3) == pytest.approx(500e-6 * 40e-12, rel=0.05)


def charges_and_phasors(up_amp, dn_amp, offsets):
    charges, phasors = [], []
    for offset in offsets:
        t, _, _, current = pulse_train(up_amp, dn_amp, offset, points=400001)
        charges.append(pump_measure.charge_per_cycle(t, current, 10e-9, 0.0, 3))
        phasors.append(pump_measure.phasor(t, current, 10e-9, 0.0, 3))
    return charges, phasors


def test_zero_charge_in_both_orders_of_mismatch():
    # up 5% strong: 525 uA x 0.6 ns = 500 uA x (0.6 ns + 30 ps), so the divider leads by 30 ps
    offsets = np.array([-50e-12, 0.0, 50e-12])
    charges, _ = charges_and_phasors(525e-6, 500e-6, offsets)
    assert pump_measure.zero_charge(offsets, charges)[0] == pytest.approx(-30e-12, rel=0.03)
    charges, _ = charges_and_phasors(500e-6, 525e-6, offsets)
    assert pump_measure.zero_charge(offsets, charges)[0] == pytest.approx(30e-12, rel=0.03)


def test_zero_charge_beyond_the_grid_extrapolates_on_its_own_side():
    # down 20% strong: zero at +0.6 ns x 100/500 = +120 ps, beyond the +50 ps point
    offsets = np.array([-50e-12, 0.0, 50e-12])
    charges, _ = charges_and_phasors(500e-6, 600e-6, offsets)
    assert pump_measure.zero_charge(offsets, charges)[0] == pytest.approx(120e-12, rel=0.03)


def test_pulse_widths_of_a_known_train():
    t, up, _, _ = pulse_train(1, 1, 0.3e-9)
    assert pump_measure.pulse_widths(t, up, 0.5) == pytest.approx(0.9e-9, rel=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_charge_falling_with_lead_is_refused():
    with pytest.raises(ValueError):
        pump_measure.zero_charge([-40e-12, 40e-12], [1e-15, -1e-15])
    with pytest.raises(ValueError):
        pump_measure.zero_charge([-40e-12, 40e-12], [-1e-15, 1e-15], [0j])


def test_garbled_traces_are_refused():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pump_measure.window_current(t, np.full(11, np.nan), [0.1e-9], [0.9e-9])
    with pytest.raises(ValueError):
        pump_measure.window_current(t, np.ones(10), [0.1e-9], [0.9e-9])
    with pytest.raises(ValueError):
        pump_measure.charge_per_cycle(t, np.ones(11), 10e-9, 0.0, 1)
    with pytest.raises(ValueError):
        pump_measure.pulse_widths(t, np.zeros(11), 0.5)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(pump.spice.SimulationError):
        pump.read_pump(tmp_path, "pump_lock")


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

NETWORK = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3, c3=0.6e-12)


def test_fundamental_of_a_doublet():
    # 500 uA for 1 ns each way: 4 I sin^2(pi w / T) / pi = 60.79 uA
    t, current = doublet(500e-6, 1e-9)
    assert abs(pump_measure.phasor(t, current, 10e-9, 0.0, 3)) == pytest.approx(60.79e-6, rel=2e-3)


def test_transimpedance_of_the_exact_network():
    # nodal solution at 100 MHz, C3 0.6 pF loading C2 through R3: 702.35 Ohm
    assert pump_measure.filter_transimpedance(100e6, **NETWORK) == pytest.approx(702.35, rel=1e-4)
    # far below the poles the integrating capacitors dominate
    assert pump_measure.filter_transimpedance(1e3, **NETWORK) == \
        pytest.approx(1 / (2 * np.pi * 1e3 * 41.6e-12), rel=0.01)


def test_spur_of_a_known_doublet():
    # 60.79 uA x 702.35 Ohm = 42.70 mV; 60 MHz/V x 42.70 mV / 200 MHz = 0.01281, -37.85 dBc
    t, current = doublet(500e-6, 1e-9)
    amplitude = abs(pump_measure.phasor(t, current, 10e-9, 0.0, 3))
    spur = pump_measure.reference_spur(amplitude, 100e6, 60e6, NETWORK)
    assert spur == pytest.approx(-37.85, abs=0.02)


def test_spur_scales_by_two_and_ignores_the_sign():
    t, current = doublet(500e-6, 1e-9)
    single = abs(pump_measure.phasor(t, current, 10e-9, 0.0, 3))
    double = abs(pump_measure.phasor(t, 2 * current, 10e-9, 0.0, 3))
    negative = abs(pump_measure.phasor(t, -current, 10e-9, 0.0, 3))
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert negative == pytest.approx(single, rel=1e-9)
    base = pump_measure.reference_spur(single, 100e6, 60e6, NETWORK)
    assert pump_measure.reference_spur(double, 100e6, 60e6, NETWORK) - base == pytest.approx(6.02, abs=0.01)
    assert pump_measure.reference_spur(single, 100e6, 120e6, NETWORK) - base == pytest.approx(6.02, abs=0.01)


def test_zero_charge_phasor_is_the_doublet_not_the_pulse():
    # up 5% strong: at zero net charge only the 25 uA over 0.6 ns and a short down tail remain
    offsets = np.array([-50e-12, 0.0, 50e-12])
    charges, phasors = charges_and_phasors(525e-6, 500e-6, offsets)
    offset, fundamental = pump_measure.zero_charge(offsets, charges, phasors)
    t, _, _, current = pulse_train(525e-6, 500e-6, offset, points=400001)
    direct = pump_measure.phasor(t, current, 10e-9, 0.0, 3)
    # The tail's phasor bends by about omega x / 2 over the interpolated step, a few
    # percent of this small residue.
    assert abs(fundamental) == pytest.approx(abs(direct), rel=0.1)
    assert abs(fundamental) < 0.25 * abs(phasors[1])


def test_spur_of_a_known_ripple():
    # 1 mV at 100 MHz with 100 MHz/V: beta 1e-3, sideband -66.0 dBc
    assert pump_measure.spur_dbc(1e-3, 100e6, 100e6) == pytest.approx(-66.02, abs=0.01)


def test_garbled_spur_inputs_fail():
    with pytest.raises(ValueError):
        pump_measure.spur_dbc(1e-3, 0.0, 100e6)
    with pytest.raises(ValueError):
        pump_measure.spur_dbc(np.nan, 100e6, 100e6)
    with pytest.raises(ValueError):
        pump_measure.reference_spur(1e-6, 100e6, -60e6, NETWORK)
    with pytest.raises(ValueError):
        pump_measure.filter_transimpedance(100e6, **dict(NETWORK, c3=0.0))
    with pytest.raises(ValueError):
        pump_measure.phasor(np.linspace(0, 5e-9, 11), np.ones(11), 10e-9, 0.0, 1)
    with pytest.raises(ValueError):
        pump_measure.load_capacitance(1e-12, 0.0)
    with pytest.raises(ValueError):
        pump_measure.load_capacitance(-1e-14, 0.1)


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
