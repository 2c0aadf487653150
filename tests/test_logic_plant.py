# ==============================================================================
# test_logic_plant.py         Edge-level plant of the logic bench
# ==============================================================================
import importlib
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gamrel_model import logic
from gamrel_model.params import LoopParams
from gamrel_model.plant import COIL_H, Faults, Plant, plant_dtc_table, tt_band_table

COCOTB = Path(__file__).resolve().parent / "cocotb"


def open_loop(bank, vtune, modulus=29, edges=60, **options):
    plant = Plant(sampler_noise_s=0.0, **options)
    plant.set_controls(bank=bank, preset=False, pump_on=False)
    plant.x = [vtune] * 3
    plant.start(0.0)
    times = [plant.advance(modulus, 0)[0] for _ in range(edges)]
    return (edges - 1) * modulus / (times[-1] - times[0])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_band_ends_are_the_bench_coverage():
    vtune, freq = tt_band_table()
    assert np.interp(0.3, vtune, freq[31]) == pytest.approx(2.722e9, rel=1e-6)
    assert np.interp(1.5, vtune, freq[0]) == pytest.approx(3.433e9, rel=1e-6)
    kvco = (np.interp(1.0, vtune, freq[19]) - np.interp(0.8, vtune, freq[19])) / 0.2
    assert kvco == pytest.approx(60e6, rel=0.05)
    overlaps = [freq[code + 1, 30] - freq[code, 6] for code in range(31)]
    assert min(overlaps) > 0


def test_open_loop_count_matches_tank():
    vtune, freq = tt_band_table()
    expected = np.interp(0.9, vtune, freq[16])
    assert open_loop(16, 0.9) == pytest.approx(expected, rel=1e-9)
    # higher code is lower frequency, higher vtune is higher frequency
    assert open_loop(17, 0.9) < open_loop(16, 0.9) < open_loop(16, 1.2)


def test_tank_formula():
    vtune, freq = tt_band_table()
    assert 1 / (2 * math.pi * math.sqrt(COIL_H * 1.0e-12)) == pytest.approx(3.4e9, rel=0.01)
    assert freq[0, 0] > freq[31, -1]


def test_closed_loop_locks_on_channel():
    plant = Plant(sampler_noise_s=0.0)
    plant.set_controls(bank=22, preset=False, pump_on=True)
    plant.x = [0.9] * 3
    plant.start(0.0)
    for _ in range(2500):
        edge, _ = plant.advance(29, 0)
    times = [plant.advance(29, 0)[0] for _ in range(100)]
    assert (times[-1] - times[0]) / 99 == pytest.approx(10e-9, rel=1e-6)
    assert abs(plant.error_s) < 5e-12
    assert 0.3 < plant.vtune() < 1.5


def test_dtc_code_delays_reference():
    table = plant_dtc_table()
    assert table[32] - table[0] == pytest.approx(31 * 0.75e-12 / 1.03)
    assert table[1] - table[0] == pytest.approx(0.75e-12)
    plant = Plant(sampler_noise_s=0.0)
    plant.set_controls(bank=22, preset=False, pump_on=False)
    plant.x = [1.0] * 3
    plant.start(0.0)
    plant.advance(29, 0)
    late = plant.error_s
    plant2 = Plant(sampler_noise_s=0.0)
    plant2.set_controls(bank=22, preset=False, pump_on=False)
    plant2.x = [1.0] * 3
    plant2.start(0.0)
    plant2.advance(29, 100)
    # a longer reference delay makes the divider edge lead more
    assert plant2.error_s - late == pytest.approx(-(table[100] - table[0]), abs=1e-15)


def fractional_residual(stale):
    """Open-loop phase error less its line, with the accumulator's words (p-p, s)."""
    plant = Plant(sampler_noise_s=0.0)
    plant.set_controls(bank=18, preset=False, pump_on=False)
    plant.x = [0.9] * 3
    plant.start(0.0)
    frequency = plant.frequency()
    frac = round((frequency / 100e6 - 29) * logic.ONE)
    table = plant_dtc_table()
    gain = round(8 / frequency / 0.75e-12)
    ratio = round(8 * (table[32] - table[0]) / 0.75e-12)
    state = logic.frac_reset(gain, ratio)
    modulus, code, previous, edge = 29, 0, 0, None
    errors = []
    for _ in range(80):
        # the bench moves the word 4 ns after the divider edge
        word = previous if stale else code
        edge, _ = plant.advance(modulus, word, None if edge is None else edge + 4e-9)
        errors.append(plant.error_s)
        modulus, word_next, _, _ = logic.frac_edge(state, True, 29, frac, gain, ratio)
        previous, code = code, word_next
    errors = np.array(errors[10:])
    index = np.arange(errors.size)
    residual = errors - np.polyval(np.polyfit(index, errors, 1), index)
    return residual.max() - residual.min()


def test_fractional_words_reach_their_own_reference_edge():
    # Each reference edge takes the word on the converter when it enters, so
    # the right words cancel the residue to within about one fine step, and
    # words one cycle stale leave almost a whole oscillator period.
    assert fractional_residual(stale=False) < 2e-12
    assert fractional_residual(stale=True) > 200e-12


def test_word_applies_from_its_time():
    def first_error(code_from_s):
        plant = Plant(sampler_noise_s=0.0)
        plant.set_controls(bank=22, preset=False, pump_on=False)
        plant.x = [1.0] * 3
        plant.start(0.0)
        plant.advance(29, 0)
        plant.advance(29, 100, code_from_s)
        return plant.error_s
    table = plant_dtc_table()
    now = first_error(None)
    late = first_error(1.0)
    assert late - now == pytest.approx(table[100] - table[0], abs=1e-15)


def test_sampler_sign_offset_and_trim():
    def bit(offset, trim, code):
        plant = Plant(sampler_noise_s=0.0, sampler_offset_s=offset)
        plant.set_controls(bank=22, preset=False, pump_on=False, trim=trim)
        plant.x = [1.0] * 3
        plant.start(0.0)
        _, early = plant.advance(29, code)
        return early, plant.error_s
    early, error = bit(0.0, 16, 0)
    assert early == (1 if error < 0 else 0)
    lead = -error
    assert bit(lead + 10e-12, 16, 0)[0] == 0 if lead > 0 else True
    assert bit(lead - 10e-12, 16, 0)[0] == 1
    assert bit(lead + 10e-12, 16 + 5, 0)[0] == 1


def test_preset_pulls_vtune_to_level():
    plant = Plant(sampler_noise_s=0.0)
    plant.set_controls(bank=16, preset=True, preset_level=1)
    plant.start(0.0)
    for _ in range(60):
        plant.advance(29, 0)
    assert plant.vtune() == pytest.approx(0.3, abs=1e-3)
    plant.set_controls(preset_level=2)
    for _ in range(60):
        plant.advance(29, 0)
    assert plant.vtune() == pytest.approx(1.5, abs=1e-3)


def preset_run(levels, order, edges=60):
    """vtune and C1 plate after edges divider edges at each preset level of order in turn."""
    plant = Plant(sampler_noise_s=0.0, preset_levels=levels)
    plant.set_controls(bank=16, preset=True, pump_on=False)
    plant.start(0.0)
    found = []
    for level in order:
        plant.set_controls(preset_level=level)
        for _ in range(edges):
            plant.advance(29, 0)
        found.append((plant.vtune(), plant.x[0]))
    return found


@pytest.mark.parametrize("order", [(1, 2, 0), (2, 1, 0)])
def test_preset_reaches_the_given_levels(order):
    # About 600 ns a level, 12 time constants of the C1 plate; the levels are
    # the model bench's verify vtune at tt and a mid level off vdd / 2.
    levels = (1.0, 0.3208, 1.487)
    for level, (vtune, plate) in zip(order, preset_run(levels, order)):
        assert vtune == pytest.approx(levels[level], abs=1e-4)
        assert plate == pytest.approx(levels[level], abs=1e-4)


def test_preset_follows_its_time_constant():
    # 200 ns from 1.0 V towards 0.3208 V at the plate's 50 ns leaves e^-4 of the step
    plant = Plant(sampler_noise_s=0.0, preset_levels=(1.0, 0.3208, 1.487))
    plant.set_controls(preset=True, preset_level=1)
    plant.stop(200e-9)
    assert plant.x[0] == pytest.approx(0.3208 + (1.0 - 0.3208) * math.exp(-4), rel=1e-9)
    assert plant.vtune() == pytest.approx(0.3208, abs=1e-9)


def test_pump_is_idle_while_pump_on_is_low():
    # Bank 16 runs well above 2.9 GHz, so the pump on pulls vtune down at once
    def vtune_after(pump_on):
        plant = Plant(sampler_noise_s=0.0)
        plant.set_controls(bank=16, preset=False, pump_on=pump_on, pump_code=7)
        plant.x = [0.9] * 3
        plant.start(0.0)
        for _ in range(100):
            plant.advance(29, 0)
        return plant.vtune()
    assert vtune_after(False) == pytest.approx(0.9, abs=1e-12)
    assert vtune_after(True) < 0.8


def bench_cases(monkeypatch):
    monkeypatch.syspath_prepend(str(COCOTB))
    return importlib.import_module("logic_cases")


def test_bench_plant_presets_to_the_record_levels(monkeypatch):
    cases = bench_cases(monkeypatch)
    record = json.loads(cases.RECORD.read_text())
    low, high = record["channels"]["2.97"]["verify_vtune_v"]
    assert cases.built_plant().preset_levels == (0.9, low, high)
    assert 0.30 < low < 0.34 and 1.46 < high < 1.50


@pytest.mark.parametrize("levels", [None, [1.487, 0.3208], [0.3208], "garbled"])
def test_bench_levels_missing_or_garbled_fail(monkeypatch, tmp_path, levels):
    cases = bench_cases(monkeypatch)
    record = json.loads(cases.RECORD.read_text())
    if levels is None:
        del record["channels"]["2.97"]["verify_vtune_v"]
    else:
        record["channels"]["2.97"]["verify_vtune_v"] = levels
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        cases.preset_levels(path, "2.97")


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_dead_core_gives_no_edge():
    plant = Plant(faults=Faults(core_dead=True))
    plant.start(0.0)
    assert plant.advance(29, 0) is None


def test_dead_pump_holds_vtune():
    plant = Plant(faults=Faults(pump_dead=True), sampler_noise_s=0.0)
    plant.set_controls(bank=16, preset=False, pump_on=True)
    plant.x = [0.9] * 3
    plant.start(0.0)
    for _ in range(200):
        plant.advance(29, 0)
    assert plant.vtune() == pytest.approx(0.9, abs=1e-9)


def leaky_loop(leak_a, edges=3000):
    plant = Plant(faults=Faults(leak_a=leak_a, leak_floor_v=0.7), sampler_noise_s=0.0)
    plant.set_controls(bank=22, preset=False, pump_on=True)
    plant.x = [1.0] * 3
    plant.start(0.0)
    times, vtunes, errors = [], [], []
    for _ in range(edges):
        times.append(plant.advance(29, 0)[0])
        vtunes.append(plant.vtune())
        errors.append(plant.error_s)
    return np.array(times), np.array(vtunes), np.array(errors)


def test_leak_beyond_the_pump_pulls_vtune_to_floor():
    # 1 mA against a 500 uA pump: vtune falls to the floor and the loop slips
    times, vtunes, _ = leaky_loop(1e-3)
    assert 0.6 < vtunes[-1000:].mean() < 0.85
    period = (times[-1] - times[-1000]) / 999
    assert period > 10.05e-9


def test_leak_within_the_pump_is_a_static_error():
    # 0.2 mA against 500 uA: the divider trails by 40% of each 10 ns cycle
    times, _, errors = leaky_loop(0.2e-3)
    assert (times[-1] - times[-101]) / 100 == pytest.approx(10e-9, rel=1e-6)
    assert errors[-1] == pytest.approx(0.4 * 10e-9, rel=0.02)


# ------------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("controls", [dict(bank=32), dict(bank=-1), dict(bank=1.5), dict(preset_level=3),
                                      dict(pump_code=8), dict(trim=32), dict(bank="16")])
def test_bad_controls_fail(controls):
    with pytest.raises(ValueError):
        Plant().set_controls(**controls)


@pytest.mark.parametrize("modulus, code, code_from", [(15, 0, None), (32, 0, None), (29, 512, None),
                                                     (29, -1, None), (29.0, 0, None), (29, 0, float("nan")),
                                                     (29, 0, "later")])
def test_bad_edge_inputs_fail(modulus, code, code_from):
    plant = Plant()
    plant.start(0.0)
    with pytest.raises(ValueError):
        plant.advance(modulus, code, code_from)


@pytest.mark.parametrize("levels", [(0.9, 1.487, 0.3208), (0.2, 0.3208, 1.487), (1.6, 0.3208, 1.487),
                                    (0.9, 0.3208, 0.3208), (0.9, -0.1, 1.487), (0.9, 0.3208, 1.9),
                                    (0.9, float("nan"), 1.487), (0.9, 0.3208, float("inf")), (0.9, 0.3208),
                                    (0.9, 0.3208, 1.487, 1.6), (0.9, "0.3208", 1.487), (0.9, True, 1.487),
                                    "0.9 0.3 1.5", None, 0.9])
def test_bad_preset_levels_fail(levels):
    with pytest.raises(ValueError):
        Plant(preset_levels=levels)


def test_bad_band_fails():
    vtune, freq = tt_band_table()
    with pytest.raises(ValueError):
        Plant(band=(vtune, freq[:31]))
    garbled = freq.copy()
    garbled[3, 4] = np.nan
    with pytest.raises(ValueError):
        Plant(band=(vtune, garbled))
    with pytest.raises(ValueError):
        Plant(band=(vtune[::-1], freq))
    with pytest.raises(ValueError):
        Plant(band=None and (vtune,) or "garbled")


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        Plant(params=LoopParams(c1=-1.0, dtc_table_s=plant_dtc_table()))
    with pytest.raises(ValueError):
        Plant(params=LoopParams(dtc_table_s=np.zeros(100)))
    with pytest.raises(ValueError):
        Plant(sampler_offset_s=float("nan"))
