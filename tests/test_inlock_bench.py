# ==============================================================================
# test_inlock_bench.py        In-lock bench: fit, converter, deck, figures
# ==============================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from gamrel import spice, vco_fit

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inlock = load("inlock")

VDD    = 1.8
PERIOD = 10e-9
OSC    = 1 / 2.95e9


# ------------------------------------------------------------------------------
# Lock voltage of the lean fit
# ------------------------------------------------------------------------------

VTUNES = np.array([0.8, 0.65, 0.95])
CURVE  = 2.95e9 + 64e6 * (VTUNES - 0.9)


def test_lock_inside_the_windows_is_interpolated():
    assert inlock.extend_lock(VTUNES, CURVE, 2.95e9) == pytest.approx(0.9)


def test_lock_a_little_beyond_is_extrapolated_at_either_end():
    assert inlock.extend_lock(VTUNES, CURVE, 2.95e9 + 64e6 * 0.12) == pytest.approx(1.02)
    assert inlock.extend_lock(VTUNES, CURVE, 2.95e9 - 64e6 * 0.33) == pytest.approx(0.57)


def test_lock_far_beyond_is_refused():
    assert inlock.extend_lock(VTUNES, CURVE, 2.95e9 + 64e6 * 0.2) is None
    assert inlock.extend_lock(VTUNES, CURVE, 2.95e9 - 64e6 * 0.4) is None


def test_falling_curve_fails():
    with pytest.raises(ValueError):
        inlock.extend_lock(VTUNES, CURVE[::-1], 2.95e9)


# ------------------------------------------------------------------------------
# Converter from the path delays
# ------------------------------------------------------------------------------

def test_converter_steps_and_words():
    lsb, tap = 2e-12, 58e-12
    codes = np.array(inlock.AIM_CODES)
    delays = 0.67e-9 + lsb * (codes % 32) + tap * (codes // 32)
    result = inlock.converter(delays)
    assert result["delay"] == pytest.approx(0.67e-9)
    assert result["lsb"] == pytest.approx(lsb)
    assert result["ratio"] == pytest.approx(29.0)
    assert result["gain"] == pytest.approx(1 / (inlock.CHANNEL_HZ * lsb))


def test_converter_falling_delay_fails():
    codes = np.array(inlock.AIM_CODES)
    with pytest.raises(spice.SimulationError):
        inlock.converter(0.67e-9 - 2e-12 * codes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_loop_deck_starts_with_the_detector_cleared(tmp_path, monkeypatch):
    monkeypatch.setitem(inlock.loop.PUMP, "code", 2)
    corner = spice.Corner("tt", VDD, 27, 11, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    start = vco_fit.Fit(code=19, lock_v=0.96, kvco=64e6, drift=0.0, state={"outp": 1.1, "outn": 0.9},
                        amplitude=1.7, common_mode=0.95)
    text = inlock.inlock_deck(corner, tmp_path / "logic.spice", start, 12e-9, 120e-9, "inlock", inlock.PROBES)
    for flop in ("xflop_up", "xflop_dn"):
        assert f"v(xsynth.xpfd.{flop}.a_761_289#)=0" in text
        assert f"v(xsynth.xpfd.{flop}.a_1108_47#)=0" in text
    assert "v(vtune)=0.9600" in text
    assert all(probe in text for probe in inlock.PROBES)


def test_path_deck_runs_every_code(tmp_path):
    corner = spice.Corner("tt", VDD, 27, 11, tmp_path / "h.spice", tmp_path / "c.spice", tmp_path)
    text = inlock.path_deck(corner)
    assert text.count("\ntran ") == len(inlock.AIM_CODES)
    for code in inlock.AIM_CODES:
        assert f"path_{code}.data" in text
    assert "alter vcode8 dc = 1.8" in text
    assert "bypass" not in text


# ------------------------------------------------------------------------------
# Pump current from the switches' drain currents
# ------------------------------------------------------------------------------

def test_pump_current_follows_the_drain_current_signs_of_ngspice(tmp_path):
    """A PMOS and an NMOS on one node: the pump current must be the current that both deliver into it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    corner = spice.dev_corner("tt", [], tmp_path)
    body = """vsup  vdd 0 1.8
vup   up_node 0 1.0
vdn   dn_node 0 1.0
xup   up_node 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdn   dn_node vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"""
    control = """op
let up_id = @m.xup.msky130_fd_pr__pfet_01v8[id]
let dn_id = @m.xdn.msky130_fd_pr__nfet_01v8[id]
let up_into = i(vup)
let dn_into = i(vdn)
print up_id dn_id up_into dn_into"""
    values = spice.measures(spice.run(spice.deck(corner, "drain current signs", body, control), tmp_path, "signs"))
    delivered = values["up_into"] + values["dn_into"]
    pump = inlock.pump_current({inlock.SWITCHES[0]: values["up_id"], inlock.SWITCHES[1]: values["dn_id"]})
    assert abs(values["up_into"]) > 1e-5 and abs(values["dn_into"]) > 1e-5
    assert abs(values["up_into"]) != pytest.approx(abs(values["dn_into"]), rel=0.2)
    assert pump == pytest.approx(delivered, rel=1e-4)


# ------------------------------------------------------------------------------
# Figures from a synthetic run
# ------------------------------------------------------------------------------

def synthetic(errors, short=None, pump_sign=1.0, step=1e-12):
    """Traces of a run in lock: the oscillator, ref_d, div, the modulus bits and the two switch currents.

    ref_d follows the divider edges less the given errors, as the converter
    makes it on a fractional channel.
    """
    moduli = np.array([30, 29] * 8)
    if short is not None:
        counts = moduli.copy()
        counts[short] -= 1
    else:
        counts = moduli
    first = 20e-9
    div = np.concatenate(([first + errors[0]], first + errors[0] + OSC * np.cumsum(counts)))
    refd = div[:moduli.size] - errors
    t = np.arange(0, div[inlock.CYCLES] + 3e-9, step)

    # oscillator: each divider edge 2.5 periods after its cause
    phase = (t - (first + errors[0] - 2.5 * OSC)) / OSC
    outp = 0.9 + 0.8 * np.sin(2 * np.pi * phase)
    outn = 0.9 - 0.8 * np.sin(2 * np.pi * phase)

    def square(edges, width):
        level = np.zeros(t.size)
        for edge in edges:
            level[(t >= edge) & (t < edge + width)] = VDD
        return level

    word = np.full(t.size, moduli[0] - 16)
    for edge, modulus in zip(div[1:], moduli[1:]):
        word[t >= edge + 0.3e-9] = modulus - 16
    bits = [VDD * ((word >> bit) & 1).astype(float) for bit in range(4)]

    # pump: ideal tri-state pulses, 500 uA with 0.6 ns overlap, on the actual edges
    up = np.zeros(t.size)
    dn = np.zeros(t.size)
    for ref_edge, div_edge in zip(refd, div):
        late = max(ref_edge, div_edge) + 0.6e-9
        up += pump_sign * 500e-6 * ((t >= ref_edge) & (t < late))
        dn += pump_sign * 500e-6 * ((t >= div_edge) & (t < late))
    # tap code loaded on each falling edge of ref_d, as the product's logic does
    tap = np.full(t.size, TAPS[0])
    for edge, value in zip(refd + 3e-9, TAPS[1:]):
        tap[t >= edge] = value

    traces = {"v(refd)": square(refd, 3e-9), "v(div)": square(div, 5e-9), "v(xsynth.outp)": outp,
              "v(xsynth.outn)": outn, inlock.SWITCHES[0]: up, inlock.SWITCHES[1]: dn}
    traces.update({f"v(p{bit})": bits[bit] for bit in range(4)})
    traces.update({name: VDD * ((tap >> bit) & 1).astype(float) for bit, name in enumerate(inlock.TAP_BITS)})
    return t, traces


ERRORS = np.array([30e-12] + [0.0] * 15)
TAPS   = np.array([4, 2, 0, 4, 2, 0, 5, 3, 1, 4, 2, 0, 4, 2, 0, 4])    # up 4 and 5 within the judged run, then 3


def test_figures_in_lock():
    t, traces = synthetic(ERRORS)
    result, errors, charges, counted, asked = inlock.figures(t, traces, VDD)
    assert result["start_offset_ps"] == pytest.approx(30, abs=1.5)
    assert result["count_errors"] == 0
    assert result["count_cycles"] == inlock.CYCLES
    assert list(asked[:2]) == [30, 29]
    assert charges[0] == pytest.approx(500e-6 * 30e-12, rel=0.1)
    assert result["wrong_sign"] == 0
    assert result["upward_steps"] == 2


def test_figures_catch_a_short_cycle():
    t, traces = synthetic(ERRORS, short=4)
    result = inlock.figures(t, traces, VDD)[0]
    assert result["count_errors"] == 1
    assert result["count_worst"] == -1


def test_figures_catch_a_swapped_pump():
    t, traces = synthetic(ERRORS, pump_sign=-1.0)
    result = inlock.figures(t, traces, VDD)[0]
    assert result["wrong_sign"] == 1
    assert result["sign_worst_ps"] == pytest.approx(30, abs=1.5)


def test_figures_of_a_short_run_fail():
    t, traces = synthetic(ERRORS)
    keep = t < 60e-9
    with pytest.raises(ValueError, match="too short"):
        inlock.figures(t[keep], {name: trace[keep] for name, trace in traces.items()}, VDD)


def test_figures_without_a_trace_fail():
    t, traces = synthetic(ERRORS)
    del traces["v(p2)"]
    with pytest.raises(KeyError):
        inlock.figures(t, traces, VDD)


def test_fit_keeps_the_loop_fit_fields():
    assert {"code", "lock_v", "kvco", "state"} <= set(vco_fit.Fit.__dataclass_fields__)


def test_errors_within_the_floor_are_not_judged():
    errors = np.array([30e-12, -12e-12] + [8e-12] * 14)
    t, traces = synthetic(errors)
    result = inlock.figures(t, traces, VDD)[0]
    assert result["sign_cycles"] == 1
    assert result["cycles"] == inlock.CYCLES


def test_run_with_no_error_beyond_the_floor_fails():
    t, traces = synthetic(np.array([15e-12] + [0.0] * 15))
    with pytest.raises(ValueError, match="no sign was judged"):
        inlock.figures(t, traces, VDD)
