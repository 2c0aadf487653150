# ==============================================================================
# test_preset_bench.py          Preset settling and worst-level figures
# ==============================================================================
import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
preset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(preset)


def exponential(tau, step=1.2, start=50e-9, stop=1e-6, points=20001):
    t = np.linspace(0, stop, points)
    v = 0.3 + step * np.exp(-np.clip(t - start, 0, None) / tau)
    return t, v


# settling time

def test_settle_time_of_exponential():
    tau = 20e-9
    t, v = exponential(tau)
    expected = tau * math.log(1.2 / 5e-3)
    assert preset.settle_time(t, v, 50e-9, 5e-3) == pytest.approx(expected, rel=0.01)


def test_settle_time_doubles_with_tau():
    short = preset.settle_time(*exponential(20e-9), 50e-9, 5e-3)
    long = preset.settle_time(*exponential(40e-9), 50e-9, 5e-3)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_settle_time_of_falling_and_rising_steps_agree():
    t, v = exponential(20e-9, step=1.2)
    _, w = exponential(20e-9, step=-1.2)
    assert preset.settle_time(t, v, 50e-9, 5e-3) == pytest.approx(preset.settle_time(t, w, 50e-9, 5e-3))


def test_settle_time_rejects_a_moving_trace():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        preset.settle_time(t, t * 1e6, 50e-9, 5e-3)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "start"])
def test_settle_time_rejects_garbled_input(garble):
    t, v = exponential(20e-9)
    start = 50e-9
    if garble == "nan":
        v = v.copy()
        v[500] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "order":
        t = t[::-1]
    else:
        start = 2e-6
    with pytest.raises(ValueError):
        preset.settle_time(t, v, start, 5e-3)


# worst level

def test_worst_in_both_orders():
    assert preset.worst({"low": 0.1, "high": 0.2}) == ("high", 0.2)
    assert preset.worst({"high": 0.2, "low": 0.1}) == ("high", 0.2)


@pytest.mark.parametrize("figures", [{}, {"low": float("nan"), "high": 0.1}])
def test_worst_rejects_empty_or_nan(figures):
    with pytest.raises(ValueError):
        preset.worst(figures)


# figures of one level

def test_preset_figures_error_sign_and_time():
    t, v = exponential(20e-9, step=1.5)
    v = v + 0.02
    figures = preset.preset_figures(t, dict(vpreset=v, vtune=v, plate=v), 1.8, "low", 50e-9)
    assert figures["low_vtune_error_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["low_time_us"] == pytest.approx(1e6 * 20e-9 * math.log(1.5 / 5e-3), rel=0.01)
    high = preset.preset_figures(t, dict(vpreset=v, vtune=v, plate=v), 1.8, "high", 50e-9)
    assert high["high_plate_error_mv"] == pytest.approx(1e3 * (0.32 - 1.5), abs=0.1)


def test_preset_figures_take_the_slower_of_vtune_and_plate():
    t, fast = exponential(10e-9)
    _, slow = exponential(30e-9)
    one = preset.preset_figures(t, dict(vpreset=fast, vtune=fast, plate=slow), 1.8, "mid", 50e-9)
    two = preset.preset_figures(t, dict(vpreset=fast, vtune=slow, plate=fast), 1.8, "mid", 50e-9)
    assert one["mid_time_us"] == pytest.approx(two["mid_time_us"])
    assert one["mid_time_us"] == pytest.approx(1e6 * 30e-9 * math.log(1.2 / 5e-3), rel=0.01)


# ------------------------------------------------------------------------------
# Run at tt
# ------------------------------------------------------------------------------

def test_three_levels_within_the_preset_time_at_typical(tmp_path, capsys):
    corner = preset.spice.dev_corner("tt", preset.CELLS, tmp_path)
    before = preset.spice.cpu_minutes()
    figures = preset.measure_corner(corner)
    minutes = preset.spice.cpu_minutes() - before
    with capsys.disabled():
        print(f"\npreset run at tt: " + ", ".join(f"{level} {figures[f'{level}_time_us']:.3f} us"
                                                 for level in preset.LEVELS) + f", cpu_minutes = {minutes:.2f}")
    assert set(preset.LEVELS) == {"low", "mid", "high"}
    assert figures["preset_time_us"] <= preset.TIME_LIMIT * 1e6


# verify presets with the pump as synth wires it

def verify_readings(pulses):
    """Readings of one channel at both levels and codes, the given PFD pulses on the high level at code 7."""
    quiet = dict(vtune_v=0.32, up_pulses=0, dn_pulses=0)
    return {"2p90": {"low": {2: dict(quiet), 7: dict(quiet)},
                     "high": {2: dict(quiet, vtune_v=1.487), 7: dict(quiet, vtune_v=1.45, up_pulses=pulses,
                                                                     dn_pulses=pulses)}}}


@pytest.mark.parametrize("pulses, verdict", [(0, "pass"), (1, "FAIL"), (3, "FAIL")])
def test_verify_check_fails_on_any_pulse(monkeypatch, tmp_path, pulses, verdict):
    asked = []

    def presets(corner, cases, workdir, levels):
        asked.append((cases, levels))
        return verify_readings(pulses)

    monkeypatch.setattr(preset.verify_preset, "verify_presets", presets)
    corner = type("Corner", (), {"workdir": tmp_path})()
    figures = preset.verify_check(corner)
    assert figures["verify_pulses"] == 2 * pulses
    assert figures["verify_presets"] == verdict
    assert figures["verify_vtune_v_2p90_high_code7"] == pytest.approx(1.45)
    assert figures["verify_vtune_v_2p90_low_code2"] == pytest.approx(0.32)
    assert asked == [(preset.VERIFY_CASE, ("high",))]


def test_check_needs_the_verify_run(monkeypatch):
    monkeypatch.setattr("sys.argv", ["preset.py", "--check", "--corner", "tt"])
    with pytest.raises(SystemExit):
        preset.main()


def test_pump_on_fault_ties_the_detector_to_the_supply(tmp_path):
    patch = ROOT / "tests" / "faults" / "pump_on_unwired.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "synth.spice").write_text((ROOT / "circuits" / "synth.spice").read_text())
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    words = next(line.split() for line in (tmp_path / "circuits" / "synth.spice").read_text().splitlines()
                 if line.startswith("xpfd"))
    assert words[1:4] == ["refd", "div", "vdd"]
    original = next(line.split() for line in (ROOT / "circuits" / "synth.spice").read_text().splitlines()
                    if line.startswith("xpfd"))
    assert original[3] == "pump_on"
