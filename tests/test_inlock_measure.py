# ==============================================================================
# test_inlock_measure.py      Counts and pump charge of the in-lock run
# ==============================================================================
import numpy as np
import pytest

from gamrel import inlock_measure

PERIOD  = 1 / 2.95e9
REF     = 10e-9
VDD     = 1.8
ASKED   = np.array([30, 29, 30, 29, 30, 29, 30, 29])


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def oscillator_record(counts, latency=1.99, wobble=0.04, stray=0.0):
    """Oscillator edges and divider edges that follow counts, each edge a latency after its cause.

    The latency sits on an oscillator edge and wobbles either side of it, so a
    count between the divider edges themselves would pair +1 and -1. The
    fourth edge strays by a further stray periods.
    """
    causes = np.concatenate(([3], 3 + np.cumsum(counts)))
    osc = np.arange(causes[-1] + 10) * PERIOD
    shift = latency + wobble * (-1) ** np.arange(causes.size)
    shift[3] += stray
    return osc, (causes + shift) * PERIOD


def bit_traces(div_edges, moduli, lag=0.3e-9, step=10e-12):
    """p0 to p3 that change lag after each divider edge to the next cycle's modulus."""
    t = np.arange(0, div_edges[-1] + 1e-9, step)
    word = np.full(t.size, moduli[0] - 16)
    for edge, modulus in zip(div_edges[1:], moduli[1:]):
        word[t >= edge + lag] = modulus - 16
    return t, [VDD * ((word >> bit) & 1).astype(float) for bit in range(4)]


def pump_record(errors, icp=500e-6, overlap=0.6e-9, step=5e-12):
    """Pump current of ideal tri-state pulses: up for overlap + error, down for overlap, each comparison."""
    t = np.arange(0, (errors.size + 1) * REF, step)
    current = np.zeros(t.size)
    refd = REF * (np.arange(errors.size) + 0.5)
    for edge, error in zip(refd, errors):
        first = edge + min(error, 0)
        current += icp * ((t >= first) & (t < edge + max(error, 0) + overlap))
        current -= icp * ((t >= first) & (t < edge + max(-error, 0) + overlap))
    return t, current, refd, refd + errors


# ------------------------------------------------------------------------------
# Periods counted
# ------------------------------------------------------------------------------

def test_counts_follow_the_moduli():
    osc, div = oscillator_record(ASKED)
    counted, stray = inlock_measure.periods_counted(osc, div)
    assert list(counted) == list(ASKED)
    assert stray == pytest.approx(0.04, abs=0.01)


def test_one_cycle_a_period_short_is_one_error():
    counts = ASKED.copy()
    counts[3] -= 1
    osc, div = oscillator_record(counts)
    counted, _ = inlock_measure.periods_counted(osc, div)
    assert inlock_measure.count_errors(counted, ASKED) == (1, -1)


def test_counting_between_bare_edges_would_pair_errors():
    osc, div = oscillator_record(ASKED)
    bare = np.diff(np.searchsorted(osc, div))
    assert np.count_nonzero(bare != ASKED) >= 2


def test_worst_count_in_both_orders():
    asked = np.array([29, 30, 29])
    assert inlock_measure.count_errors(np.array([30, 28, 29]), asked) == (2, -2)
    assert inlock_measure.count_errors(np.array([27, 31, 29]), asked) == (2, -2)
    assert inlock_measure.count_errors(np.array([31, 30, 28]), asked) == (2, 2)


def test_ambiguous_latency_fails():
    osc, div = oscillator_record(ASKED, stray=0.4)
    with pytest.raises(ValueError, match="ambiguous"):
        inlock_measure.periods_counted(osc, div)


def test_divider_edges_outside_the_oscillator_record_fail():
    osc, div = oscillator_record(ASKED)
    with pytest.raises(ValueError, match="span"):
        inlock_measure.periods_counted(osc[:-20], div)
    with pytest.raises(ValueError):
        inlock_measure.periods_counted(osc, div[:1])
    with pytest.raises(ValueError):
        inlock_measure.periods_counted(osc, div[::-1])


# ------------------------------------------------------------------------------
# Modulus asked for
# ------------------------------------------------------------------------------

def test_moduli_read_from_the_bits():
    _, div = oscillator_record(ASKED)
    t, bits = bit_traces(div, ASKED)
    assert list(inlock_measure.moduli_asked(t, bits, div, VDD, 2e-9)) == list(ASKED)


def test_bit_weights_are_not_swapped():
    moduli = np.array([17, 18, 20, 24, 31, 16])
    div = REF * np.arange(moduli.size + 1)
    t, bits = bit_traces(div, np.concatenate((moduli, [16])))
    assert list(inlock_measure.moduli_asked(t, bits, div, VDD, 2e-9)) == list(moduli)


def test_garbled_bits_fail():
    _, div = oscillator_record(ASKED)
    t, bits = bit_traces(div, ASKED)
    with pytest.raises(ValueError, match="4 needed"):
        inlock_measure.moduli_asked(t, bits[:3], div, VDD, 2e-9)
    middle = [bits[0], np.full(t.size, VDD / 2), bits[2], bits[3]]
    with pytest.raises(ValueError, match="clean level"):
        inlock_measure.moduli_asked(t, middle, div, VDD, 2e-9)
    short = [trace[: t.size // 2] for trace in bits]
    with pytest.raises(ValueError):
        inlock_measure.moduli_asked(t[: t.size // 2], short, div, VDD, 2e-9)
    glitch = [trace.copy() for trace in bits]
    glitch[1][(t > div[2] + 3e-9) & (t < div[2] + 3.2e-9)] = VDD - glitch[1][(t > div[2] + 3e-9)
                                                                         & (t < div[2] + 3.2e-9)]
    with pytest.raises(ValueError, match="clean level"):
        inlock_measure.moduli_asked(t, glitch, div, VDD, 2e-9)
    nan = [bits[0], bits[1], bits[2], np.where(t > div[1], np.nan, bits[3])]
    with pytest.raises(ValueError):
        inlock_measure.moduli_asked(t, nan, div, VDD, 2e-9)


# ------------------------------------------------------------------------------
# Pump charge against phase error
# ------------------------------------------------------------------------------

ERRORS = np.array([30e-12, 24e-12, -12e-12, 40e-12, -3e-12, 18e-12])


def test_charge_is_pump_current_times_error():
    t, current, refd, div = pump_record(ERRORS)
    errors, centres = inlock_measure.comparisons(refd, div)
    assert errors == pytest.approx(ERRORS, abs=1e-15)
    charges = inlock_measure.cycle_charges(t, current, centres, REF)
    assert charges == pytest.approx(500e-6 * ERRORS, abs=500e-6 * 6e-12)


def test_right_signs_pass_and_the_floor_excludes_small_errors():
    t, current, refd, div = pump_record(ERRORS)
    errors, centres = inlock_measure.comparisons(refd, div)
    charges = inlock_measure.cycle_charges(t, current, centres, REF)
    assert inlock_measure.wrong_signs(errors, charges, 5e-12) == (5, 0, 0.0)


def test_swapped_pump_sign_is_caught():
    t, current, refd, div = pump_record(ERRORS)
    errors, centres = inlock_measure.comparisons(refd, div)
    charges = inlock_measure.cycle_charges(t, -current, centres, REF)
    judged, wrong, worst = inlock_measure.wrong_signs(errors, charges, 5e-12)
    assert (judged, wrong) == (5, 5)
    assert worst == pytest.approx(40e-12)


def test_worst_wrong_sign_in_both_orders():
    errors = np.array([20e-12, -50e-12, 30e-12])
    charges = np.array([-1e-15, 2e-15, -1e-15])
    assert inlock_measure.wrong_signs(errors, charges, 5e-12)[1:] == (3, -50e-12)
    assert inlock_measure.wrong_signs(errors[::-1], charges[::-1], 5e-12)[1:] == (3, -50e-12)
    assert inlock_measure.wrong_signs(np.array([60e-12, -50e-12]), np.array([-1e-15, -1e-15]), 5e-12)[1:] \
        == (1, 60e-12)


def test_zero_charge_is_wrong():
    assert inlock_measure.wrong_signs(np.array([20e-12]), np.array([0.0]), 5e-12) == (1, 1, 20e-12)


def test_garbled_pump_records_fail():
    t, current, refd, div = pump_record(ERRORS)
    errors, centres = inlock_measure.comparisons(refd, div)
    with pytest.raises(ValueError):
        inlock_measure.cycle_charges(t[:100], current[:100], centres, REF)
    with pytest.raises(ValueError):
        inlock_measure.cycle_charges(t, np.where(t > 20e-9, np.nan, current), centres, REF)
    with pytest.raises(ValueError):
        inlock_measure.wrong_signs(errors, errors[:-1], 5e-12)
    with pytest.raises(ValueError):
        inlock_measure.wrong_signs(np.array([]), np.array([]), 5e-12)
    with pytest.raises(ValueError):
        inlock_measure.comparisons(refd, div + 6e-9)


def test_charge_line_finds_the_zero_charge_offset():
    errors = np.array([30e-12, 18e-12, 25e-12, 52e-12, 67e-12])
    charges = 430e-6 * (errors - 123e-12)
    charges[2] += 430e-6 * 0.5e-12
    slope, zero, scatter = inlock_measure.charge_line(errors, charges)
    assert slope == pytest.approx(430e-6, rel=0.02)
    assert zero == pytest.approx(123e-12, abs=0.5e-12)
    assert scatter == pytest.approx(0.4e-12, abs=0.15e-12)
    slope, zero, _ = inlock_measure.charge_line(errors[::-1], -charges[::-1])
    assert slope < 0 and zero == pytest.approx(123e-12, abs=0.5e-12)


def test_charge_line_of_too_few_or_flat_cycles_fails():
    with pytest.raises(ValueError):
        inlock_measure.charge_line(np.array([1e-12, 2e-12]), np.array([1e-15, 2e-15]))
    with pytest.raises(ValueError):
        inlock_measure.charge_line(np.full(4, 30e-12), np.arange(4) * 1e-15)
    with pytest.raises(ValueError):
        inlock_measure.charge_line(np.arange(4) * 1e-12, np.zeros(4))
