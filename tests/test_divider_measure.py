# ==============================================================================
# test_divider_measure.py     Tests of the divider bench measurements
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "divider.py"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

PERIOD = 1 / 3e9


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def chain(ratios, first=0.2, second=0.75, wobble=0.0):
    """Input, prescaler and output edges of a divider following even ratios exactly.

    The prescaler stage lags its input edge by first input periods, and the
    output lags the prescaler edge that causes it by second prescaler periods,
    with wobble (in input periods) added and taken off on alternate edges.
    """
    in_edges = np.arange(2 * sum(ratios) + 80) * PERIOD
    prescaler = in_edges[::2] + first * PERIOD
    starts = 20 + np.concatenate(([0], np.cumsum(ratios)))
    wobbles = wobble * PERIOD * (-1.0) ** np.arange(starts.size)
    out_edges = in_edges[starts] + (first + 2 * second) * PERIOD + wobbles
    return [in_edges, prescaler, out_edges]


def test_counts_follow_ratios():
    ratios = [30, 28, 32, 30]
    assert list(divider.periods_counted(chain(ratios))) == ratios


def test_counts_with_out_edges_on_input_edges():
    # the output lands 2 input periods after its cause, give or take 1 ps
    ratios = [30, 28, 30, 32, 30]
    stages = chain(ratios, first=0.1, second=0.95, wobble=1e-12 / PERIOD)
    assert list(divider.periods_counted(stages)) == ratios


def test_counts_reject_missing_or_garbled_edges():
    stages = chain([30, 30])
    with pytest.raises(ValueError):
        divider.periods_counted(stages[:1])
    with pytest.raises(ValueError):
        divider.periods_counted([stages[0], stages[1], stages[2][:1]])
    with pytest.raises(ValueError):
        divider.periods_counted([stages[0][::-1], stages[1], stages[2]])
    with pytest.raises(ValueError):
        divider.periods_counted([stages[0][40:], stages[1], stages[2]])


def test_count_errors_counts_each_miss():
    assert divider.count_errors([29, 31, 30], [29, 31, 30]) == 0
    assert divider.count_errors([29, 30, 30], [29, 31, 30]) == 1
    assert divider.count_errors([30, 30, 31], [29, 31, 30]) == 3
    with pytest.raises(ValueError):
        divider.count_errors([], [])
    with pytest.raises(ValueError):
        divider.count_errors([29, 30], [29])


# ------------------------------------------------------------------------------
# Ratio asked
# ------------------------------------------------------------------------------

def code_traces(codes, out_edges, lag, t):
    """p0 to p3 traces that step to each code lag after the out edge before its period."""
    bits = []
    for j in range(4):
        trace = np.zeros_like(t)
        for k, code in enumerate(codes):
            trace[t >= out_edges[k] + lag] = 1.8 * ((code - 16) >> j & 1)
        bits.append(trace)
    return bits


def test_ratios_asked_read_after_the_step():
    codes = [29, 31, 30, 16, 23]
    out_edges = np.arange(len(codes) + 1) * 10e-9
    t = np.linspace(0, out_edges[-1] + 5e-9, 20001)
    bits = code_traces(codes, out_edges, 1.9e-9, t)
    assert list(divider.ratios_asked(out_edges, t, bits, 0.9, 2.5e-9)) == codes

    # read too early, each period sees the code of the period before
    early = divider.ratios_asked(out_edges, t, bits, 0.9, 1.0e-9)
    assert list(early[1:]) == codes[:-1]


def test_ratios_asked_reject_missing_bits():
    out_edges = np.array([0, 10e-9, 20e-9])
    t = np.linspace(0, 25e-9, 101)
    bits = [np.zeros_like(t)] * 4
    with pytest.raises(ValueError):
        divider.ratios_asked(out_edges, t, bits[:3], 0.9, 2.5e-9)
    with pytest.raises(ValueError):
        divider.ratios_asked(out_edges, t, [b[:50] for b in bits], 0.9, 2.5e-9)
    with pytest.raises(ValueError):
        divider.ratios_asked(out_edges, t[:40], [b[:40] for b in bits], 0.9, 2.5e-9)


# ------------------------------------------------------------------------------
# Code step lag
# ------------------------------------------------------------------------------

def test_largest_lag_picks_the_worst_in_either_order():
    out_edges = np.array([0, 10e-9, 20e-9, 30e-9])
    steps = np.array([1.2e-9, 11.9e-9, 21.5e-9])
    assert divider.largest_lag(out_edges, steps) == pytest.approx(1.9e-9)
    assert divider.largest_lag(out_edges, steps[::-1]) == pytest.approx(1.9e-9)
    assert divider.largest_lag(out_edges, [1.9e-9, 11.2e-9]) == pytest.approx(1.9e-9)


def test_largest_lag_needs_steps_between_edges():
    with pytest.raises(ValueError):
        divider.largest_lag([0, 10e-9], [12e-9])
    with pytest.raises(ValueError):
        divider.largest_lag([0], [1e-9])


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_chain_delay_sums_stage_delays():
    in_edges = np.arange(400) * PERIOD
    first = in_edges[::2] + 60e-12
    second = first[::2] + 150e-12
    last = second[5::4] + 300e-12
    assert divider.chain_delay([in_edges, first, second, last]) == pytest.approx(510e-12)


def test_chain_delay_over_one_input_period():
    stages = chain([30, 28, 32], first=0.2, second=0.9)
    assert divider.chain_delay(stages) == pytest.approx(2.0 * PERIOD)


def test_chain_delay_folds_a_stage_slower_than_its_clock():
    in_edges = np.arange(200) * PERIOD
    slow = in_edges[1::30] + 1.5 * PERIOD
    assert divider.chain_delay([in_edges, slow]) == pytest.approx(0.5 * PERIOD)


def test_chain_delay_rejects_empty_stages():
    with pytest.raises(ValueError):
        divider.chain_delay([np.arange(10) * PERIOD])
    with pytest.raises(ValueError):
        divider.chain_delay([np.arange(10) * PERIOD, []])


# ------------------------------------------------------------------------------
# Input admittance
# ------------------------------------------------------------------------------

def test_admittance_of_parallel_rc():
    frequency, capacitance, resistance = 3e9, 60e-15, 2e3
    t = np.sort(np.random.default_rng(7).uniform(0, 4e-9, 6000))
    omega = 2 * np.pi * frequency
    v = 0.9 + 0.4 * np.sin(omega * t)
    i = (v - 0.9) / resistance + capacitance * 0.4 * omega * np.cos(omega * t)
    admittance = divider.input_admittance(t, v, i, frequency, 0.5e-9)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=0.01)
    assert 1 / admittance.real == pytest.approx(resistance, rel=0.01)

    # current drawn the other way reads as a negative capacitance
    flipped = divider.input_admittance(t, v, -i, frequency, 0.5e-9)
    assert flipped.imag < 0


def test_admittance_rejects_short_or_garbled_traces():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        divider.input_admittance(t, np.sin(t), np.cos(t), 3e9, 0.8e-9)
    with pytest.raises(ValueError):
        divider.input_admittance(t, np.sin(t)[:50], np.cos(t), 3e9, 0)


# ------------------------------------------------------------------------------
# Held row with the synth drive
# ------------------------------------------------------------------------------

CORNER = divider.spice.Corner("tt", 1.8, 27, 11, Path("header.spice"), Path("cells.spice"), Path("."))


def test_row_total_sums_counts_only():
    figures = {"count_errors_29_3g04": 3, "delay_ps_29_3g04": 500.0, "count_errors_31_3g04": 2,
               "counted_min_31_3g04": 15}
    assert divider.row_total(figures) == 5
    assert divider.row_total({"count_errors_29_3g04": 0, "count_errors_31_3g04": 0}) == 0


def test_row_total_rejects_missing_or_garbled_counts():
    with pytest.raises(ValueError):
        divider.row_total({})
    with pytest.raises(ValueError):
        divider.row_total({"delay_ps_29_3g04": 500.0})
    with pytest.raises(ValueError):
        divider.row_total({"count_errors_29_3g04": 1.5})
    with pytest.raises(ValueError):
        divider.row_total({"count_errors_29_3g04": -1})
    with pytest.raises(ValueError):
        divider.row_total({"count_errors_29_3g04": "none"})


def test_held_ratio_sets_every_ring_flop():
    # 29 is p = 13 (p0 high, p1 low); 31 is p = 15 (both high)
    deck = divider.build(CORNER, 3.04e9, "held", drive="synth", sequence=[29] * 8)
    ring0 = [line.split()[-1] for line in deck.splitlines() if line.startswith("As0")]
    ring1 = [line.split()[-1] for line in deck.splitlines() if line.startswith("As1")]
    assert ring0 == ["ff1"] * 8 and ring1 == ["ff0"] * 8
    deck = divider.build(CORNER, 3.04e9, "held", drive="synth", sequence=[31] * 8)
    assert all(line.split()[-1] == "ff1" for line in deck.splitlines() if line.startswith("As"))


def test_synth_drive_sits_on_the_tank_through_route_poly():
    deck = divider.build(CORNER, 3.04e9, "held", drive="synth", sequence=[29] * 8)
    sources = [line.split() for line in deck.splitlines() if line.startswith("Vinp") or line.startswith("Vinn")]
    assert [words[3] for words in sources] == ["sin(1.0800", "sin(1.0800"]
    assert [words[4] for words in sources] == ["0.9", "0.9"]
    assert deck.count("sky130_fd_pr__res_generic_po w=2 l=4") == 2
    assert "sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in deck
    assert any(line.startswith("Xbbpd") and line.split()[2] == "out" for line in deck.splitlines())


def test_bench_drive_keeps_its_source_and_load():
    deck = divider.build(CORNER, 3.04e9, "bench")
    assert "sin(0.9 0.5 3040000000.0 0 0 0)" in deck
    assert deck.count("sky130_fd_pr__res_high_po w=1 l=0.6") == 2
    assert "bbpd" not in deck and "cap_mim" not in deck


def test_unknown_drive_fails():
    with pytest.raises(ValueError):
        divider.build(CORNER, 3.04e9, "odd", drive="tank")
