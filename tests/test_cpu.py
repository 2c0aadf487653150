# ==============================================================================
# test_cpu.py                 CPU ledger and ngspice rusage reports
# ==============================================================================
import pytest

from gamrel import cpu, spice


def report(total, transient, ac=0.0):
    return (f"Total iterations = 1017\nTotal analysis time (seconds) = {total}\nMatrix load time = 0.1\n"
            f"Transient analysis time = {transient}\nTransient timepoints = 508\nAC analysis time = {ac}\n")


def span(*reports):
    return "".join(reports) + cpu.SPAN_END + "\n"


class Clock:
    """A CPU clock that the test moves by hand."""

    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def test_control_gets_a_closed_report_before_each_reset_and_at_its_end():
    lines = cpu.with_reports("tran 1n 2n\nreset\ntran 1n 3n").splitlines()
    assert lines == ["tran 1n 2n", "rusage all", f"echo {cpu.SPAN_END}", "reset", "tran 1n 3n", "rusage all",
                     f"echo {cpu.SPAN_END}"]


def test_operating_points_are_the_analysis_time_outside_transients():
    assert cpu.operating_point_seconds(span(report(10.0, 7.5))) == pytest.approx(2.5)
    assert cpu.operating_point_seconds(span(report(10.0, 2.5))) == pytest.approx(7.5)
    assert cpu.operating_point_seconds(span(report(10.0, 2.5, ac=1.0))) == pytest.approx(6.5)


def test_each_span_counts_its_last_report_once():
    # reports inside a span are cumulative; a reset starts the count again
    log = span(report(4.0, 3.0), report(10.0, 7.5)) + span(report(3.0, 1.0))
    assert cpu.operating_point_seconds(log) == pytest.approx(2.5 + 2.0)
    log = span(report(3.0, 1.0)) + span(report(4.0, 3.0), report(10.0, 7.5))
    assert cpu.operating_point_seconds(log) == pytest.approx(2.0 + 2.5)


def test_missing_or_garbled_report_fails():
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(report(10.0, 7.5))
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(span(""))
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(span(report(10.0, 7.5).replace("Transient analysis", "Transient")))
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(span(report("1.0.2", 0.5)))
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(span(report(7.5, 10.0)))
    with pytest.raises(ValueError):
        cpu.operating_point_seconds(span(report(-1.0, 0.0)))


# ------------------------------------------------------------------------------
# Ledger
# ------------------------------------------------------------------------------

def test_groups_and_operating_points_add_up_to_the_whole():
    clock = Clock()
    ledger = cpu.Ledger(clock)
    clock.now = 6.0                                           # before any group: other
    with ledger.group("fits"):
        clock.now += 120.0
        ledger.run(span(report(50.0, 20.0)), 100.0, 200.0)    # 15% of 100 s in operating points
    with ledger.group("main"):
        clock.now += 600.0
        ledger.run(span(report(590.0, 578.0)), 600.0, 600.0)  # 12 s
    clock.now += 54.0
    figures = ledger.figures()
    assert figures["cpu_fits_minutes"] == pytest.approx(1.75)
    assert figures["cpu_main_minutes"] == pytest.approx(9.8)
    assert figures["cpu_operating_points_minutes"] == pytest.approx(0.45)
    assert figures["cpu_other_minutes"] == pytest.approx(1.0)
    assert figures["cpu_minutes"] == pytest.approx(13.0)
    parts = sum(value for name, value in figures.items() if name != "cpu_minutes")
    assert parts == pytest.approx(figures["cpu_minutes"])


def test_operating_points_take_their_share_of_a_slowed_run():
    # on a loaded machine the wall clock runs at twice the CPU time
    for cpu_seconds, wall_seconds, expected in ((5.0, 10.0, 1.25), (10.0, 10.0, 2.5)):
        clock = Clock()
        ledger = cpu.Ledger(clock)
        with ledger.group("main"):
            clock.now += cpu_seconds
            ledger.run(span(report(10.0, 7.5)), cpu_seconds, wall_seconds)
        assert ledger.figures()["cpu_operating_points_minutes"] * 60 == pytest.approx(expected)


def test_report_beyond_its_run_fails():
    ledger = cpu.Ledger(Clock())
    with pytest.raises(ValueError):
        ledger.run(span(report(50.0, 0.0)), 10.0, 20.0)
    with pytest.raises(ValueError):
        ledger.run(span(report(5.0, 0.0)), 10.0, 0.0)


def test_inner_group_takes_its_own_time():
    clock = Clock()
    ledger = cpu.Ledger(clock)
    with ledger.group("fits"):
        clock.now += 10.0
        with ledger.group("aim"):
            clock.now += 30.0
        clock.now += 20.0
    figures = ledger.figures()
    assert figures["cpu_fits_minutes"] == pytest.approx(0.5)
    assert figures["cpu_aim_minutes"] == pytest.approx(0.5)


def test_operating_points_beyond_their_group_fail():
    clock = Clock()
    ledger = cpu.Ledger(clock)
    with ledger.group("fits"):
        clock.now += 10.0
        ledger.run(span(report(50.0, 20.0)), 100.0, 100.0)
    with pytest.raises(ValueError):
        ledger.figures()


def test_reserved_names_are_no_groups():
    ledger = cpu.Ledger(Clock())
    for name in ("", cpu.OTHER, cpu.OPERATING_POINTS):
        with pytest.raises(ValueError):
            with ledger.group(name):
                pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

LADDER = 500


def ladder():
    """A diode ladder driven by a pulse."""
    lines = [".model dl d(is=1e-14)", "vin n0 0 pulse(0 1 1n 1n 1n 50n 100n)"]
    for k in range(LADDER):
        lines += [f"r{k} n{k} n{k + 1} 1k", f"d{k} n{k + 1} 0 dl", f"c{k} n{k + 1} 0 1p"]
    return "\n".join(lines)


def booked(tmp_path, control):
    """Operating-point and other minutes of one run of the ladder, models and cells left out."""
    tmp_path.mkdir(parents=True)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "empty.spice", tmp_path / "empty.spice", tmp_path)
    ledger = cpu.Ledger()
    saved, cpu.LEDGER = cpu.LEDGER, ledger
    try:
        with ledger.group("main"):
            spice.run(spice.deck(corner, "ladder", ladder(), control), tmp_path, "ladder")
    finally:
        cpu.LEDGER = saved
    figures = ledger.figures()
    return figures["cpu_operating_points_minutes"], figures["cpu_main_minutes"]


def test_ngspice_runs_split_into_operating_points_and_transients(tmp_path):
    sweep, rest = booked(tmp_path / "sweep", "dc vin 0 1 0.2m")
    assert sweep > rest
    points, main = booked(tmp_path / "transient", "tran 10p 60n")
    assert main > 10 * points

    # the sweep's span ends at the reset, and still counts
    points, main = booked(tmp_path / "both", "dc vin 0 1 0.2m\nreset\ntran 10p 60n")
    assert points == pytest.approx(sweep, rel=0.5)


def test_run_without_its_report_fails(tmp_path):
    corner = spice.dev_corner("tt", [], tmp_path)
    text = spice.deck(corner, "plain", "vsource a 0 dc 1\nrload a 0 1k", "op").replace(f"echo {cpu.SPAN_END}", "")
    with pytest.raises(spice.SimulationError):
        spice.run(text, tmp_path, "plain")
