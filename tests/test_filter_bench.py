# ==============================================================================
# test_filter_bench.py          Loop filter network fit and judgement
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("filter_bench", ROOT / "benches" / "filter.py")
filters = importlib.util.module_from_spec(spec)
spec.loader.exec_module(filters)

FREQUENCY = np.logspace(3, 9, 61)
LOADED    = dict(filters.SIZED, c3=filters.SIZED["c3"] + filters.VARACTOR_LOAD)


def measured(**changes):
    parts = dict(LOADED, **changes)
    return FREQUENCY, filters.transimpedance(FREQUENCY, **parts)


# ------------------------------------------------------------------------------
# Known answers, factor 2 and sign
# ------------------------------------------------------------------------------

def test_sized_network_figures():
    figures = filters.sized_figures()
    assert figures["zero_hz"] == pytest.approx(1 / (2 * np.pi * 12e3 * 60e-12), rel=1e-9)
    assert figures["c_int"] == pytest.approx(61.634e-12, rel=1e-9)
    assert figures["pole2_hz"] == pytest.approx(7.908e6, rel=1e-3)
    assert figures["pole3_hz"] == pytest.approx(108.12e6, rel=1e-3)


def test_poles_are_the_roots_of_the_network():
    t1, t3 = 12e3 * 60e-12, 4e3 * 0.634e-12
    roots = np.roots([1e-12 * t1 * t3, 1e-12 * (t1 + t3) + 60e-12 * t3 + 0.634e-12 * t1, 61.634e-12])
    figures = filters.network_figures(**LOADED)
    assert sorted(-roots.real / (2 * np.pi)) == pytest.approx([figures["pole2_hz"], figures["pole3_hz"]], rel=1e-9)


def test_low_frequency_reads_the_integrating_capacitance():
    z = filters.transimpedance([10.0], **LOADED)[0]
    assert -1 / (2 * np.pi * 10.0 * z.imag) == pytest.approx(61.634e-12, rel=1e-6)


def test_fit_recovers_the_sized_network():
    figures = filters.fit_network(*measured())
    assert figures == pytest.approx(filters.sized_figures(), rel=1e-4)


def test_half_r1_doubles_the_zero():
    figures = filters.fit_network(*measured(r1=6e3))
    assert figures["zero_hz"] / filters.sized_figures()["zero_hz"] == pytest.approx(2.0, rel=1e-4)
    assert figures["c_int"] == pytest.approx(61.634e-12, rel=1e-4)
    key, error = filters.worst_error(figures, filters.sized_figures())
    assert key == "zero_hz" and error == pytest.approx(1.0, rel=1e-3)


def test_fit_follows_each_part():
    assert filters.fit_network(*measured(r3=2e3))["pole3_hz"] > 1.8 * filters.sized_figures()["pole3_hz"]
    assert filters.fit_network(*measured(c1=120e-12))["c_int"] > 1.9 * filters.sized_figures()["c_int"]
    assert filters.fit_network(*measured(c2=0.5e-12))["pole2_hz"] > 1.2 * filters.sized_figures()["pole2_hz"]


def test_fit_tolerates_a_small_misfit():
    frequency, z = measured()
    ripple = 1 + 0.002 * np.sin(np.arange(frequency.size))
    figures = filters.fit_network(frequency, z * ripple)
    assert filters.worst_error(figures, filters.sized_figures())[1] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("flip", ["negated", "conjugate"])
def test_wrong_sign_raises(flip):
    frequency, z = measured()
    z = -z if flip == "negated" else np.conj(z)
    with pytest.raises(ValueError):
        filters.fit_network(frequency, z)


# ------------------------------------------------------------------------------
# Worst of unequal values in both orders
# ------------------------------------------------------------------------------

def test_worst_error_in_both_orders():
    sized = dict(zero_hz=1.0, pole2_hz=1.0, pole3_hz=1.0, c_int=1.0)
    high = dict(zero_hz=1.03, pole2_hz=0.92, pole3_hz=1.01, c_int=1.0)
    low = dict(zero_hz=0.92, pole2_hz=1.03, pole3_hz=1.01, c_int=1.0)
    assert filters.worst_error(high, sized) == ("pole2_hz", pytest.approx(-0.08))
    assert filters.worst_error(low, sized) == ("zero_hz", pytest.approx(-0.08))
    last = dict(zero_hz=1.0, pole2_hz=1.0, pole3_hz=1.0, c_int=1.06)
    assert filters.worst_error(last, sized) == ("c_int", pytest.approx(0.06))


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["nan", "length", "order", "short", "zero", "resistor"])
def test_fit_rejects_garbled_input(garble):
    frequency, z = measured()
    if garble == "nan":
        z = z.copy()
        z[20] = np.nan
    elif garble == "length":
        z = z[:-1]
    elif garble == "order":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, z = frequency[:5], z[:5]
    elif garble == "zero":
        z = z.copy()
        z[3] = 0
    else:
        z = np.full(frequency.size, 12e3 + 0j)
    with pytest.raises(ValueError):
        filters.fit_network(frequency, z)


def test_worst_error_rejects_a_missing_or_nan_figure():
    sized = filters.sized_figures()
    figures = dict(sized)
    del figures["pole3_hz"]
    with pytest.raises(ValueError):
        filters.worst_error(figures, sized)
    with pytest.raises(ValueError):
        filters.worst_error(dict(sized, c_int=float("nan")), sized)


def test_missing_or_garbled_wrdata_raises(tmp_path):
    with pytest.raises(filters.spice.SimulationError):
        filters.read_transimpedance(tmp_path / "filter_z")
    (tmp_path / "filter_z").write_text("1e3 1.1e4\n1e4 1.0e4\n")
    with pytest.raises(filters.spice.SimulationError):
        filters.read_transimpedance(tmp_path / "filter_z")


def test_wrdata_gives_the_known_transimpedance(tmp_path):
    frequency, z = measured()
    rows = np.column_stack([frequency, z.real, frequency, z.imag])
    np.savetxt(tmp_path / "filter_z", rows, fmt="%.10e")
    read_frequency, read_z = filters.read_transimpedance(tmp_path / "filter_z")
    assert read_frequency == pytest.approx(frequency)
    assert read_z == pytest.approx(z, rel=1e-9)


# ------------------------------------------------------------------------------
# Run at tt
# ------------------------------------------------------------------------------

def test_filter_network_at_typical(tmp_path, capsys):
    corner = filters.spice.dev_corner("tt", filters.CELLS, tmp_path)
    before = filters.spice.cpu_minutes()
    figures = filters.measure_corner(corner)
    minutes = filters.spice.cpu_minutes() - before
    with capsys.disabled():
        print(f"\nfilter run at tt: filter_zero_khz = {figures['filter_zero_khz']:.2f}, "
              f"filter_pole2_mhz = {figures['filter_pole2_mhz']:.3f}, "
              f"filter_pole3_mhz = {figures['filter_pole3_mhz']:.2f}, "
              f"filter_c_int_pf = {figures['filter_c_int_pf']:.3f}, "
              f"filter_network = {figures['filter_network']}, cpu_minutes = {minutes:.3f}")
    assert figures["filter_network"] == "pass"
