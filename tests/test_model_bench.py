# ==============================================================================
# test_model_bench.py         Model bench: band choice, pump code, record
# ==============================================================================
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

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


def sample_curve():
    return dict(vtune=np.array([0.3, 0.9, 1.5]), f_hz=np.array([2.90e9, 2.94e9, 2.972e9]))


@pytest.mark.parametrize("target_hz, expected", [(2.936e9, 2), (2.9015e9, 3), (2.9705e9, 3)])
def test_pump_choice_reads_the_verify_levels(target_hz, expected):
    # levels at the curve's ends: 2.90 to 2.972 GHz counts 512 to 524 at Nint 29,
    # the middle of the span (shape 18/16) takes code 2 and either end (shape 13/16) code 3
    assert model.pump_choice(sample_curve(), target_hz, (0.3, 1.5)) == expected


def test_verify_counts_are_taken_at_the_preset_levels():
    # 0.6 V reads 2.92 GHz (515.5 counts) and 1.2 V reads 2.956 GHz (521.9), against 512 and 524 at the ends
    assert model.verify_counts(sample_curve(), 29, (0.6, 1.2)) == [515, 521]
    assert model.verify_counts(sample_curve(), 29, (0.3, 1.5)) == [512, 524]
    assert model.verify_counts(sample_curve(), 29, (0.6, 1.2), (1, 0)) == [516, 521]
    assert model.verify_counts(sample_curve(), 29, (0.6, 1.2), (0, 1)) == [515, 522]
    assert model.verify_counts(sample_curve(), 29, (0.6, 1.2), (1, 1)) == [516, 522]


@pytest.mark.parametrize("offsets, expected", [((0, 0), 5), ((1, 0), 6), ((0, 1), 4), ((1, 1), 5)])
def test_pump_choice_at_the_preset_levels_and_window_phase(offsets, expected):
    # counts 515 to 521 put 2.936 GHz in the fifth eighth (shape 18/16): a span of
    # 6 x 29 takes code 5, 5 x 29 code 6 and 7 x 29 code 4; the curve's ends take code 2
    nint, frac = model.channel_word(2.936e9)
    counts = [515 + offsets[0], 521 + offsets[1]]
    assert model.pump_choice(sample_curve(), 2.936e9, (0.6, 1.2), offsets) == expected
    assert band.pump_code(*counts, nint, frac) == expected
    ends = band.pump_code(512 + offsets[0], 524 + offsets[1], nint, frac)
    assert model.pump_choice(sample_curve(), 2.936e9, (0.3, 1.5), offsets) == ends != expected


@pytest.mark.parametrize("levels, offsets", [((0.6, 1.2), (2, 0)), ((0.6, 1.2), (0, -1)), ((0.2, 1.2), (0, 0)),
                                             ((0.6, 1.6), (0, 0)), ((1.2, 0.6), (0, 0)), ((0.9, 0.9), (0, 0))])
def test_verify_counts_outside_the_curve_or_phase_fail(levels, offsets):
    with pytest.raises(ValueError):
        model.verify_counts(sample_curve(), 29, levels, offsets)
    with pytest.raises(ValueError):
        model.pump_choice(sample_curve(), 2.936e9, levels, offsets)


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
# Verify presets
# ------------------------------------------------------------------------------

def test_preset_cases_take_each_channel_s_curve_ends_and_modulus():
    curves = {code: dict(vtune=np.linspace(0.3, 1.5, 5), f_hz=np.linspace(2.80e9, 2.90e9, 5) + 1e7 * code)
              for code in (9, 14, 20)}
    codes = {"2.90": 14, "2.97": 9, "3.04": 9}
    cases = model.preset_cases(curves, codes)
    assert cases == {"2p90": dict(low=2.94e9, high=3.04e9, nint=29),
                     "2p97": dict(low=2.89e9, high=2.99e9, nint=29),
                     "3p04": dict(low=2.89e9, high=2.99e9, nint=30)}
    assert all(isinstance(case["low"], float) and isinstance(case["nint"], int) for case in cases.values())


def test_print_presets_reports_each_reading_and_the_pulses_in_all(capsys):
    presets = {"2p90": {"low": {2: dict(vtune_v=0.32081, up_pulses=0, dn_pulses=1),
                                7: dict(vtune_v=0.32219, up_pulses=2, dn_pulses=0)},
                        "high": {2: dict(vtune_v=1.48702, up_pulses=0, dn_pulses=0),
                                 7: dict(vtune_v=1.48544, up_pulses=0, dn_pulses=0)}},
               "3p04": {"low": {2: dict(vtune_v=0.31990, up_pulses=0, dn_pulses=0),
                                7: dict(vtune_v=0.32000, up_pulses=0, dn_pulses=0)},
                        "high": {2: dict(vtune_v=1.48800, up_pulses=0, dn_pulses=3),
                                 7: dict(vtune_v=1.48100, up_pulses=4, dn_pulses=0)}}}
    model.print_presets(presets)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 17
    assert "verify_vtune_v_2p90_low_code2 = 0.3208" in lines
    assert "verify_vtune_v_2p90_low_code7 = 0.3222" in lines
    assert "verify_vtune_v_3p04_high_code7 = 1.4810" in lines
    assert "verify_pulses_2p90_low_code2 = 1" in lines and "verify_pulses_2p90_low_code7 = 2" in lines
    assert "verify_pulses_3p04_high_code2 = 3" in lines and "verify_pulses_3p04_high_code7 = 4" in lines
    assert lines[-1] == "verify_pulses = 10"


# ------------------------------------------------------------------------------
# Every channel of the band
# ------------------------------------------------------------------------------

def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(value)
    return values


BAND_KEYS = [(f_hz, phase) for f_hz in (2.90e9, 2.97e9, 3.04e9) for phase in model.WINDOW_PHASES]


@pytest.mark.parametrize("low, high, margin", [(1, 10, 6), (10, 1, 11), (11, 0, 4)])
def test_print_band_finds_the_worst_where_it_falls(capsys, low, high, margin):
    # twelve unequal figures; the lowest and highest bandwidth and the lowest margin at the given places
    figures = {key: (2.0e6 + 0.01e6 * index, 62.0 + 0.1 * index, 2 + index % 3) for index, key in enumerate(BAND_KEYS)}
    figures[BAND_KEYS[low]] = (1.6e6, 63.0, 1)
    figures[BAND_KEYS[high]] = (2.7e6, 61.0, 5)
    figures[BAND_KEYS[margin]] = (2.05e6, 54.5, 3)
    model.print_band(figures)
    values = printed(capsys.readouterr().out)
    assert values["bandwidth_mhz"] == ["1.6000", "2.7000"]
    assert values["phase_margin_deg"] == ["54.500"]
    for tag, index, value in (("band_bandwidth_low_mhz", low, "1.6000"), ("band_bandwidth_high_mhz", high, "2.7000"),
                              ("band_phase_margin_deg", margin, "54.5000")):
        f_hz, phase = BAND_KEYS[index]
        assert values[tag] == [value]
        assert values[f"{tag}_channel_ghz"] == [f"{f_hz / 1e9:.4f}"]
        assert values[f"{tag}_window_phase"] == [f"{phase[0]}{phase[1]}"]
    assert values["band_channels"] == ["3"]
    assert values["band_pump_code_lowest"] == ["1"] and values["band_pump_code_highest"] == ["5"]


def test_band_figures_evaluate_every_channel_and_window_phase(monkeypatch):
    calls = []
    source = {"record": "stub"}

    def channel_point(record, channel_hz, count_offsets=(0, 0)):
        assert record is source
        calls.append((float(channel_hz), tuple(count_offsets)))
        return SimpleNamespace(params=(float(channel_hz), tuple(count_offsets)), pump_code=sum(count_offsets))

    def bandwidth_margin(params):
        channel_hz, (low, high) = params
        return channel_hz / 1e3 + 100 * low + 10 * high, 60.0 + low - high

    monkeypatch.setattr(model, "gamrel_model", SimpleNamespace(channel_point=channel_point,
                                                               bandwidth_margin=bandwidth_margin))
    figures = model.band_figures(source, channels=[2.95e9, 3.01e9])
    assert sorted(calls) == sorted(figures) == sorted((f_hz, phase) for f_hz in (2.95e9, 3.01e9)
                                                      for phase in model.WINDOW_PHASES)
    assert figures[2.95e9, (1, 0)] == (2.95e6 + 100, 61.0, 1)
    assert figures[3.01e9, (0, 1)] == (3.01e6 + 10, 59.0, 1)
    assert figures[3.01e9, (1, 1)] == (3.01e6 + 110, 60.0, 2)

    # the band's every channel at 1 MHz, its ends included, each at four phases
    calls.clear()
    figures = model.band_figures(source)
    channels = sorted({f_hz for f_hz, _ in figures})
    assert len(channels) == 141 and len(figures) == 141 * 4 == len(set(calls))
    assert channels[0] == 2.90e9 and channels[-1] == 3.04e9
    assert np.diff(channels) == pytest.approx(1e6, abs=1e-3)
    assert {phase for _, phase in figures} == {(0, 0), (0, 1), (1, 0), (1, 1)}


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
