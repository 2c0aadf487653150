# ==============================================================================
# test_dtc_edges.py           ref_d edges through upward tap steps
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import edge_count, extracted, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("dtc_edges_bench", ROOT / "benches" / "dtc_edges.py")
dtc_edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_edges)

VDD  = 1.8
STEP = 5e-12


def square(t, rise, fall):
    return VDD * ((t >= rise) & (t < fall)).astype(float)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def test_sequence_takes_every_step_up_with_c4_set_and_cleared():
    codes = dtc_edges.sequence()
    assert codes[0] == 0
    steps = [(before // 32, after // 32, (after >> 4) & 1, (before >> 4) & 1)
             for _, before, after in dtc_edges.cases(codes)]
    assert sorted(steps) == sorted([(0, 15, 1, 0), (0, 15, 0, 1), (0, 5, 1, 0), (0, 5, 0, 1),
                                    (1, 4, 1, 0), (1, 4, 0, 1)])
    assert all(code % 16 == 0 for code in codes)


def test_case_names():
    assert dtc_edges.case_name(0, 496) == "tap_0_15_c4_set"
    assert dtc_edges.case_name(48, 128) == "tap_1_4_c4_cleared"


def test_data_source_moves_each_bit_after_its_edge():
    codes = [0, 496, 16]
    text = dtc_edges.data_source(codes, 8, VDD)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    switch = dtc_edges.FIRST_REF + dtc_edges.DATA_AT
    assert levels[0] == 0
    assert times[1:] == pytest.approx([switch, switch + dtc_edges.DATA_EDGE,
                                       switch + dtc_edges.PERIOD, switch + dtc_edges.PERIOD + dtc_edges.DATA_EDGE])
    assert levels[1:] == [0, VDD, VDD, 0]


# ------------------------------------------------------------------------------
# Change timing and divider
# ------------------------------------------------------------------------------

def phase_waves():
    t = np.arange(0, 20e-9, STEP)
    ref = square(t, 2e-9, 7e-9) + square(t, 12e-9, 17e-9)
    refd = square(t, 2.7e-9, 8.5e-9) + square(t, 12.7e-9, 18.5e-9)
    return t, ref, refd, np.array([2e-9, 12e-9])


@pytest.mark.parametrize("change, divider, refd", [(5.5e-9, True, False), (9.5e-9, False, True),
                                                   (2.4e-9, False, False), (7.5e-9, False, False)])
def test_change_phase_of_each_timing(change, divider, refd):
    t, ref, refd_wave, starts = phase_waves()
    changes = np.array([change, np.nan])
    for timing, valid in (("divider", divider), ("refd", refd)):
        phases = dtc_edges.change_phases(t, ref, refd_wave, changes, VDD, starts, [0, 496], timing)
        assert phases == {"tap_0_15_c4_set": (valid, pytest.approx(change - 2e-9))}


def test_step_with_no_code_change_fails():
    t, ref, refd, starts = phase_waves()
    with pytest.raises(ValueError):
        dtc_edges.change_phases(t, ref, refd, np.array([np.nan, np.nan]), VDD, starts, [0, 496], "refd")


def test_first_change_of_any_bit_in_either_order():
    t, _, _, starts = phase_waves()
    early, late = square(t, 5e-9, 30e-9), square(t, 6e-9, 30e-9)
    for bits in ((early, late), (late, early)):
        changes = dtc_edges.change_times(t, bits, VDD, starts)
        assert changes[0] == pytest.approx(5e-9, abs=STEP)
        assert np.isnan(changes[1])


def test_divider_lag_against_ref_d():
    t, ref, refd, _ = phase_waves()
    found = edge_count.periods(t, ref, refd, VDD, 4e-9)
    div = square(t, 2.75e-9, 5.5e-9) + square(t, 12.6e-9, 15.3e-9)
    assert dtc_edges.divider_lags(t, div, VDD, found) == pytest.approx([0.05e-9, -0.1e-9], abs=2 * STEP)
    with pytest.raises(ValueError):
        dtc_edges.divider_lags(t, square(t, 2.75e-9, 5.5e-9), VDD, found)


def result(passed=True, valid=True, lags=(0.01e-9, -0.02e-9)):
    return dict(verdict=dict(passed=passed, missing=0, extra=0 if passed else 1, delays_off=0),
                phases={"tap_0_15_c4_set": (valid, 4e-9)}, lags=np.array(lags))


def test_failures_name_each_reason():
    assert dtc_edges.failures(result()) == []
    assert len(dtc_edges.failures(result(passed=False))) == 1
    assert len(dtc_edges.failures(result(valid=False))) == 1
    for lags in ((0.5e-9, 0.0), (0.0, -0.5e-9), (np.nan, 0.0)):
        assert len(dtc_edges.failures(result(lags=lags))) == 1


def test_fine_step_from_codes_0_and_16():
    assert dtc_edges.fine_step({0: 0.6e-9, 16: 0.6e-9 + 16 * 1.9e-12}) == pytest.approx(1.9e-12)
    with pytest.raises(ValueError):
        dtc_edges.fine_step({0: 0.6e-9, 16: 0.59e-9})
    with pytest.raises(ValueError):
        dtc_edges.fine_step({0: 0.6e-9})


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        extracted.corner("tt", dtc_edges.CELLS, tmp_path / "run", netlist=tmp_path / "dtc.spice")


def test_extraction_follows_the_schematic_cells(tmp_path):
    netlist = tmp_path / "dtc.spice"
    netlist.write_text(".subckt dtc in out\n.ends dtc\n")
    corner = extracted.corner("tt", dtc_edges.CELLS, tmp_path / "run", netlist=netlist)
    cells = corner.netlist.read_text()
    assert cells.index(".subckt pfd") < cells.index(".subckt dtc in out")
    assert ".subckt bbpd" in cells


def test_schematic_dtc_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        extracted.corner("tt", ["dtc", "pfd"], tmp_path)


# ------------------------------------------------------------------------------
# Transistor run at tt
# ------------------------------------------------------------------------------

def test_one_edge_per_reference_edge_with_the_code_register_on_ref_d(tmp_path, capsys):
    corner = extracted.corner("tt", dtc_edges.CELLS, tmp_path)
    before = spice.cpu_minutes()
    outcome = dtc_edges.run(corner, "refd")
    minutes = spice.cpu_minutes() - before
    found, verdict = outcome["found"], outcome["verdict"]
    with capsys.disabled():
        print(f"\nref_d edges at tt, code register on ref_d: rises {found.rises.tolist()}, "
              f"worst delay error {verdict['delay_error_worst'] * 1e12:.2f} ps, "
              f"sag {np.nanmax(found.sags):.4f} V, cpu_minutes = {minutes:.2f}")
    assert dtc_edges.failures(outcome) == []
    assert found.rises.tolist() == [1] * len(dtc_edges.sequence())
    assert all(valid for valid, _ in outcome["phases"].values())
    assert len(outcome["phases"]) == 6
