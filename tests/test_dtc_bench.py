# ==============================================================================
# test_dtc_bench.py           DTC bench figures, edge pairing and code stimulus
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gamrel import dtc_fit

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dtc_bench", ROOT / "benches" / "dtc.py")
dtc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_bench)


def line(tap=60e-12, lsb=1.9e-12, offset=400e-12):
    codes = np.arange(dtc_fit.CODES)
    return offset + (codes // dtc_fit.FINE) * tap + (codes % dtc_fit.FINE) * lsb


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_of_a_known_line():
    rise = line()
    values = dtc_bench.figures(rise, rise + 50e-12)
    assert values["range_ps"] == pytest.approx(15 * 60 + 31 * 1.9)
    assert values["tap_ps"] == pytest.approx(60)
    assert values["lsb_ps"] == pytest.approx(1.9)
    assert values["boundary_step_max_ps"] == pytest.approx(60 - 31 * 1.9)
    assert values["step_ps"] == pytest.approx(1.9)
    assert values["delay0_ps"] == pytest.approx(400)


def test_boundary_gap_sets_the_step():
    rise = line(tap=70e-12, lsb=1.9e-12)
    values = dtc_bench.figures(rise, rise)
    assert values["step_ps"] == pytest.approx(70 - 31 * 1.9)
    assert values["boundary_step_max_ps"] == pytest.approx(70 - 31 * 1.9)


def test_overlap_counts_as_a_step_in_either_direction():
    short = dtc_bench.figures(line(tap=52e-12, lsb=1.9e-12), line())
    long = dtc_bench.figures(line(tap=66e-12, lsb=1.9e-12), line())
    assert short["boundary_step_max_ps"] == pytest.approx(abs(52 - 58.9))
    assert long["boundary_step_max_ps"] == pytest.approx(66 - 58.9)


def test_one_bad_code_is_found_wherever_it_sits():
    for code in (5, 300):
        rise = line()
        rise[code] += 4e-12
        assert dtc_bench.figures(rise, rise)["step_ps"] == pytest.approx(4 + 1.9)


def test_short_or_garbled_table_fails():
    with pytest.raises(ValueError):
        dtc_bench.figures(line()[:-1], line()[:-1])
    garbled = line()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        dtc_bench.figures(garbled, garbled)


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def periods(*offsets):
    return np.array([k * dtc_fit.PERIOD + offset for k, offset in enumerate(offsets)])


def test_pairing_takes_the_next_output_edge():
    t_in = periods(0.35e-9, 0.35e-9, 0.35e-9)
    t_out = np.concatenate(([0.1e-9], periods(0.85e-9, 1.05e-9, 1.25e-9)))
    assert dtc_fit.pair_delays(t_in, t_out, 3) == pytest.approx([0.5e-9, 0.7e-9, 0.9e-9])


def test_pairing_fails_on_a_missing_or_late_edge():
    t_in = periods(0.35e-9, 0.35e-9, 0.35e-9)
    with pytest.raises(ValueError):
        dtc_fit.pair_delays(t_in, periods(0.85e-9, 1.05e-9), 3)
    with pytest.raises(ValueError):
        dtc_fit.pair_delays(t_in, periods(0.85e-9, dtc_fit.CODE_AT + 10e-12, 1.25e-9), 3)
    with pytest.raises(ValueError):
        dtc_fit.pair_delays(t_in[:2], periods(0.85e-9, 1.05e-9, 1.25e-9), 3)


def test_output_edge_just_before_the_code_moves_is_kept():
    t_in = periods(0.35e-9, 0.35e-9)
    t_out = periods(0.85e-9, dtc_fit.CODE_AT - 10e-12)
    assert dtc_fit.pair_delays(t_in, t_out, 2) == pytest.approx([0.5e-9, dtc_fit.CODE_AT - 0.36e-9])


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def test_step_follows_the_truncation_error_on_the_line_charges():
    text = dtc_fit.control(3)
    option = next(line for line in text.splitlines() if line.startswith("option"))
    chgtol = float(option.split("chgtol=")[1].split()[0])
    assert chgtol == pytest.approx(2e-16)
    assert "trtol=1" in option.split()
    tran = next(line for line in text.splitlines() if line.startswith("tran")).split()
    assert float(tran[2]) == pytest.approx(2 * dtc_fit.PERIOD + dtc_fit.CODE_AT)


def test_falling_input_edge_trails_far_enough():
    assert dtc_fit.HIGH >= 0.4e-9
    assert dtc_fit.RISE_AT + dtc_fit.HIGH + 2e-9 < dtc_fit.CODE_AT


# ------------------------------------------------------------------------------
# Code stimulus
# ------------------------------------------------------------------------------

def pwl_points(text):
    values = [float(x) for x in text[4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_code_bit_changes_after_the_falling_edge_and_before_the_next_rise():
    points = pwl_points(dtc_fit.code_pwl([0, 1, 1, 0], 0, 1.8))
    assert points[0] == (0.0, 0.0)
    starts = [t for t, v in points[1::2]]
    assert starts == pytest.approx([dtc_fit.CODE_AT, 2 * dtc_fit.PERIOD + dtc_fit.CODE_AT])
    for start in starts:
        edge_after = np.ceil(start / dtc_fit.PERIOD) * dtc_fit.PERIOD + dtc_fit.RISE_AT
        assert dtc_fit.HIGH + dtc_fit.RISE_AT < start % dtc_fit.PERIOD
        assert start + dtc_fit.EDGE < edge_after
    assert [v for t, v in points] == [0.0, 0.0, 1.8, 1.8, 0.0]


def test_code_bits_follow_binary_weights():
    codes = [5, 2]
    first = [pwl_points(dtc_fit.code_pwl(codes, bit, 1.0))[0][1] for bit in range(dtc_fit.BITS)]
    assert first == [1.0, 0.0, 1.0] + [0.0] * 6
    last = [pwl_points(dtc_fit.code_pwl(codes, bit, 1.0))[-1][1] for bit in range(dtc_fit.BITS)]
    assert last == [0.0, 1.0, 0.0] + [0.0] * 6


def test_out_of_range_code_fails():
    with pytest.raises(ValueError):
        dtc_fit.sweep(None, [0, 512])
    with pytest.raises(ValueError):
        dtc_fit.sweep(None, [])
