# ==============================================================================
# test_varactor_bench.py        Mean vtune current over whole cycles
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("varactor_bench", ROOT / "benches" / "varactor.py")
varactor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(varactor)

FREQUENCY = 2.95e9


def tank_current(offset, amplitude=17e-3, cycles=40, steps=200):
    """A large displacement current at the tank frequency and its second harmonic over a DC offset."""
    t = np.linspace(0, cycles / FREQUENCY, cycles * steps + 1)
    phase = 2 * np.pi * FREQUENCY * t
    return t, offset + amplitude * np.sin(phase + 0.3) + 0.2 * amplitude * np.cos(2 * phase)


# known answer, factor 2 and sign

def test_mean_of_offset_under_large_swing():
    t, i = tank_current(0.4e-6)
    means = varactor.cycle_means(t, i, FREQUENCY, 10 / FREQUENCY, 30, 5)
    assert len(means) == 6
    assert means == pytest.approx([0.4e-6] * 6, abs=2e-9)


def test_mean_doubles_with_offset():
    one = varactor.largest(varactor.cycle_means(*tank_current(0.4e-6), FREQUENCY, 10 / FREQUENCY, 30, 5))
    two = varactor.largest(varactor.cycle_means(*tank_current(0.8e-6), FREQUENCY, 10 / FREQUENCY, 30, 5))
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_mean_keeps_its_sign():
    mean = varactor.largest(varactor.cycle_means(*tank_current(-0.4e-6), FREQUENCY, 10 / FREQUENCY, 30, 5))
    assert mean == pytest.approx(-0.4e-6, abs=2e-9)


def test_part_cycles_are_not_averaged_in():
    t, i = tank_current(0.0)
    means = varactor.cycle_means(t, i, FREQUENCY * 1.05, 10 / FREQUENCY, 30, 5)
    assert max(abs(mean) for mean in means) > 50e-6


# worst of unequal values in both orders

def test_largest_in_both_orders():
    assert varactor.largest([0.1e-6, -0.3e-6, 0.2e-6]) == -0.3e-6
    assert varactor.largest([0.2e-6, -0.3e-6, 0.1e-6][::-1]) == -0.3e-6
    assert varactor.largest([0.3e-6, 0.1e-6]) == varactor.largest([0.1e-6, 0.3e-6]) == 0.3e-6


def test_largest_picks_the_worst_block():
    t, i = tank_current(0.0)
    late = t > 25 / FREQUENCY
    i = i + np.where(late, 1e-6, 0.0)
    assert varactor.largest(varactor.cycle_means(t, i, FREQUENCY, 10 / FREQUENCY, 30, 5)) == pytest.approx(1e-6, abs=2e-9)


# missing or garbled input

@pytest.mark.parametrize("garble", ["nan", "length", "order", "short", "partial_block"])
def test_cycle_means_rejects_garbled_input(garble):
    t, i = tank_current(0.4e-6)
    cycles, block = 30, 5
    if garble == "nan":
        i = i.copy()
        i[100] = np.nan
    elif garble == "length":
        i = i[:-1]
    elif garble == "order":
        t = t[::-1]
    elif garble == "short":
        cycles = 35
    else:
        cycles = 28
    with pytest.raises(ValueError):
        varactor.cycle_means(t, i, FREQUENCY, 10 / FREQUENCY, cycles, block)


@pytest.mark.parametrize("values", [[], [float("nan"), 1e-6]])
def test_largest_rejects_empty_or_nan(values):
    with pytest.raises(ValueError):
        varactor.largest(values)


# ------------------------------------------------------------------------------
# Run at tt
# ------------------------------------------------------------------------------

def test_mean_vtune_current_at_typical(tmp_path, capsys):
    corner = varactor.spice.dev_corner("tt", varactor.CELLS, tmp_path)
    before = varactor.spice.cpu_minutes()
    figures = varactor.measure_corner(corner)
    minutes = varactor.spice.cpu_minutes() - before
    with capsys.disabled():
        print(f"\nvaractor run at tt: varactor_current_ua = {figures['varactor_current_ua']:.4f}, "
              f"cpu_minutes = {minutes:.2f}")
    assert figures["varactor_current_ua"] <= varactor.CURRENT_LIMIT_UA
