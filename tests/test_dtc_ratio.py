# ==============================================================================
# test_dtc_ratio.py           Tap ratio figures, falling delay and parts
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dtc_ratio", ROOT / "benches" / "sweeps" / "dtc_ratio.py")
dtc_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc_ratio)

CODES = np.array(dtc_ratio.CODES)


def ideal(tap=60e-12, fine=2e-12, delay0=500e-12):
    """Delays of CODES for a converter of one tap and one fine step everywhere."""
    return delay0 + tap * (CODES // 32) + fine * (CODES % 32)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_known_converter():
    values = dtc_ratio.figures(CODES, ideal())
    assert values["tap_ps"] == pytest.approx(60.0)
    assert values["fine_ps"] == pytest.approx(2.0)
    assert values["tap_fine"] == pytest.approx(30.0)
    assert values["boundary_ps"] == pytest.approx(-2.0)
    assert values["c4_weight"] == pytest.approx(1.0)
    assert values["range_ps"] == pytest.approx(15 * 60 + 31 * 2)
    assert values["tap_spread_ps"] == pytest.approx(0.0, abs=1e-9)


def test_long_tap_gives_a_positive_boundary_step():
    values = dtc_ratio.figures(CODES, ideal(tap=66e-12))
    assert values["tap_fine"] == pytest.approx(33.0)
    assert values["boundary_ps"] == pytest.approx(4.0)
    assert values["step_ps"] == pytest.approx(4.0)


def with_boundaries(first, second):
    """Ideal delays with the boundary into tap 3 at first and into tap 9 at second, in ps."""
    rise = ideal()
    rise[CODES >= 32 * 3] += (first + 2.0) * 1e-12
    rise[CODES >= 32 * 9] += (second + 2.0) * 1e-12
    return rise


def test_worst_boundary_keeps_its_sign_in_either_order():
    for first, second, worst in ((3.5, -2.5, 3.5), (-2.5, 3.5, 3.5), (2.5, -3.5, -3.5), (-3.5, 2.5, -3.5)):
        assert dtc_ratio.figures(CODES, with_boundaries(first, second))["boundary_ps"] == pytest.approx(worst)


def test_light_c4_reads_below_one():
    rise = ideal()
    rise[(CODES % 32) >= 16] -= 0.1 * 16 * 2e-12
    assert dtc_ratio.figures(CODES, rise)["c4_weight"] == pytest.approx(0.9)


def test_missing_or_garbled_delays_fail():
    rise = ideal()
    keep = CODES != 32 * 7 + 31
    with pytest.raises(ValueError, match="missing"):
        dtc_ratio.figures(CODES[keep], rise[keep])
    with pytest.raises(ValueError):
        dtc_ratio.figures(CODES, rise[:-1])
    rise[5] = np.nan
    with pytest.raises(ValueError):
        dtc_ratio.figures(CODES, rise)
    with pytest.raises(ValueError, match="rise"):
        dtc_ratio.figures(CODES, ideal()[::-1])


# ------------------------------------------------------------------------------
# Falling delay
# ------------------------------------------------------------------------------

def pulse(t, rise, fall, vdd=1.8, edge=50e-12):
    return vdd * np.clip((t - rise) / edge, 0, 1) * np.clip((fall + edge - t) / edge, 0, 1)


def test_falling_delay_of_a_known_pulse():
    t = np.linspace(0, 12e-9, 24001)
    v_in = pulse(t, 0.3e-9, 5.3e-9)
    v_out = pulse(t, 1.2e-9, 7.5e-9)
    assert dtc_ratio.fall_delay(t, v_in, v_out, 0.9) == pytest.approx(2.2e-9, abs=1e-12)


def test_falling_delay_fails_without_both_edges():
    t = np.linspace(0, 12e-9, 24001)
    v_in = pulse(t, 0.3e-9, 5.3e-9)
    with pytest.raises(ValueError):
        dtc_ratio.fall_delay(t, v_in, pulse(t, 1.2e-9, 20e-9), 0.9)
    with pytest.raises(ValueError):
        dtc_ratio.fall_delay(t, v_in, 1.8 - pulse(t, 1.2e-9, 7.5e-9), 0.9)
    with pytest.raises(ValueError):
        dtc_ratio.fall_delay(t, v_in, pulse(t, 1.2e-9, 4.0e-9), 0.9)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def probe(**moved):
    times = {"w1": 1.00e-9, "y0": 1.04e-9, "w0": 1.06e-9, "wo": 1.10e-9, "fine": 1.20e-9, "ob": 1.25e-9,
             "out": 1.30e-9}
    for node, shift in moved.items():
        for later in list(times)[list(times).index(node):]:
            times[later] += shift
    return times


def test_parts_of_a_known_run():
    times = {0: probe(), 31: probe(fine=62e-12, ob=3.1e-12), 32: probe()}
    values = dtc_ratio.parts(times)
    assert values["nand_ps"] == pytest.approx(40.0)
    assert values["inverter_ps"] == pytest.approx(20.0)
    assert values["fine_driver_ps"] == pytest.approx(2.0)
    assert values["fine_ob_ps"] == pytest.approx(0.1)
    assert values["fine_out_ps"] == pytest.approx(0.0, abs=1e-9)


def test_parts_need_no_chain_edge_where_the_entry_is_cell_0():
    times = {0: probe(), 31: probe(fine=62e-12), 32: probe()}
    times[0]["w1"] = np.nan
    assert dtc_ratio.parts(times)["fine_driver_ps"] == pytest.approx(2.0)


def test_parts_fail_on_a_missing_or_swapped_edge():
    with pytest.raises(ValueError, match="code 31"):
        dtc_ratio.parts({0: probe(), 32: probe()})
    broken = probe()
    broken["ob"] = np.nan
    with pytest.raises(ValueError, match="ob"):
        dtc_ratio.parts({0: probe(), 31: broken, 32: probe()})
    swapped = probe()
    swapped["w1"], swapped["y0"] = swapped["y0"], swapped["w1"]
    with pytest.raises(ValueError, match="positive"):
        dtc_ratio.parts({0: probe(), 31: probe(), 32: swapped})


# ------------------------------------------------------------------------------
# Roles and resizing
# ------------------------------------------------------------------------------

LINES = {
    "X1 x4 fine x4 vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3.1 as=0 ps=0 w=1.37 l=0.15": "unit",
    "X2 fine wo vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=7.4 as=1 ps=7.4 w=3.36 l=0.15": "driver_p",
    "X3 vss fine ob vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=1.68 l=0.15": "ob_n",
    "X4 w5 y5 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=7.4 as=1 ps=7.4 w=3.36 l=0.15": "inverter_n",
    "X5 vdd n5 y5 vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.6 as=0.4 ps=2.9 w=2.52 l=0.15": "nand_p",
    "X6 ya5 n5 vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.5 ps=3.9 w=1.68 l=0.15": "nand_n",
    "X7 e10 e1b0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.5 as=0.1 ps=1.5 w=0.42 l=0.15": None,
    "Cw3 c0 fine 5.0e-16": None,
}


def test_roles_of_extracted_lines():
    for line, expected in LINES.items():
        assert dtc_ratio.role(line) == expected, line


def test_resize_scales_width_and_diffusion_of_one_role():
    text = "\n".join(LINES)
    resized = dtc_ratio.resize(text, {"inverter_n": 1.68}).splitlines()
    assert resized[3] == ("X4 w5 y5 vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.04 as=0.5 ps=4.04 "
                          "w=1.68 l=0.15")
    assert [line for k, line in enumerate(resized) if k != 3] == [line for k, line in enumerate(LINES) if k != 3]


def test_resize_fails_on_an_unknown_or_absent_role():
    with pytest.raises(ValueError, match="unknown"):
        dtc_ratio.resize("\n".join(LINES), {"mux_n": 1.0})
    with pytest.raises(ValueError, match="no device"):
        dtc_ratio.resize("Cw3 c0 fine 5.0e-16\n", {"unit": 1.0})
