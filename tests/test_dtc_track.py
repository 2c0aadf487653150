# ==============================================================================
# test_dtc_track.py           Fine unit sweep decks and per-unit delay
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

from gamrel import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dtc_track", ROOT / "benches" / "sweeps" / "dtc_track.py")
dtc_track = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_track)


def driver_input(text):
    return next(line.split()[2] for line in text.splitlines() if line.startswith("xpd "))


def unit_lines(text):
    return [line for line in text.splitlines() if line.startswith("xu")]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def source(text):
    return next(line for line in text.splitlines() if line.startswith("vin "))


def test_each_unit_sits_on_its_own_edge():
    # The line's sixth node drives the fine node and moves with the input, so a
    # falling input puts a rising edge on the PMOS units
    for unit in dtc_track.UNIT_TYPES:
        assert driver_input(dtc_track.body(unit, 1.8, True)) == "a6"
    assert "pulse(1.8 0 " in source(dtc_track.body("pmos", 1.8, True))
    assert "pulse(0 1.8 " in source(dtc_track.body("nmos", 1.8, True))
    assert "pulse(0 1.8 " in source(dtc_track.body("mim", 1.8, True))


def test_delays_are_read_on_the_line_edge(monkeypatch, tmp_path):
    decks = []

    def capture(text, workdir, name, stops=False):
        decks.append(text)
        path = 1.0e-10 if len(decks) % 2 else 1.3e-10
        return f"tap = 6.0e-11\npath = {path:.3e}\n"

    monkeypatch.setattr(spice, "run", capture)
    dtc_track.run("tt", "pmos", tmp_path)
    dtc_track.run("tt", "nmos", tmp_path)
    assert "targ v(out) val=0.9 fall=1" in decks[0] and "targ v(a4) val=0.9 fall=1" in decks[0]
    assert "targ v(out) val=0.9 rise=1" in decks[2] and "targ v(a4) val=0.9 rise=1" in decks[2]


def test_set_level_inverts_the_unit_channel():
    assert "vx x 0 1.8" in dtc_track.body("pmos", 1.8, True)
    assert "vx x 0 0" in dtc_track.body("pmos", 1.8, False)
    assert "vx x 0 0" in dtc_track.body("nmos", 1.8, True)
    assert "vx x 0 1.8" in dtc_track.body("nmos", 1.8, False)


def test_unit_counts():
    for unit in ("pmos", "nmos"):
        assert len(unit_lines(dtc_track.body(unit, 1.8, True))) == dtc_track.UNITS
        assert len(unit_lines(dtc_track.body(unit, 1.8, False))) == dtc_track.UNITS
    assert len(unit_lines(dtc_track.body("mim", 1.8, True))) == dtc_track.UNITS
    assert unit_lines(dtc_track.body("mim", 1.8, False)) == []


# ------------------------------------------------------------------------------
# Per-unit delay
# ------------------------------------------------------------------------------

def fake_runs(monkeypatch, paths):
    """spice.run stand-in that reports a 60 ps tap and the given path delays, unset run first."""
    logs = iter(f"tap = 6.0e-11\npath = {path:.6e}\n" for path in paths)
    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: next(logs))


def test_known_tap_and_unit(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [100e-12, 132e-12])
    tap, per_unit = dtc_track.run("tt", "pmos", tmp_path)
    assert tap == pytest.approx(60e-12)
    assert per_unit == pytest.approx(2e-12)


def test_unit_that_takes_delay_away_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [132e-12, 100e-12])
    with pytest.raises(spice.SimulationError):
        dtc_track.run("ss_cold", "nmos", tmp_path)


def test_missing_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: "tap = 6.0e-11\n")
    with pytest.raises(spice.SimulationError):
        dtc_track.run("tt", "pmos", tmp_path)
