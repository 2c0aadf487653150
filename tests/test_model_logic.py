# ==============================================================================
# test_model_logic.py         Model accumulator, DTC word and LMS against Icarus
# ==============================================================================
import shutil
import subprocess

import numpy as np
import pytest

from gamrel import cosim
from gamrel.spice import ROOT
from gamrel_model import logic

BENCH   = ROOT / "tests" / "cases" / "gamrel_lms_tb.sv"
SOURCES = [ROOT / "rtl" / "gamrel_frac.sv", ROOT / "rtl" / "gamrel_lms.sv", BENCH]
ONE     = 1 << 24
TRUTH   = 2724


# ------------------------------------------------------------------------------
# Model trace with the bench's sampler stand-in
# ------------------------------------------------------------------------------

def lfsr_next(value):
    return (value >> 1) ^ (0xB400 if value & 1 else 0)


def decide(gain, residue, noise, truth):
    if noise & 3 == 0:
        return (noise >> 2) & 1
    return int((gain - truth) * (residue - (1 << 23)) < 0)


def model_trace(mode=1, nint=29, frac=0x5F0690, gain=3540, gain2=1906, ratio=256, step=1, truth=TRUTH,
                seed=0xACE1, cycles=64, reload=-1):
    frac_state = logic.frac_reset()
    lms_state = logic.lms_reset(logic.LATENCY)
    history = [ONE - 1] * logic.LATENCY
    lfsr = seed
    code = 0
    trace = [(int(lms_state[logic.GAIN]), int(lms_state[logic.RATIO]), 1, 13, 0)]
    for cycle in range(cycles):
        load = cycle in (0, reload)
        gain_init = gain2 if cycle == reload else gain
        run = cycle >= 2
        early = decide(int(lms_state[logic.GAIN]), history[-1], lfsr, truth)
        residue_in, fine_in = int(frac_state[logic.RESIDUE_Q]), code & 31
        modulus, code, _, _ = logic.frac_edge(frac_state, bool(mode), nint, frac, int(lms_state[logic.GAIN]),
                                              int(lms_state[logic.RATIO]))
        logic.lms_edge(lms_state, logic.LATENCY, run, step, early, residue_in, fine_in, load, gain_init, ratio)
        history = [residue_in] + history[:-1]
        lfsr = lfsr_next(lfsr)
        trace.append((int(lms_state[logic.GAIN]), int(lms_state[logic.RATIO]), int(lms_state[logic.FROZEN]),
                      logic.divider_bits(modulus), code))
    return trace


# ------------------------------------------------------------------------------
# Icarus trace
# ------------------------------------------------------------------------------

def icarus_trace(tmp_path, **settings):
    vvp = cosim.compile_vvp(SOURCES, tmp_path, "lms_tb")
    args = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    trace = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("reset", "cycle"):
            continue
        numbers = fields[1:] if fields[0] == "reset" else fields[2:]
        assert len(numbers) == 5 and all(item.isdigit() for item in numbers), f"unknown output: {line}"
        trace.append(tuple(int(item) for item in numbers))
    assert len(trace) == settings.get("cycles", 64) + 1, result.stdout[-400:]
    return trace


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


# ------------------------------------------------------------------------------
# Every cycle against the RTL
# ------------------------------------------------------------------------------

CASES = {
    "fraction_gain_high":   dict(frac=0x5F0690, gain=round(TRUTH * 1.3), cycles=3000),
    "fraction_gain_low":    dict(frac=0x5F0690, gain=round(TRUTH * 0.7), cycles=3000),
    "half_step_4":          dict(frac=ONE // 2 + 8191, gain=3616, step=4, cycles=1500),
    "near_integer_above":   dict(frac=1678, gain=round(TRUTH * 1.3), cycles=4000),
    "near_integer_below":   dict(frac=ONE - 1678, gain=round(TRUTH * 0.7), nint=30, cycles=4000),
    "integer_channel":      dict(mode=0, nint=30, frac=ONE // 3, gain=3616, cycles=600),
    "fraction_zero":        dict(frac=0, gain=3616, cycles=600),
    "gain_limits":          dict(frac=0x3A0001, gain=4090, truth=5000, step=15, cycles=800),
    "gain_floor_reload":    dict(frac=0x3A0001, gain=40, truth=-1000, step=15, reload=400, gain2=2000, cycles=800),
    "ratio_low_load":       dict(frac=0x6C0F0F, gain=2900, ratio=150, step=7, seed=77, cycles=1500),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_model_matches_rtl_every_cycle(tmp_path, name):
    settings = CASES[name]
    rtl = icarus_trace(tmp_path, **settings)
    model = model_trace(**settings)
    for cycle, (expected, seen) in enumerate(zip(model, rtl)):
        assert seen == expected, f"{name}: cycle {cycle - 1}: RTL {seen}, model {expected}"


def test_rtl_gain_converges_from_both_sides(tmp_path):
    for start in (round(TRUTH * 1.3), round(TRUTH * 0.7)):
        trace = icarus_trace(tmp_path, gain=start, cycles=3000)
        gains = np.array([row[0] for row in trace[-500:]])
        assert abs(gains.mean() - TRUTH) < 0.02 * TRUTH


def test_integer_and_zero_fraction_stay_frozen(tmp_path):
    for settings in (CASES["integer_channel"], CASES["fraction_zero"]):
        trace = icarus_trace(tmp_path, **settings)
        assert all(row[2] == 1 for row in trace[80:])
        # The filters start from zero, so g may move while the mean settles
        # in the first 43 cycles; once frozen it stays put.
        assert {row[0] for row in trace[80:]} == {trace[80][0]}


def test_limits_hold(tmp_path):
    high = icarus_trace(tmp_path, **CASES["gain_limits"])
    assert max(row[0] for row in high) == 4095
    low = icarus_trace(tmp_path, **CASES["gain_floor_reload"])
    assert min(row[0] for row in low[:400]) == 0
    assert low[401][0] == 2000 and low[400][0] != 2000
    ratios = icarus_trace(tmp_path, **CASES["ratio_low_load"])
    assert ratios[1][1] == 192
    assert all(192 <= row[1] <= 256 for row in ratios)


# ------------------------------------------------------------------------------
# Signs and bad input
# ------------------------------------------------------------------------------

def test_gain_sign_lowers_a_high_gain():
    # A high gain puts +eps T r on the PFD error, so the divider trails when r
    # is high: early 0 with a positive filtered regressor must lower g.
    state = logic.lms_reset(1)
    state[logic.LINES] = ONE - 1
    logic.lms_edge(state, 1, True, 3, 0, 0, 0)
    assert state[logic.GAIN] == logic.GAIN_RESET - 3


def test_ratio_sign_lowers_p_for_a_short_tap():
    # A tap of 31 fine steps against p 32: fine above p/2 comes out late, the
    # divider leads, early 1, and p must fall.
    state = logic.lms_reset(1)
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 30
    logic.lms_edge(state, 1, True, 2, 1, 0, 0)
    assert state[logic.RATIO] == logic.RATIO_RESET - 2


def test_missing_lms_source_fails(tmp_path):
    from gamrel.spice import SimulationError
    with pytest.raises(SimulationError, match="missing source"):
        cosim.compile_vvp([tmp_path / "absent_lms.sv", BENCH], tmp_path, "absent")
