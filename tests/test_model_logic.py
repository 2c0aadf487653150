# ==============================================================================
# test_model_logic.py         Model accumulator, DTC word and LMS against Icarus
# ==============================================================================
import re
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
                seed=0xACE1, cycles=64, reload=-1, clear=-1):
    frac_state = logic.frac_reset()
    lms_state = logic.lms_reset(logic.LATENCY)
    history = [ONE - 1] * logic.LATENCY
    lfsr = seed
    code = 0
    trace = [(int(lms_state[logic.GAIN]), int(lms_state[logic.RATIO]), 1, 13, 0, 0, 0, 0)]
    for cycle in range(cycles):
        load = cycle in (0, reload)
        gain_init = gain2 if cycle == reload else gain
        run = cycle >= 2
        early = decide(int(lms_state[logic.GAIN]), history[-1], lfsr, truth)
        residue_in, fine_in = int(frac_state[logic.RESIDUE_Q]), code & 31
        modulus, code, _, _ = logic.frac_edge(frac_state, bool(mode), nint, frac, int(lms_state[logic.GAIN]),
                                              int(lms_state[logic.RATIO]))
        logic.lms_edge(lms_state, logic.LATENCY, run, step, early, residue_in, fine_in, load, gain_init, ratio,
                       cycle == clear)
        history = [residue_in] + history[:-1]
        lfsr = lfsr_next(lfsr)
        trace.append((int(lms_state[logic.GAIN]), int(lms_state[logic.RATIO]), int(lms_state[logic.FROZEN]),
                      logic.divider_bits(modulus), code, int(lms_state[logic.STUCK]), logic.stuck(lms_state),
                      int(lms_state[logic.GEAR])))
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
        assert len(numbers) == 8 and all(item.isdigit() for item in numbers), f"unknown output: {line}"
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
    "ratio_mid_word":       dict(frac=0x5F0690, gain=2900, ratio=224, step=2, seed=91, cycles=1500),
    "ratio_near_integer":   dict(frac=ONE - 50332, gain=2900, ratio=240, step=2, cycles=1500),
    "ratio_near_quarter":   dict(frac=ONE // 4 + 4099, gain=2900, ratio=240, step=2, cycles=1500),
    "ratio_near_half":      dict(frac=ONE // 2 - 8191, gain=2900, ratio=240, step=2, cycles=1500),
    "ratio_near_third":     dict(frac=ONE // 3 - 16777, gain=2900, ratio=240, step=2, cycles=1500),
    "ratio_near_fifth":     dict(frac=ONE // 5 + 5033, gain=2900, ratio=240, step=2, cycles=1500),
    "ratio_near_eighth":    dict(frac=ONE // 8 + 5033, gain=2900, ratio=240, step=2, cycles=1500),
    "hold_edge_inside":     dict(frac=3 * 65536 - 1, gain=2900, ratio=240, step=2, cycles=800),
    "hold_edge_outside":    dict(frac=4 * 65536, gain=2900, ratio=240, step=2, cycles=3000),
    "hold_edge_below":      dict(frac=ONE - 4 * 65536 + 1, gain=2900, ratio=240, step=2, cycles=800),
    "free_edge_below":      dict(frac=ONE - 5 * 65536, gain=2900, ratio=240, step=2, cycles=3000),
    "stuck_gain_ceiling":   dict(frac=0x3A0001, gain=4090, truth=6000, step=15, clear=9800, cycles=10000),
    "stuck_ratio_on_hold":  dict(frac=ONE // 2, gain=1300, truth=1457, ratio=256, step=4, cycles=3000),
    "gears_to_the_last":    dict(frac=0x5F0690, gain=round(TRUTH * 1.25), ratio=243, seed=5, cycles=6000),
    "gears_step_3":         dict(frac=0x5F0690, gain=round(TRUTH * 0.8), ratio=243, step=3, seed=7, cycles=4000),
    "gears_after_clear":    dict(frac=0x5F0690, gain=round(TRUTH * 0.7), clear=2500, cycles=4000),
    "gears_clear_untrained": dict(frac=0x5F0690, gain=round(TRUTH * 0.7), clear=330, cycles=2500),
    "gears_after_reload":   dict(frac=0x5F0690, gain=round(TRUTH * 0.7), reload=2500, gain2=TRUTH + 300, cycles=4000),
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


def test_rtl_gears_shift_down_once_the_votes_balance(tmp_path):
    trace = icarus_trace(tmp_path, **CASES["gears_to_the_last"])
    gears = [row[7] for row in trace]
    assert gears == sorted(gears) and gears[-1] == 3

    # gear 0 holds over more than two windows while g is 25% high
    first = gears.index(1)
    assert first > 130 and abs(trace[first][0] - TRUTH) < 0.02 * TRUTH
    gains = np.array([row[0] for row in trace[-1000:]])
    assert np.abs(gains - TRUTH).max() < 0.005 * TRUTH


@pytest.mark.parametrize("name, start, gear", [("gears_after_clear", None, 3), ("gears_after_reload", TRUTH + 300, 0)])
def test_rtl_gears_restart_on_clear_and_load(tmp_path, name, start, gear):
    # a trained LMS restarts in gear 3 after a clear and keeps its gain; a load starts it in gear 0
    trace = icarus_trace(tmp_path, **CASES[name])
    start = trace[2500][0] if start is None else start
    assert trace[2500][7] == 3 and trace[2501][7] == gear and trace[2501][0] == start
    assert trace[-1][7] == 3 and abs(trace[-1][0] - TRUTH) < 0.005 * TRUTH


def test_rtl_clear_before_gear_3_restarts_in_gear_0(tmp_path):
    # cleared in gear 1, before it was ever trained, the LMS starts again from gear 0 and still converges
    trace = icarus_trace(tmp_path, **CASES["gears_clear_untrained"])
    assert trace[330][7] == 1 and trace[331][7] == 0
    assert trace[-1][7] == 3 and abs(trace[-1][0] - TRUTH) < 0.005 * TRUTH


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


def test_stuck_counts_only_votes_a_clamp_cut(tmp_path):
    # a gain pinned at its ceiling is stuck after 4096 more cut votes than free ones
    trace = icarus_trace(tmp_path, **CASES["stuck_gain_ceiling"])
    stuck_at = next(cycle for cycle, row in enumerate(trace) if row[6])
    clear = CASES["stuck_gain_ceiling"]["clear"]
    assert 4096 < stuck_at < clear and trace[stuck_at][5] == 4096
    assert all(row[6] == 1 for row in trace[stuck_at:clear])
    assert trace[clear + 1][5] == 0 and trace[-1][6] == 0

    # the reset channel holds the ratio at its upper limit, which is never counted
    trace = icarus_trace(tmp_path, **CASES["stuck_ratio_on_hold"])
    assert {row[1] for row in trace[2:]} == {256}
    assert max(row[5] for row in trace) == 0


def test_rtl_ratio_holds_only_near_small_denominators(tmp_path):
    for name in ("ratio_near_integer", "ratio_near_quarter", "ratio_near_half", "ratio_near_third",
                 "ratio_near_fifth", "ratio_near_eighth", "hold_edge_inside", "hold_edge_below"):
        ratios = {row[1] for row in icarus_trace(tmp_path, **CASES[name])[1:]}
        assert ratios == {240}, name
    # off the hold words the ratio leaves its loaded value
    for name in ("ratio_mid_word", "hold_edge_outside", "free_edge_below"):
        ratios = {row[1] for row in icarus_trace(tmp_path, **CASES[name])[1:]}
        assert len(ratios) > 1, name


# ------------------------------------------------------------------------------
# Ratio on a near-integer word in the loop
# ------------------------------------------------------------------------------

def lean_table():
    # fine steps falling from 1.96 to 1.80 ps, taps of 57 ps (30.3 steps)
    fine = np.concatenate([[0.0], np.cumsum(np.linspace(1.96e-12, 1.80e-12, 31))])
    return 0.4e-9 + np.concatenate([tap * 57e-12 + fine for tap in range(16)])


@pytest.mark.parametrize("start", [1825, 983])
def test_ratio_stays_and_gain_converges_near_integer(start):
    # 300 kHz below channel 30: the wrap jump is one period of 333.4 ps, 175.5
    # tap-scaled steps of 1.90 ps, so g settles at 8 x 175.5 = 1404
    from gamrel_model import LoopParams, simulate
    run = simulate(LoopParams(dtc_table_s=lean_table()), 29, ONE - 50332, start, 240, 0.0, 6000, 0.9, lms_step=1)
    assert set(run.ratio.tolist()) == {240}
    assert abs(run.gain[-1000:].mean() - 1404) < 0.015 * 1404


# ------------------------------------------------------------------------------
# Signs and bad input
# ------------------------------------------------------------------------------

def test_gain_sign_lowers_a_high_gain():
    # A high gain puts +eps T r on the PFD error, so the divider trails when r
    # is high: early 0 with a positive filtered regressor must lower g.
    state = logic.lms_reset(1)
    state[logic.LINES] = ONE - 1
    logic.lms_edge(state, 1, True, 3, 0, 0, 0)
    assert state[logic.GAIN] == logic.GAIN_RESET - 3 * 8


def test_ratio_sign_lowers_p_for_a_short_tap():
    # A tap of 31 fine steps against p 32: fine above p/2 comes out late, the
    # divider leads, early 1, and p must fall on its sixteenth net vote.
    state = logic.lms_reset(1)
    state[logic.FILLED] = logic.REPEATS
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 30
    logic.lms_edge(state, 1, True, 2, 1, 0x5F068F, 0)
    assert state[logic.RATIO] == logic.RATIO_RESET and state[logic.RATIO_VOTES] == -1
    state[logic.RATIO_VOTES] = -(logic.RATIO_NEED - 1)
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 30
    logic.lms_edge(state, 1, True, 2, 1, 0x2F068F, 0)
    assert state[logic.RATIO] == logic.RATIO_RESET - 2 and state[logic.RATIO_VOTES] == 0


def test_ratio_holds_for_8_edges_after_a_load():
    state = logic.lms_reset(1)
    ratios, votes = [], []
    for edge in range(12):
        # the gain's means held at zero keep both sections outside their dead zones
        state[logic.LINES] = ONE - 1
        state[logic.LINES + 1] = 30
        state[logic.GAIN_MEAN] = state[logic.GAIN_MEAN2] = 0
        logic.lms_edge(state, 1, edge > 0, 1, 1, (0x5F0690 * edge + 0x123456) % ONE, 0, edge == 0, 3000, 250)
        ratios.append(int(state[logic.RATIO]))
        votes.append(int(state[logic.RATIO_VOTES]))
    assert votes == [0] * 9 + [-1, -2, -3]
    assert ratios == [250] * 12


@pytest.mark.parametrize("back, offset, moves", [
    (0, 3, False), (0, -4, False), (0, 4, True), (0, -5, True), (7, 0, False), (7, -4, False), (7, 4, True),
])
def test_ratio_holds_within_a_64th_of_the_last_8_residues(back, offset, moves):
    # earlier top bytes 16 apart, so only the chosen one can be near
    state = logic.lms_reset(1)
    state[logic.FILLED] = logic.REPEATS
    tops = logic.LINES + 2
    for index in range(logic.REPEATS):
        state[tops + index] = 0x10 + 0x10 * index
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 30
    residue = ((0x10 + 0x10 * back + offset) & 0xFF) << 16 | 0x8000
    logic.lms_edge(state, 1, True, 2, 1, residue, 0)
    assert state[logic.RATIO_VOTES] == (-1 if moves else 0)
    assert state[logic.GAIN] == logic.GAIN_RESET + 2 * 8
    assert state[tops] == residue >> 16 and state[tops + 7] == 0x10 + 0x10 * 6


@pytest.mark.parametrize("fine, vote", [(19, 0), (20, -1), (11, 0), (10, 1), (29, -1), (0, 1)])
def test_ratio_holds_within_4_fine_steps_of_the_mean(fine, vote):
    # p 240 centres the fine code on 15; early 1 lowers p for a fine code above
    state = logic.lms_reset(1)
    logic.lms_load(state, logic.GAIN_RESET, 240)
    state[logic.FILLED] = logic.REPEATS
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = fine
    logic.lms_edge(state, 1, True, 2, 1, 0x5F068F, 0)
    assert state[logic.RATIO_VOTES] == vote


def test_stuck_count_steps():
    # gain at its ceiling voted up: cut, so the count rises; voted down it falls
    state = logic.lms_reset(1)
    logic.lms_load(state, logic.GAIN_MAX, 240)
    state[logic.FILLED] = logic.REPEATS
    state[logic.STUCK] = 5
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 15
    logic.lms_edge(state, 1, True, 2, 1, 0x5F068F, 0)
    assert state[logic.GAIN] == logic.GAIN_MAX and state[logic.STUCK] == 6
    logic.lms_edge(state, 1, True, 2, 0, 0x5F068F, 0)
    assert state[logic.GAIN] == logic.GAIN_MAX - 2 * 8 and state[logic.STUCK] == 5

    # a ratio at its limit on hold casts no vote, so a free gain counts down
    state = logic.lms_reset(1)
    logic.lms_load(state, 2000, logic.RATIO_MAX)
    state[logic.STUCK] = 5
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 30
    logic.lms_edge(state, 1, True, 2, 0, 0x5F068F, 0)
    assert state[logic.RATIO] == logic.RATIO_MAX and state[logic.STUCK] == 4

    # the same ratio voted past its limit is cut and counted
    state[logic.FILLED] = logic.REPEATS
    state[logic.LINES] = ONE - 1
    state[logic.LINES + 1] = 0
    logic.lms_edge(state, 1, True, 2, 1, 0x200000, 0)
    assert state[logic.RATIO] == logic.RATIO_MAX and state[logic.STUCK] == 5

    # clear and a saturated count
    logic.lms_edge(state, 1, True, 2, 1, 0x5F068F, 0, clear=True)
    assert state[logic.STUCK] == 0
    state[logic.STUCK] = logic.STUCK_LIMIT
    logic.lms_edge(state, 1, True, 2, 0, 0x5F068F, 0)
    assert logic.stuck(state) == 1 and state[logic.STUCK] == logic.STUCK_LIMIT


def test_gain_regressor_reads_zero_on_a_ramp():
    # the second high-pass section settles a constant slope to a zero regressor
    state = logic.lms_reset(1)
    residue = 0
    for _ in range(400):
        residue = (residue + 40000) % ONE
        logic.lms_edge(state, 1, False, 1, 1, residue, 0)
    first = (state[logic.LINES] << logic.FILTER_SHIFT) - state[logic.GAIN_MEAN]
    assert 40000 * 16 * 15 < first < 40000 * 16 * 17
    assert abs(first - state[logic.GAIN_MEAN2]) < 64


def test_missing_lms_source_fails(tmp_path):
    from gamrel.spice import SimulationError
    with pytest.raises(SimulationError, match="missing source"):
        cosim.compile_vvp([tmp_path / "absent_lms.sv", BENCH], tmp_path, "absent")


# ------------------------------------------------------------------------------
# Sampler windows and the LMS's run gate against gamrel_div_domain
# ------------------------------------------------------------------------------

WINDOW_BENCH = ROOT / "tests" / "cases" / "gamrel_logic_div_tb.sv"
WINDOW_LINE  = re.compile(r"^window (\d+) early ([01]) gate ([01]) index ([0-3]) window ([01])$")


def window_trace(log, cycles):
    """(early, gate, index, window) of every rising edge of the divider-domain bench with runs set."""
    trace = []
    for line in log.splitlines():
        if not line.startswith("window "):
            continue
        match = WINDOW_LINE.match(line.strip())
        if not match or int(match.group(1)) != len(trace):
            raise ValueError(f"unparsed or out-of-order line: {line!r}")
        trace.append(tuple(int(item) for item in match.groups()[1:]))
    if len(trace) != cycles:
        raise ValueError(f"{len(trace)} cycles traced, not {cycles}")
    return trace


def model_windows(bits):
    """(gate, index, window) of the model's sampler windows for a sequence of sampler bits."""
    state = logic.window_reset()
    registered = 0
    trace = []
    for bit in bits:
        gate = logic.window_edge(state, registered, bit)
        trace.append((int(gate), int(state[logic.WINDOW_INDEX]), int(state[logic.WINDOW_EARLY])))
        registered = bit
    return trace


def test_window_gate_matches_rtl_every_cycle(tmp_path):
    sources = [ROOT / "rtl" / name for name in ("gamrel_frac.sv", "gamrel_lms.sv", "gamrel_div_domain.sv")]
    vvp = cosim.compile_vvp(sources + [WINDOW_BENCH], tmp_path, "window_tb", top="gamrel_logic_div_tb")
    result = subprocess.run(["vvp", "-n", str(vvp), "+runs=1", "+cycles=2000"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    # two rising edges before the bench's cycles
    rtl = window_trace(result.stdout, 2002)
    model = model_windows([row[0] for row in rtl])
    for cycle, (expected, seen) in enumerate(zip(model, (row[1:] for row in rtl))):
        assert seen == expected, f"cycle {cycle}: RTL {seen}, model {expected}"

    # both gate values and whole windows without a toggle occur
    gates = [row[1] for row in rtl]
    assert 0 < sum(gates) < len(gates) - 100


def test_window_gate_known_sequence():
    # 48 edges of 1 from reset: the first window holds the toggle from the
    # reset value, so the gate opens at its end and shuts after two quiet
    # windows. Alternating bits from edge 48 open it at that window's end.
    trace = model_windows([1] * 48 + [0, 1] * 16)
    gates = [row[0] for row in trace]
    assert gates[:16] == [0] * 16 and gates[16:48] == [1] * 32 and gates[48:64] == [0] * 16
    assert gates[64:] == [1] * 16
    assert [row[2] for row in trace][15] == 1 and trace[15][1] == 1
    # a window with 8 earlies of 16 is not early
    state = logic.window_reset()
    for index in range(16):
        logic.window_edge(state, index % 2, (index + 1) % 2)
    assert state[logic.WINDOW_EARLY] == 0 and state[logic.WINDOW_INDEX] == 1


@pytest.mark.parametrize("log", [
    "",
    "window 0 early 1 gate 0 index 0 window 0\nwindow 2 early 1 gate 0 index 0 window 0\n",
    "window 0 early 1 gate x index 0 window 0\nwindow 1 early 1 gate 0 index 0 window 0\n",
    "window 0 early 1 gate 0 index 4 window 0\nwindow 1 early 1 gate 0 index 0 window 0\n",
])
def test_garbled_window_trace_fails(log):
    with pytest.raises(ValueError):
        window_trace(log, 2)
