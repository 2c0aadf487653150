# ==============================================================================
# test_model_reset_spur.py    Spur of a channel calibrated from reset
# ==============================================================================
import numpy as np
import pytest

import gamrel_model
from gamrel_model.figures import worst_tone_dbc
from gamrel_model.registers import RESET

ONE       = 1 << 24
REF_HZ    = 100e6
WORD      = round(0.012 * ONE)          # 1.2 MHz above 2.9 GHz, a wrap every 83 comparisons
TONE_HZ   = WORD / ONE * REF_HZ


def table_params(gain_share=1.0):
    """Ideal converter whose cancelling gain at 29 + 0.012 is gain_share times the reset gain."""
    fine_s = 8 / ((29 + WORD / ONE) * REF_HZ * RESET["gain"] * gain_share)
    return gamrel_model.LoopParams(dtc_table_s=gamrel_model.ideal_dtc_table(fine_s, RESET["ratio"] / 8))


# ------------------------------------------------------------------------------
# Tone reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.02, 0.002), (0.002, 0.02)])
def test_strongest_tone_known_level(first, second):
    # a phase of A cos reads 20 log10(A / 2) dBc: 0.02 rad is -40 dBc
    index = np.arange(20000)
    phase = 0.3 + first * np.cos(2 * np.pi * 1.2e6 / REF_HZ * index) \
        + second * np.cos(2 * np.pi * 3.1e6 / REF_HZ * index + 0.4)
    assert worst_tone_dbc(phase, REF_HZ, [1.2e6, 3.1e6]) == pytest.approx(-40.0, abs=0.05)
    assert worst_tone_dbc(phase, REF_HZ, [3.1e6, 1.2e6]) == pytest.approx(-40.0, abs=0.05)
    weaker = worst_tone_dbc(phase, REF_HZ, [1.2e6 if first < second else 3.1e6])
    assert weaker == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("phase, tones", [([], [1e6]), ([0.1], [1e6]), ([0.1, np.nan, 0.2], [1e6]),
                                          ([0.1, 0.2, 0.3], [])])
def test_garbled_tone_reading_fails(phase, tones):
    with pytest.raises(ValueError):
        worst_tone_dbc(phase, REF_HZ, tones)


# ------------------------------------------------------------------------------
# From reset
# ------------------------------------------------------------------------------

def test_reset_spur_reads_the_loop_at_a_held_gain():
    # the LMS held at the reset gain, 8% away from the converter's: the
    # reading agrees with the spur of the same loop run at that gain
    params = table_params(1.08)
    level, gain, ratio = gamrel_model.reset_spur_dbc(params, nint=29, frac_word=WORD, vtune_start=1.5, lms_step=0)
    held, _ = gamrel_model.frac_spur_dbc(params, [WORD], nint=29, vtune0=0.9, lms_step=0,
                                         trained=(RESET["gain"], RESET["ratio"], 0.0))
    assert (gain, ratio) == (RESET["gain"], RESET["ratio"])
    assert level == pytest.approx(held, abs=1.5)
    assert level > -35


def test_reset_spur_after_calibration_from_a_gain_far_off():
    # the converter 20% slower than the reset gain assumes: calibration moves the gain to it
    params = table_params(0.8)
    level, gain, _ = gamrel_model.reset_spur_dbc(params, nint=29, frac_word=WORD, vtune_start=1.5)
    assert gain == pytest.approx(0.8 * RESET["gain"], rel=0.02)
    assert level < -35


@pytest.mark.parametrize("change", [dict(frac_word=0), dict(frac_word=1), dict(cycles=3000),
                                    dict(cycles=True), dict(read_after=0), dict(read_after=2.5)])
def test_reset_spur_bad_input_fails(change):
    arguments = dict(nint=29, frac_word=WORD, vtune_start=1.5) | change
    with pytest.raises(ValueError):
        gamrel_model.reset_spur_dbc(table_params(), **arguments)


@pytest.mark.parametrize("gain_share, offset_s", [(0.8, 3e-12), (1.2, 0.0), (1.2, -3e-12)])
def test_calibration_near_an_integer_with_the_sampler_between_trim_codes(gain_share, offset_s):
    # with the trim held after lock these settled at -28 to -30 dBc, the gain 3 to 4% off
    params = table_params(gain_share)
    level, gain, _ = gamrel_model.reset_spur_dbc(params, nint=29, frac_word=WORD, vtune_start=1.5,
                                                 sampler_offset_s=offset_s)
    assert gain == pytest.approx(gain_share * RESET["gain"], rel=0.015)
    assert level < -40

