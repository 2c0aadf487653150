# ==============================================================================
# test_dtc_fit.py             DTC fixture drive, wave files and lean fit
# ==============================================================================
import numpy as np
import pytest

from gamrel import dtc_fit, spice


def sources(code=5, vdd=1.8):
    return [f"dc {dtc_fit.bit_level(code, bit, vdd):.4g}" for bit in range(dtc_fit.BITS)]


def pulse_rows(rise_out, fall_out, invert=False):
    """One run of a wave file (time, in, time, out, time, supply) with ramped edges."""
    t = np.linspace(0, 2e-9, 2001)
    v_in = np.interp(t, [0.25e-9, 0.26e-9, 0.65e-9, 0.66e-9], [0, 1.8, 1.8, 0])
    v_out = np.interp(t, [rise_out, rise_out + 10e-12, fall_out, fall_out + 10e-12], [0, 1.8, 1.8, 0])
    if invert:
        v_out = 1.8 - v_out
    return np.column_stack([t, v_in, t, v_out, t, np.full_like(t, -1e-6)])


# ------------------------------------------------------------------------------
# Fixture drive
# ------------------------------------------------------------------------------

def test_delay_runs_drive_the_code_through_a_resistance():
    text = dtc_fit.body(sources(), 1.8, "0", buffered=False)
    resistors = [line.split() for line in text.splitlines() if line.startswith("rc")]
    assert [(words[1], words[2]) for words in resistors] == [(f"s{bit}", f"c{bit}") for bit in range(dtc_fit.BITS)]
    assert all(float(words[3]) == pytest.approx(dtc_fit.CODE_R) for words in resistors)
    assert not any(line.startswith("xc") for line in text.splitlines())
    assert "xref   ref_a 0 0 vdig vdig in  sky130_fd_sc_hd__buf_2" in text
    assert sum("sky130_fd_sc_hd__dfrtp_1" in line for line in text.splitlines()) == 2


def test_energy_run_keeps_the_kit_buffers():
    text = dtc_fit.body(sources(), 1.8, "0")
    buffers = [line.split() for line in text.splitlines() if line.startswith("xc")]
    assert [words[-1] for words in buffers] == ["sky130_fd_sc_hd__buf_2"] * dtc_fit.BITS
    assert not any(line.startswith("rc") for line in text.splitlines())


@pytest.fixture
def captured(tmp_path, monkeypatch):
    """A tt corner whose runs only record their deck; the list of decks."""
    decks = []

    def capture(text, workdir, name, stops=False):
        decks.append(text)
        raise spice.SimulationError("stopped by the test")

    monkeypatch.setattr(spice, "run", capture)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return corner, decks


def test_sweep_deck_uses_the_resistive_drive(captured):
    corner, decks = captured
    with pytest.raises(spice.SimulationError):
        dtc_fit.sweep(corner, [0, 1])
    assert len(decks) == 1
    assert "rc0    s0  c0" in decks[0]
    assert "xc0" not in decks[0]
    assert "bypass" not in decks[0]


def test_range_run_takes_the_reference_high_time(captured):
    corner, decks = captured
    for high, run_max in ((dtc_fit.HIGH, dtc_fit.RUN_MAX), (dtc_fit.REF_HIGH, dtc_fit.REF_RUN)):
        with pytest.raises(spice.SimulationError):
            dtc_fit.sweep(corner, [0, 511], high=high, run_max=run_max)
        words = decks[-1].split("pulse(")[1].split(")")[0].split()
        assert float(words[5]) == pytest.approx(high - dtc_fit.EDGE)
        assert f"tran {dtc_fit.STEP:.0e} {run_max:.4e}" in decks[-1]
    # the falling edge of the reference pulse and 2.5 ns of line delay fit in the run
    assert dtc_fit.REF_RUN > dtc_fit.RISE_AT + dtc_fit.REF_HIGH + 2.5e-9


def test_power_run_only_when_asked(tmp_path, monkeypatch):
    t = np.linspace(0, 4e-9, 4001)
    v_in = np.where((t > 0.3e-9) & (t < 0.7e-9), 1.8, 0.0)
    v_out = np.where((t > 0.8e-9) & (t < 1.25e-9), 1.8, 0.0)
    runs = [(t, v_in, v_out, np.full_like(t, -1e-3))] * 2
    decks, steps = [], []
    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: decks.append(name))
    monkeypatch.setattr(dtc_fit, "segments", lambda path, count: runs)
    monkeypatch.setattr(dtc_fit, "step_energy", lambda corner: steps.append(corner) or 0.0)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)

    quiet = dtc_fit.sweep(corner, [0, 511])
    assert quiet.power is None and steps == [] and decks == ["dtc"]
    assert quiet.rise == pytest.approx([0.5e-9] * 2, abs=2e-12)
    assert quiet.fall == pytest.approx([0.55e-9] * 2, abs=2e-12)

    powered = dtc_fit.sweep(corner, [0, 511], with_power=True)
    assert len(steps) == 1
    assert powered.power == pytest.approx(1.8e-3, rel=1e-6)
    assert powered.rise == pytest.approx(quiet.rise)


# ------------------------------------------------------------------------------
# Wave files
# ------------------------------------------------------------------------------

def test_known_delays_from_an_appended_wave_file(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.vstack([pulse_rows(0.75e-9, 1.20e-9), pulse_rows(1.05e-9, 1.45e-9)]))
    runs = dtc_fit.segments(path, 2)
    delays = [dtc_fit.edge_delays(t, v_in, v_out, 0.9) for t, v_in, v_out, _ in runs]
    assert delays[0] == pytest.approx((0.5e-9, 0.55e-9), abs=1e-13)
    assert delays[1] == pytest.approx((0.8e-9, 0.8e-9), abs=1e-13)


def test_inverted_output_is_caught():
    rows = pulse_rows(0.75e-9, 1.20e-9, invert=True)
    with pytest.raises(ValueError):
        dtc_fit.edge_delays(rows[:, 0], rows[:, 1], rows[:, 3], 0.9)


def test_missing_short_or_garbled_wave_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dtc_fit.segments(tmp_path / "absent.txt", 1)
    short = tmp_path / "short.txt"
    np.savetxt(short, pulse_rows(0.75e-9, 1.20e-9)[:, :4])
    with pytest.raises(spice.SimulationError):
        dtc_fit.segments(short, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0\n1e-12 0 1e-12 x 1e-12 0\n")
    with pytest.raises(ValueError):
        dtc_fit.segments(garbled, 1)


# ------------------------------------------------------------------------------
# Lean fit
# ------------------------------------------------------------------------------

def test_fit_codes_span_a_tap_and_the_whole_word():
    assert dtc_fit.FINE == 32 and dtc_fit.CODES == 512
    assert {0, 31, 32, 480, 511} <= set(dtc_fit.FIT_CODES)


def test_fit_reads_a_known_line(monkeypatch):
    tap, lsb, offset = 60e-12, 1.9e-12, 400e-12

    def known(corner, codes, name="dtc"):
        codes = np.asarray(codes)
        rise = offset + (codes // dtc_fit.FINE) * tap + (codes % dtc_fit.FINE) * lsb
        return dtc_fit.Sweep(codes, rise, rise + 40e-12, 1e-4)

    monkeypatch.setattr(dtc_fit, "sweep", known)
    values = dtc_fit.fit(None)
    assert values["delay0_ps"] == pytest.approx(400)
    assert values["lsb_ps"] == pytest.approx(1.9)
    assert values["tap_ps"] == pytest.approx(60)
    assert values["per_code_ps"] == pytest.approx((15 * 60 + 31 * 1.9) / 511)
