# ==============================================================================
# linear.py                   Open-loop gain, bandwidth and phase margin
# ==============================================================================
import numpy as np

from gamrel_model.network import charge_response, transimpedance


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(params, f_hz):
    """Open-loop gain G(j 2 pi f) = Icp Kvco Z(s) exp(-s tau) / (N s)."""
    params.check()
    f_hz = np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ValueError("frequencies must be finite and above 0")
    s = 2j * np.pi * f_hz
    return (params.icp_a * params.kvco_hz_v * transimpedance(params, s) * np.exp(-s * params.loop_delay_s)
            / (params.n_div * s))


def bandwidth_margin(params):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the exact network."""
    grid = np.logspace(3, np.log10(params.ref_hz), 4001)
    magnitude = np.abs(loop_gain(params, grid))
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossing.size != 1:
        raise ValueError(f"open-loop gain crosses unity {crossing.size} times below fPFD")
    low, high = grid[crossing[0]], grid[crossing[0] + 1]
    for _ in range(80):
        middle = np.sqrt(low * high)
        if np.abs(loop_gain(params, middle)) >= 1:
            low = middle
        else:
            high = middle
    fc = np.sqrt(low * high)
    margin = 180.0 + np.degrees(np.angle(loop_gain(params, fc) * np.sign(params.kvco_hz_v)))
    return float(fc), float(margin)


# ------------------------------------------------------------------------------
# Closed-loop transfers
# ------------------------------------------------------------------------------

def transfers(params, f_hz):
    """Output-phase transfers: from the PFD input (N G / (1 + G)), from the oscillator (1 / (1 + G))."""
    gain = loop_gain(params, f_hz)
    return params.n_div * gain / (1 + gain), 1 / (1 + gain)


def discrete_response(params, phase_step_s, cycles, f_out_hz=None):
    """Phase error e[k] (s) of the small-signal sampled loop after a phase step.

    Each comparison k puts the charge Icp e[k] into the filter at its edge, and
    the divider edge moves by -Kvco Icp / f_out times the filter's vtune
    integral since each earlier charge.
    """
    params.check()
    f_out = params.n_div * params.ref_hz if f_out_hz is None else f_out_hz
    period = 1 / params.ref_hz
    kernel = charge_response(params, period * np.arange(1, cycles + 1))
    scale = params.kvco_hz_v * params.icp_a / f_out
    error = np.empty(cycles)
    for k in range(cycles):
        error[k] = phase_step_s - scale * np.dot(error[:k], kernel[:k][::-1])
    return error
