# ==============================================================================
# test_dtc_bench.py           DTC bench figures, edge pairing and code stimulus
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gamrel import dtc_fit, spice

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
    with pytest.raises(ValueError):
        dtc_bench.figures(line(), garbled)
    with pytest.raises(ValueError):
        dtc_bench.figures(line(), line()[:-1])


def test_falling_figures_of_a_known_line():
    values = dtc_bench.figures(line(), line(tap=50e-12, lsb=1.5e-12, offset=450e-12))
    assert values["fall_range_ps"] == pytest.approx(15 * 50 + 31 * 1.5)
    assert values["fall_step_ps"] == pytest.approx(50 - 31 * 1.5)


# ------------------------------------------------------------------------------
# Range mode
# ------------------------------------------------------------------------------

def test_range_of_a_known_pair():
    values = dtc_bench.range_figures([600e-12, 1500e-12], [650e-12, 1100e-12])
    assert values["range_ps"] == pytest.approx(900)
    assert values["delay0_ps"] == pytest.approx(600)
    assert values["fall_range_ps"] == pytest.approx(450)


def test_range_follows_code_order_and_scale():
    swapped = dtc_bench.range_figures([1500e-12, 600e-12], [650e-12, 1100e-12])
    assert swapped["range_ps"] == pytest.approx(-900)
    assert swapped["delay0_ps"] == pytest.approx(1500)
    doubled = dtc_bench.range_figures([600e-12, 2400e-12], [1100e-12, 650e-12])
    assert doubled["range_ps"] == pytest.approx(1800)
    assert doubled["fall_range_ps"] == pytest.approx(-450)


def test_short_long_or_garbled_pair_fails():
    pair = [600e-12, 1500e-12]
    for rise, fall in (([600e-12], pair), (pair, [600e-12, 900e-12, 1500e-12]), ([], []),
                       (line(), line()), ([600e-12, np.nan], pair), (pair, [np.inf, 1500e-12]),
                       ([[600e-12], [1500e-12]], pair)):
        with pytest.raises(ValueError):
            dtc_bench.range_figures(rise, fall)


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def pulse_run(rise_out, fall_out, glitch=None):
    """Input and output of one run as ramps through the listed edge times."""
    t = np.linspace(0, 3e-9, 3001)
    v_in = np.interp(t, [0.3e-9, 0.31e-9, 0.7e-9, 0.71e-9], [0, 1.8, 1.8, 0])
    v_out = np.interp(t, [rise_out, rise_out + 10e-12, fall_out, fall_out + 10e-12], [0, 1.8, 1.8, 0])
    if glitch is not None:
        v_out[(t > glitch) & (t < glitch + 20e-12)] = 1.8
    return t, v_in, v_out


def test_delays_run_from_each_input_edge_to_the_output_edge_after_it():
    rise, fall = dtc_fit.edge_delays(*pulse_run(1.2e-9, 1.65e-9), 0.9)
    assert rise == pytest.approx(0.9e-9, abs=1e-13)
    assert fall == pytest.approx(0.95e-9, abs=1e-13)


def test_missing_or_extra_output_edge_fails():
    t, v_in, v_out = pulse_run(1.2e-9, 1.65e-9)
    with pytest.raises(ValueError):
        dtc_fit.edge_delays(t, v_in, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.edge_delays(t, v_in, np.where(t > 1.2e-9, 1.8, 0.0), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.edge_delays(*pulse_run(1.2e-9, 1.65e-9, glitch=2e-9), 0.9)


def test_output_before_input_fails():
    with pytest.raises(ValueError):
        dtc_fit.edge_delays(*pulse_run(0.2e-9, 1.65e-9), 0.9)


def test_appended_runs_split_where_time_starts_again(tmp_path):
    rows = [(t, 0, t, 1, t, 2) for run in range(3) for t in (0.0, 1e-12, 2e-12)]
    path = tmp_path / "wave.txt"
    np.savetxt(path, rows)
    runs = dtc_fit.segments(path, 3)
    assert len(runs) == 3
    assert all(list(t) == [0.0, 1e-12, 2e-12] for t, _, _, _ in runs)
    with pytest.raises(spice.SimulationError):
        dtc_fit.segments(path, 2)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

def control_lines(codes=(0, 1, 2), full=(0,)):
    return dtc_fit.control(list(codes), 1.8, full).splitlines()


def test_step_follows_the_truncation_error_on_the_line_charges():
    option = next(line for line in control_lines() if line.startswith("option"))
    chgtol = float(option.split("chgtol=")[1].split()[0])
    assert chgtol == pytest.approx(2e-16)
    assert "trtol=1" in option.split()
    assert "method=trap" in option.split()
    assert not any("bypass" in line for line in control_lines())
    for line in control_lines():
        if line.startswith("tran"):
            tran = line.split()
            assert float(tran[1]) == pytest.approx(dtc_fit.STEP)
            assert float(tran[2]) == pytest.approx(dtc_fit.RUN_MAX)
            assert float(tran[4]) == pytest.approx(dtc_fit.STEP)


def test_falling_input_edge_trails_far_enough():
    assert dtc_fit.HIGH >= 0.4e-9
    pulse = dtc_fit.pulse(1.8)[6:-1].split()
    assert float(pulse[2]) == pytest.approx(dtc_fit.RISE_AT)
    assert float(pulse[5]) + float(pulse[3]) == pytest.approx(dtc_fit.HIGH)
    assert float(pulse[6]) > dtc_fit.RUN_MAX


def test_each_run_but_the_full_ones_stops_after_the_output_falls():
    lines = control_lines(codes=(5, 0, 7), full=(1,))
    trans = [k for k, line in enumerate(lines) if line.startswith("tran")]
    assert len(trans) == 3
    assert lines[trans[0] - 1].startswith("stop when v(out) >")
    assert not lines[trans[1] - 1].startswith("stop")
    assert lines[trans[2] - 1].startswith("stop when v(out) >")
    resumes = [k for k, line in enumerate(lines) if line == "resume"]
    assert len(resumes) == 2
    assert all(lines[k - 1].startswith("stop when v(out) <") for k in resumes)
    assert sum(line.startswith("wrdata") for line in lines) == 3


# ------------------------------------------------------------------------------
# Code stimulus
# ------------------------------------------------------------------------------

def test_each_run_sets_only_the_bits_that_change():
    groups, pending = [], []
    for line in control_lines(codes=(5, 2, 2, 6)):
        if line.startswith("alter"):
            words = line.split()
            pending.append((words[1], float(words[-1])))
        if line.startswith("tran"):
            groups.append(pending)
            pending = []
    assert groups == [[], [("vc0", 0.0), ("vc1", 1.8), ("vc2", 0.0)], [], [("vc2", 1.8)]]


def pwl_points(text):
    values = [float(x) for x in text[4:-1].split()]
    return list(zip(values[::2], values[1::2]))


def test_code_steps_follow_binary_weights_one_settling_window_apart():
    points = pwl_points(dtc_fit.code_pwl([0, 1, 1, 0], 0, 1.8))
    assert points[0] == (0.0, 0.0)
    starts = [t for t, v in points[1::2]]
    assert starts == pytest.approx([dtc_fit.SETTLE, 3 * dtc_fit.SETTLE])
    assert [v for t, v in points] == [0.0, 0.0, 1.8, 1.8, 0.0]
    codes = [5, 2]
    first = [pwl_points(dtc_fit.code_pwl(codes, bit, 1.0))[0][1] for bit in range(dtc_fit.BITS)]
    assert first == [1.0, 0.0, 1.0] + [0.0] * 6
    last = [pwl_points(dtc_fit.code_pwl(codes, bit, 1.0))[-1][1] for bit in range(dtc_fit.BITS)]
    assert last == [0.0, 1.0, 0.0] + [0.0] * 6


def test_code_steps_hold_every_carry_length():
    steps = dtc_fit.STEP_CODES
    lengths = {(a ^ b).bit_length() for a, b in zip(steps, steps[1:]) if b == a + 1}
    assert lengths == set(range(1, dtc_fit.BITS + 1))
    weights = dtc_fit.carry_weights()
    assert weights * dtc_fit.CODES == pytest.approx([256, 128, 64, 32, 16, 8, 4, 2, 1])


def test_out_of_range_code_fails():
    with pytest.raises(ValueError):
        dtc_fit.sweep(None, [0, 512])
    with pytest.raises(ValueError):
        dtc_fit.sweep(None, [])
