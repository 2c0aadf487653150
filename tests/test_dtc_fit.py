# ==============================================================================
# test_dtc_fit.py             DTC fixture drive, wave files and lean fit
# ==============================================================================
import numpy as np
import pytest

from gamrel import cpu, dtc_fit, spice


def sources(code=5, vdd=1.8):
    return [f"dc {dtc_fit.bit_level(code, bit, vdd):.4g}" for bit in range(dtc_fit.BITS)]


def rise_rows(rise_out, invert=False):
    """One run of a wave file (time, in, time, out, time, supply) with ramped rising edges."""
    t = np.linspace(0, 2e-9, 2001)
    v_in = np.interp(t, [0.25e-9, 0.26e-9], [0, 1.8])
    v_out = np.interp(t, [rise_out, rise_out + 10e-12], [0, 1.8])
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


def test_power_run_only_when_asked(tmp_path, monkeypatch):
    t = np.linspace(0, dtc_fit.POWER_RUN, 4001)
    v_in = np.where(t > 0.3e-9, 1.8, 0.0)
    v_out = np.where(t > 0.8e-9, 1.8, 0.0)
    pulse_out = np.where((t > 0.8e-9) & (t < 3.5e-9), 1.8, 0.0)
    decks, steps = [], []

    def segments(path, count):
        out = pulse_out if decks[-1] == "dtc_power" else v_out
        return [(t, v_in, out, np.full_like(t, -1e-3))] * count

    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: decks.append(name))
    monkeypatch.setattr(dtc_fit, "segments", segments)
    monkeypatch.setattr(dtc_fit, "step_energy", lambda corner: steps.append(corner) or 0.0)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)

    quiet = dtc_fit.sweep(corner, [0, 511])
    assert quiet.power is None and steps == [] and decks == ["dtc"]
    assert quiet.rise == pytest.approx([0.5e-9] * 2, abs=2e-12)

    powered = dtc_fit.sweep(corner, [0, 511], with_power=True)
    assert decks == ["dtc", "dtc", "dtc_power"] and len(steps) == 1
    assert powered.power == pytest.approx(1.8e-3, rel=1e-6)
    assert powered.rise == pytest.approx(quiet.rise)


def test_energy_runs_are_charged_to_their_own_group(tmp_path, monkeypatch):
    t = np.linspace(0, dtc_fit.POWER_RUN, 4001)
    v_in = np.where(t > 0.3e-9, 1.8, 0.0)
    pulse_out = np.where((t > 0.8e-9) & (t < 3.5e-9), 1.8, 0.0)
    rise_out = np.where(t > 0.8e-9, 1.8, 0.0)
    clock = iter(range(0, 10000, 60))
    ledger = cpu.Ledger(lambda: float(next(clock)))
    monkeypatch.setattr(cpu, "LEDGER", ledger)
    names = []
    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: names.append(name))
    monkeypatch.setattr(dtc_fit, "segments", lambda path, count: [(t, v_in, pulse_out if names[-1] == "dtc_power"
                                                                     else rise_out, np.zeros_like(t))] * count)
    monkeypatch.setattr(dtc_fit, "step_energy", lambda corner: 0.0)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with ledger.group("table"):
        dtc_fit.sweep(corner, [0, 511])
    assert "cpu_power_minutes" not in ledger.figures()
    with ledger.group("table"):
        dtc_fit.sweep(corner, [0, 511], with_power=True)
    figures = ledger.figures()
    assert figures["cpu_power_minutes"] == pytest.approx(1.0)
    assert figures["cpu_table_minutes"] == pytest.approx(3.0)


def test_energy_run_without_a_falling_output_edge_fails(tmp_path, monkeypatch):
    t = np.linspace(0, dtc_fit.POWER_RUN, 4001)
    runs = [(t, np.where(t > 0.3e-9, 1.8, 0.0), np.where(t > 0.8e-9, 1.8, 0.0), np.zeros_like(t))]
    monkeypatch.setattr(spice, "run", lambda text, workdir, name, stops=False: None)
    monkeypatch.setattr(dtc_fit, "segments", lambda path, count: runs * count)
    corner = spice.Corner("tt", 1.8, 27, 11, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        dtc_fit.power(corner)


# ------------------------------------------------------------------------------
# Wave files
# ------------------------------------------------------------------------------

def test_known_delays_from_an_appended_wave_file(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.vstack([rise_rows(0.75e-9), rise_rows(1.05e-9)]))
    runs = dtc_fit.segments(path, 2)
    delays = [dtc_fit.rise_delay(t, v_in, v_out, 0.9) for t, v_in, v_out, _ in runs]
    assert delays == pytest.approx([0.5e-9, 0.8e-9], abs=1e-13)


def test_inverted_output_is_caught():
    rows = rise_rows(0.75e-9, invert=True)
    with pytest.raises(ValueError):
        dtc_fit.rise_delay(rows[:, 0], rows[:, 1], rows[:, 3], 0.9)


def test_missing_short_or_garbled_wave_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dtc_fit.segments(tmp_path / "absent.txt", 1)
    short = tmp_path / "short.txt"
    np.savetxt(short, rise_rows(0.75e-9)[:, :4])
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
        return dtc_fit.Sweep(codes, rise, 1e-4)

    monkeypatch.setattr(dtc_fit, "sweep", known)
    values = dtc_fit.fit(None)
    assert values["delay0_ps"] == pytest.approx(400)
    assert values["lsb_ps"] == pytest.approx(1.9)
    assert values["tap_ps"] == pytest.approx(60)
    assert values["per_code_ps"] == pytest.approx((15 * 60 + 31 * 1.9) / 511)
