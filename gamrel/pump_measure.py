# ==============================================================================
# pump_measure.py             Pump charge, static error and reference spur
# ==============================================================================
import numpy as np

from gamrel import measure


# ------------------------------------------------------------------------------
# Currents and charge
# ------------------------------------------------------------------------------

def window_current(t, current, start, stop):
    """Mean current over the middle half of each (start, stop) window."""
    t, current = measure._trace(t, current)
    start = measure._finite(start, "window starts")
    stop = measure._finite(stop, "window stops")
    if start.size == 0 or start.size != stop.size:
        raise ValueError("window starts and stops must pair up")
    if np.any(stop <= start):
        raise ValueError("a window stops before it starts")
    means = []
    for begin, end in zip(start, stop):
        quarter = (end - begin) / 4
        inside = (t >= begin + quarter) & (t <= end - quarter)
        if inside.sum() < 3:
            raise ValueError("too few samples inside a current window")
        means.append(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(np.mean(means))


def _whole_periods(t, current, period, first, cycles):
    t, current = measure._trace(t, current)
    last = first + cycles * period
    if cycles < 1 or period <= 0 or first < t[0] or last > t[-1] + 1e-15:
        raise ValueError("the window of whole periods falls outside the trace")
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    return grid, np.interp(grid, t, current)


def charge_per_cycle(t, current, period, first, cycles):
    """Mean net charge over whole periods starting at first."""
    grid, values = _whole_periods(t, current, period, first, cycles)
    return float(np.trapezoid(values, grid) / cycles)


def phasor(t, current, period, first, cycles):
    """Complex amplitude of the current's component at 1 / period, over whole periods from first.

    The phase is taken against the start of each period, so waveforms from runs
    that share first and period can be interpolated against each other.
    """
    grid, values = _whole_periods(t, current, period, first, cycles)
    kernel = np.exp(-2j * np.pi * (grid - first) / period)
    return complex(2 * np.trapezoid(values * kernel, grid) / (cycles * period))


def pulse_widths(t, v, level):
    """Widths of the complete high pulses of v."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


# ------------------------------------------------------------------------------
# Zero net charge
# ------------------------------------------------------------------------------

def zero_charge(offsets, charges, phasors=None):
    """Offset at which the net charge per cycle is zero, and the phasor there.

    Offsets are the reference lead over the divider. The charge is linear on
    each side of zero offset, with the up current as slope above and the down
    current below, so the zero is interpolated between neighbouring offsets, or
    extrapolated from the two outermost ones when it lies beyond the grid.
    """
    offsets = measure._finite(offsets, "offsets")
    charges = measure._finite(charges, "charges")
    if offsets.size < 2 or offsets.size != charges.size:
        raise ValueError("need at least 2 offsets, each with a charge")
    if phasors is None:
        phasors = np.zeros(offsets.size, dtype=complex)
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.shape != offsets.shape or not np.all(np.isfinite(phasors)):
        raise ValueError("each offset needs one finite phasor")
    order = np.argsort(offsets)
    offsets, charges, phasors = offsets[order], charges[order], phasors[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets repeat")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("net charge does not rise with the reference lead")

    if charges[0] > 0:
        pair = 0
    elif charges[-1] < 0:
        pair = offsets.size - 2
    else:
        pair = min(int(np.searchsorted(charges, 0.0, side="right")) - 1, offsets.size - 2)
    share = -charges[pair] / (charges[pair + 1] - charges[pair])
    offset = offsets[pair] + share * (offsets[pair + 1] - offsets[pair])
    return float(offset), complex(phasors[pair] + share * (phasors[pair + 1] - phasors[pair]))


# ------------------------------------------------------------------------------
# Filter and oscillator
# ------------------------------------------------------------------------------

def filter_transimpedance(f, r1, c1, c2, r3, c3):
    """|vtune / pump current| of the third-order network at frequency f, C3 loading C2 through R3."""
    values = np.array([f, r1, c1, c2, r3, c3], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("the filter needs a positive frequency and positive parts")
    s = 2j * np.pi * f
    branch_zero = r1 + 1 / (s * c1)
    branch_pole = r3 + 1 / (s * c3)
    z_in = 1 / (s * c2 + 1 / branch_zero + 1 / branch_pole)
    return float(abs(z_in / (s * c3 * branch_pole)))


def spur_dbc(ripple, f_ref, kvco):
    """First sideband of a sinusoidal vtune ripple of the given amplitude, narrowband FM."""
    values = np.array([ripple, f_ref, kvco], dtype=float)
    if not np.all(np.isfinite(values)) or ripple < 0 or f_ref <= 0 or kvco <= 0:
        raise ValueError("spur needs a non-negative ripple and positive frequency and gain")
    return float(20 * np.log10(max(kvco * ripple / (2 * f_ref), 1e-30)))


def reference_spur(current_amplitude, f_ref, kvco, network):
    """Sideband at f_ref of a pump current component of the given amplitude, through the network."""
    if not np.isfinite(current_amplitude) or current_amplitude < 0:
        raise ValueError("the current amplitude must be finite and not negative")
    return spur_dbc(current_amplitude * filter_transimpedance(f_ref, **network), f_ref, kvco)


def load_capacitance(charge, swing):
    """Capacitance from the charge drawn over a control ramp of the given swing."""
    if not np.isfinite(charge) or not np.isfinite(swing) or swing == 0:
        raise ValueError("a capacitance needs a finite charge and a non-zero ramp")
    capacitance = charge / swing
    if not 0 < capacitance < 10e-12:
        raise ValueError(f"{capacitance:.3g} F is no varactor load")
    return float(capacitance)
