# ==============================================================================
# test_pump_bench.py         Pump bench sequence, figures and headers
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES   = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump = load("pump")

VDD = 1.8


# ------------------------------------------------------------------------------
# Known pump sequence
# ------------------------------------------------------------------------------

def synthetic(i_up, i_dn, up_tail=0.6e-9, dn_tail=0.6e-9, offsets=None, skew=0.0, step=1e-12):
    """Ideal PFD and pump over the bench's sequence.

    The divider reaches the PFD skew later than its source offset says. Up is
    on from the reference edge and down from the divider edge; both end their
    own tail after the later edge.
    """
    offsets = pump.sequence() if offsets is None else offsets
    samples = int(round(pump.cycle_start(len(offsets)) / step)) + 1
    t = np.arange(samples) * step
    ref_in, div_in, up, dn = (np.zeros(samples) for _ in range(4))

    def on(trace, begin, end):
        trace[int(round(begin / step)):int(round(end / step))] = VDD

    for index, offset in enumerate(offsets):
        ref = pump.FIRST_EDGE + index * pump.PERIOD
        div = ref + offset + skew
        later = max(ref, div)
        on(ref_in, ref, ref + pump.PERIOD / 2)
        on(div_in, div, div + pump.PERIOD / 2)
        on(up, ref, later + up_tail)
        on(dn, div, later + dn_tail)
    current = (i_up * up - i_dn * dn) / VDD
    return t, ref_in, div_in, up, dn, current


def expected_zero(i_up, i_dn, up_tail=0.6e-9, dn_tail=0.6e-9):
    """Divider offset (reference lead) of zero net charge of the ideal pump."""
    excess = i_up * up_tail - i_dn * dn_tail
    return -excess / i_up if excess < 0 else -excess / i_dn


def figures(*args, **kwargs):
    return pump.pump_figures(*synthetic(*args, **kwargs), pump.sequence(), VDD / 2)


def test_sequence_settles_then_takes_up_and_down_alone():
    offsets = pump.sequence()
    assert abs(offsets[0]) < 0.2e-9
    assert offsets[1] > 0.5e-9 and offsets[2] < -0.5e-9
    assert offsets[3:] == list(pump.FINE_OFFSETS)


def test_a_flop_left_set_by_the_operating_point_is_not_read():
    # down already high at the start: the settling cycle holds no down edge
    t, ref, div, up, dn, current = synthetic(500e-6, 525e-6)
    start = t < pump.FIRST_EDGE + 0.2e-9
    dn[start] = VDD
    current[start] = -525e-6
    result = pump.pump_figures(t, ref, div, up, dn, current, pump.sequence(), VDD / 2)
    assert result["static_offset"] == pytest.approx(30e-12, abs=0.5e-12)


def test_divider_edges_follow_the_offsets():
    offsets = [1e-9, -1e-9, 50e-12]
    words = pump.divider_wave(offsets).split()
    rises = [float(words[2 + 8 * index]) for index in range(len(offsets))]
    assert rises == pytest.approx([pump.FIRST_EDGE + k * pump.PERIOD + x for k, x in enumerate(offsets)], abs=1e-15)


def test_currents_of_a_known_sequence():
    result = figures(500e-6, 525e-6)
    assert result["icp_up"] == pytest.approx(500e-6, rel=1e-3)
    assert result["icp_dn"] == pytest.approx(525e-6, rel=1e-3)
    assert pump.mismatch(result) == pytest.approx(-100 * 25 / 512.5, rel=1e-3)


def test_currents_twice_as_large_read_twice_as_large():
    single = figures(500e-6, 525e-6)
    double = figures(1000e-6, 1050e-6)
    assert double["icp_up"] == pytest.approx(2 * single["icp_up"], rel=1e-3)
    assert double["fundamental"] == pytest.approx(2 * single["fundamental"], rel=1e-3)
    assert double["static_offset"] == pytest.approx(single["static_offset"], abs=0.2e-12)


def test_zero_charge_offset_in_both_orders_of_mismatch():
    # down 5% strong: the reference must lead by 0.6 ns x 25 / 500 = 30 ps
    assert figures(500e-6, 525e-6)["static_offset"] == pytest.approx(30e-12, abs=0.5e-12)
    # up 5% strong: the divider must lead by 30 ps
    assert figures(525e-6, 500e-6)["static_offset"] == pytest.approx(-30e-12, abs=0.5e-12)


def test_zero_charge_offset_from_a_late_tail_beyond_the_fine_grid():
    # the down tail 0.25 ns long: 500 uA x 0.25 ns / 500 uA = 250 ps, past the last point
    result = figures(500e-6, 500e-6, up_tail=0.6e-9, dn_tail=0.85e-9)
    assert result["static_offset"] == pytest.approx(expected_zero(500e-6, 500e-6, 0.6e-9, 0.85e-9), abs=1e-12)
    assert result["static_offset"] == pytest.approx(250e-12, abs=1e-12)


def test_static_offset_is_taken_at_the_pfd_inputs():
    # the divider buffer 12 ps slow: the pump still balances 30 ps of input offset
    assert figures(500e-6, 525e-6, skew=12e-12)["static_offset"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures(500e-6, 525e-6, skew=-12e-12)["static_offset"] == pytest.approx(30e-12, abs=0.5e-12)


def test_fundamental_at_zero_charge_is_the_doublet():
    result = figures(500e-6, 525e-6)
    offset = expected_zero(500e-6, 525e-6)
    fine = [offset] * 3
    t, _, _, _, _, current = synthetic(500e-6, 525e-6, offsets=fine)
    start = pump.cycle_start(1)
    direct = abs(pump.pump_measure.phasor(t, current, pump.PERIOD, start, 1))
    assert result["fundamental"] == pytest.approx(direct, rel=0.1)


def test_pulse_widths_pick_the_shorter_and_the_longer_in_both_orders():
    # fine offsets -50 to +150 ps: up lasts its tail plus any reference lead, down
    # its tail plus any divider lead
    wide_up = figures(500e-6, 500e-6, up_tail=0.7e-9, dn_tail=0.6e-9)
    assert wide_up["min_pulse"] == pytest.approx(0.6e-9, abs=2e-12)
    assert wide_up["max_pulse"] == pytest.approx(0.85e-9, abs=2e-12)
    wide_dn = figures(500e-6, 500e-6, up_tail=0.6e-9, dn_tail=0.7e-9)
    assert wide_dn["min_pulse"] == pytest.approx(0.6e-9, abs=2e-12)
    assert wide_dn["max_pulse"] == pytest.approx(0.75e-9, abs=2e-12)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_a_trace_of_another_sequence_fails():
    with pytest.raises(ValueError):
        pump.pump_figures(*synthetic(500e-6, 500e-6), list(reversed(pump.sequence())), VDD / 2)


def test_a_short_or_garbled_trace_fails():
    traces = synthetic(500e-6, 500e-6)
    keep = traces[0] < pump.cycle_start(4)
    with pytest.raises(ValueError):
        pump.pump_figures(*(trace[keep] for trace in traces), pump.sequence(), VDD / 2)
    current = traces[-1].copy()
    current[len(current) // 2] = np.nan
    with pytest.raises(ValueError):
        pump.pump_figures(*traces[:-1], current, pump.sequence(), VDD / 2)


def test_a_dead_branch_or_a_missing_clock_fails():
    t, ref, div, up, dn, current = synthetic(500e-6, 500e-6)
    with pytest.raises(ValueError):
        pump.pump_figures(t, ref, div, up, np.zeros_like(dn), current, pump.sequence(), VDD / 2)
    with pytest.raises(ValueError):
        pump.pump_figures(t, ref, np.zeros_like(div), up, dn, current, pump.sequence(), VDD / 2)


def test_missing_pump_trace_fails(tmp_path):
    with pytest.raises(pump.spice.SimulationError):
        pump.read_pump(tmp_path, "pump_lock")


# ------------------------------------------------------------------------------
# Nominal header and oscillator helpers
# ------------------------------------------------------------------------------

def test_nominal_header_turns_the_mismatch_off_and_keeps_the_seed():
    text = (CASES / "pump_sample_header.spice").read_text()
    nominal = pump.nominal_header(text)
    assert ".param MC_MM_SWITCH=0" in nominal
    assert "MC_MM_SWITCH=1" not in nominal
    assert ".option seed=3" in nominal
    assert nominal.count("\n") == text.count("\n")


def test_header_without_one_mismatch_switch_fails():
    text = (CASES / "pump_sample_header.spice").read_text()
    with pytest.raises(pump.spice.SimulationError):
        pump.nominal_header(text.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(pump.spice.SimulationError):
        pump.nominal_header(text + ".param MC_MM_SWITCH=1\n")


def test_kick_moves_the_tank_to_the_common_mode():
    body = "xvco a b\n.ic v(outp)=1.1300 v(outn)=1.0300\n.ic v(vtune)=0.9\n"
    kicked = pump.kick(body, 0.95)
    assert f".ic v(outp)={0.95 + pump.KICK:.4f} v(outn)={0.95 - pump.KICK:.4f}\n" in kicked
    assert ".ic v(vtune)=0.9\n" in kicked
    with pytest.raises(pump.spice.SimulationError):
        pump.kick("xvco a b\n", 0.95)
