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
    values = dtc_bench.figures(rise)
    assert values["tap_spread_ps"] == pytest.approx(0, abs=1e-9)
    assert values["range_ps"] == pytest.approx(15 * 60 + 31 * 1.9)
    assert values["tap_ps"] == pytest.approx(60)
    assert values["lsb_ps"] == pytest.approx(1.9)
    assert values["boundary_step_max_ps"] == pytest.approx(60 - 31 * 1.9)
    assert values["step_ps"] == pytest.approx(1.9)
    assert values["delay0_ps"] == pytest.approx(400)


def test_boundary_gap_sets_the_step():
    rise = line(tap=70e-12, lsb=1.9e-12)
    values = dtc_bench.figures(rise)
    assert values["step_ps"] == pytest.approx(70 - 31 * 1.9)
    assert values["boundary_step_max_ps"] == pytest.approx(70 - 31 * 1.9)


def test_overlap_counts_as_a_step_in_either_direction():
    short = dtc_bench.figures(line(tap=52e-12, lsb=1.9e-12))
    long = dtc_bench.figures(line(tap=66e-12, lsb=1.9e-12))
    assert short["boundary_step_max_ps"] == pytest.approx(abs(52 - 58.9))
    assert long["boundary_step_max_ps"] == pytest.approx(66 - 58.9)


def test_one_bad_code_is_found_wherever_it_sits():
    for code in (5, 300):
        rise = line()
        rise[code] += 4e-12
        assert dtc_bench.figures(rise)["step_ps"] == pytest.approx(4 + 1.9)


def test_short_or_garbled_table_fails():
    with pytest.raises(ValueError):
        dtc_bench.figures(line()[:-1])
    garbled = line()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        dtc_bench.figures(garbled)
    with pytest.raises(ValueError):
        dtc_bench.figures(np.vstack([line(), line()]))


def test_one_uneven_tap_sets_the_spread_in_either_place():
    for tap in (2, 12):
        rise = line()
        rise[(tap + 1) * dtc_fit.FINE:] += 1.5e-12
        assert dtc_bench.figures(rise)["tap_spread_ps"] == pytest.approx(1.5)
        rise = line()
        rise[(tap + 1) * dtc_fit.FINE:] -= 1.5e-12
        assert dtc_bench.figures(rise)["tap_spread_ps"] == pytest.approx(1.5)


# ------------------------------------------------------------------------------
# Range mode
# ------------------------------------------------------------------------------

def test_range_of_a_known_pair():
    values = dtc_bench.range_figures([600e-12, 1500e-12])
    assert values["range_ps"] == pytest.approx(900)
    assert values["delay0_ps"] == pytest.approx(600)


def test_range_follows_code_order_and_scale():
    swapped = dtc_bench.range_figures([1500e-12, 600e-12])
    assert swapped["range_ps"] == pytest.approx(-900)
    assert swapped["delay0_ps"] == pytest.approx(1500)
    assert dtc_bench.range_figures([600e-12, 2400e-12])["range_ps"] == pytest.approx(1800)


def test_short_long_or_garbled_pair_fails():
    for rise in ([600e-12], [600e-12, 900e-12, 1500e-12], [], line(), [600e-12, np.nan], [np.inf, 1500e-12],
                 [[600e-12], [1500e-12]]):
        with pytest.raises(ValueError):
            dtc_bench.range_figures(rise)


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def rise_run(rise_out, fall_out=None, glitch=None, fall_in=None):
    """Input and output of one run as ramps through the listed edge times."""
    t = np.linspace(0, 3e-9, 3001)
    v_in = np.interp(t, [0.3e-9, 0.31e-9], [0, 1.8])
    if fall_in is not None:
        v_in[t > fall_in] = 0.0
    v_out = np.interp(t, [rise_out, rise_out + 10e-12], [0, 1.8])
    if fall_out is not None:
        v_out[t > fall_out] = 0.0
    if glitch is not None:
        v_out[(t > glitch) & (t < glitch + 20e-12)] = 1.8
    return t, v_in, v_out


def test_delay_runs_from_the_input_edge_to_the_output_edge_after_it():
    assert dtc_fit.rise_delay(*rise_run(1.2e-9), 0.9) == pytest.approx(0.9e-9, abs=1e-13)
    assert dtc_fit.rise_delay(*rise_run(0.75e-9), 0.9) == pytest.approx(0.45e-9, abs=1e-13)


def test_missing_extra_or_falling_edge_fails():
    t, v_in, v_out = rise_run(1.2e-9)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(t, v_in, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(*rise_run(1.2e-9, glitch=0.5e-9), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(*rise_run(1.2e-9, fall_out=2e-9), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(*rise_run(1.2e-9, fall_in=2e-9), 0.9)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(t, 1.8 - v_in, v_out, 0.9)


def test_output_before_input_fails():
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(*rise_run(0.2e-9), 0.9)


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

def control_lines(codes=(0, 1, 2), run=dtc_fit.RUN_MAX, stop=True):
    return dtc_fit.control(list(codes), 1.8, run, stop).splitlines()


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


def test_reference_stays_high_through_a_delay_run():
    pulse = dtc_fit.pulse(1.8, 2 * dtc_fit.RUN_MAX, dtc_fit.RUN_MAX)[6:-1].split()
    assert float(pulse[2]) == pytest.approx(dtc_fit.RISE_AT)
    assert float(pulse[2]) + float(pulse[3]) + float(pulse[5]) > dtc_fit.RUN_MAX
    assert float(pulse[6]) > dtc_fit.RUN_MAX


def test_each_delay_run_stops_after_the_output_rises():
    lines = control_lines(codes=(5, 0, 7))
    trans = [k for k, line in enumerate(lines) if line.startswith("tran")]
    assert len(trans) == 3
    assert all(lines[k - 1] == "stop when v(out) > 1.62" for k in trans)
    assert all(lines[k + 1] == "delete all" for k in trans)
    assert "resume" not in lines
    assert sum(line.startswith("wrdata") for line in lines) == 3


def test_energy_runs_run_to_their_end_over_complementary_codes():
    lines = control_lines(codes=dtc_fit.POWER_CODES, run=dtc_fit.POWER_RUN, stop=False)
    assert not any(line.startswith("stop") for line in lines)
    assert sum(line.startswith("tran") for line in lines) == len(dtc_fit.POWER_CODES)
    codes = np.array(dtc_fit.POWER_CODES)
    assert codes.size % 2 == 0 and np.all(codes[::2] + codes[1::2] == dtc_fit.CODES - 1)
    # every bit is set in half the codes, so a mean linear in the bits is the mean over all codes
    bits = (codes[:, None] >> np.arange(dtc_fit.BITS)) & 1
    assert bits.mean(axis=0) == pytest.approx([0.5] * dtc_fit.BITS)
    assert dtc_fit.POWER_RUN > dtc_fit.RISE_AT + dtc_fit.POWER_HIGH + 5e-9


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
