# ==============================================================================
# test_timing.py              Quick synthesis timing report reader
# ==============================================================================
import pytest

from gamrel import timing
from gamrel.spice import ROOT

REPORT = (ROOT / "tests" / "cases" / "timing_report.txt").read_text()


def path(group, slack, launch=0.0):
    return timing.TimingPath(group, "start", f"end_{slack}", launch, launch + 5.0, launch + 5.0 + slack, slack)


# ------------------------------------------------------------------------------
# Known report
# ------------------------------------------------------------------------------

def test_worst_path_of_each_clock_group():
    report = timing.read_report(REPORT)
    worst = timing.worst_by_group(report["clocks"])
    assert set(worst) == {"div_clk", "ref_clk", "refd_clk"}
    assert worst["div_clk"].delay == pytest.approx(10.0)
    assert worst["div_clk"].slack == pytest.approx(-2.3)
    assert worst["div_clk"].endpoint == "divider_domain.accumulator.code_next[0]$_DFF_PN0_"
    assert worst["ref_clk"].delay == pytest.approx(5.5)
    assert worst["refd_clk"].startpoint == "divider_domain.accumulator.code_next[0]$_DFF_PN0_"


def test_half_cycle_paths_count_from_their_own_edge():
    # The residue launched on the falling edge of ref_d at 4 ns arrives at
    # 7 ns: 3 ns of path and 3.8 ns allowed, not 7 and 7.8.
    report = timing.read_report(REPORT)
    launched = [item for item in report["clocks"] if item.startpoint.startswith("divider_domain.residue_q")]
    assert len(launched) == 1
    assert launched[0].launch == pytest.approx(4.0)
    assert launched[0].delay == pytest.approx(3.0)
    assert launched[0].required - launched[0].launch == pytest.approx(3.8)

    # the code register captures on the falling edge at 4 ns
    code = timing.worst_by_group(report["word"], timing.WORD)["refd_clk"]
    assert code.required == pytest.approx(3.6) and code.delay == pytest.approx(0.7)


def test_word_section_is_read_apart():
    worst = timing.worst_by_group(timing.read_report(REPORT)["word"], timing.WORD)
    assert worst["div_clk"].delay == pytest.approx(6.5)
    assert worst["div_clk"].slack == pytest.approx(1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_least_slack_wins_in_either_order(order):
    paths = [path("div_clk", -0.5), path("div_clk", 0.25), path("ref_clk", 1.0), path("refd_clk", 2.0)][::order]
    worst = timing.worst_by_group(paths)
    assert worst["div_clk"].slack == pytest.approx(-0.5)


def test_table_lists_the_tightest_group_first():
    worst = timing.worst_by_group(timing.read_report(REPORT)["clocks"])
    rows = timing.table(worst).splitlines()
    assert rows[1].startswith("div_clk") and rows[-1].startswith("refd_clk")
    assert "-2.300" in rows[1]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_end_marker_fails():
    with pytest.raises(timing.TimingError, match="cut short"):
        timing.read_report(REPORT.replace(timing.END, ""))


def test_missing_section_fails():
    text = REPORT.split("section word")[0] + timing.END + "\n"
    with pytest.raises(timing.TimingError, match="no section word"):
        timing.read_report(text)


def test_section_without_paths_fails():
    text = REPORT.split("section word")[0] + "section word\nNo paths found.\n\n" + timing.END + "\n"
    with pytest.raises(timing.TimingError, match="holds no path"):
        timing.read_report(text)


def test_missing_group_fails():
    report = timing.read_report(REPORT)
    with pytest.raises(timing.TimingError, match="ref_clk"):
        timing.worst_by_group(report["word"])


@pytest.mark.parametrize("old, new, message", [
    ("           -2.300   slack (VIOLATED)", "           -2.3OO   slack (VIOLATED)", "no slack"),
    ("           10.000   data arrival time\n", "           1O.000   data arrival time\n", "no arrival"),
    ("          -10.000   data arrival time\n", "          -11.000   data arrival time\n", "disagrees"),
    ("Path Group: ref_clk", "Path Group:", "no group"),
    ("           -2.300   slack (VIOLATED)", "            2.300   slack (VIOLATED)", "not required less arrival"),
])
def test_garbled_path_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(timing.TimingError, match=message):
        timing.read_report(REPORT.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_sdc_period_is_the_first_clock():
    assert timing.sdc_period(timing.SDC) == "8.0"


def test_sdc_without_period_fails(tmp_path):
    sdc = tmp_path / "empty.sdc"
    sdc.write_text("set_timing_derate -late 1.05\n")
    with pytest.raises(timing.TimingError, match="no clock period"):
        timing.sdc_period(sdc)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.shutil, "which", lambda name: None)
    with pytest.raises(timing.TimingError, match="not installed"):
        timing.run_tool(["sta", "-exit"], tmp_path / "log", {})


def test_failing_tool_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="failed"):
        timing.run_tool(["false"], tmp_path / "log", {})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(timing.TimingError, match="missing file"):
        timing.settings(tmp_path)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(timing.TimingError, match="must be set"):
        timing.settings(tmp_path)
