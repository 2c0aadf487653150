# ==============================================================================
# test_model_loop.py          Edge-by-edge loop, LMS, lock time and jitter
# ==============================================================================
import numpy as np
import pytest

import gamrel_model
from gamrel_model import logic
from gamrel_model.figures import first_good_window, settle_cycles, sequencer_us

ONE       = 1 << 24
FRACTION  = round(0.3712 * ONE)
FINE_S    = 1e-12


def table_params(fine_per_tap=32.0):
    return gamrel_model.LoopParams(dtc_table_s=gamrel_model.ideal_dtc_table(FINE_S, fine_per_tap))


def true_gain(nint=29, word=FRACTION):
    return 8 / ((nint + word / ONE) * 100e6 * FINE_S)


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def test_step_matches_linear_discrete_response():
    # Integer channel, straight band: the edge model must follow the sampled
    # small-signal loop, charge Icp e[k] a cycle through the same network.
    params = gamrel_model.LoopParams(overlap_s=0.0)
    edges = gamrel_model.step_response(params, 30, 0, 3616, 256, 5e-12, 200, 0.9, fractional=False)
    linear = gamrel_model.discrete_response(params, 5e-12, 200)
    assert np.max(np.abs(edges - linear)) < 0.02 * 5e-12
    assert edges[1] < edges[0]


@pytest.mark.parametrize("step", [200e-12, -150e-12])
def test_first_correction_of_a_phase_step_closed_form(step):
    # R1 and R3 of 1 Ohm leave one 41.3 pF capacitor. The charge Icp e0 ramps
    # vtune over the pulse, which lies between the reference and divider edges,
    # and R1 adds Icp R1 C1 / Ctot while the pump is on. The oscillator counts
    # from its own edge d = 0.5 ns before the divider edge and stops counting
    # delta early, so, late or early, the next divider edge moves by
    # delta = a e0 (T - delta - d + e0 / 2 + R1 C1) / T, with
    # a = Kvco Icp T / (f0 Ctot) = 0.048426 (9.327 ps for 200 ps).
    params = gamrel_model.LoopParams(icp_a=1e-3, overlap_s=0.0, r1=1.0, r3=1.0, kvco_hz_v=600e6)
    error = gamrel_model.step_response(params, 30, 0, 3616, 256, step, 3, 0.9, fractional=False)
    a = 600e6 * 1e-3 * 10e-9 / (3e9 * 41.3e-12)
    expected = step - a * step * (10e-9 - 0.5e-9 + step / 2 + 40e-12) / (10e-9 + a * step)
    assert error[0] == pytest.approx(step)
    assert error[1] == pytest.approx(expected, abs=0.01e-12)


def test_step_with_overlap_and_mismatch_settles_to_static_error():
    # Net charge Icp (e - m tau) is zero in lock, so e settles at m x overlap.
    params = gamrel_model.LoopParams(icp_mismatch=0.1, overlap_s=1e-9)
    error = gamrel_model.step_response(params, 30, 0, 3616, 256, 300e-12, 1500, 0.9, fractional=False)
    assert error[0] == pytest.approx(300e-12)
    assert np.mean(error[-50:]) == pytest.approx(100e-12, abs=1e-12)


def test_slow_pump_settles_slower():
    fast = gamrel_model.LoopParams()
    slow = gamrel_model.LoopParams(icp_a=250e-6)
    error_fast = gamrel_model.step_response(fast, 30, 0, 3616, 256, 300e-12, 600, 0.9, fractional=False)
    error_slow = gamrel_model.step_response(slow, 30, 0, 3616, 256, 300e-12, 600, 0.9, fractional=False)
    assert settle_cycles(error_slow, 5e-12) > settle_cycles(error_fast, 5e-12)


def test_fraction_with_true_gain_is_flat():
    params = table_params()
    run = gamrel_model.simulate(params, 29, ONE // 2, round(true_gain(29, ONE // 2)), 256, 0.0, 600, 0.9)
    assert np.ptp(run.error_s[-200:]) < 2e-12
    wrong = gamrel_model.simulate(params, 29, ONE // 2, round(true_gain(29, ONE // 2) * 1.1), 256, 0.0, 600,
                                  0.9)
    assert np.ptp(wrong.error_s[-200:]) > 10e-12


# ------------------------------------------------------------------------------
# LMS in the loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [1.3, 0.7])
def test_lms_converges_from_30_percent_off(start):
    params = table_params(30.0)
    truth = true_gain()
    run = gamrel_model.simulate(params, 29, FRACTION, round(truth * start), 256, 0.0, 8000, 0.9, lms_step=2)
    assert abs(np.mean(run.gain[-2000:]) - truth) < 0.04 * truth
    assert abs(np.mean(run.ratio[-2000:]) - 240) < 12


def test_lms_frozen_on_integer_channel():
    params = table_params()
    run = gamrel_model.simulate(params, 30, 0, 3000, 256, 0.0, 600, 0.9, fractional=False, lms_step=4,
                                sampler_offset_s=20e-12)
    assert np.all(run.frozen[100:] == 1)
    assert len(set(run.gain[100:])) == 1


# ------------------------------------------------------------------------------
# Lock time and spur
# ------------------------------------------------------------------------------

def test_sequencer_time_from_reset_values():
    # 1 + 0.5 + 0.8 (VG 10 to 2) + 19.6 (7 x 280 cycles) + 10.72 (2 x 536 cycles) + 0.16 (pump-code search)
    # + 0.16 (close)
    assert sequencer_us() == pytest.approx(32.94)
    assert sequencer_us(verify_steps=2) == pytest.approx(32.94 + 21.76)
    assert sequencer_us(vg=2, vg_kick=2, body=2, body_kick=2) == pytest.approx(32.94 - 0.7)
    assert sequencer_us(vg=15, vg_kick=10, body=7, body_kick=7) == pytest.approx(32.94 - 0.7)


def test_settle_cycles_known_record():
    record = np.r_[np.full(30, 100e-12), np.zeros(100)]
    assert settle_cycles(record) == 30
    with pytest.raises(ValueError):
        settle_cycles(np.r_[np.zeros(100), np.full(30, 100e-12)])
    with pytest.raises(ValueError):
        settle_cycles(np.full(100, np.nan))


def test_lock_time_adds_settling():
    # the default table's 0.75 ps fine step takes gain 3616 and ratio 256
    params = gamrel_model.LoopParams()
    total = gamrel_model.lock_time_us(params, gain=3616, ratio=256, phase_step_s=400e-12)
    assert sequencer_us() < total < sequencer_us() + 5


def test_lock_time_with_the_right_gain_is_sequencer_plus_settling():
    params = table_params()
    right = round(true_gain())
    total = gamrel_model.lock_time_us(params, frac_word=FRACTION, gain=right, ratio=256)
    alone = gamrel_model.simulate(params, 29, FRACTION, right, 256, 0.0, 3000, 0.9)
    assert total == pytest.approx(sequencer_us() + settle_cycles(alone.error_s) / 100, abs=0.3)
    assert total < sequencer_us() + 5


@pytest.mark.parametrize("share", [1.3, 0.7])
def test_lock_time_counts_the_lms_walk(share):
    # The sawtooth of a gain off by more than about 15% reaches past 25 ps.
    # The LMS starts once the sampler is centred after the first good lock
    # window, moves the gain by at most 8 steps an edge in its first gear,
    # and has it right before lock.
    params = table_params()
    right = round(true_gain())
    right_us = gamrel_model.lock_time_us(params, frac_word=FRACTION, gain=right, ratio=256)
    total = gamrel_model.lock_time_us(params, frac_word=FRACTION, gain=round(right * share), ratio=256)
    run, marks = gamrel_model.lock_run(params, frac_word=FRACTION, gain=round(right * share), ratio=256)
    walk_us = (abs(share - 1) - 0.15) * right / 8 / 100
    assert marks["first"] == 16 + 257 and marks["lock"] == 16 + 4 * 257
    assert marks["first"] < marks["centred"] < marks["lock"] < marks["calibrate"]
    assert sequencer_us() + marks["centred"] / 100 + walk_us < total < sequencer_us() + marks["lock"] / 100
    assert total == pytest.approx(sequencer_us() + marks["settle"] / 100)
    assert total > right_us + 1


def test_lms_holds_until_the_sampler_is_centred():
    # g 20% low: the gain keeps its reset value until the window majority
    # first changes sign, moves until lock, holds again while the sampler is
    # centred once more, and moves in calibration
    params = table_params()
    start = round(true_gain() * 0.8)
    run, marks = gamrel_model.lock_run(params, frac_word=FRACTION, gain=start, ratio=256)
    centred, lock, calibrate = marks["centred"], marks["lock"], marks["calibrate"]
    assert set(run.gain[:centred].tolist()) == {start} and set(run.ratio[:centred].tolist()) == {256}
    assert run.gain[lock - 1] != start
    assert len(set(run.gain[lock:calibrate].tolist())) == 1
    assert calibrate - lock >= 2 * 16
    # the trim starts from its register at the first good window and moves a code at a time
    assert set(run.trim[:marks["first"]].tolist()) == {16}
    assert np.abs(np.diff(run.trim)).max() == 1


def test_lms_waits_for_a_sampler_beyond_the_trim():
    # 200 ps of sampler offset: both centrings end at a trim end, the sampler
    # never toggles and the gain never moves
    params = table_params()
    start = round(true_gain() * 0.8)
    run = gamrel_model.simulate(params, 29, FRACTION, start, 256, 0.0, 1500, 0.9, lms_step=1,
                                sampler_offset_s=200e-12, centring=(273, 1044))
    assert run.trim[-1] == 0 and set(run.gain.tolist()) == {start}
    assert run.centred_at > 273 and run.calibrate_at > 1044
    with pytest.raises(ValueError):
        gamrel_model.simulate(params, 29, FRACTION, start, 256, 0.0, 100, 0.9, centring=(50, 20))
    with pytest.raises(ValueError):
        gamrel_model.simulate(params, 29, FRACTION, start, 256, 0.0, 100, 0.9, centring=(10, 20), lms_start=5)


def windows(state, majorities):
    """Trim after each window majority fed to a centring."""
    trims = []
    for early in majorities:
        logic.centre_window(state, early)
        trims.append(int(state[logic.TRIM]))
    return trims


def test_centring_in_lock_tracks_after_the_first_change():
    # the first window is dropped; early lowers the trim, late raises it
    state = logic.centre_reset(10)
    logic.centre_start(state, logic.TRACK, 16)
    assert windows(state, [1, 1, 1, 0]) == [16, 15, 14, 15]
    assert state[logic.CENTRED] == 1 and state[logic.CENTRE_MODE] == logic.TRACK
    assert windows(state, [0, 0, 1]) == [16, 17, 16]

    # late from the start walks up and is not centred before its first change
    state = logic.centre_reset()
    logic.centre_start(state, logic.TRACK, 16)
    assert windows(state, [0, 0, 0]) == [16, 17, 18] and state[logic.CENTRED] == 0


def test_centring_after_lock_ends_on_the_first_change():
    state = logic.centre_reset(12)
    logic.centre_start(state, logic.SETTLE, -1)
    assert windows(state, [1, 1, 0, 1]) == [12, 11, 11, 11]
    assert state[logic.CENTRE_MODE] == 0 and state[logic.CENTRED] == 1 and state[logic.AT_END] == 0


def test_centring_after_lock_near_an_integer_tracks_on():
    # centred at the first change of sign, and the trim goes on following the majority
    state = logic.centre_reset(12)
    state[logic.KEEP_TRACKING] = 1
    logic.centre_start(state, logic.SETTLE, -1)
    assert windows(state, [1, 1, 1]) == [12, 11, 10] and state[logic.CENTRED] == 0
    assert windows(state, [0]) == [11] and state[logic.CENTRED] == 1
    assert windows(state, [1, 0, 0]) == [10, 11, 12] and state[logic.CENTRE_MODE] == logic.SETTLE
    # a trim end once centred holds the trim there and goes on tracking
    state = logic.centre_reset(2)
    state[logic.KEEP_TRACKING] = 1
    logic.centre_start(state, logic.SETTLE, -1)
    assert windows(state, [0, 0, 1, 1, 1, 1]) == [2, 3, 2, 1, 0, 0]
    assert state[logic.AT_END] == 1 and state[logic.CENTRE_MODE] == logic.SETTLE
    assert windows(state, [0, 0]) == [1, 2]


@pytest.mark.parametrize("word, tracks", [(round(0.012 * ONE), True), (ONE - round(0.03 * ONE), True),
                                          (FRACTION, False), (round(0.07 * ONE), False)])
def test_trim_tracks_in_calibration_near_an_integer_only(word, tracks):
    # within 2^20 of an integer (6.25 MHz) the trim keeps tracking after lock; elsewhere it holds
    assert (word < logic.NEAR_INTEGER or word >= ONE - logic.NEAR_INTEGER) == tracks
    params = table_params()
    gain = round(true_gain(word=word))
    run, marks = gamrel_model.lock_run(params, frac_word=word, gain=gain, ratio=256, cycles=6000)
    trims = run.trim[marks["calibrate"]:]
    assert (len(set(trims.tolist())) > 1) == tracks
    assert np.abs(np.diff(trims)).max() <= 1


@pytest.mark.parametrize("mode, early, trim", [(logic.TRACK, 1, 0), (logic.TRACK, 0, 31),
                                               (logic.SETTLE, 1, 0), (logic.SETTLE, 0, 31)])
def test_centring_stops_at_a_trim_end(mode, early, trim):
    state = logic.centre_reset(trim)
    logic.centre_start(state, mode, -1)
    windows(state, [early, early])
    assert state[logic.TRIM] == trim and state[logic.AT_END] == 1 and state[logic.CENTRED] == 1
    assert state[logic.CENTRE_MODE] == (logic.TRACK if mode == logic.TRACK else 0)


def test_first_good_window():
    period = 1e-8
    steady = np.arange(2000) * period + 3e-10
    assert first_good_window(steady, 1e8) == 16 + 257

    # three edges short in the first window, one in the second
    slow = steady.copy()
    slow[16:280] += np.linspace(0, 3.2, 264) * period
    slow[280:] += 3.2 * period
    assert first_good_window(slow, 1e8) == 16 + 2 * 257
    with pytest.raises(ValueError):
        first_good_window(steady * 1.01, 1e8)
    with pytest.raises(ValueError):
        first_good_window([], 1e8)


def test_lms_pause_holds_and_restarts_the_gears():
    # g 20% low: the LMS runs from 300, stops over 500 to 600, then restarts
    params = table_params()
    start = round(true_gain() * 0.8)
    run = gamrel_model.simulate(params, 29, FRACTION, start, 256, 0.0, 900, 0.9, lms_step=1, lms_start=300,
                                lms_pause=(500, 600))
    assert set(run.gain[:300].tolist()) == {start}
    assert len(set(run.gain[500:600].tolist())) == 1 and run.gain[499] != start
    moves = np.diff(run.gain[599:].astype(int))
    assert abs(moves[np.nonzero(moves)[0][0]]) == 8
    with pytest.raises(ValueError):
        gamrel_model.simulate(params, 29, FRACTION, start, 256, 0.0, 900, 0.9, lms_pause=(600, 500))


def test_sampler_offset_for_each_comparison():
    params = table_params()
    offsets = np.where(np.arange(400) < 200, 0.0, -1e-9)
    run = gamrel_model.simulate(params, 29, FRACTION, 2724, 256, 0.0, 400, 0.9, sampler_offset_s=offsets)
    assert run.early[250:].sum() == 0 and run.early[:200].sum() > 0
    for bad in (offsets[:399], np.r_[offsets[:399], np.nan]):
        with pytest.raises(ValueError):
            gamrel_model.simulate(params, 29, FRACTION, 2724, 256, 0.0, 400, 0.9, sampler_offset_s=bad)


@pytest.mark.parametrize("change", [
    dict(gain=4096), dict(frac_word=ONE), dict(window_phase=16), dict(sampler_offset_s=np.zeros(4)),
    dict(sampler_offset_s=float("nan")), dict(cycles=0),
])
def test_lock_time_bad_input_fails(change):
    with pytest.raises(ValueError):
        gamrel_model.lock_time_us(table_params(), **change)


def test_lock_time_garbled_parameters_fail():
    with pytest.raises(ValueError):
        gamrel_model.lock_time_us(gamrel_model.LoopParams(r1=float("nan")))


def test_spur_worse_with_table_error():
    # A bowed table (8 ps of INL) must raise the in-band spur 500 kHz off an
    # integer channel.
    words = [round(0.005 * ONE)]
    flat = table_params()
    bowed = table_params()
    codes = np.arange(512)
    bowed.dtc_table_s = flat.dtc_table() + 8e-12 * np.sin(np.pi * codes / 511)
    level_flat, _ = gamrel_model.frac_spur_dbc(flat, words, converge_cycles=2000, max_cycles=8000)
    level_bowed, _ = gamrel_model.frac_spur_dbc(bowed, words, converge_cycles=2000, max_cycles=8000)
    assert level_bowed > level_flat + 3


# ------------------------------------------------------------------------------
# Jitter estimate
# ------------------------------------------------------------------------------

def test_flat_output_noise_known_jitter():
    # -120 dBc/Hz from 10 kHz to 50 MHz: 2e-12 x 49.99e6 rad^2, 9.999 mrad,
    # 0.5305 ps at 3 GHz.
    freq = np.array([1e3, 1e8])
    total, parts = gamrel_model.jitter_estimate(gamrel_model.LoopParams(),
                                                {"flat": ("output_dbc", freq, np.array([-120.0, -120.0]))})
    assert total == pytest.approx(0.5305e-12, rel=1e-3)
    doubled, _ = gamrel_model.jitter_estimate(gamrel_model.LoopParams(),
                                              {"a": ("output_dbc", freq, np.array([-120.0, -120.0])),
                                               "b": ("output_dbc", freq, np.array([-120.0, -120.0]))})
    assert doubled == pytest.approx(total * np.sqrt(2), rel=1e-6)


def test_output_phase_by_source_known_levels():
    # -120 dBc/Hz at the output is 2e-12 rad^2/Hz; 1e-24 A^2/Hz of pump noise at
    # 500 uA is (2 pi / 500 uA)^2 1e-24 = 1.579e-16 rad^2/Hz at the input, N^2 = 900
    # times that in band (1.421e-13)
    freq = np.array([1e3, 1e8])
    grid = np.array([20e3, 40e6])
    parts = gamrel_model.output_phase(gamrel_model.LoopParams(), {
        "flat": ("output_dbc", freq, np.array([-120.0, -120.0])),
        "pump": ("pump_a2", freq, np.array([1e-24, 1e-24]))}, grid)
    assert parts["flat"] == pytest.approx([2e-12, 2e-12])
    assert parts["pump"][0] == pytest.approx(1.421e-13, rel=0.02)
    assert parts["pump"][1] < 0.01 * parts["pump"][0]


def test_shaping_of_oscillator_and_input_noise():
    # In-band the input noise is multiplied by N (30); far out the oscillator
    # noise passes and the input noise is filtered.
    params = gamrel_model.LoopParams()
    closed, high_pass = gamrel_model.transfers(params, np.array([20e3, 40e6]))
    assert abs(closed[0]) == pytest.approx(30, rel=0.01)
    assert abs(high_pass[1]) == pytest.approx(1, rel=0.05)
    assert abs(closed[1]) < 3
    assert abs(high_pass[0]) < 0.01


@pytest.mark.parametrize("source", [
    ("vco_dbc", [1e3, 1e8], [-100.0, float("nan")]),
    ("vco_dbc", [1e5, 1e8], [-100.0, -150.0]),
    ("pump_a2", [1e3, 1e8], [1e-24, -1e-24]),
    ("pump_a2", [], []),
    ("noise", [1e3, 1e8], [-100.0, -150.0]),
])
def test_garbled_noise_sources_fail(source):
    with pytest.raises(ValueError):
        gamrel_model.jitter_estimate(gamrel_model.LoopParams(), {"bad": source})


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    dict(c1=-40e-12), dict(r3=float("nan")), dict(dtc_table_s=[]), dict(dtc_table_s=np.full(512, np.nan)),
    dict(f_vtune=([], [])), dict(f_vtune=([0.0, 1.8], [3e9, float("nan")])), dict(f_vtune=([0.5, 0.5], [1, 2])),
    dict(f_vtune=([0.0, 1.8], [0.0, 3e9])),
])
def test_garbled_parameters_fail_in_step(change):
    params = gamrel_model.LoopParams(**change)
    with pytest.raises(ValueError):
        gamrel_model.step_response(params, 30, 0, 3616, 256, 5e-12, 20, 0.9)


@pytest.mark.parametrize("arguments", [
    (32, 0, 3616, 256), (30, ONE, 3616, 256), (30, 0, 4096, 256), (30, 0, 3616, 512), (30, 0.5, 3616, 256),
])
def test_words_out_of_range_fail(arguments):
    with pytest.raises(ValueError):
        gamrel_model.step_response(gamrel_model.LoopParams(), *arguments, 5e-12, 20, 0.9)


def test_dead_oscillator_fails():
    params = gamrel_model.LoopParams(f_vtune=([0.0, 1.8], [1e3, 1e3]))
    with pytest.raises(RuntimeError, match="lost edges"):
        gamrel_model.step_response(params, 30, 0, 3616, 256, 5e-12, 20, 0.9)
