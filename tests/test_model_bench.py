# ==============================================================================
# test_model_bench.py         Model bench: band choice, pump code, record
# ==============================================================================
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import gamrel_model
from gamrel import jitter
from gamrel_model import band, store
from gamrel_model.logic import ONE

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model")


# ------------------------------------------------------------------------------
# Band search and verify
# ------------------------------------------------------------------------------

def falling_bank(step_hz=44e6, top_hz=3.40e9):
    return top_hz - step_hz * np.arange(32)


@pytest.mark.parametrize("top, target, expected", [(3.40e9, 2.94e9, 10), (3.40e9, 2.97e9, 9), (3.00e9, 3.02e9, 0),
                                                   (3.40e9, 2.0e9, 31)])
def test_search_lands_on_last_fast_code(top, target, expected):
    # code c runs at 3.40 GHz - 44 MHz c, four counts (11.3 MHz each) a code; the
    # search keeps the largest code still above the target
    nint, frac = model.channel_word(target)
    assert band.band_search(falling_bank(top_hz=top), nint, frac) == expected


def test_search_needs_every_code():
    with pytest.raises(ValueError):
        band.band_search(falling_bank()[:31], 29, 0)
    with pytest.raises(ValueError):
        band.band_search(np.r_[falling_bank()[:31], np.nan], 29, 0)


def test_counts_and_verify_move():
    # 512 cycles at Nint 29: 2.90 GHz counts 512, 2.9566 GHz counts 521.99
    assert band.window_count(2.90e9, 29, 9) == 512
    assert band.window_count(2.9566e9, 29, 9) == 521
    nint, frac = model.channel_word(2.95e9)
    low, high = band.window_count(2.92e9, nint, 9), band.window_count(2.98e9, nint, 9)
    assert band.verify_move(low, high, nint, frac) == 0
    assert band.verify_move(high, low, nint, frac) == 0
    low, high = band.window_count(2.945e9, nint, 9), band.window_count(3.005e9, nint, 9)
    assert band.verify_move(low, high, nint, frac) == 1
    low, high = band.window_count(2.895e9, nint, 9), band.window_count(2.955e9, nint, 9)
    assert band.verify_move(low, high, nint, frac) == -1


@pytest.mark.parametrize("target_hz, expected", [(2.936e9, 2), (2.9015e9, 4), (2.9705e9, 4)])
def test_pump_choice_reads_the_verify_levels(target_hz, expected):
    # 2.90 to 2.972 GHz counts 512 to 524 at Nint 29: the middle of the span
    # (shape 18/16) takes code 2 and either end (shape 13/16) code 4
    curve = dict(vtune=np.array([0.3, 0.9, 1.5]), f_hz=np.array([2.90e9, 2.94e9, 2.972e9]))
    assert model.pump_choice(curve, target_hz) == expected


def test_pump_current_scales_with_code():
    assert band.pump_current(2, 500e-6) == pytest.approx(500e-6)
    assert band.pump_current(0, 500e-6) == pytest.approx(250e-6)
    assert band.pump_current(7, 500e-6) == pytest.approx(1125e-6)
    with pytest.raises(ValueError):
        band.pump_current(8, 500e-6)


def test_centre_frequencies_follow_the_tank():
    # 1/f^2 linear in the code: a tank of C0 + c x code read at five codes gives every code
    codes = np.array([0, 8, 16, 24, 31])
    capacitance = 1.0 + 0.02 * np.arange(32)
    truth = 3.4e9 / np.sqrt(capacitance)
    found = model.centre_frequencies(codes, truth[codes])
    assert found == pytest.approx(truth, rel=1e-9)
    with pytest.raises(Exception):
        model.centre_frequencies(codes, truth[codes][::-1])


def test_channel_words():
    assert model.channel_word(2.90e9) == (29, 0)
    assert model.channel_word(3.04e9) == (30, round(0.4 * ONE))
    assert model.channel_word(2.97e9) == (29, round(0.7 * ONE))


# ------------------------------------------------------------------------------
# Parameter record
# ------------------------------------------------------------------------------

def record():
    params = gamrel_model.LoopParams(icp_a=510e-6, c3=0.61e-12, kvco_hz_v=66e6, n_div=29.7,
                                     f_vtune=(np.array([0.3, 0.9, 1.5]), np.array([2.93e9, 2.97e9, 3.0e9])))
    common = {name: getattr(params, name) for name in store.COMMON_FIELDS}
    channel = dict(icp_a=params.icp_a, c3=params.c3, kvco_hz_v=params.kvco_hz_v, n_div=params.n_div,
                   f_vtune=params.f_vtune, bank_code=18)
    return params, store.parameter_record("tt", "unknown", common, {"2.97": channel})


def test_record_round_trip(tmp_path):
    params, data = record()
    path = tmp_path / "model_params.json"
    store.write_params(path, data)
    loaded = gamrel_model.load_params(path, "2.97")
    assert loaded.icp_a == params.icp_a and loaded.c3 == params.c3 and loaded.n_div == params.n_div
    assert np.array_equal(loaded.dtc_table(), params.dtc_table())
    assert gamrel_model.bandwidth_margin(loaded) == pytest.approx(gamrel_model.bandwidth_margin(params))
    assert json.loads(path.read_text())["corner"] == "tt"


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("format"),
    lambda data: data["common"].pop("r1"),
    lambda data: data["channels"]["2.97"].pop("kvco_hz_v"),
    lambda data: data["channels"]["2.97"].update(f_vtune={"vtune": [0.3]}),
    lambda data: data["common"].update(c1=-1.0),
    lambda data: data["common"].update(dtc_table_s=[1e-12] * 511),
])
def test_garbled_record_fails(damage):
    _, data = record()
    data = json.loads(json.dumps(data))
    damage(data)
    with pytest.raises(ValueError):
        gamrel_model.load_params(data, "2.97")


def test_missing_channel_or_text_fails(tmp_path):
    _, data = record()
    with pytest.raises(ValueError):
        gamrel_model.load_params(data, "2.90")
    path = tmp_path / "broken.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        gamrel_model.load_params(path, "2.97")


# ------------------------------------------------------------------------------
# Phase noise plot
# ------------------------------------------------------------------------------

def test_phase_noise_plot_is_small_png(tmp_path):
    freq = np.array([1e3, 1e8])
    sources = {"oscillator": ("vco_dbc", freq, np.array([-60.0, -160.0])),
               "pump": ("pump_a2", freq, np.array([1e-23, 1e-23]))}
    path = tmp_path / "phase_noise_tt.png"
    jitter.plot_phase_noise(path, gamrel_model.LoopParams(), sources)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 150_000
    with pytest.raises(ValueError):
        jitter.plot_phase_noise(tmp_path / "empty.png", gamrel_model.LoopParams(), {})


def test_bench_without_corner_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "model.py")], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "corner variable" in result.stderr
    assert "bandwidth_mhz" not in result.stdout
