# ==============================================================================
# test_model_network.py       Exact filter network and linear loop figures
# ==============================================================================
import numpy as np
import pytest

import gamrel_model
from gamrel_model.network import charge_response, state_space, transimpedance


def design():
    return gamrel_model.LoopParams(icp_a=500e-6, r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3, c3=0.3e-12,
                                   kvco_hz_v=60e6, n_div=30.0, loop_delay_s=5e-9)


# ------------------------------------------------------------------------------
# Hand-computed network
# ------------------------------------------------------------------------------

# Z(s) = (1 + s R1 C1) / (s D(s)), D(s) = Ctot + b s + a s^2
#   R1 C1 = 480 ns, R3 C3 = 1.2 ns, Ctot = 41.3 pF
#   b = C1 R3 C3 + C2 R3 C3 + (C2 + C3) R1 C1 = 48 + 1.2 + 624 = 673.2e-21
#   a = C2 R3 C3 R1 C1 = 5.76e-28
#   zero 1 / (2 pi 480 ns) = 331.57 kHz, poles of D at 6.5011e7 and 1.10374e9 rad/s
# G = Icp Kvco Z / (N s) exp(-s 5 ns). At f = 1.85 MHz (w = 1.16239e7):
#   |1 + j w R1 C1| = |1 + j 5.5795| = 5.6684
#   |D| = 41.3 pF |1 + j 0.17880| |1 + j 0.010531| = 41.9596 pF
#   |G| = 500u 60M 5.6684 / (30 w^2 41.9596p) = 1.7005e5 / 1.70079e5 = 0.99985
# so fc is a hair below 1.85 MHz (|G| falls about 1.9 %/%, fc = 1.8497 MHz).
# Phase margin = 79.843 - 10.134 - 0.603 - 360 x 1.8497 MHz x 5 ns (3.329)
#              = 65.78 degrees.
HAND_FC_HZ      = 1.8497e6
HAND_MARGIN_DEG = 65.78
HAND_POLES      = (6.5011e7, 1.10374e9)


def test_bandwidth_and_margin_match_hand_figures():
    fc, margin = gamrel_model.bandwidth_margin(design())
    assert fc == pytest.approx(HAND_FC_HZ, rel=2e-3)
    assert margin == pytest.approx(HAND_MARGIN_DEG, abs=0.1)


def test_network_poles_match_hand_figures():
    rates, _, _, _ = state_space(design())
    assert sorted(-rates[rates < 0]) == pytest.approx(HAND_POLES, rel=1e-3)
    assert np.count_nonzero(rates == 0) == 1


def test_transimpedance_at_hand_point():
    # |Z| = 5.6684 / (w 41.9596 pF) at 1.85 MHz = 11622 ohm
    z = transimpedance(design(), 2j * np.pi * 1.85e6)
    assert abs(z) == pytest.approx(11622, rel=2e-3)


def test_delay_and_c3_lower_the_margin():
    base = gamrel_model.bandwidth_margin(design())[1]
    late = design()
    late.loop_delay_s = 10e-9
    heavy = design()
    heavy.c3 = 0.84e-12
    assert gamrel_model.bandwidth_margin(late)[1] == pytest.approx(base - 3.33, abs=0.2)
    assert gamrel_model.bandwidth_margin(heavy)[1] < base - 3


def test_loop_gain_scales_with_pump_and_kvco():
    params = design()
    base = gamrel_model.loop_gain(params, 1e6)
    params.icp_a *= 2
    params.kvco_hz_v *= 0.5
    assert gamrel_model.loop_gain(params, 1e6) == pytest.approx(base)
    params.n_div = 60
    assert abs(gamrel_model.loop_gain(params, 1e6)) == pytest.approx(abs(base) / 2)


def test_charge_response_agrees_with_state_space():
    # unit charge spreads over Ctot: slope 1 / 41.3 pF of the vtune integral
    t = np.array([20e-9, 1e-6, 5e-6])
    response = charge_response(design(), t)
    slope = np.diff(response[1:]) / np.diff(t[1:])
    assert slope[0] == pytest.approx(1 / 41.3e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("c2", -1e-12), ("r1", float("nan")), ("icp_a", 0.0),
                                          ("kvco_hz_v", float("inf")), ("loop_delay_s", -1e-9),
                                          ("icp_mismatch", -1.5), ("c3", "0.3p")])
def test_garbled_parameters_fail(field, value):
    params = design()
    setattr(params, field, value)
    with pytest.raises(ValueError):
        gamrel_model.bandwidth_margin(params)


def test_bad_frequencies_fail():
    with pytest.raises(ValueError):
        gamrel_model.loop_gain(design(), [1e6, float("nan")])
    with pytest.raises(ValueError):
        gamrel_model.loop_gain(design(), [-1.0])
