# ==============================================================================
# inlock_measure.py           Counts and pump charge of the in-lock run
# ==============================================================================
import numpy as np

from gamrel import measure

MODULUS_BASE = 16
LOGIC_LOW    = 0.2               # share of vdd below which a bit reads 0
LOGIC_HIGH   = 0.8               # share of vdd above which a bit reads 1
SPREAD_LIMIT = 0.3               # oscillator periods the divider latency may wander


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _edges(edges, name, least=2):
    edges = measure._finite(edges, name)
    if edges.size < least:
        raise ValueError(f"{edges.size} {name}; at least {least} are needed")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def oscillator_edges(t, outp, outn):
    """Rising zero crossings of the differential oscillator output."""
    t, outp = measure._trace(t, outp)
    _, outn = measure._trace(t, outn)
    return measure.crossings(t, outp - outn, 0.0, "rise")


# ------------------------------------------------------------------------------
# Periods counted
# ------------------------------------------------------------------------------

def latency_phase(osc_edges, div_edges):
    """Position of each divider edge in oscillator periods, and their circular mean phase.

    The position is the index of the oscillator edge before it plus the share
    of the period that has passed.
    """
    osc_edges = _edges(osc_edges, "oscillator edges", 3)
    div_edges = _edges(div_edges, "divider edges")
    before = np.searchsorted(osc_edges, div_edges, side="right") - 1
    if before[0] < 0 or before[-1] >= osc_edges.size - 1:
        raise ValueError("the oscillator edges do not span every divider edge")
    share = (div_edges - osc_edges[before]) / (osc_edges[before + 1] - osc_edges[before])
    mean = float(np.angle(np.mean(np.exp(2j * np.pi * share))) / (2 * np.pi)) % 1.0
    return before + share, mean


def periods_counted(osc_edges, div_edges, spread_limit=SPREAD_LIMIT):
    """Oscillator periods in each divider cycle.

    Each divider edge is taken back by the divider's latency to the oscillator
    edge that caused it, and periods are counted between those. Counting
    between the divider edges themselves gives a paired +1 and -1 whenever an
    edge lands on an oscillator crossing. The latency's fraction of a period
    is the circular mean over the run, and an edge that strays from it by more
    than spread_limit periods makes the count ambiguous, which fails.
    """
    position, mean = latency_phase(osc_edges, div_edges)
    offset = position - mean
    cause = np.round(offset)
    stray = np.abs(offset - cause)
    if np.any(stray > spread_limit):
        k = int(np.argmax(stray))
        raise ValueError(f"divider edge {k} strays {stray[k]:.2f} periods from the mean latency phase; "
                         "the count is ambiguous")
    return np.diff(cause).astype(int), float(np.max(stray))


# ------------------------------------------------------------------------------
# Modulus asked for
# ------------------------------------------------------------------------------

def moduli_asked(t, bits, div_edges, vdd, settle):
    """Modulus 16 + p that the logic asks for in each divider cycle.

    The bits are read settle after each divider edge but the last, and must
    hold a clean logic level from there to the next edge.
    """
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} modulus bits given, 4 needed")
    t = measure._finite(t, "time")
    div_edges = _edges(div_edges, "divider edges")
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(settle) and settle > 0):
        raise ValueError("vdd and settle must be positive")
    reads = div_edges[:-1] + settle
    if np.any(reads >= div_edges[1:]):
        raise ValueError("a divider cycle is shorter than the settle time of the modulus bits")
    if reads[0] < t[0] or div_edges[-1] > t[-1]:
        raise ValueError("the modulus bits are not traced over every divider cycle")
    modulus = np.full(reads.size, MODULUS_BASE)
    for weight, (name, trace) in zip((1, 2, 4, 8), enumerate(bits)):
        _, trace = measure._trace(t, trace)
        for k, (begin, end) in enumerate(zip(reads, div_edges[1:])):
            inside = (t >= begin) & (t <= end)
            held = np.concatenate(([np.interp(begin, t, trace)], trace[inside]))
            if np.all(held > LOGIC_HIGH * vdd):
                modulus[k] += weight
            elif not np.all(held < LOGIC_LOW * vdd):
                raise ValueError(f"p{name} holds no clean level through divider cycle {k}")
    return modulus


def count_errors(counted, asked):
    """Cycles whose count differs from the modulus asked for, and the largest signed difference."""
    counted = measure._finite(counted, "counts")
    asked = measure._finite(asked, "moduli asked")
    if counted.size == 0 or counted.size != asked.size:
        raise ValueError(f"{counted.size} counted and {asked.size} asked cycles")
    difference = counted - asked
    worst = int(difference[np.argmax(np.abs(difference))])
    return int(np.count_nonzero(difference)), worst


# ------------------------------------------------------------------------------
# Pump charge against phase error
# ------------------------------------------------------------------------------

def comparisons(refd_edges, div_edges):
    """Phase error (divider minus ref_d) and mid time of each pair of edges."""
    refd_edges = _edges(refd_edges, "ref_d edges")
    div_edges = _edges(div_edges, "divider edges", 1)
    errors = measure.phase_errors(div_edges, refd_edges)
    return errors, refd_edges + errors / 2


def cycle_charges(t, current, centres, period):
    """Charge of the current over one period centred on each comparison."""
    t, current = measure._trace(t, current)
    centres = _edges(centres, "comparison times", 1)
    if not (np.isfinite(period) and period > 0):
        raise ValueError("the period must be positive")
    if np.any(np.diff(centres) < period * 0.9):
        raise ValueError("comparisons lie closer than a period")
    return np.array([measure.window_mean(t, current, centre - period / 2, centre + period / 2) * period
                     for centre in centres])


def wrong_signs(errors, charges, floor):
    """Cycles judged, cycles whose charge opposes the phase error, and the largest error among those.

    A divider edge late (positive error) must draw a positive charge into the
    filter, which raises the oscillator's frequency. Only errors beyond floor
    are judged, and a charge of exactly zero is wrong.
    """
    errors = measure._finite(errors, "phase errors")
    charges = measure._finite(charges, "charges")
    if errors.size == 0 or errors.size != charges.size:
        raise ValueError(f"{errors.size} phase errors and {charges.size} charges")
    if not (np.isfinite(floor) and floor >= 0):
        raise ValueError("the floor must be zero or positive")
    judged = np.abs(errors) > floor
    wrong = judged & (np.sign(charges) != np.sign(errors))
    worst = float(errors[wrong][np.argmax(np.abs(errors[wrong]))]) if np.any(wrong) else 0.0
    return int(np.count_nonzero(judged)), int(np.count_nonzero(wrong)), worst


def charge_line(errors, charges):
    """Slope and zero-charge phase error of the line of charge against phase error, and the largest
    scatter about it, as phase error."""
    errors = measure._finite(errors, "phase errors")
    charges = measure._finite(charges, "charges")
    if errors.size < 3 or errors.size != charges.size:
        raise ValueError("a charge line needs at least 3 matching cycles")
    if np.ptp(errors) <= 0:
        raise ValueError("the phase errors do not spread")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise ValueError("the charge does not move with the phase error")
    scatter = float(np.max(np.abs(charges - (slope * errors + intercept))) / abs(slope))
    return float(slope), float(-intercept / slope), scatter
