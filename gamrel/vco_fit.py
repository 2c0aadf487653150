# ==============================================================================
# vco_fit.py                  Lean oscillator fit for the loop bench
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent / "benches" / "vco.py"


def _bench():
    """The oscillator bench module, loaded afresh so that no run shares state with another."""
    if not BENCH.exists():
        raise FileNotFoundError(f"{BENCH} is missing")
    spec = importlib.util.spec_from_file_location("vco_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def frequencies(corner, codes, vtunes, workdir, time_step=None):
    """Frequency (Hz) for each bank code (rows) at each control voltage (columns), at register codes.

    A caller whose own run takes another time step passes it, because the
    trapezoidal rule's frequency error grows with the step.
    """
    codes = [int(code) for code in codes]
    vtunes = [round(float(vtune), 4) for vtune in vtunes]
    if not codes or not vtunes:
        raise ValueError("the fit needs at least one bank code and one control voltage")
    if any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"bank codes run from 0 to 31, not {codes}")
    if any(vtune < 0 or vtune > corner.vdd for vtune in vtunes):
        raise ValueError(f"control voltages must lie within 0 and vdd, not {vtunes}")
    bench = _bench()
    table = np.empty((len(codes), len(vtunes)))
    for row, code in enumerate(codes):
        steps = {} if time_step is None else dict(time_step=time_step)
        table[row], _ = bench.sweep_code(corner, code, vtunes, workdir, **steps)
    return table


def lock_voltage(vtunes, frequencies_hz, target_hz):
    """Control voltage at which one code's curve meets the target, by linear interpolation."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if vtunes.size != frequencies_hz.size or vtunes.size < 2:
        raise ValueError("a lock voltage needs at least two matching points")
    order = np.argsort(vtunes)
    vtunes, frequencies_hz = vtunes[order], frequencies_hz[order]
    if np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    if not frequencies_hz[0] <= target_hz <= frequencies_hz[-1]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside "
                         f"{frequencies_hz[0] / 1e9:.4f} to {frequencies_hz[-1] / 1e9:.4f} GHz")
    return float(np.interp(target_hz, frequencies_hz, vtunes))
