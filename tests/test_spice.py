# ==============================================================================
# test_spice.py               ngspice runs that must fail loudly
# ==============================================================================
import subprocess
import sys

import pytest

from gamrel import spice


def test_cosimulation_that_cannot_load_fails(tmp_path):
    corner = spice.dev_corner("tt", [], tmp_path)
    body = "\n".join([
        "vclock clk 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)",
        "aread [clk] [clk_d] threshold",
        ".model threshold adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p",
        "alogic [clk_d] [q] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{tmp_path}/absent.vvp"]',
    ])
    with pytest.raises(spice.SimulationError):
        spice.run(spice.deck(corner, "absent logic", body, "tran 10p 5n"), tmp_path, "absent")


def test_a_clean_run_returns_its_log(tmp_path):
    corner = spice.dev_corner("tt", [], tmp_path)
    body = "vsource a 0 dc 1.2\nxload a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=10"
    log = spice.run(spice.deck(corner, "divider", body, "op\nlet level = v(a)\nprint level"), tmp_path, "clean")
    assert spice.measures(log)["level"] == pytest.approx(1.2)


@pytest.mark.parametrize("line, fatal", [
    ("Warning: singular matrix:  check node xdiv.xcml.vck", False),
    ("Note: Transient op finished successfully", False),
    ("Error: singular matrix", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("run simulation(s) aborted", True),
    ("Instance: a.xlogic.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.", True),
    ("/work/run/gamrel_frac.vvp: Unable to open input file.", True),
])
def test_log_lines_that_void_a_run(line, fatal):
    assert (spice.failure(f"Circuit: test\n{line}\nReference value : 1e-09\n") is not None) == fatal


def test_cpu_minutes_count_this_process_and_finished_children():
    before = spice.cpu_minutes()
    sum(k * k for k in range(200000))
    middle = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    assert middle > before >= 0
    assert spice.cpu_minutes() - middle > 0.1 / 60


CORNER_VARIABLES = dict(SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_COIL_Q="10.5",
                        SIGNOFF_HEADER="/run/header.spice", SIGNOFF_NETLIST="/run/cells.spice",
                        SIGNOFF_DIR="/run")


def test_corner_takes_its_coil_q_from_its_variable(monkeypatch):
    for name, value in CORNER_VARIABLES.items():
        monkeypatch.setenv(name, value)
    corner = spice.corner_from_env()
    assert corner.coil_q == 10.5
    assert corner.vdd == 1.8


def test_corner_without_its_coil_q_fails(monkeypatch):
    for name, value in CORNER_VARIABLES.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_COIL_Q")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_COIL_Q"):
        spice.corner_from_env()


def test_ports_join_continuation_lines(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text("* block\n.subckt other x y\n.ends\n.SUBCKT block a b\n+ c vdd vss w=1\nr1 a b 1k\n.ends\n")
    assert spice.ports(path, "block") == ["a", "b", "c", "vdd", "vss"]
    with pytest.raises(spice.SimulationError):
        spice.ports(path, "absent")


RUSAGE = """Transient iterations = 1014
Transient timepoints = 508
Transient analysis time = 90.5
Transient iterations for the last time point = 0
"""


def test_transient_counts_read_rusage():
    counts = spice.transient_counts("Total iterations = 1017\n" + RUSAGE)
    assert counts == dict(points=508, iterations=1014, seconds=90.5)


def test_transient_counts_without_rusage_fail():
    with pytest.raises(spice.SimulationError):
        spice.transient_counts(RUSAGE.replace("timepoints", "points"))


def test_design_run_reads_the_kit_with_signoffs_front_end(tmp_path):
    corner = spice.dev_corner("tt", [], tmp_path)
    body = "vsource a 0 dc 1.2\nxload a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=10"
    log = spice.run(spice.deck(corner, "divider", body, "op\nlet level = v(a)\nprint level"), tmp_path / "run", "init")
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in init and "set ng_nomodcheck" in init
    assert spice.measures(log)["level"] == pytest.approx(1.2)
