# ==============================================================================
# test_loop_figures.py        Loop bench figures on known edge trains
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 5e-12


def square(t, rises, width=5e-9, edge=50e-12):
    """A 0 to vdd wave with linear edges starting at the given rise times."""
    v = np.zeros_like(t)
    for start in rises:
        up = np.clip((t - start) / edge, 0, 1)
        down = np.clip((t - start - width) / edge, 0, 1)
        v += VDD * (up - down)
    return v


def traces(errors, current=-10e-3):
    """Reference and divider waves whose divider edge k trails ref_d by errors[k]."""
    count = len(errors)
    ref = 20e-9 + PERIOD * np.arange(count)
    div = ref + np.asarray(errors)
    t = np.arange(0, ref[-1] + 2 * PERIOD, STEP)
    # crossings sit half an edge after the start of each ramp
    return t, square(t, ref - 25e-12), square(t, div - 25e-12), np.full_like(t, current)


def settling(count=120, step=300e-12, tau=8.0, offset=-12e-12):
    k = np.arange(count)
    return offset + step * np.exp(-k / tau)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_settled_step_gives_start_and_small_wander():
    errors = settling()
    t, refd, div, isup = traces(errors)
    measured, _, figures = loop.loop_figures(t, refd, div, isup, VDD)
    assert measured == pytest.approx(errors, abs=0.2e-12)
    assert figures["start_error_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["hold_wander_ps"] < 0.5
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


def test_late_divider_reads_positive():
    errors = np.full(80, 40e-12)
    errors[0] = 340e-12
    t, refd, div, isup = traces(errors)
    measured, _, _ = loop.loop_figures(t, refd, div, isup, VDD)
    assert measured[0] == pytest.approx(340e-12, abs=0.2e-12)
    assert measured[-1] == pytest.approx(40e-12, abs=0.2e-12)


def test_wander_takes_the_worst_of_either_sign():
    for sign in (1, -1):
        errors = np.zeros(100)
        errors[0] = 300e-12
        errors[70] = sign * 30e-12
        errors[90] = -sign * 10e-12
        t, refd, div, isup = traces(errors)
        _, _, figures = loop.loop_figures(t, refd, div, isup, VDD)
        mean = (30e-12 - 10e-12) * sign / loop.HOLD
        assert figures["hold_wander_ps"] == pytest.approx(abs(sign * 30e-12 - mean) * 1e12, abs=0.3)


def test_wander_outside_the_hold_window_is_not_counted():
    errors = np.zeros(100)
    errors[0] = 300e-12
    errors[30] = 80e-12
    t, refd, div, isup = traces(errors)
    _, _, figures = loop.loop_figures(t, refd, div, isup, VDD)
    assert figures["hold_wander_ps"] < 0.3


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_too_short_a_run_fails():
    t, refd, div, isup = traces(settling(count=40))
    with pytest.raises(ValueError):
        loop.loop_figures(t, refd, div, isup, VDD)


def test_stopped_divider_fails():
    for stop in (400e-9, 1000e-9):
        t, refd, div, isup = traces(settling())
        div[t > stop] = 0.0
        with pytest.raises(ValueError, match="stopped"):
            loop.loop_figures(t, refd, div, isup, VDD)


def test_garbled_trace_fails():
    t, refd, div, isup = traces(settling())
    refd[100] = np.nan
    with pytest.raises(ValueError):
        loop.loop_figures(t, refd, div, isup, VDD)


# ------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------

def test_reference_phase_puts_the_first_rise_at_the_edge():
    text = loop.reference(1.8, 11.5e-9)
    assert "sin(0.9 0.9 1e+08 0 0 -54.000000)" in text
    assert "pwl(0 0 9.000000e-09 0 9.100000e-09 1.8)" in text


def test_reference_off_for_the_timing_run():
    assert "vrefen ref_en 0 dc 0" in loop.reference(1.8, None)


def test_reference_too_early_fails():
    for edge in (0.3e-9, -1e-9):
        with pytest.raises(loop.spice.SimulationError):
            loop.reference(1.8, edge)


def test_early_reference_edge_needs_no_enable():
    text = loop.reference(1.8, 2.5e-9)
    assert "sin(0.9 0.9 1e+08 0 0 -90.000000)" in text
    assert "vrefen ref_en 0 dc 1.8" in text
    assert "pwl(0 0 1.500000e-09 0 1.600000e-09 1.8)" in loop.reference(1.8, 4.0e-9)


# ------------------------------------------------------------------------------
# First divider edge
# ------------------------------------------------------------------------------

def divider_wave(rises, stop=20e-9):
    t = np.arange(0, stop, STEP)
    return t, square(t, np.asarray(rises) - 25e-12, width=4e-9)


def test_first_edge_after_reset_and_the_dip_before_it():
    t, div = divider_wave([2.9e-9, 12.9e-9])
    vtune = 0.95 - 0.02 * (t > 1e-9) - 0.3 * (t > 3.5e-9) + 0.05 * np.sin(2 * np.pi * 5.9e9 * t)
    assert loop.first_edge(t, div, vtune, VDD, 0.95) == pytest.approx(2.9e-9, abs=1e-12)
    assert loop.START_DIP["mv"] == pytest.approx(-20.0, abs=1.5)
    rising = 0.95 + 0.03 * (t > 1e-9)
    loop.first_edge(t, div, rising, VDD, 0.95)
    assert loop.START_DIP["mv"] == pytest.approx(30.0, abs=0.1)


def test_divider_rising_before_reset_release_fails():
    t, div = divider_wave([1.0e-9, 11.0e-9])
    with pytest.raises(loop.spice.SimulationError, match="before the logic left reset"):
        loop.first_edge(t, div, np.full_like(t, 0.95), VDD, 0.95)
    t, div = divider_wave([30e-9])
    with pytest.raises(loop.spice.SimulationError, match="no edge"):
        loop.first_edge(t, div, np.full_like(t, 0.95), VDD, 0.95)


def test_divider_rising_before_the_logic_took_its_clocks_fails():
    t, div = divider_wave([4.0e-9, 14.0e-9])
    assert loop.first_edge(t, div, np.full_like(t, 0.95), VDD, 0.95, 3e-9) == pytest.approx(4.0e-9, abs=1e-12)
    with pytest.raises(loop.spice.SimulationError, match="took the deck's clocks at 4.50 ns"):
        loop.first_edge(t, div, np.full_like(t, 0.95), VDD, 0.95, 4.5e-9)


# ------------------------------------------------------------------------------
# Logic in the loop
# ------------------------------------------------------------------------------

def test_logic_loaded_in_lock_gives_its_time():
    assert loop.logic_loaded("x\nlogic loaded at 5167 ps, state 6\n") == pytest.approx(5.167e-9)


@pytest.mark.parametrize("log", ["logic loaded at 5167 ps, state 3\n", "",
                                 "logic load failed: gain 3616 and ratio 256 live, 1434 and 240 asked\n"])
def test_logic_not_in_lock_or_not_loaded_fails(log):
    with pytest.raises(loop.spice.SimulationError):
        loop.logic_loaded(log)


def test_pump_enable_held_reads_no_exit_from_lock():
    t = np.arange(0, 100e-9, STEP)
    assert loop.left_lock(t, np.full_like(t, VDD), VDD, 5e-9) is None


def test_pump_enable_falling_gives_the_time_it_left_lock():
    t = np.arange(0, 100e-9, STEP)
    assert loop.left_lock(t, VDD * (t < 60e-9), VDD, 5e-9) == pytest.approx(60e-9, abs=STEP)
    assert loop.left_lock(t, VDD * (t > 20e-9), VDD, 5e-9) == pytest.approx(5e-9)


def test_logic_settings_follow_the_static_bits_and_clamp_the_ratio(monkeypatch):
    monkeypatch.setitem(loop.PUMP, "code", 5)
    settings = loop.logic_settings(19, dict(gain=179.3, ratio=33.1))
    assert (settings.bank, settings.pump_code, settings.ratio) == (19, 5, 32.0)
    assert settings.words()["gain"] == round(179.3 * 8)
    assert loop.logic_settings(19, dict(gain=179.3, ratio=23.0)).ratio == 24.0


def test_logic_instance_reads_the_reference_ref_d_divider_and_sampler():
    words = loop.logic_instance(1.8).replace("\n+", " ").split("\n")[-2].split()
    assert words[:6] == ["xlogic", "ref", "refd", "div", "rst_n", "early"]
    assert words[-3:] == ["vdig", "0", "gamrel_logic_block"]


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def test_synth_instance_follows_the_port_list(monkeypatch):
    monkeypatch.setitem(loop.PUMP, "code", 2)
    ports = [port for port in loop.spice.ports(ROOT / "circuits" / "synth.spice", "synth")
             if port not in ("preset_b", "vdd", "vss")] + ["preset_b", "vdd", "vss"]
    monkeypatch.setattr(loop.spice, "ports", lambda path, name: ports)
    words = loop.synth_instance(16).replace("\n+", " ").split("\n")[-1].split()
    assert words[0] == "xsynth" and words[-1] == "synth"
    assert words[-6:-1] == ["reg_low", "reg_high", "reg_high", "vdd", "0"]
    assert words[1 + ports.index("preset")] == "reg_low"
    assert words[1 + ports.index("pump_on")] == "reg_high"
    assert words[1 + ports.index("b4")] == "reg_high"
    assert words[1 + ports.index("b3")] == "reg_low"
    assert len(words) == len(ports) + 2


def test_start_conditions_name_the_tank_and_its_bias():
    start = vco_fit_state(outp=1.2, outn=0.7, gate=0.61)
    text = loop.start_conditions(start)
    assert "v(xsynth.outp)=1.20000" in text
    assert "v(xsynth.outn)=0.70000" in text
    assert "v(xsynth.xvco.xcore.gp)=0.61000" in text


def vco_fit_state(outp, outn, gate):
    from gamrel import vco_fit
    state = dict(outp=outp, outn=outn, **{"xcore.gp": gate, "xcore.gn": gate, "vg": 0.6, "vbody": 0.2})
    return vco_fit.Fit(code=16, lock_v=0.9, kvco=60e6, drift=0.0, state=state, amplitude=1.6,
                       common_mode=0.95)


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

def test_detector_flops_start_cleared():
    text = loop.detector_conditions(1.71)
    for flop in ("xflop_up", "xflop_dn"):
        assert f"v(xsynth.xpfd.{flop}.a_1108_47#)=0.0000" in text
        assert f"v(xsynth.xpfd.{flop}.a_1283_21#)=1.7100" in text
        assert f"v(xsynth.xpfd.{flop}.a_543_47#)=1.7100" in text
    assert "v(xsynth.xpfd.qup)=0 v(xsynth.xpfd.qdn)=0" in text


def test_loop_body_sets_the_divider_and_the_tank(monkeypatch):
    monkeypatch.setitem(loop.PUMP, "code", 2)
    corner = loop.spice.Corner("ss", 1.71, 105, 10, "header", "netlist", "work")
    body = loop.loop_body(corner, vco_fit_state(outp=1.2, outn=0.7, gate=0.61), 20e-9)
    assert "v(xsynth.xdiv.xcell3.q1b)=0.0000" in body
    assert "v(xsynth.xdiv.c0n)=1.7100" in body
    assert "v(xsynth.xpfd.xflop_dn.a_1108_47#)=0.0000" in body
    assert "v(vtune)=0.9000" in body


# ------------------------------------------------------------------------------
# Pump code and gain
# ------------------------------------------------------------------------------

def test_pump_code_from_the_verify_levels():
    # 2.90 and 2.972 GHz count 512 and 524 at Nint 29; 2.95 GHz lies at 0.74
    # of the span (eighth 5, shape 17/16), and 348 x (5 + 2c) x 17 x 4 stays
    # within 345 x 512 up to c = 1, so the code is 2
    chosen = loop.sequencer_pump((2.90e9, 2.972e9))
    assert chosen == dict(code=2, count_low=512, count_high=524)
    assert loop.sequencer_pump((2.972e9, 2.90e9))["code"] == 2
    # 2.92 to 2.956 GHz count 515 to 521, 2.95 GHz lies in the top eighth
    # (shape 13/16) and 174 x (5 + 2c) x 13 x 4 passes for every c, so code 7
    assert loop.sequencer_pump((2.92e9, 2.956e9))["code"] == 7


def test_pump_code_without_verify_levels_fails():
    with pytest.raises(loop.spice.SimulationError):
        loop.sequencer_pump(None)
    with pytest.raises(loop.spice.SimulationError):
        loop.sequencer_pump((2.90e9,))


@pytest.mark.parametrize("code, bits", [(3, (1, 1, 0)), (5, (1, 0, 1)), (6, (0, 1, 1))])
def test_register_levels_carry_the_pump_code(monkeypatch, code, bits):
    monkeypatch.setitem(loop.PUMP, "code", code)
    level = loop.register_levels(16)
    assert (level["i0"], level["i1"], level["i2"]) == bits


def test_pump_gain_known_answer():
    # 500 uA for 1 ns either way; a static charge a cycle cancels
    late, early = 500e-6 * 1e-9, -500e-6 * 1e-9
    assert loop.pump_gain(late, early, 1e-9) == pytest.approx(500e-6, rel=1e-9)
    offset = 120e-12 * 500e-6
    assert loop.pump_gain(late + offset, early + offset, 1e-9) == pytest.approx(500e-6, rel=1e-9)
    assert loop.pump_gain(late, early, 2e-9) == pytest.approx(250e-6, rel=1e-9)


def test_pump_gain_with_swapped_charges_fails():
    with pytest.raises(ValueError):
        loop.pump_gain(-500e-6 * 1e-9, 500e-6 * 1e-9, 1e-9)
    with pytest.raises(ValueError):
        loop.pump_gain(float("nan"), 0.0, 1e-9)
