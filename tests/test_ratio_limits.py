# ==============================================================================
# test_ratio_limits.py        Tap ratio limits in RTL, model and benches
# ==============================================================================
import importlib.util
import re

import pytest

from gamrel import logic_cosim, reset_table
from gamrel.spice import ROOT
from gamrel_model import logic
from gamrel_model.registers import RESET

# fine steps a tap that the drawn converter spans at some corner or crossing
TAPS_IN_USE = (29.0, 31.5)


def rtl_limits(path, width):
    """(RATIO_MIN, RATIO_MAX) localparams of one RTL file."""
    text = (ROOT / "rtl" / path).read_text()
    found = [re.search(rf"localparam logic(?: signed)? \[\d+:0\] {name}\s*=\s*{width}'s?d(\d+);", text)
             for name in ("RATIO_MIN", "RATIO_MAX")]
    if not all(found):
        raise ValueError(f"{path}: RATIO_MIN or RATIO_MAX not found")
    return tuple(int(match.group(1)) for match in found)


def loop_bench_limits():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return tuple(round(value * 8) for value in module.RATIO_LIMITS)


def test_every_copy_of_the_limits_agrees():
    limits = (logic.RATIO_MIN, logic.RATIO_MAX)
    assert rtl_limits("gamrel_lms.sv", 11) == limits
    assert rtl_limits("gamrel_regs.sv", 9) == limits
    assert reset_table.CLAMPS["ratio"] == limits
    assert loop_bench_limits() == limits
    for ratio, allowed in ((limits[0], True), (limits[1], True), (limits[0] - 1, False), (limits[1] + 1, False)):
        settings = logic_cosim.LogicSettings(ratio=ratio / 8)
        if allowed:
            assert settings.words()["ratio"] == ratio
        else:
            with pytest.raises(ValueError):
                settings.words()


def test_limits_hold_the_taps_in_use_with_room():
    # 6.3 fixed point; the top is the fine field's 32 codes, which no ratio may pass
    low, high = (round(8 * steps) for steps in TAPS_IN_USE)
    assert logic.RATIO_MIN < low and high < logic.RATIO_MAX == 32 * 8
    assert low <= RESET["ratio"] <= high


def test_missing_limit_fails():
    with pytest.raises(ValueError):
        rtl_limits("gamrel_sequencer.sv", 9)
