# ==============================================================================
# test_jitter.py              Noise sources of the jitter estimate
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import jitter, spice  # noqa: E402

CASES     = ROOT / "tests" / "cases"
F_OSC     = 3.0e9
Q_MAX     = 2e-12
CHARGE    = 40e-15


def known_isf(phase):
    return 0.5 * np.cos(phase) + 0.1


# ------------------------------------------------------------------------------
# ISF from a synthetic kicked record
# ------------------------------------------------------------------------------

def kicked_records(drift_rad_s=0.0):
    """A sine and its copy whose phase jumps by Gamma(x) q / q_max at each kick, with a slow drift."""
    period = 1 / F_OSC
    times = jitter.kick_times(F_OSC, count=24, start=4e-9)
    charges = jitter.kick_charges(24, CHARGE)
    phases = 2 * np.pi * np.mod(times * F_OSC, 1.0)
    steps = known_isf(phases) * charges / Q_MAX
    t = np.arange(0, times[-1] + 3e-9, period / 400)
    excess = drift_rad_s * t + sum(step * (t >= kick) for step, kick in zip(steps, times))
    return t, np.sin(2 * np.pi * F_OSC * t), np.sin(2 * np.pi * F_OSC * t + excess), times, charges, steps


def test_phase_steps_recover_each_kick_and_its_sign():
    t, reference, kicked, times, _, steps = kicked_records()
    found = jitter.phase_steps(t, reference, t, kicked, times, 1 / F_OSC)
    assert found == pytest.approx(steps, rel=1e-3, abs=2e-6)


def test_phase_steps_drop_a_common_drift():
    t, reference, kicked, times, _, steps = kicked_records(drift_rad_s=2e6)
    found = jitter.phase_steps(t, reference, t, kicked, times, 1 / F_OSC)
    assert found == pytest.approx(steps, rel=2e-3, abs=5e-6)


def test_isf_figures_from_kicks():
    # Gamma = 0.5 cos x + 0.1: rms sqrt(0.125 + 0.01), mean 0.1. Early crossings
    # are a phase advance, so a kick at the rising crossing reads +0.6.
    t, reference, kicked, times, charges, _ = kicked_records()
    found = jitter.phase_steps(t, reference, t, kicked, times, 1 / F_OSC)
    phases = jitter.kick_phases(t, reference, times)
    gamma = jitter.periodic(phases, found * Q_MAX / charges, 256)
    rms, mean = jitter.gamma_figures(gamma)
    assert rms == pytest.approx(math.sqrt(0.135), rel=0.01)
    assert mean == pytest.approx(0.1, rel=0.02)
    assert gamma[0] == pytest.approx(0.6, rel=0.02)


def test_kick_phases_against_the_rising_crossing():
    t = np.arange(0, 5e-9, 1e-12)
    reference = np.sin(2 * np.pi * F_OSC * t)
    times = np.array([1e-9 + 0.25 / F_OSC, 2e-9 + 0.75 / F_OSC])
    assert jitter.kick_phases(t, reference, times) == pytest.approx([np.pi / 2, 3 * np.pi / 2], rel=1e-3)


def test_kicks_alternate_in_sign():
    charges = jitter.kick_charges(4, 1.0)
    assert list(charges) == [1.0, -1.0, 1.0, -1.0]
    text = jitter.kick_pwl([1e-9, 2e-9], charges[:2], width=20e-12)
    assert "{kick_scale*1.000000e+11}" in text and "{kick_scale*-1.000000e+11}" in text


def test_phase_steps_fail_on_a_dead_record():
    t = np.linspace(0, 20e-9, 20001)
    flat = np.full(t.size, 1e-3)
    with pytest.raises(ValueError):
        jitter.phase_steps(t, flat, t, flat, jitter.kick_times(F_OSC, count=4), 1 / F_OSC)


def test_phase_steps_fail_when_a_crossing_jumps_too_far():
    t, reference, _, times, _, _ = kicked_records()
    shifted = np.sin(2 * np.pi * F_OSC * t + 1.2 * (t >= times[3]))
    with pytest.raises(ValueError):
        jitter.phase_steps(t, reference, t, shifted, times, 1 / F_OSC)


# ------------------------------------------------------------------------------
# Phase noise by the ISF
# ------------------------------------------------------------------------------

def test_isf_phase_noise_hand_case():
    # Gamma_rms^2 0.135, Gamma_dc 0.1, white 1e-22 A^2/Hz, flicker 1e-23 A^2/Hz
    # at 1 MHz, q_max 2 pC: (0.135e-22 + 0.01e-23) / (2 (2e-12)^2 (2 pi 1e6)^2)
    # = 4.3062e-14, -133.659 dBc/Hz.
    phases = 2 * np.pi * np.arange(64) / 64
    gamma = known_isf(phases)
    white = np.full((1, 64), 1e-22)
    flicker = np.full((1, 64, 1), 1e-23)
    ratio = jitter.isf_phase_noise([1e6], gamma, Q_MAX, white, flicker)
    assert ratio[0] == pytest.approx(4.3062e-14, rel=1e-4)
    assert jitter.to_dbc(ratio)[0] == pytest.approx(-133.659, abs=1e-3)


def test_isf_phase_noise_falls_20_db_a_decade_for_white():
    gamma = known_isf(2 * np.pi * np.arange(16) / 16)
    low, high = jitter.to_dbc(jitter.isf_phase_noise([1e5, 1e6], gamma, Q_MAX, np.full((1, 16), 1e-22)))
    assert low - high == pytest.approx(20.0, abs=1e-9)


def test_cyclostationary_noise_weights_the_isf():
    # Noise only where Gamma = +0.6 (phase 0) counts 0.36 S / P of the cycle.
    phases = 2 * np.pi * np.arange(8) / 8
    gamma = known_isf(phases)
    white = np.zeros((1, 8))
    white[0, 0] = 8e-22
    ratio = jitter.isf_phase_noise([1e6], gamma, Q_MAX, white)
    assert ratio[0] == pytest.approx(0.36 * 1e-22 / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


def test_devices_add_as_independent_sources():
    gamma = known_isf(2 * np.pi * np.arange(8) / 8)
    one = jitter.isf_phase_noise([1e6], gamma, Q_MAX, np.full((1, 8), 1e-22))
    two = jitter.isf_phase_noise([1e6], gamma, Q_MAX, np.full((2, 8), 1e-22))
    assert two == pytest.approx(2 * one, rel=1e-12)


@pytest.mark.parametrize("white", [np.full((1, 8), np.nan), np.full((1, 8), -1e-22), np.full((1, 7), 1e-22)])
def test_isf_phase_noise_rejects_bad_densities(white):
    with pytest.raises(ValueError):
        jitter.isf_phase_noise([1e6], np.ones(8), Q_MAX, white)


def test_to_dbc_rejects_zero_and_nan():
    for bad in ([0.0], [np.nan], [-1e-12]):
        with pytest.raises(ValueError):
            jitter.to_dbc(bad)


# ------------------------------------------------------------------------------
# Edges, pump gating and reference
# ------------------------------------------------------------------------------

def test_edge_time_noise_known_answer():
    # tau = 1.8 / (2 x 20 V/ns) = 45 ps; sigma^2 = 4e-24 x 45e-12 / (2 x (100 uA)^2)
    # = 9e-27 s^2, spread as 2 sigma^2 / 100 MHz = 1.8e-34 s^2/Hz; flicker
    # 1e-22 x (45e-12 / 100e-6)^2 = 2.025e-35 s^2/Hz.
    found = jitter.edge_time_noise([1e5], 4e-24, [1e-22], 100e-6, -20e9, 1.8, 100e6)
    assert found[0] == pytest.approx(1.8e-34 + 2.025e-35, rel=1e-9)
    assert jitter.edge_time_noise([1e5], 4e-24, [0.0], 50e-6, 20e9, 1.8, 100e6)[0] == pytest.approx(7.2e-34)


@pytest.mark.parametrize("args", [(4e-24, [1e-22], 0.0, 20e9), (4e-24, [1e-22], 1e-4, 0.0),
                                  (np.nan, [1e-22], 1e-4, 20e9), (4e-24, [-1e-22], 1e-4, 20e9)])
def test_edge_time_noise_rejects_bad_inputs(args):
    white, flicker, drive, slew = args
    with pytest.raises(ValueError):
        jitter.edge_time_noise([1e5], white, flicker, drive, slew, 1.8, 100e6)


def test_gated_pump_noise():
    # 10% on: slow noise at 1% of its density, the broadband level at 10%.
    freq = np.array([1e4, 1e6, 1e8, 1e9])
    density = np.array([1.01e-20, 1.1e-21, 1e-22, 1e-22])
    found = jitter.gated(freq, density, np.array([1e4, 1e6]), 0.1, 1e8)
    assert found == pytest.approx([0.01 * 1e-20 + 0.1 * 1e-22, 0.01 * 1e-21 + 0.1 * 1e-22], rel=1e-6)
    with pytest.raises(ValueError):
        jitter.gated(freq, density, np.array([1e4]), 1.2, 1e8)


def test_reference_assumption():
    found = jitter.reference_dbc([1e3, 1e4, 50e6])
    assert found[0] == pytest.approx(10 * np.log10(1e-13 + 1e-15), abs=1e-9)
    assert found[1] == pytest.approx(10 * np.log10(1e-14 + 1e-15), abs=1e-9)
    assert found[2] == pytest.approx(-150.0, abs=0.01)
    assert found[1] - found[2] > 2.0


# ------------------------------------------------------------------------------
# Edge path through a cell
# ------------------------------------------------------------------------------

def pair_devices():
    cells = jitter.subcircuits([CASES / "jitter_stages.spice"])
    return jitter.transistors(cells, "jitter_pair", ["a", "y", "on", "off", "vdd", "0"], "xpair")


def test_transistors_flatten_with_paths():
    devices = pair_devices()
    names = sorted(device[0] for device in devices)
    assert names == ["xpair.xinv.xn", "xpair.xinv.xp", "xpair.xn1", "xpair.xp1", "xpair.xtn", "xpair.xtp"]
    inverter = {device[0]: device[2] for device in devices}["xpair.xinv.xn"]
    assert inverter == ["y", "xpair.pass", "0", "0"]


def test_inputs_follow_conducting_pass_gates_only():
    devices = pair_devices()
    volts = dict(on=1.8, off=0.0, a=0.9, y=0.9, vdd=1.8)
    volts.update({"0": 0.0, "xpair.mid": 0.9, "xpair.pass": 0.9})
    found = jitter.inputs(devices, "xpair.pass", lambda node: volts[node])
    assert found == ["off", "on", "xpair.mid"]
    volts.update(on=0.0, off=1.8)
    assert jitter.inputs(devices, "xpair.pass", lambda node: volts[node]) == ["off", "on"]


def test_edge_path_takes_the_latest_input_in_either_order():
    edges = {"out": np.array([5.0]), "late": np.array([4.0]), "early": np.array([1.0]), "in": np.array([3.0])}
    graph = {"out": ["early", "late"], "late": ["in"], "early": [], "in": []}
    path = jitter.edge_path("out", 6.0, edges, lambda node, at: graph[node])
    assert [node for node, _ in path] == ["out", "late", "in"]
    graph["out"] = ["late", "early"]
    path = jitter.edge_path("out", 6.0, edges, lambda node, at: graph[node])
    assert [node for node, _ in path] == ["out", "late", "in"]
    assert path[1][1] == 4.0


def test_edge_path_without_an_output_edge_fails():
    with pytest.raises(ValueError):
        jitter.edge_path("out", 6.0, {"out": np.array([7.0])}, lambda node, at: [])
    with pytest.raises(ValueError):
        jitter.edge_path("out", 6.0, {}, lambda node, at: [])


def test_thick_oxide_switch_is_refused():
    cells = jitter.subcircuits([CASES / "jitter_stages.spice"])
    devices = jitter.transistors(cells, "jitter_thick", ["a", "y", "vdd", "0"], "xhv")
    with pytest.raises(spice.SimulationError):
        jitter.drivers(devices, "y")


def test_probe_sums_sensor_currents():
    device = ("xa.xn", "sky130_fd_pr__nfet_01v8", ["n", "g", "0", "0"], "w=1 l=0.15")
    text, node = jitter.probe_lines(3, [(device, 0, [0.9, 1.8, 0.0, 0.0]), (device, 2, [0.0, 1.8, 0.9, 0.0])])
    assert node == "p3_1_sum"
    assert "hp3_0 p3_0_sum 0 vsp3_0 1" in text and "hp3_1 p3_1_sum p3_0_sum vsp3_1 1" in text
    assert "vp3_1_s p3_1_s_h 0 dc 0.90000" in text and "vsp3_1 p3_1_s_h p3_1_s 0" in text


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_read_noise_squares_the_spectrum(tmp_path):
    path = tmp_path / "noise.data"
    path.write_text(" 1.0e+04  2.0e-09\n 1.0e+05  1.0e-09\n")
    freq, density = jitter.read_noise(path)
    assert freq == pytest.approx([1e4, 1e5])
    assert density == pytest.approx([4e-18, 1e-18], rel=1e-12)


@pytest.mark.parametrize("text", ["", " 1.0e+04  nan\n 1.0e+05  1.0e-09\n", "no such vector onoise_spectrum\n",
                                  " 1.0e+04  2.0e-09  3.0\n 1.0e+05  1.0e-09  3.0\n", " 1.0e+04  2.0e-09\n",
                                  " 1.0e+05  2.0e-09\n 1.0e+04  1.0e-09\n"])
def test_read_noise_fails_on_garbled_output(tmp_path, text):
    path = tmp_path / "noise.data"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        jitter.read_noise(path)


def test_read_noise_fails_on_a_missing_vector(tmp_path):
    with pytest.raises(spice.SimulationError):
        jitter.read_noise(tmp_path / "absent.data")


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(spice.SimulationError):
        jitter.at(np.array([1e5, 1e10]), np.array([1e-22, 1e-22]), [1e4])


def test_lock_needs_every_key():
    lock = dict(code=19, vg_code=2, vb_code=2, vtune_v=0.97, f_out_hz=2.95e9, icp_a=5e-4, kvco_hz_v=6e7)
    jitter.check_lock(lock)
    for key in lock:
        partial = {name: value for name, value in lock.items() if name != key}
        with pytest.raises(ValueError):
            jitter.check_lock(partial)
    with pytest.raises(ValueError):
        jitter.check_lock(dict(lock, vtune_v=float("nan")))


def test_pump_code_from_current():
    assert jitter.pump_code(500e-6) == 2
    assert jitter.pump_code(1.125e-3) == 7
    with pytest.raises(ValueError):
        jitter.pump_code(100e-6)


@pytest.mark.parametrize("code, bits", [(3, "reg_high reg_high reg_low"), (4, "reg_low reg_low reg_high")])
def test_pump_deck_takes_the_sequencer_code(code, bits):
    # 547 uA is code 3 at ss, nearer code 2's nominal 500 uA than code 3's 625 uA
    lock = dict(code=19, vg_code=2, vb_code=2, vtune_v=0.97, f_out_hz=2.95e9, icp_a=547e-6, kvco_hz_v=6e7,
                pump_code=code)
    assert f"cp_out cp_ibias {bits} vdd 0 cp" in jitter.pump_and_filter(lock)
    # without it the nearest nominal current gives code 2
    del lock["pump_code"]
    assert "cp_out cp_ibias reg_low reg_high reg_low vdd 0 cp" in jitter.pump_and_filter(lock)
    with pytest.raises(ValueError):
        jitter.pump_and_filter(dict(lock, pump_code=8))


def test_noise_run_fails_without_its_vectors(tmp_path, monkeypatch):
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(jitter.spice, "run", lambda text, workdir, name: "drive_0 = 1.0e-05\n")
    with pytest.raises(spice.SimulationError):
        jitter.noise_run(corner, "", ["node"], tmp_path, "probes", [("drive_0", "v(node)")])
    (tmp_path / "probes_0.data").write_text(" 1.0e+04  2.0e-09\n 1.0e+05  1.0e-09\n")
    spectra, values = jitter.noise_run(corner, "", ["node"], tmp_path, "probes", [("drive_0", "v(node)")])
    assert values["drive_0"] == pytest.approx(1e-5)
    with pytest.raises(spice.SimulationError):
        jitter.noise_run(corner, "", ["node"], tmp_path, "probes", [("drive_1", "v(node)")])


def test_isf_figures_scale_by_the_tank_charge():
    # A 1.6 V differential swing on 2 nH at 3 GHz: q_max = 1.6 / (w^2 L) = 2.2515 pC.
    phases = 2 * np.pi * (np.arange(24) + 0.5) / 24
    coil = 2e-9
    q_max = 1.6 / ((2 * np.pi * F_OSC) ** 2 * coil)
    charges = jitter.kick_charges(24, CHARGE)
    run = dict(phases=phases, steps=known_isf(phases) * charges / q_max, charges=charges, amplitude=1.6,
               f_hz=F_OSC)
    found = jitter.isf_figures(run, coil)
    assert found["q_max"] == pytest.approx(2.2515e-12, rel=1e-4)
    assert found["gamma_rms"] == pytest.approx(math.sqrt(0.135), rel=0.01)
    assert found["gamma_dc"] == pytest.approx(0.1, rel=1e-3)


def test_isf_phase_noise_of_a_lossy_tank_meets_leeson():
    # Across an ideal LC tank Gamma = cos x, q_max = C A and the loss Rp gives
    # 4kT/Rp; the ISF form then equals Leeson's 2kT/Ps (f0 / (2 Q f))^2 with
    # Ps = A^2 / (2 Rp), Q = w0 Rp C, no excess noise.
    kt = 1.380649e-23 * 300.0
    f0, inductance, q_factor, amplitude, offset = 3e9, 2e-9, 10.0, 1.5, 1e6
    omega = 2 * np.pi * f0
    capacitance = 1 / (omega ** 2 * inductance)
    rp = q_factor * omega * inductance
    gamma = np.cos(2 * np.pi * np.arange(32) / 32)
    found = jitter.isf_phase_noise([offset], gamma, capacitance * amplitude, np.full((1, 32), 4 * kt / rp))
    leeson = 2 * kt / (amplitude ** 2 / (2 * rp)) * (f0 / (2 * q_factor * offset)) ** 2
    assert found[0] == pytest.approx(leeson, rel=1e-9)
