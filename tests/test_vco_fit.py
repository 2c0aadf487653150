# ==============================================================================
# test_vco_fit.py             Oscillator fit for the loop bench
# ==============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice, vco_fit  # noqa: E402

CELLS = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer", "div_cml23",
         "cml2cmos", "div_tspc23", "loop_filter", "bias_gen"]


# ------------------------------------------------------------------------------
# Lock voltage
# ------------------------------------------------------------------------------

def test_lock_voltage_on_a_line():
    vtunes = [0.3, 0.9, 1.5]
    frequencies = [2.90e9, 2.95e9, 3.00e9]
    assert vco_fit.lock_voltage(vtunes, frequencies, 2.925e9) == pytest.approx(0.6)
    assert vco_fit.lock_voltage(vtunes[::-1], frequencies[::-1], 2.975e9) == pytest.approx(1.2)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 1.5], [2.90e9, 3.00e9], 3.01e9)
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 1.5], [2.90e9, 3.00e9], 2.89e9)


def test_lock_voltage_needs_rising_curve():
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 0.9, 1.5], [3.00e9, 2.95e9, 2.90e9], 2.95e9)
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3], [2.9e9], 2.9e9)


# ------------------------------------------------------------------------------
# Code choice, local gain and frequency
# ------------------------------------------------------------------------------

def bank(codes, c0=1.10e-12, step=16e-15, inductance=2.19e-9):
    """Frequencies of a bank whose capacitance rises by one step a code."""
    codes = np.asarray(codes, dtype=float)
    return 1 / (2 * np.pi * np.sqrt(inductance * (c0 + step * codes)))


def test_nearest_code_on_an_ideal_bank():
    scanned = [0, 8, 16, 24, 31]
    for code in (3, 19, 30):
        assert vco_fit.nearest_code(scanned, bank(scanned), bank([code])[0]) == code
    assert vco_fit.nearest_code(scanned[::-1], bank(scanned)[::-1], bank([19])[0]) == 19


def test_nearest_code_fails_outside_or_on_a_rising_bank():
    scanned = [0, 8, 16, 24, 31]
    with pytest.raises(ValueError):
        vco_fit.nearest_code(scanned, bank(scanned), bank([0])[0] * 1.01)
    with pytest.raises(ValueError):
        vco_fit.nearest_code(scanned, bank(scanned)[::-1], bank([19])[0])
    with pytest.raises(ValueError):
        vco_fit.nearest_code([8], bank([8]), bank([8])[0])


def test_local_gain_takes_the_segment_that_holds_the_point():
    vtunes = [0.75, 0.9, 1.05]
    frequencies = [2.94e9, 2.95e9, 2.97e9]
    assert vco_fit.local_gain(vtunes, frequencies, 0.8) == pytest.approx(0.01e9 / 0.15)
    assert vco_fit.local_gain(vtunes[::-1], frequencies[::-1], 1.0) == pytest.approx(0.02e9 / 0.15)
    with pytest.raises(ValueError):
        vco_fit.local_gain(vtunes, frequencies, 1.2)


def test_frequency_of_a_sine():
    t = np.arange(0, 10e-9, 5e-12)
    v = np.sin(2 * np.pi * 2.95e9 * t + 0.3)
    assert vco_fit.frequency(t, v, 1e-9, 9e-9) == pytest.approx(2.95e9, rel=1e-5)
    assert vco_fit.frequency(t, v, 1e-9, 9e-9) != pytest.approx(2 * 2.95e9, rel=0.1)


def test_frequency_of_a_stopped_oscillator_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(spice.SimulationError):
        vco_fit.frequency(t, np.full_like(t, 0.1), 1e-9, 9e-9)
    with pytest.raises(spice.SimulationError):
        vco_fit.frequency(t, 1e-4 * np.sin(2 * np.pi * 2.95e9 * t), 1e-9, 9e-9)


# ------------------------------------------------------------------------------
# Tank state at a coil current peak
# ------------------------------------------------------------------------------

PERIOD = 1 / 2.95e9


def tank_traces(sign=1.0):
    """A settled tank: 0.8 V a side about 0.9 V, coil current sign * sin, gate nodes on a time ramp."""
    t = np.arange(0, 12 * PERIOD, PERIOD / 64)
    phase = 2 * np.pi * t / PERIOD
    outp = 0.9 + 0.8 * np.cos(phase)
    traces = {"outp": outp, "outn": 1.8 - outp, "xcore.gp": t * 1e9, "xcore.gn": -t * 1e9,
              "vg": np.full_like(t, 0.62), "vbody": np.full_like(t, 0.21),
              vco_fit.COIL_MID: outp - sign * 1.6 * np.cos(phase)}
    return t, traces


def test_state_sits_at_the_last_positive_coil_current_peak():
    t, traces = tank_traces()
    state = vco_fit.tank_state(t, traces, 0.0, 10.3 * PERIOD)
    assert set(state) == set(vco_fit.STATE_NODES)
    assert state["xcore.gp"] == pytest.approx(10.25 * PERIOD * 1e9, rel=1e-3)
    assert state["outp"] == pytest.approx(0.9, abs=2e-3)
    assert state["outn"] == pytest.approx(0.9, abs=2e-3)
    assert state["vg"] == pytest.approx(0.62)


def test_state_follows_the_coil_current_sign():
    t, traces = tank_traces(sign=-1.0)
    state = vco_fit.tank_state(t, traces, 0.0, 10.3 * PERIOD)
    assert state["xcore.gp"] == pytest.approx(9.75 * PERIOD * 1e9, rel=1e-3)


def test_state_without_a_coil_peak_or_a_trace_fails():
    t, traces = tank_traces()
    traces[vco_fit.COIL_MID] = traces["outp"] - 0.1
    with pytest.raises(spice.SimulationError):
        vco_fit.tank_state(t, traces, 0.0, 10.3 * PERIOD)
    t, traces = tank_traces()
    del traces["xcore.gn"]
    with pytest.raises(ValueError):
        vco_fit.tank_state(t, traces, 0.0, 10.3 * PERIOD)


def test_filter_instance_follows_the_port_list(monkeypatch):
    levels = vco_fit.register_bits(16, 2, 2)
    node = {name: ("reg_high" if level else "reg_low") for name, level in levels.items()}
    monkeypatch.setattr(spice, "ports", lambda path, name: ["in", "vtune", "vpreset", "preset", "preset_b",
                                                             "vdd", "vss"])
    assert vco_fit.filter_instance(node).split()[1:] == ["cpout", "vtune", "vpreset", "reg_low", "reg_high",
                                                         "vdd", "0", "loop_filter"]


# ------------------------------------------------------------------------------
# Scan on the transistors
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    workdir = tmp_path_factory.mktemp("vco_fit")
    return spice.dev_corner("tt", CELLS, workdir)


def test_frequency_falls_with_code(typical):
    found = vco_fit.scan(typical, dict(vg=2, vb=2), 12e-12, typical.workdir, codes=(8, 24))
    assert found.shape == (2,)
    assert np.all((found > 2.5e9) & (found < 3.8e9))
    assert found[1] < found[0] - 150e6


def test_scan_rejects_codes_out_of_range(typical):
    with pytest.raises(ValueError):
        vco_fit.scan(typical, dict(vg=2, vb=2), 12e-12, typical.workdir, codes=(32,))
    with pytest.raises(ValueError):
        vco_fit.scan(typical, dict(vg=2, vb=2), 12e-12, typical.workdir, codes=())


def test_scan_fails_on_a_missing_cell(tmp_path):
    corner = spice.dev_corner("tt", ["vco_core"], tmp_path)
    with pytest.raises(spice.SimulationError):
        vco_fit.scan(corner, dict(vg=2, vb=2), 12e-12, tmp_path, codes=(16,))


# ------------------------------------------------------------------------------
# Divider in the fixture
# ------------------------------------------------------------------------------

def test_divider_state_names_divider_level_nodes_and_starts_high():
    state = vco_fit.divider_state(1.8)
    assert state["clk3"] == 1.8 and state["xcell3.q1b"] == 0.0
    assert state["c0p"] == pytest.approx(1.35) and state["c0n"] == pytest.approx(1.8)
    assert state["xcml.a1p"] == pytest.approx(1.8) and state["xcml.a1n"] == pytest.approx(1.35)
    ports = ("outp", "outn", "out", "modout", "modin", "in", "inp", "inn")
    assert not any(name.split(".")[-1] in ports for name in state if "." in name)
    line = vco_fit.divider_conditions(1.71, "xsynth.xdiv")
    assert line.startswith(".ic ") and "v(xsynth.xdiv.xcml.a1p)=1.7100" in line
    assert "v(xsynth.xdiv.c0p)=1.2600" in line


def test_fixture_carries_the_divider_or_its_estimate():
    corner = spice.Corner("tt", 1.8, 27, 11, "header", "netlist", "work")
    levels = vco_fit.register_bits(19, 2, 2)
    with_divider = vco_fit.fixture(corner, levels, "dc 0.9", divider=True)
    assert "xdiv   outp outn div reg_high reg_low reg_high reg_high iref_cml vdd 0 divider" in with_divider
    assert "xdp" not in with_divider and ".ic v(xdiv.c0p)" in with_divider
    estimate = vco_fit.fixture(corner, levels, "dc 0.9")
    assert "xdp" in estimate and "xdiv" not in estimate


def test_ignored_initial_condition_fails():
    vco_fit.unset_conditions("Note: all fine\n")
    with pytest.raises(spice.SimulationError, match="names no node"):
        vco_fit.unset_conditions("Warning : IC on non-existent node - xdiv.out, ignored\n")


# ------------------------------------------------------------------------------
# Verify levels
# ------------------------------------------------------------------------------

def test_verify_readings_move_onto_their_levels():
    # a straight 60 MHz/V curve read 33 mV high at 0.3 V and 28 mV low at 1.5 V
    curve = lambda v: 2.90e9 + 60e6 * (v - 0.3)
    readings = [(0.3, 0.333, curve(0.333)), (1.5, 1.472, curve(1.472))]
    low, high = vco_fit.verify_levels(readings)
    assert low == pytest.approx(2.90e9, abs=1.0)
    assert high == pytest.approx(2.972e9, abs=1.0)
    assert vco_fit.verify_levels(readings[::-1]) == pytest.approx((high, low), abs=1.0)
    assert vco_fit.verify_levels([]) == ()


def test_verify_readings_garbled_fail():
    with pytest.raises(ValueError):
        vco_fit.verify_levels([(0.3, 0.31, 2.9e9)])
    with pytest.raises(ValueError):
        vco_fit.verify_levels([(0.3, 0.9, 2.9e9), (1.5, 0.95, 2.95e9)])
