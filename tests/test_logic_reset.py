# ==============================================================================
# test_logic_reset.py         Reset test of the whole logic
# ==============================================================================
import pytest

from gamrel import logic_reset

CASES = logic_reset.ROOT / "tests" / "cases"

GOOD_LOG = "\n".join(f"output {name} 0101" for name in logic_reset.OUTPUTS) + "\nreset test done\n"


def test_logic_has_no_unknown_output():
    assert logic_reset.unknown_outputs() == 0


def test_unknown_outputs_are_counted():
    count = logic_reset.unknown_outputs(top="gamrel_logic_reset_x", files=[CASES / "gamrel_logic_reset_x.sv"])
    assert count == 2


def test_log_counts_x_and_z():
    log = GOOD_LOG.replace("output bank 0101", "output bank 01x1").replace("output lock 0101", "output lock z")
    assert logic_reset.count_unknown(log) == 2
    assert logic_reset.count_unknown(GOOD_LOG) == 0


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("output lock 0101\n", ""),
    GOOD_LOG.replace("output vg 0101", "output vg 01?1"),
    GOOD_LOG.replace("reset test done", ""),
    GOOD_LOG + "output lock 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.count_unknown(log)


def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module gamrel_logic (input logic a\nendmodule\n")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.unknown_outputs(files=[broken])
