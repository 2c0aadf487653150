# ==============================================================================
# test_model_package.py       Packaged model: channels, report, command line
# ==============================================================================
import copy
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

import gamrel_model
from gamrel import model_params
from gamrel_model import band, channel, store
from gamrel_model.__main__ import main as command
from gamrel_model.logic import ONE
from gamrel_model.report import moved_band

ROOT    = Path(__file__).resolve().parent.parent
RECORD  = ROOT / "tests" / "cases" / "model_params_tt.json"
U_CODE  = 0.010                  # 1/f^2 rise per bank code, of code 17's at vdd/2
U_VOLT  = -0.042                 # 1/f^2 change per volt of vtune
F_17    = 2.98e9
VTUNES  = np.linspace(0.3, 1.5, 7)


def bench():
    spec = importlib.util.spec_from_file_location("bench_model_package", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def committed():
    return json.loads(RECORD.read_text())


# ------------------------------------------------------------------------------
# A record whose tank adds the bank and the varactor exactly
# ------------------------------------------------------------------------------

def inverse(code, vtune):
    return (1 + U_CODE * (code - 17) + U_VOLT * (np.asarray(vtune) - 0.9)) / F_17 ** 2


def load(channel_index, vtune):
    return 0.40e-12 + 0.10e-12 * (vtune - 0.9) + 0.03e-12 * channel_index


def unit_current(channel_index):
    return 127e-6 + 1e-6 * channel_index


def synthetic(scan_high_hz=10e6, levels=((0.3208, 1.487),) * 3):
    """Three stored channels on codes from the search, their curves exact, and the scan about scan_high_hz above.

    The scan's offset is one capacitance at every code, so that the curves
    of the codes between and beyond are exact too.
    """
    centre = 1 / np.sqrt(inverse(np.arange(32), 0.9) - 2 * scan_high_hz / F_17 ** 3)
    common = {name: getattr(gamrel_model.LoopParams(), name) for name in store.COMMON_FIELDS}
    common["c3_filter"] = 0.3e-12
    channels = {}
    for index, (key, f_hz) in enumerate((("2.90", 2.90e9), ("2.97", 2.97e9), ("3.04", 3.04e9))):
        nint, frac = channel.channel_word(f_hz)
        code = band.band_search(centre, nint, frac)
        vtune = VTUNES + 0.001 * index
        curve = 1 / np.sqrt(inverse(code, vtune))
        lock = float(np.interp(f_hz, curve, vtune))
        tags = [0.45, lock, 1.35]
        channels[key] = dict(icp_a=unit_current(index) * 4, c3=0.3e-12 + load(index, lock), kvco_hz_v=60e6,
                             n_div=f_hz / 100e6, f_vtune=(vtune, curve), bank_code=code, pump_code=2,
                             lock_range=dict(vtune=tags, load_f=[load(index, v) for v in tags],
                                             icp_up_a=[unit_current(index) * 4] * 3,
                                             icp_dn_a=[unit_current(index) * 4 * 0.96] * 3, pump_code=[2] * 3),
                             verify_vtune_v=list(levels[index]))
    freq = np.logspace(4, np.log10(5e7), 11)
    sources = {"oscillator": ("vco_dbc", freq, -80 - 20 * np.log10(freq / 1e4))}
    return store.parameter_record("tt", "0" * 40, common, channels, vdd=1.8, band_centre_hz=centre,
                                  sources=sources, noise_channel="2.97")


# ------------------------------------------------------------------------------
# Band curve of any code
# ------------------------------------------------------------------------------

def test_curve_between_measured_codes_is_the_tank_s():
    record = synthetic()
    codes = sorted(channel.measured_curves(record))
    assert len(codes) == 3 and codes[0] < codes[1] < codes[2]
    for code in range(codes[0] - 2, codes[-1] + 3):
        vtune, f_hz = channel.band_curve(record, code)
        assert np.allclose(1 / f_hz ** 2, inverse(code, vtune), rtol=1e-12, atol=0)


def test_curve_follows_the_scan_between_measured_codes():
    # a scan 4 MHz slower at one code between the measured ones moves that code alone
    record = synthetic()
    codes = sorted(channel.measured_curves(record))
    between = (codes[0] + codes[1]) // 2
    assert codes[0] < between < codes[1]
    bumped = copy.deepcopy(record)
    bumped["band"]["centre_hz"][between] -= 4e6
    scan = np.array(record["band"]["centre_hz"])
    vtune, f_hz = channel.band_curve(bumped, between)
    moved = 1 / (scan[between] - 4e6) ** 2 - 1 / scan[between] ** 2
    assert np.allclose(1 / f_hz ** 2 - inverse(between, vtune), moved, rtol=1e-9, atol=0)
    assert np.all(np.abs(f_hz - 1 / np.sqrt(inverse(between, vtune)) + 4e6) < 0.2e6)
    for code in (between - 1, between + 1):
        vtune, f_hz = channel.band_curve(bumped, code)
        assert np.allclose(1 / f_hz ** 2, inverse(code, vtune), rtol=1e-12, atol=0)


def test_measured_code_keeps_its_curve():
    record = committed()
    for key, entry in record["channels"].items():
        vtune, f_hz = channel.band_curve(record, entry["bank_code"])
        assert np.array_equal(f_hz, entry["f_vtune"]["f_hz"]) and np.array_equal(vtune, entry["f_vtune"]["vtune"])


def test_curve_left_out_is_found_from_its_neighbours():
    # the middle channel's measured code, from the scan and the two outer codes alone
    record = committed()
    middle = record["channels"]["2.97"]
    outer = {entry["bank_code"]: (np.array(entry["f_vtune"]["vtune"]), np.array(entry["f_vtune"]["f_hz"]))
             for key, entry in record["channels"].items() if key != "2.97"}
    vtune, f_hz = channel.band_curve(record, middle["bank_code"], outer)
    measured = np.interp(vtune, middle["f_vtune"]["vtune"], middle["f_vtune"]["f_hz"])
    assert np.max(np.abs(f_hz - measured)) < 5e6


def test_bank_code_outside_the_bank_fails():
    for code in (-1, 32, 2.5, True):
        with pytest.raises(ValueError):
            channel.band_curve(synthetic(), code)


# ------------------------------------------------------------------------------
# Any channel
# ------------------------------------------------------------------------------

def test_stored_channels_are_reproduced():
    record = committed()
    for key, entry in record["channels"].items():
        stored = store.load_params(record, key)
        point = channel.channel_point(record, stored.n_div * stored.ref_hz)
        assert point.bank_code == entry["bank_code"] and point.pump_code == entry["pump_code"]
        assert point.verify_moves == entry["verify_moves"]
        assert point.lock_vtune_v == pytest.approx(entry["lock_vtune_v"], abs=1e-12)
        for name in ("icp_a", "icp_mismatch", "c3", "kvco_hz_v", "n_div"):
            assert getattr(point.params, name) == pytest.approx(getattr(stored, name), rel=1e-12), name
        assert np.array_equal(point.params.f_vtune[1], stored.f_vtune[1])


def test_channel_between_stored_ones_interpolates_load_and_current():
    record = synthetic()
    point = channel.channel_point(record, 2.935e9)
    assert (point.below, point.above) == ("2.90", "2.97") and point.weight == pytest.approx(0.5)
    nint, frac = channel.channel_word(2.935e9)
    centre = np.array(record["band"]["centre_hz"])
    assert point.bank_code == band.band_search(centre, nint, frac) and point.verify_moves == 0

    # lock vtune on the tank's own curve, load and unit current halfway between the channels
    lock = 0.9 + (1 / 2.935e9 ** 2 * F_17 ** 2 - 1 - U_CODE * (point.bank_code - 17)) / U_VOLT
    assert point.lock_vtune_v == pytest.approx(lock, abs=2e-3)
    assert point.params.c3 == pytest.approx(0.3e-12 + load(0.5, point.lock_vtune_v), rel=1e-9)
    assert point.params.icp_a == pytest.approx(unit_current(0.5) * (2 + point.pump_code), rel=1e-12)
    assert point.params.icp_mismatch == pytest.approx(-0.04, rel=1e-9)
    kvco = 0.5 * 2.935e9 ** 3 * -U_VOLT / F_17 ** 2
    assert point.params.kvco_hz_v == pytest.approx(kvco, rel=0.01)
    assert point.params.n_div == pytest.approx(29.35)


def test_channel_at_three_quarters_weights_the_upper_channel():
    point = channel.channel_point(synthetic(), 3.0225e9)
    assert (point.below, point.above) == ("2.97", "3.04") and point.weight == pytest.approx(0.75)
    assert point.params.c3 == pytest.approx(0.3e-12 + load(1.75, point.lock_vtune_v), rel=1e-9)


def test_every_channel_in_the_band_is_served():
    record = committed()
    previous = None
    for channel_hz in np.arange(2.90e9, 3.04e9 + 1, 5e6):
        point = channel.channel_point(record, channel_hz)
        vtune, f_hz = point.params.f_vtune
        assert f_hz[0] < channel_hz < f_hz[-1]
        assert 0.45 < point.lock_vtune_v < 1.35 and 0 <= point.pump_code < band.PUMP_CODES
        if previous is not None:
            assert point.bank_code <= previous
        previous = point.bank_code


@pytest.mark.parametrize("channel_hz", [2.8999e9, 3.0401e9, 0.0, -2.95e9, float("nan"), "2.95 GHz"])
def test_channel_outside_the_band_fails(channel_hz):
    with pytest.raises(ValueError, match="2.90 to 3.04 GHz|not a frequency"):
        channel.channel_point(committed(), channel_hz)


def test_band_ends_are_served():
    assert channel.channel_range(committed()) == pytest.approx((2.90e9, 3.04e9))
    for channel_hz in (2.90e9, 3.04e9):
        channel.channel_point(committed(), channel_hz)


def test_channel_words():
    assert channel.channel_word(2.95e9) == (29, ONE // 2)
    assert channel.channel_word(3.00e9) == (30, 0)
    assert channel.channel_word(3.04e9) == (30, round(0.4 * ONE))
    assert channel.channel_word(2.90e9) == bench().channel_word(2.90e9)


# ------------------------------------------------------------------------------
# Verify counts at the preset levels
# ------------------------------------------------------------------------------

def test_verify_counts_read_the_curve_at_the_levels():
    # 2.90 to 2.972 GHz over 0.3 to 1.5 V at Nint 29: 0.6 V counts 515, 1.2 V counts 521
    curve = (np.array([0.3, 0.9, 1.5]), np.array([2.90e9, 2.94e9, 2.972e9]))
    assert channel.verify_counts(curve, 29, 100e6, (0.6, 1.2)) == [515, 521]
    assert channel.verify_counts(curve, 29, 100e6, (0.3, 1.5)) == [512, 524]
    assert channel.verify_counts(curve, 29, 100e6, (0.6, 1.2), (1, 0)) == [516, 521]
    assert channel.verify_counts(curve, 29, 100e6, (0.6, 1.2), (0, 1)) == [515, 522]


@pytest.mark.parametrize("levels, offsets", [((0.29, 1.2), (0, 0)), ((0.6, 1.51), (0, 0)), ((1.2, 0.6), (0, 0)),
                                             ((0.9, 0.9), (0, 0)), ((0.6, 1.2), (2, 0)), ((0.6, 1.2), (0, -1))])
def test_verify_levels_outside_the_curve_or_a_wrong_phase_fail(levels, offsets):
    curve = (np.array([0.3, 0.9, 1.5]), np.array([2.90e9, 2.94e9, 2.972e9]))
    with pytest.raises(ValueError):
        channel.verify_counts(curve, 29, 100e6, levels, offsets)


def test_verify_levels_of_a_stored_channel():
    assert channel.verify_levels(synthetic(levels=((0.32, 1.49), (0.33, 1.47), (0.31, 1.48))), "2.97") == (0.33, 1.47)
    assert channel.verify_levels(committed(), "2.90") == pytest.approx((0.3208, 1.4870), abs=5e-4)


@pytest.mark.parametrize("levels", [None, "0.32 1.49", [0.32], [0.32, 1.49, 1.5], [[0.32, 1.49]], ["low", "high"],
                                    [1.49, 0.32], [0.32, 0.32], [float("nan"), 1.49], [0.32, float("inf")]])
def test_missing_or_garbled_verify_levels_fail(levels):
    data = synthetic()
    if levels is None:
        del data["channels"]["2.97"]["verify_vtune_v"]
    else:
        data["channels"]["2.97"]["verify_vtune_v"] = levels
    with pytest.raises(ValueError, match="verify_vtune_v"):
        channel.verify_levels(data, "2.97")


@pytest.mark.parametrize("key, channel_hz", [("2.90", 2.93e9), ("2.97", 2.95e9), ("2.97", 3.00e9), ("3.04", 3.02e9)])
def test_record_without_verify_levels_fails(key, channel_hz):
    data = committed()
    del data["channels"][key]["verify_vtune_v"]
    with pytest.raises(ValueError, match="verify_vtune_v"):
        channel.channel_point(data, channel_hz)


def test_verify_levels_are_interpolated_between_stored_channels():
    # unequal levels on the two lower channels: each channel between them takes its
    # pump code from counts at the levels weighted by its place
    record = synthetic(levels=((0.32, 1.48), (0.62, 1.18), (0.32, 1.48)))
    moved = 0
    for channel_hz in np.arange(2.905e9, 2.97e9, 5e6):
        point = channel.channel_point(record, channel_hz)
        weight = (channel_hz - 2.90e9) / 0.07e9
        levels = (0.32 + 0.30 * weight, 1.48 - 0.30 * weight)
        curve = channel.band_curve(record, point.bank_code)
        interpolated = band.pump_code(*channel.verify_counts(curve, point.nint, 100e6, levels), point.nint,
                                      point.frac_word)
        assert point.pump_code == interpolated, channel_hz
        below = band.pump_code(*channel.verify_counts(curve, point.nint, 100e6, (0.32, 1.48)), point.nint,
                               point.frac_word)
        moved += below != interpolated
    assert moved > 0


def test_window_phase_moves_the_pump_code_by_one_at_most():
    record = committed()
    changed = 0
    for channel_hz in np.round(np.arange(2.90e9, 3.04e9 + 1, 1e6)):
        floor = channel.channel_point(record, channel_hz)
        for offsets in ((1, 0), (0, 1)):
            point = channel.channel_point(record, channel_hz, count_offsets=offsets)
            assert point.bank_code == floor.bank_code and point.lock_vtune_v == floor.lock_vtune_v
            assert abs(point.pump_code - floor.pump_code) <= 1, (channel_hz, offsets)
            changed += point.pump_code != floor.pump_code
    assert changed > 0


@pytest.mark.parametrize("offsets", [(2, 0), (0, -1)])
def test_window_phase_outside_0_and_1_fails(offsets):
    with pytest.raises(ValueError):
        channel.channel_point(committed(), 2.95e9, count_offsets=offsets)


# ------------------------------------------------------------------------------
# Missing or garbled records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("damage", [
    lambda data: data.pop("band"),
    lambda data: data["band"]["centre_hz"].pop(),
    lambda data: data["common"].pop("c3_filter"),
    lambda data: data["channels"]["2.90"].pop("lock_range"),
    lambda data: data["channels"]["2.97"]["lock_range"]["load_f"].pop(),
    lambda data: data["channels"]["2.97"]["lock_range"]["icp_up_a"].__setitem__(1, -1e-6),
    lambda data: data["channels"]["2.97"].update(bank_code="17"),
])
def test_garbled_channel_tables_fail(damage):
    data = committed()
    damage(data)
    with pytest.raises(ValueError):
        channel.channel_point(data, 2.95e9)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        gamrel_model.report(tmp_path / "absent.json", 2.95e9)
    truncated = tmp_path / "truncated.json"
    truncated.write_text(RECORD.read_text()[:2000])
    with pytest.raises(ValueError, match="not JSON"):
        gamrel_model.report(truncated, 2.95e9)
    with pytest.raises(ValueError):
        gamrel_model.channel_point(tmp_path / "absent.json", 2.95e9)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("noise_sources"),
    lambda data: data["noise_sources"]["oscillator"].pop("psd"),
    lambda data: data["noise_sources"]["pump"]["psd"].__setitem__(3, "nan"),
    lambda data: data.pop("vdd"),
])
def test_record_without_its_sources_or_supply_fails(tmp_path, damage):
    data = committed()
    damage(data)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        gamrel_model.report(path, 2.95e9)


def first_format():
    """The committed record cut to the first format's fields: shared values and the stored channels alone."""
    record = committed()
    fields = ("bank_code", "c3", "f_vtune", "icp_a", "icp_mismatch", "kvco_hz_v", "lock_vtune_v", "n_div",
              "pump_code", "verify_moves")
    return dict(format="gamrel-loop-params-1", corner=record["corner"], commit=record["commit"],
                generator=record["generator"], common={name: record["common"][name] for name in store.COMMON_FIELDS},
                channels={key: {name: entry[name] for name in fields} for key, entry in record["channels"].items()})


def test_record_of_the_first_format_serves_its_stored_channels_only():
    first = first_format()
    assert store.load_params(first, "2.97").icp_a == store.load_params(committed(), "2.97").icp_a
    with pytest.raises(ValueError, match="c3_filter"):
        channel.channel_point(first, 2.95e9)
    with pytest.raises(ValueError, match="noise sources"):
        store.load_sources(first)


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

def test_committed_record_names_its_generator():
    record = committed()
    assert record["generator"] == model_params.GENERATOR
    assert record["corner"] == "tt" and len(record["commit"]) == 40 and record["vdd"] == pytest.approx(1.8)
    assert sorted(record["channels"]) == ["2.90", "2.97", "3.04"] and record["noise_channel"] == "2.97"
    assert sorted(store.load_sources(record)) == ["divider", "dtc", "filter", "oscillator", "pump", "reference"]


def test_record_is_copied_with_its_generator(tmp_path):
    source = tmp_path / "model_params.json"
    data = committed()
    del data["generator"]
    source.write_text(json.dumps(data))
    written = json.loads(model_params.write_record(source, tmp_path / "copy.json").read_text())
    assert written == dict(data, generator=model_params.GENERATOR)
    data.pop("noise_sources")
    source.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model_params.model_record(source)


def test_moved_band_matches_the_bench():
    params = store.load_params(committed(), "2.97")
    word = round(0.25 * ONE) + 4099
    ours = moved_band(params, 0.7, 29, word)
    theirs = bench().moved_curve(params, 0.7, 29, word)
    assert np.array_equal(ours.f_vtune[1], theirs.f_vtune[1])


def test_slope_matches_the_bench_fit():
    from gamrel import block_fits
    for key, entry in committed()["channels"].items():
        vtune, f_hz = (np.array(entry["f_vtune"][name]) for name in ("vtune", "f_hz"))
        for at in (0.5, entry["lock_vtune_v"], 1.3):
            assert channel.local_slope(vtune, f_hz, at) == block_fits.local_slope(vtune, f_hz, at)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def middle():
    return gamrel_model.report(RECORD, 2.97e9)


@pytest.fixture(scope="module")
def default_channel():
    return gamrel_model.report(RECORD, 2.95e9)


def test_report_at_a_stored_channel_gives_the_bench_s_figures(middle):
    record = committed()
    stored, figures = record["channels"]["2.97"]["figures"], record["figures"]
    assert middle["bandwidth_hz"] == pytest.approx(stored["bandwidth_hz"], rel=1e-9)
    assert middle["phase_margin_deg"] == pytest.approx(stored["phase_margin_deg"], rel=1e-9)
    assert middle["jitter_s"] == pytest.approx(stored["jitter_s"], rel=1e-9)
    assert middle["frac_spur_dbc"] == pytest.approx(figures["frac_spur_dbc"], abs=1e-6)
    assert middle["lock_time_us"] == pytest.approx(figures["lock_time_us"], abs=1e-6)
    assert (middle["dtc_gain"], middle["dtc_ratio"]) == (figures["dtc_gain"], figures["dtc_ratio"])


def test_linear_figures_at_the_outer_channels_are_the_bench_s():
    record = committed()
    sources = store.load_sources(record)
    for key in ("2.90", "3.04"):
        params = channel.channel_params(record, float(key) * 1e9)
        stored = record["channels"][key]["figures"]
        fc, margin = gamrel_model.bandwidth_margin(params)
        assert fc == pytest.approx(stored["bandwidth_hz"], rel=1e-9)
        assert margin == pytest.approx(stored["phase_margin_deg"], rel=1e-9)
        assert gamrel_model.jitter_estimate(params, sources)[0] == pytest.approx(stored["jitter_s"], rel=1e-9)


def test_report_between_stored_channels(default_channel):
    figures = default_channel
    point = channel.channel_point(RECORD, 2.95e9)
    assert (figures["nint"], figures["frac_word"]) == (29, ONE // 2)
    assert figures["bank_code"] == point.bank_code and figures["icp_a"] == point.params.icp_a
    assert (figures["bandwidth_hz"], figures["phase_margin_deg"]) == gamrel_model.bandwidth_margin(point.params)
    assert sum(value ** 2 for value in figures["jitter_by_source_s"].values()) == \
        pytest.approx(figures["jitter_s"] ** 2, rel=1e-9)
    assert figures["frac_spur_dbc"] == max(figures["spur_dbc_by_word"].values())
    # the word 1/2 puts its only tone at 50 MHz
    assert figures["channel_spur_dbc"] is None
    assert 30 < figures["lock_time_us"] < 60 and 0 < figures["step_settle_us"] < 8


def test_step_response_starts_at_the_step_and_settles(default_channel):
    error = default_channel["step_error_s"]
    assert error[0] == pytest.approx(100e-12, abs=2e-12)
    assert abs(np.mean(error[-100:]) - np.mean(error[-200:-100])) < 2e-12
    assert default_channel["step_time_s"][1] == pytest.approx(10e-9)


def test_command_line_prints_the_figures(capsys, monkeypatch, middle):
    # the report is the fixture's, so the command line's own reading and printing are checked
    asked = []
    monkeypatch.setattr("gamrel_model.__main__.report",
                        lambda path, channel_hz, **options: asked.append((path, channel_hz, options)) or middle)
    assert command([str(RECORD), "--channel", "2.97e9"]) == 0
    assert asked == [(str(RECORD), 2.97e9, dict(phase_step_s=100e-12))]
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    stored = committed()["channels"]["2.97"]["figures"]
    assert float(lines["bandwidth_mhz"]) == pytest.approx(stored["bandwidth_hz"] / 1e6, abs=1e-4)
    assert float(lines["jitter_ps_estimate"]) == pytest.approx(stored["jitter_s"] * 1e12, abs=1e-4)
    assert lines["bank_code"] == str(committed()["channels"]["2.97"]["bank_code"])


def test_command_line_names_the_range(capsys):
    assert command([str(RECORD), "--channel", "3.1e9"]) == 2
    assert "2.90 to 3.04 GHz" in capsys.readouterr().err
