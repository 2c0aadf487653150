# ==============================================================================
# test_block_fits.py          Lean block fits for the loop model
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from gamrel import block_fits, spice

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "loop_filter_small.spice"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return spice.dev_corner("tt", [], tmp_path_factory.mktemp("tt"))


# ------------------------------------------------------------------------------
# Filter network from a netlist
# ------------------------------------------------------------------------------

# Kit formulas at nominal: R = 2000 (l - 0.0592) / (w - 0.056) + 2 x 188.2 / (w - 0.056 + 1.41),
# C = 2 fF/um2 x (w + 0.15) (l + 0.15).
#   R1 w 1.41 l 4: 5821.0 + 136.2 = 5957 Ohm    R3 w 0.69 l 1: 2967.8 + 184.1 = 3152 Ohm
#   C1 2 x 30.15^2 x 2 fF = 3.636 pF            C2 15.15^2 x 2 fF = 0.459 pF
#   C3 (10.15^2 + 5.15^2) x 2 fF = 0.259 pF
HAND = dict(r1=5957.0, c1=3.636e-12, c2=0.459e-12, r3=3152.0, c3=0.259e-12)


def test_small_netlist_known_values(typical, tmp_path):
    values = block_fits.filter_network(SMALL, typical.header, tmp_path)
    assert set(values) == set(HAND)
    for role, expected in HAND.items():
        assert values[role] == pytest.approx(expected, rel=0.02), role


def test_project_filter_at_design_values(typical, tmp_path):
    values = block_fits.filter_network(spice.ROOT / "circuits" / "loop_filter.spice", typical.header, tmp_path)
    design = dict(r1=12e3, c1=60e-12, c2=1.0e-12, r3=4e3, c3=0.2e-12)
    for role, expected in design.items():
        assert values[role] == pytest.approx(expected, rel=0.03), role


def test_header_from_signoff_environment(typical, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(typical.header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert block_fits.filter_network(SMALL)["r3"] == pytest.approx(HAND["r3"], rel=0.02)


@pytest.mark.parametrize("old, new", [
    ("xr1   in plate vss", "* no zero resistor"),
    ("xr3   in vtune vss", "xr3   in vpreset vss"),
    ("xc2   in vss ", "xc2   in vtune "),
    ("xc3a  vtune vss", "xc3a  other vss"),
    (".subckt loop_filter", ".subckt other_filter"),
    (".ends loop_filter", "* no end"),
])
def test_garbled_filter_fails(typical, tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(spice.SimulationError):
        block_fits.filter_network(path, typical.header, tmp_path)


def test_missing_netlist_or_header_fails(typical, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        block_fits.filter_network(SMALL, None, tmp_path)
    with pytest.raises(spice.SimulationError):
        block_fits.filter_network(tmp_path / "absent.spice", typical.header, tmp_path)


# ------------------------------------------------------------------------------
# Oscillator curve readings
# ------------------------------------------------------------------------------

def test_trap_correction_known_answer():
    # trap at h reads f = atan(pi f0 h) / (pi h); 3 GHz at 8 ps reads 2.99433 GHz (0.19% low)
    read = np.arctan(np.pi * 3e9 * 8e-12) / (np.pi * 8e-12)
    assert read == pytest.approx(2.99433e9, rel=1e-5)
    assert block_fits.trap_corrected(read, 8e-12) == pytest.approx(3e9, rel=1e-12)
    with pytest.raises(ValueError):
        block_fits.trap_corrected(-1.0, 8e-12)


@pytest.mark.parametrize("amplitude", [4e6, -4e6])
def test_settled_value_of_exponential(amplitude):
    times = np.linspace(4e-9, 36e-9, 8)
    values = 2.97e9 + amplitude * np.exp(-times / 15e-9)
    final, residual = block_fits.settled_value(times, values)
    assert final == pytest.approx(2.97e9, abs=0.05e6)
    assert residual < 0.05e6
    with pytest.raises(ValueError):
        block_fits.settled_value(times[:3], values[:3])


def test_local_slope_and_lock_point():
    vtune = np.array([0.3, 0.45, 0.675, 0.9, 1.125, 1.35, 1.5])
    f_hz = 2.9e9 + 70e6 * (vtune - 0.9) - 40e6 * (vtune - 0.9) ** 2
    assert block_fits.local_slope(vtune, f_hz, 0.9) == pytest.approx(70e6, rel=1e-9)
    assert block_fits.local_slope(vtune, f_hz, 1.35) == pytest.approx(70e6 - 80e6 * 0.45, rel=1e-9)
    assert block_fits.lock_point(vtune, f_hz, 2.9e9) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        block_fits.lock_point(vtune, f_hz, 3.1e9)
    with pytest.raises(ValueError):
        block_fits.local_slope(vtune, f_hz, 1.7)
    with pytest.raises(ValueError):
        block_fits.lock_point(vtune, f_hz[::-1], 2.9e9)


def synthetic_run(vdd, slope, drift, level_error=0.0):
    """Tank traces of one code's run: f = 2.9 GHz + slope (v - vdd/2) + drift e^(-t / 15 ns), as trap reads it."""
    readings = block_fits.oscillator_schedule(vdd)
    t = np.arange(0.0, readings[-1][4] + 1e-9, 8e-12)
    vtune = np.full(t.size, readings[0][0])
    for level, _, start, _, _ in readings:
        vtune[t >= start + block_fits.RAMP] = level + level_error
    true = 2.9e9 + slope * (vtune - vdd / 2)
    read = np.arctan(np.pi * true * 8e-12) / (np.pi * 8e-12) + drift * np.exp(-t / 15e-9)
    phase = 2 * np.pi * np.cumsum(read) * 8e-12
    outp = 1.0 + 0.85 * np.sin(phase)
    outn = 1.0 - 0.85 * np.sin(phase)
    return t, outp, outn, vtune, readings


@pytest.mark.parametrize("drift", [3e6, -3e6])
def test_curve_removes_drift_and_trap_error(drift):
    t, outp, outn, vtune, readings = synthetic_run(1.8, 60e6, drift)
    curve = block_fits.read_curve(t, outp, outn, vtune, readings)
    expected = 2.9e9 + 60e6 * (np.array(block_fits.sweep_points(1.8)) - 0.9)
    assert curve["vtune"] == pytest.approx(block_fits.sweep_points(1.8), abs=1e-3)
    assert curve["f_hz"] == pytest.approx(expected, abs=0.3e6)
    assert curve["amplitude"] == pytest.approx(np.full(7, 1.7), abs=0.01)


def test_curve_with_control_off_or_falling_fails():
    t, outp, outn, vtune, readings = synthetic_run(1.8, 60e6, 0.0, level_error=0.02)
    with pytest.raises(spice.SimulationError):
        block_fits.read_curve(t, outp, outn, vtune, readings)
    t, outp, outn, vtune, readings = synthetic_run(1.8, -60e6, 0.0)
    with pytest.raises(spice.SimulationError):
        block_fits.read_curve(t, outp, outn, vtune, readings)


# ------------------------------------------------------------------------------
# Lean DTC table
# ------------------------------------------------------------------------------

def test_lean_table_is_tap_plus_fine():
    codes = block_fits.lean_codes()
    assert len(codes) == 47 and codes[:2] == [0, 32] and codes[-1] == 31
    taps = 400e-12 + 60e-12 * np.arange(16) + 1e-12 * np.sin(np.arange(16))
    fines = 1.9e-12 * np.arange(32) + 0.2e-12 * (np.arange(32) % 2)
    delays = [taps[code // 32] if code % 32 == 0 else taps[0] + fines[code] for code in codes]
    table = block_fits.lean_table(codes, delays)
    assert table.shape == (512,)
    assert table[0] == pytest.approx(taps[0])
    assert table[32 * 5 + 7] == pytest.approx(taps[5] + fines[7])
    assert table[511] == pytest.approx(taps[15] + fines[31])
    with pytest.raises(ValueError):
        block_fits.lean_table(codes[:-1], delays[:-1])
    with pytest.raises(ValueError):
        block_fits.lean_table(codes, np.r_[delays[:-1], np.nan])


# ------------------------------------------------------------------------------
# Pump and PFD at the typical corner
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pump_corner(tmp_path_factory):
    return spice.dev_corner("tt", ["cp", "pfd", "bias_gen"], tmp_path_factory.mktemp("pump"))


def test_pump_currents_follow_the_code(pump_corner):
    # 125 uA x (2 + code): 500 uA at code 2, 625 uA at code 3, both branches into and out of the output
    found = block_fits.pump_currents(pump_corner, [(2, 0.9), (3, 0.9), (2, 0.45)], pump_corner.workdir)
    assert found[2, 0.9]["up"] == pytest.approx(500e-6, rel=0.05)
    assert found[2, 0.9]["dn"] == pytest.approx(500e-6, rel=0.05)
    assert found[3, 0.9]["up"] == pytest.approx(625e-6, rel=0.05)
    assert found[3, 0.9]["up"] / found[2, 0.9]["up"] == pytest.approx(1.25, rel=0.02)
    # the down branch loses headroom toward 0.3 V, the up branch toward vdd - 0.3 V
    assert found[2, 0.45]["dn"] < found[2, 0.9]["dn"]
    with pytest.raises(ValueError):
        block_fits.pump_currents(pump_corner, [(8, 0.9)], pump_corner.workdir)
    with pytest.raises(ValueError):
        block_fits.pump_currents(pump_corner, [(2, 1.7)], pump_corner.workdir)


def test_pfd_overlap_within_its_design_window(pump_corner):
    # the reset delay keeps both branches on for 0.5 to 1 ns after coincident edges
    overlap = block_fits.pfd_overlap(pump_corner, 0.9, pump_corner.workdir)
    assert 0.5e-9 < overlap < 1.0e-9


# ------------------------------------------------------------------------------
# Varactor load
# ------------------------------------------------------------------------------

def test_varactor_load_from_measured_charge(monkeypatch, tmp_path):
    decks = []

    def fake_run(text, workdir, name):
        decks.append(text)
        return "charge = -4.3e-14\n"

    monkeypatch.setattr(spice, "run", fake_run)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    load = block_fits.varactor_load(corner, 1.0, 0.95, 1.7, 2.95e9, tmp_path)
    assert load == pytest.approx(0.43e-12, rel=1e-6)
    assert "pwl(0 0.9500" in decks[0] and "1.0500)" in decks[0]


def test_varactor_load_without_charge_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda text, workdir, name: "no measure here\n")
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(spice.SimulationError, match="no charge"):
        block_fits.varactor_load(corner, 1.0, 0.95, 1.7, 2.95e9, tmp_path)
