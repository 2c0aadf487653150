# ==============================================================================
# test_loop_compare.py        Model against transistors on the phase step
# ==============================================================================
import numpy as np
import pytest

from gamrel import loop_compare

HOLD    = loop_compare.HOLD
CYCLES  = 100
NETWORK = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3, c3=0.3e-12)


def settling(step=500e-12, tau=6.0, offset=120e-12, cycles=CYCLES):
    k = np.arange(cycles)
    return offset + step * np.exp(-k / tau)


def typical_params(**changes):
    values = dict(kvco_hz_v=64e6, icp_a=500e-6, network=NETWORK, dtc_lsb_s=1.9e-12, dtc_ratio=30.0,
                  ref_hz=100e6, n_div=29.5)
    values.update(changes)
    return loop_compare.loop_params(**values)


def gain_steps(lsb=1.9e-12):
    return 1 / (2.95e9 * lsb)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_same_response_reads_zero_whatever_the_offsets():
    transistor = settling(offset=120e-12)
    model = settling(offset=-40e-12)
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(0.0, abs=1e-9)


def test_one_cycle_off_by_a_known_amount():
    transistor = settling()
    model = transistor.copy()
    model[7] += 50e-12
    # start error 500 ps against the hold mean; the hold mean is untouched
    start = transistor[0] - np.mean(transistor[-HOLD:])
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(100 * 50e-12 / start, rel=1e-6)


def test_half_the_step_reads_about_half():
    transistor = settling(step=500e-12, offset=0.0)
    model = settling(step=250e-12, offset=0.0)
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(50.0, abs=0.1)


def test_twice_the_step_reads_about_a_hundred():
    transistor = settling(step=500e-12, offset=0.0)
    model = settling(step=1000e-12, offset=0.0)
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(100.0, abs=0.1)


def test_swapped_sign_reads_about_two_hundred():
    transistor = settling(step=500e-12, offset=0.0)
    model = settling(step=-500e-12, offset=0.0)
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(200.0, abs=0.1)


def test_largest_difference_either_way_round():
    transistor = settling(offset=0.0)
    for first, second in ((30e-12, -10e-12), (-10e-12, 30e-12)):
        model = transistor.copy()
        model[5] += first
        model[20] += second
        start = transistor[0] - np.mean(transistor[-HOLD:])
        assert loop_compare.step_error_pct(transistor, model) == pytest.approx(100 * 30e-12 / start, rel=1e-6)


def test_hold_window_differences_do_not_count():
    transistor = settling(offset=0.0)
    model = transistor.copy()
    model[-HOLD:] += np.where(np.arange(HOLD) % 2, 5e-12, -5e-12)
    assert loop_compare.step_error_pct(transistor, model) == pytest.approx(0.0, abs=1e-9)


def test_starting_step_is_signed_against_the_hold_mean():
    assert loop_compare.starting_step(settling(step=500e-12, offset=120e-12)) == pytest.approx(500e-12, rel=1e-3)
    assert loop_compare.starting_step(settling(step=-300e-12, offset=80e-12)) == pytest.approx(-300e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def test_model_starts_at_the_step_and_pulls_in():
    # The filter zero (R1 C1, 480 ns) leaves a slow tail of a few percent of the step.
    model = loop_compare.model_response(typical_params(), 29, 0.5, gain_steps(), 30.0, 400e-12, CYCLES, 0.96)
    assert model[0] == pytest.approx(400e-12, abs=1e-15)
    assert model[1] < model[0]
    assert abs(model[-1]) < 20e-12
    reverse = loop_compare.model_response(typical_params(), 29, 0.5, gain_steps(), 30.0, -400e-12, CYCLES, 0.96)
    assert reverse[0] == pytest.approx(-400e-12, abs=1e-15)
    assert reverse[1] > reverse[0]


def test_model_against_itself_reads_zero_and_against_its_double_reads_high():
    params = typical_params()
    transistor = 100e-12 + loop_compare.model_response(params, 29, 0.5, gain_steps(), 30.0, 400e-12, CYCLES, 0.96)
    model, pct = loop_compare.compare(transistor, params, 29, 0.5, gain_steps(), 30.0, 0.96)
    assert pct < 1.0
    assert model[0] == pytest.approx(400e-12, rel=0.01)
    doubled = 100e-12 + 2 * (transistor - 100e-12)
    _, pct = loop_compare.compare(doubled, typical_params(icp_a=250e-6), 29, 0.5, gain_steps(), 30.0, 0.96)
    assert pct > 20


def test_slower_pump_is_seen():
    transistor = loop_compare.model_response(typical_params(), 29, 0.5, gain_steps(), 30.0, 400e-12, CYCLES, 0.96)
    _, pct = loop_compare.compare(transistor, typical_params(icp_a=250e-6), 29, 0.5, gain_steps(), 30.0, 0.96)
    assert pct > 20


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_input_fails():
    good = settling()
    for bad in (np.where(np.arange(CYCLES) == 30, np.nan, good), good[:HOLD], good.reshape(10, 10), []):
        with pytest.raises(ValueError):
            loop_compare.step_error_pct(bad, good)
        with pytest.raises(ValueError):
            loop_compare.step_error_pct(good, bad)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        loop_compare.step_error_pct(settling(), settling(cycles=CYCLES + 1))


def test_no_step_fails():
    with pytest.raises(ValueError, match="no phase error"):
        loop_compare.step_error_pct(np.full(CYCLES, 10e-12), settling())
    with pytest.raises(ValueError, match="no phase error"):
        loop_compare.compare(np.full(CYCLES, 10e-12), typical_params(), 29, 0.5, gain_steps(), 30.0, 0.96)


def test_missing_or_bad_parameters_fail():
    for changes in (dict(network={k: v for k, v in NETWORK.items() if k != "c3"}),
                    dict(network=dict(NETWORK, r1=float("nan"))), dict(kvco_hz_v=-64e6), dict(icp_a=0.0),
                    dict(dtc_lsb_s=float("inf"))):
        with pytest.raises(ValueError):
            typical_params(**changes)
    with pytest.raises(ValueError):
        loop_compare.model_response(typical_params(), 29, 1.5, gain_steps(), 30.0, 400e-12, CYCLES, 0.96)
