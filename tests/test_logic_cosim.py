# ==============================================================================
# test_logic_cosim.py         Whole logic in ngspice through d_cosim
# ==============================================================================
import numpy as np
import pytest

from gamrel import cosim, logic_cosim, measure, spice

# divider edges 0.5 ns after the reference, as in lock behind the DTC offset
REFERENCE = "vref ref_clk 0 pulse(0 {vdd} 40n 100p 100p 4.9n 10n)"
DIVIDER   = "vdiv div_clk 0 pulse(0 {vdd} 40.5n 100p 100p 4.4n 10n)"
REFD      = "vrefd refd_clk 0 pulse(0 {vdd} 40.6n 100p 100p 4.9n 10n)"
RESET     = "vreset rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})"
OUTPUTS   = [f"p{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(9)] + ["pump_on", "preset", "lock"]


def block_run(tmp_path, settings):
    corner = spice.dev_corner("tt", [], tmp_path)
    block = logic_cosim.logic_block(tmp_path, settings)
    body = "\n".join(["vsupply vdd 0 {vdd}", REFERENCE, DIVIDER, REFD, "vearly early 0 0", RESET,
                      f"xlogic ref_clk refd_clk div_clk rst_n early {' '.join(OUTPUTS)} vdd 0 gamrel_logic_block"])
    probes = " ".join(f"v({node})" for node in ["div_clk", "refd_clk"] + OUTPUTS)
    control = f"tran 1p 130n 0 20p\nwrdata block.txt {probes}"
    log = spice.run(spice.deck(corner, "logic block", body, control, std_cells=True, includes=[block]),
                    tmp_path, "block")
    t, values = cosim.read_trace(tmp_path / "block.txt", 2 + len(OUTPUTS))
    traces = dict(divider=values[0], refd=values[1], modulus=values[2:6], code=values[6:15])
    return log, t, traces, dict(zip(("pump_on", "preset", "lock"), values[15:]))


def word(bits, t, when, level=0.9):
    return sum(int(np.interp(when, t, bit) > level) << index for index, bit in enumerate(bits))


@pytest.fixture(scope="module")
def half_channel(tmp_path_factory):
    settings = logic_cosim.LogicSettings(nint=29, frac=0.5, gain=452.0, ratio=32.0)
    return block_run(tmp_path_factory.mktemp("logic_cosim"), settings)


# ------------------------------------------------------------------------------
# Lock state in ngspice
# ------------------------------------------------------------------------------

def test_logic_is_loaded_in_lock_state_before_the_clocks(half_channel):
    log, t, _, flags = half_channel
    loaded, state = logic_cosim.load_report(log)
    assert state == logic_cosim.STATE_LOCK
    assert 5.1e-9 < loaded < 40e-9
    assert np.interp(35e-9, t, flags["pump_on"]) > 1.7
    assert np.interp(35e-9, t, flags["preset"]) < 0.1
    assert np.interp(125e-9, t, flags["lock"]) < 0.1


def test_words_follow_the_accumulator_from_its_reset(half_channel):
    _, t, traces, _ = half_channel
    modulus, code = traces["modulus"], traces["code"]
    rises = measure.crossings(t, traces["divider"], 0.9, "rise")
    falls = measure.crossings(t, traces["divider"], 0.9, "fall")
    refd_falls = measure.crossings(t, traces["refd"], 0.9, "fall")
    assert rises.size == 9 and falls.size == 9 and refd_falls.size == 9

    # before the first edge the words are the accumulator's reset: 13 and 0
    assert word(modulus, t, 39e-9) == 13 and word(code, t, 39e-9) == 0

    # then as gamrel_frac on the same channel: ratio after each rising edge,
    # code after each falling edge of refd (gain 452, p 32, residue 1/2)
    assert [word(modulus, t, edge + 2e-9) for edge in rises] == [14, 13] * 4 + [14]
    assert [word(code, t, edge + 2e-9) for edge in refd_falls] == [226, 0] * 4 + [226]

    # the divider's falling edge, 0.6 ns before refd's, leaves the code alone
    assert [word(code, t, edge + 0.3e-9) for edge in falls[1:]] == [226, 0] * 4


def test_gain_and_ratio_off_their_reset_values_reach_the_code(tmp_path):
    # gain 179.25 and ratio 30: 89.625 fine steps at residue 1/2, tap 2 and
    # fine 29 (code 93), then 3 and 0 (code 96) as the remainder carries
    log, t, traces, _ = block_run(tmp_path, logic_cosim.LogicSettings(nint=29, frac=0.5, gain=179.25, ratio=30.0))
    assert logic_cosim.load_report(log)[1] == logic_cosim.STATE_LOCK
    falls = measure.crossings(t, traces["refd"], 0.9, "fall")
    assert [word(traces["code"], t, edge + 2e-9) for edge in falls] == [93, 0, 96, 0, 93, 0, 96, 0, 96]


def test_failed_load_is_reported():
    with pytest.raises(spice.SimulationError, match="load failed"):
        logic_cosim.load_report("logic load failed: gain 3616 and ratio 256 live, 1434 and 240 asked\n")


# ------------------------------------------------------------------------------
# Bad settings and builds
# ------------------------------------------------------------------------------

def test_default_settings_are_the_reset_values():
    words = logic_cosim.LogicSettings().words()
    assert words == dict(mode=1, nint=29, frac=0x800000, gain=1515, ratio=236, bank=16, pump=2, step=1, hold=1)


@pytest.mark.parametrize("settings", [dict(nint=15), dict(nint=32), dict(frac=1.0), dict(gain=512.0),
                                      dict(ratio=23.0), dict(ratio=32.5), dict(bank=32), dict(pump_code=8),
                                      dict(pump_code=1.5), dict(lms_step=16)])
def test_bad_settings_fail(settings):
    with pytest.raises(ValueError):
        logic_cosim.LogicSettings(**settings).words()


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing source"):
        logic_cosim.logic_block(tmp_path, logic_cosim.LogicSettings(), sources=[tmp_path / "absent.sv"])


def test_capital_letters_in_the_work_path_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="lower-cases"):
        logic_cosim.logic_block(tmp_path / "Run", logic_cosim.LogicSettings())


@pytest.mark.parametrize("log", ["", "logic loaded at 20551 ps, state 6\nlogic loaded at 20551 ps, state 6\n",
                                 "logic loaded at 2x ps, state 6\n"])
def test_load_report_must_appear_once(log):
    with pytest.raises(spice.SimulationError):
        logic_cosim.load_report(log)
