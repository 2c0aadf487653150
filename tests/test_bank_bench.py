# ==============================================================================
# test_bank_bench.py            Switched capacitance and bank weighting
# ==============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bank_bench", ROOT / "benches" / "bank.py")
bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank)

FREQUENCY = bank.FREQUENCY
OMEGA     = 2 * math.pi * FREQUENCY


def pair_currents(capacitance, volts_p=0.5, volts_n=-0.5, common=0.0):
    """Side currents into a series pair of two capacitors of the given value, plus a common-mode part."""
    differential = 1j * OMEGA * capacitance / 2 * (volts_p - volts_n)
    return differential + common, -differential + common


def readings_for(steps, off=600e-15):
    readings = {"off": off}
    readings.update({f"bit{bit}": off + step for bit, step in enumerate(steps)})
    return readings


def log_text(readings, skip=None, garble=None):
    """An ngspice log holding the bank run's prints for the given differential capacitances."""
    lines = ["Circuit: bank weights", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for state, capacitance in readings.items():
        current_p, current_n = pair_currents(2 * capacitance, 0.49, -0.49)
        values = dict(irp=current_p.real, iip=current_p.imag, irn=current_n.real, iin=current_n.imag,
                      vrp=0.49, vip=0.0, vrn=-0.49, vin=0.0)
        for part, value in values.items():
            key = f"{part}_{state}"
            if key == skip:
                continue
            lines.append(f"{key} = {'nan' if key == garble else format(value, '.10e')}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers, factor 2 and sign
# ------------------------------------------------------------------------------

def test_series_pair_reads_half_its_capacitance():
    current_p, current_n = pair_currents(40e-15)
    assert bank.differential_capacitance(current_p, current_n, 0.5, -0.5, FREQUENCY) == pytest.approx(20e-15, rel=1e-9)


def test_capacitance_doubles_and_ignores_common_mode():
    one = bank.differential_capacitance(*pair_currents(40e-15, common=3e-4), 0.5, -0.5, FREQUENCY)
    two = bank.differential_capacitance(*pair_currents(80e-15, common=-3e-4j), 0.5, -0.5, FREQUENCY)
    assert two / one == pytest.approx(2.0, rel=1e-9)


def test_capacitance_follows_drive_and_frequency():
    current_p, current_n = pair_currents(40e-15, 0.25, -0.25)
    assert bank.differential_capacitance(current_p, current_n, 0.25, -0.25, FREQUENCY) == pytest.approx(20e-15)
    assert bank.differential_capacitance(current_p, current_n, 0.25, -0.25, 2 * FREQUENCY) == pytest.approx(10e-15)


def test_current_out_of_the_bank_reads_negative_and_is_refused():
    current_p, current_n = pair_currents(40e-15)
    negative = bank.differential_capacitance(-current_p, -current_n, 0.5, -0.5, FREQUENCY)
    assert negative == pytest.approx(-20e-15)
    readings = readings_for([16e-15, 32e-15, 64e-15, 128e-15, 256e-15])
    readings["off"] = negative
    with pytest.raises(ValueError):
        bank.switched_capacitances(readings)


def test_binary_bank_weighs_two_per_bit():
    steps = bank.switched_capacitances(readings_for([16e-15, 32e-15, 64e-15, 128e-15, 256e-15]))
    assert steps == pytest.approx([16e-15, 32e-15, 64e-15, 128e-15, 256e-15], rel=1e-9)
    ratios = bank.bit_ratios(steps)
    assert ratios == pytest.approx([2.0] * 4)
    assert bank.weights_pass(ratios)


def test_swapped_bits_fail_the_weighting():
    ratios = bank.bit_ratios([16e-15, 32e-15, 64e-15, 256e-15, 128e-15])
    assert ratios == pytest.approx([2.0, 2.0, 4.0, 0.5])
    assert bank.worst_ratio(ratios) == (3, pytest.approx(4.0))
    assert not bank.weights_pass(ratios)


def test_tolerance_edges():
    assert bank.weights_pass([2.0, 2.0 * (1 + 0.9 * bank.RATIO_TOLERANCE)])
    assert not bank.weights_pass([2.0, 2.0 * (1 + 1.1 * bank.RATIO_TOLERANCE)])
    assert not bank.weights_pass([2.0 * (1 - 1.1 * bank.RATIO_TOLERANCE), 2.0])


# ------------------------------------------------------------------------------
# Worst of unequal values in both orders
# ------------------------------------------------------------------------------

def test_worst_ratio_in_both_orders():
    assert bank.worst_ratio([1.97, 2.08]) == (2, 2.08)
    assert bank.worst_ratio([2.08, 1.97]) == (1, 2.08)
    assert bank.worst_ratio([1.90, 2.05]) == (1, 1.90)
    assert bank.worst_ratio([2.05, 1.90]) == (2, 1.90)


def test_plate_bias_takes_the_worst_plate_in_both_orders():
    states = {"off": 0, "bit0": 1}
    plates = {f"plate_{state}_{side}{bit}": 1.8 for state in states for side in "pn" for bit in range(bank.BITS)}
    plates["plate_bit0_p0"], plates["plate_bit0_n0"] = 0.02, 0.05
    plates["plate_off_n3"] = 1.70
    assert bank.plate_bias(plates, states, 1.8) == (0.05, 1.70)
    plates["plate_bit0_p0"], plates["plate_bit0_n0"] = 0.05, 0.02
    plates["plate_off_n3"], plates["plate_off_p3"] = 1.8, 1.70
    assert bank.plate_bias(plates, states, 1.8) == (0.05, 1.70)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_log_gives_the_known_capacitances(tmp_path):
    readings = readings_for([17e-15, 34e-15, 67e-15, 134e-15, 265e-15])
    path = tmp_path / "bank.log"
    path.write_text(log_text(readings))
    found, _ = bank.read_log(path)
    assert found == pytest.approx(readings, rel=1e-9)


@pytest.mark.parametrize("skip, garble", [("iip_bit3", None), (None, "vrn_off"), (None, "iin_bit0")])
def test_log_without_a_reading_raises(tmp_path, skip, garble):
    path = tmp_path / "bank.log"
    path.write_text(log_text(readings_for([17e-15, 34e-15, 67e-15, 134e-15, 265e-15]), skip, garble))
    with pytest.raises(bank.spice.SimulationError):
        bank.read_log(path)


def test_missing_log_raises(tmp_path):
    with pytest.raises(bank.spice.SimulationError):
        bank.read_log(tmp_path / "bank.log")


@pytest.mark.parametrize("garble", ["missing", "nan", "below_off"])
def test_switched_capacitances_reject_garbled_readings(garble):
    readings = readings_for([16e-15, 32e-15, 64e-15, 128e-15, 256e-15])
    if garble == "missing":
        del readings["bit4"]
    elif garble == "nan":
        readings["bit2"] = float("nan")
    else:
        readings["bit1"] = readings["off"] - 1e-15
    with pytest.raises(ValueError):
        bank.switched_capacitances(readings)


@pytest.mark.parametrize("values", [[], [float("nan"), 2.0]])
def test_worst_ratio_rejects_empty_or_nan(values):
    with pytest.raises(ValueError):
        bank.worst_ratio(values)


def test_ratios_reject_a_single_or_bad_step():
    for steps in ([16e-15], [16e-15, float("nan")], [16e-15, -32e-15]):
        with pytest.raises(ValueError):
            bank.bit_ratios(steps)


def test_capacitance_rejects_nan_and_no_drive():
    with pytest.raises(ValueError):
        bank.differential_capacitance(float("nan"), 0, 0.5, -0.5, FREQUENCY)
    with pytest.raises(ValueError):
        bank.differential_capacitance(1e-4j, -1e-4j, 0.5, 0.5, FREQUENCY)


def test_plate_bias_rejects_a_missing_plate():
    with pytest.raises(ValueError):
        bank.plate_bias({}, {"off": 0, "bit0": 1}, 1.8)


# ------------------------------------------------------------------------------
# Run at tt
# ------------------------------------------------------------------------------

def test_bank_weights_at_typical(tmp_path, capsys):
    corner = bank.spice.dev_corner("tt", bank.CELLS, tmp_path)
    before = bank.spice.cpu_minutes()
    figures = bank.measure_corner(corner)
    minutes = bank.spice.cpu_minutes() - before
    ratios = ", ".join(f"{figures[f'bank_ratio_{bit}']:.3f}" for bit in range(1, bank.BITS))
    with capsys.disabled():
        print(f"\nbank run at tt: bank_lsb_ff = {figures['bank_lsb_ff']:.2f}, ratios {ratios}, "
              f"bank_weights = {figures['bank_weights']}, cpu_minutes = {minutes:.3f}")
    assert figures["bank_weights"] == "pass"
