# ==============================================================================
# test_vco_fit.py             Oscillator fit for the loop bench
# ==============================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice, vco_fit  # noqa: E402

CELLS = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer"]


# ------------------------------------------------------------------------------
# Lock voltage
# ------------------------------------------------------------------------------

def test_lock_voltage_on_a_line():
    vtunes = [0.3, 0.9, 1.5]
    frequencies = [2.90e9, 2.95e9, 3.00e9]
    assert vco_fit.lock_voltage(vtunes, frequencies, 2.925e9) == pytest.approx(0.6)
    assert vco_fit.lock_voltage(vtunes[::-1], frequencies[::-1], 2.975e9) == pytest.approx(1.2)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 1.5], [2.90e9, 3.00e9], 3.01e9)
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 1.5], [2.90e9, 3.00e9], 2.89e9)


def test_lock_voltage_needs_rising_curve():
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3, 0.9, 1.5], [3.00e9, 2.95e9, 2.90e9], 2.95e9)
    with pytest.raises(ValueError):
        vco_fit.lock_voltage([0.3], [2.9e9], 2.9e9)


# ------------------------------------------------------------------------------
# Frequencies from the transistors
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    workdir = tmp_path_factory.mktemp("vco_fit")
    return spice.dev_corner("tt", CELLS, workdir)


def test_frequency_rises_with_vtune_and_falls_with_code(typical):
    table = vco_fit.frequencies(typical, [8, 24], [0.5, 1.3], typical.workdir)
    assert table.shape == (2, 2)
    assert np.all((table > 2.5e9) & (table < 3.8e9))
    assert table[0, 1] > table[0, 0] and table[1, 1] > table[1, 0]
    assert table[1, 0] < table[0, 0] - 150e6


def test_fit_rejects_codes_and_voltages_out_of_range(typical):
    with pytest.raises(ValueError):
        vco_fit.frequencies(typical, [32], [0.9], typical.workdir)
    with pytest.raises(ValueError):
        vco_fit.frequencies(typical, [16], [2.5], typical.workdir)
    with pytest.raises(ValueError):
        vco_fit.frequencies(typical, [], [0.9], typical.workdir)


def test_fit_fails_on_a_missing_cell(tmp_path):
    corner = spice.dev_corner("tt", ["vco_core"], tmp_path)
    with pytest.raises(spice.SimulationError):
        vco_fit.frequencies(corner, [16], [0.9], tmp_path)
