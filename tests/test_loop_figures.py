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
    with pytest.raises(loop.spice.SimulationError):
        loop.reference(1.8, 2.0e-9)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def test_synth_instance_follows_the_port_list(monkeypatch):
    ports = [port for port in loop.spice.ports(ROOT / "circuits" / "synth.spice", "synth")
             if port not in ("preset_b", "vdd", "vss")] + ["preset_b", "vdd", "vss"]
    monkeypatch.setattr(loop.spice, "ports", lambda path, name: ports)
    words = loop.synth_instance(16).replace("\n+", " ").split("\n")[-1].split()
    assert words[0] == "xsynth" and words[-1] == "synth"
    assert words[-5:-1] == ["reg_low", "reg_high", "vdd", "0"]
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
