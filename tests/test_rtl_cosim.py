# ==============================================================================
# test_rtl_cosim.py           Logic block in ngspice through d_cosim
# ==============================================================================
import numpy as np
import pytest

from gamrel import cosim, measure, spice

CLOCK = "vclock clk 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)"
REFD  = "vrefd refd 0 pulse(0 {vdd} 21n 100p 100p 4.9n 10n)"
RESET = "vreset rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})"


def block_run(tmp_path, settings):
    corner = spice.dev_corner("tt", [], tmp_path)
    block = cosim.frac_block(tmp_path, settings)
    outputs = " ".join(f"p{bit}" for bit in range(4)) + " " + " ".join(f"c{bit}" for bit in range(9))
    body = "\n".join(["vsupply vdd 0 {vdd}", CLOCK, REFD, RESET,
                      f"xlogic clk refd rst_n {outputs} vdd 0 gamrel_frac"])
    probes = " ".join(f"v({node})" for node in ["clk", "refd"] + outputs.split())
    control = f"tran 1p 100n 0 20p\nwrdata block.txt {probes}"
    spice.run(spice.deck(corner, "logic block", body, control, std_cells=True, includes=[block]),
              tmp_path, "block")
    t, values = cosim.read_trace(tmp_path / "block.txt", 15)
    return t, values[0], values[1], values[2:6], values[6:]


def word(bits, t, when, level):
    return sum(int(np.interp(when, t, bit) > level) << index for index, bit in enumerate(bits))


def test_block_drives_ratio_and_code(tmp_path):
    t, clk, refd, modulus, code = block_run(tmp_path, cosim.FracSettings(nint=29, frac=0.5))
    level = 0.9
    rises = measure.crossings(t, clk, level, "rise")
    falls = measure.crossings(t, clk, level, "fall")
    refd_falls = measure.crossings(t, refd, level, "fall")
    assert rises.size == 8 and falls.size == 8 and refd_falls.size == 8

    # ratio sequence after each rising edge, code after each falling edge of refd
    assert [word(modulus, t, edge + 2e-9, level) for edge in rises] == [14, 13] * 4
    assert [word(code, t, edge + 2e-9, level) for edge in refd_falls] == [226, 0] * 4

    # the code holds from the rising edge through the divider's falling edge
    # until refd falls
    assert [word(code, t, edge + 2e-9, level) for edge in rises[1:]] == [226, 0, 226, 0, 226, 0, 226]
    assert [word(code, t, edge + 0.5e-9, level) for edge in falls[1:]] == [226, 0, 226, 0, 226, 0, 226]


def test_modulus_settles_within_two_ns(tmp_path):
    t, clk, _, modulus, _ = block_run(tmp_path, cosim.FracSettings(nint=29, frac=0.5))
    rises = measure.crossings(t, clk, 0.9, "rise")
    changes = np.concatenate([measure.crossings(t, bit, 0.9, "both") for bit in modulus])
    # the ratio holds at 29 over the first edge and alternates after it
    delays = [np.min(changes[changes > edge]) - edge for edge in rises[1:-1]]
    assert 0 < min(delays) and max(delays) < 2e-9


def test_reset_gives_ratio_29_and_code_zero(tmp_path):
    t, _, _, modulus, code = block_run(tmp_path, cosim.FracSettings(nint=30, frac=0.25))
    assert word(modulus, t, 15e-9, 0.9) == 13
    assert word(code, t, 15e-9, 0.9) == 0


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing source"):
        cosim.frac_block(tmp_path, cosim.FracSettings(), sources=[tmp_path / "absent.sv"])


def test_capital_letters_in_the_work_path_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="lower-cases"):
        cosim.frac_block(tmp_path / "Run", cosim.FracSettings())
