# ==============================================================================
# test_rtl_dr3.py             Open-loop PFD error with and without the sign fault
# ==============================================================================
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gamrel import cosim, spice
from gamrel.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import dr3  # noqa: E402

FAULT        = ROOT / "tests" / "faults" / "dtc_code_sign.patch"
DIVIDER_EDGE = ROOT / "tests" / "faults" / "dtc_code_divider_edge.patch"


def patched_sources(tmp_path, fault=FAULT):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(cosim.FRAC_SOURCES[0], copy / "rtl" / "gamrel_frac.sv")
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [copy / "rtl" / "gamrel_frac.sv"] + list(cosim.FRAC_SOURCES[1:])


def run(tmp_path, name, sources=cosim.FRAC_SOURCES, model_args=(), frac=0.5):
    workdir = tmp_path / name
    corner = spice.dev_corner("tt", [], workdir)
    return dr3.phase_error_run(corner, frac, workdir, sources=sources, model_args=model_args)


@pytest.mark.parametrize("frac", dr3.FRACTIONS)
def test_error_is_flat(tmp_path, frac):
    errors, step, hazards = run(tmp_path, "product", frac=frac)
    assert errors.size >= dr3.CYCLES - dr3.SKIP - 2
    assert np.ptp(errors) <= step
    assert hazards == 0


def test_sign_error_is_not_flat(tmp_path):
    # With floor(g x r) the error steps by a whole oscillator period between
    # the residues 0 and 0.5 at 2.95 GHz.
    errors, step, _ = run(tmp_path, "fault", sources=patched_sources(tmp_path))
    period_ps = 1e4 / 29.5
    assert abs(np.ptp(errors) - period_ps) < 2 * step


def test_code_moving_under_falling_reference_edge_is_reported(tmp_path):
    # With the tap bits on the divider's falling edge (the planted timing bug)
    # and the divider falling 12 oscillator periods (4.07 ns) after its rising
    # edge, the code moves about 5.2 ns after the reference rising edge, while
    # the reference falling edge (in flight from 5.0 to 5.67 ns at least) is
    # inside the converter.
    _, _, hazards = run(tmp_path, "early_fall", sources=patched_sources(tmp_path, DIVIDER_EDGE),
                        model_args=["+fall_count=12"])
    assert hazards >= dr3.CYCLES - 2


def test_code_on_the_falling_edge_of_ref_d_never_moves_under_an_edge(tmp_path):
    # The product loads the code once ref_d has fallen, whatever the divider does.
    _, _, hazards = run(tmp_path, "early_fall", model_args=["+fall_count=12"])
    assert hazards == 0


# ------------------------------------------------------------------------------
# Printed events
# ------------------------------------------------------------------------------

def test_events_are_read_in_seconds():
    log = "note\nedge ref_d 20500.000000\nedge div 20500.250000\nhazard 30500.5\n"
    events = cosim.printed_events(log)
    assert events["ref_d"] == pytest.approx([20.5e-9])
    assert events["div"] == pytest.approx([20.50025e-9])
    assert events["hazard"].size == 1 and events["charge_overflow"].size == 0


def test_garbled_event_line_fails():
    with pytest.raises(spice.SimulationError, match="unreadable"):
        cosim.printed_events("edge div 2050x.0\n")


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dr3, "MODELS", [tmp_path / "absent.sv"])
    with pytest.raises(spice.SimulationError, match="missing source"):
        run(tmp_path, "absent")
