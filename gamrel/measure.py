# ==============================================================================
# measure.py                  Waveform and sweep measurements for benches
# ==============================================================================
import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value traces differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError("a trace needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _bands(bands):
    pairs = np.asarray(bands, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] == 0:
        raise ValueError("bands must be a non-empty list of (fmin, fmax) pairs")
    if not np.all(np.isfinite(pairs)):
        raise ValueError("bands hold NaN or infinite values")
    return np.sort(pairs, axis=1)


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the chosen edge, interpolated linearly."""
    t, v = _trace(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    # A sample exactly on the level counts as above, so a crossing through it is counted once.
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    k = np.flatnonzero(chosen)
    share = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + share * (t[k + 1] - t[k])


def frequency(t, v, level, skip=0):
    """Mean frequency from rising crossings, after dropping the first skip of them."""
    edges = crossings(t, v, level, "rise")[int(skip):]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after the skip; at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def kvco(f, v):
    """df/dv at each inner point by central difference, or the slope of two points."""
    f = _finite(f, "frequencies")
    v = _finite(v, "control voltages")
    if f.size != v.size:
        raise ValueError("frequency and voltage lists differ in length")
    if f.size < 2:
        raise ValueError("at least 2 points are needed")
    if np.any(np.diff(v) == 0):
        raise ValueError("repeated control voltage")
    if f.size == 2:
        return np.array([(f[1] - f[0]) / (v[1] - v[0])])
    return (f[2:] - f[:-2]) / (v[2:] - v[:-2])


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def band_coverage(bands):
    """Lowest and highest frequency of the largest connected stretch of the union of bands."""
    pairs = _bands(bands)
    pairs = pairs[np.argsort(pairs[:, 0])]
    stretches = []
    low, high = pairs[0]
    for fmin, fmax in pairs[1:]:
        if fmin <= high:
            high = max(high, fmax)
        else:
            stretches.append((low, high))
            low, high = fmin, fmax
    stretches.append((low, high))
    widest = max(stretches, key=lambda stretch: stretch[1] - stretch[0])
    return float(widest[0]), float(widest[1])


def min_overlap(bands):
    """Smallest overlap of adjacent codes, min(fmax) - max(fmin); negative where a gap opens."""
    pairs = _bands(bands)
    if pairs.shape[0] < 2:
        raise ValueError("overlap needs at least 2 bands")
    overlaps = np.minimum(pairs[:-1, 1], pairs[1:, 1]) - np.maximum(pairs[:-1, 0], pairs[1:, 0])
    return float(np.min(overlaps))


# ------------------------------------------------------------------------------
# DTC
# ------------------------------------------------------------------------------

def dtc_range_step(delays):
    """Range (last minus first code) and largest adjacent step, in binary code order."""
    delays = _finite(delays, "delays")
    if delays.size < 2:
        raise ValueError("at least 2 codes are needed")
    return float(delays[-1] - delays[0]), float(np.max(np.abs(np.diff(delays))))


def delayed_edges(source, delayed, reach):
    """Delayed edges missing and extra against their source edges, as (missing, extra).

    Each source edge owns the delayed edges that follow it within reach and
    must own exactly one. A source edge that owns none counts as missing. Each
    edge beyond the first that it owns, and each delayed edge outside the reach
    of every source edge, counts as extra.
    """
    source = _finite(source, "source edges")
    delayed = _finite(delayed, "delayed edges")
    reach = float(reach)
    if source.size == 0:
        raise ValueError("no source edges")
    if np.any(np.diff(source) <= 0) or np.any(np.diff(delayed) <= 0):
        raise ValueError("edge times are not strictly increasing")
    if not (np.isfinite(reach) and reach > 0):
        raise ValueError("reach must be positive")
    if source.size > 1 and reach >= np.min(np.diff(source)):
        raise ValueError("reach is not shorter than the spacing of the source edges")

    owner = np.searchsorted(source, delayed, side="right") - 1
    owned = (owner >= 0) & (delayed - source[np.maximum(owner, 0)] <= reach)
    counts = np.bincount(owner[owned], minlength=source.size)
    missing = int(np.count_nonzero(counts == 0))
    extra = int(np.sum(np.maximum(counts - 1, 0)) + np.count_nonzero(~owned))
    return missing, extra


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def phase_errors(t_div, t_ref):
    """Divider edge minus the nearest reference edge, for each reference cycle."""
    t_div = _finite(t_div, "divider edges")
    t_ref = _finite(t_ref, "reference edges")
    if t_ref.size < 2:
        raise ValueError("at least 2 reference edges are needed")
    if t_div.size == 0:
        raise ValueError("no divider edges")
    if np.any(np.diff(t_ref) <= 0) or np.any(np.diff(t_div) <= 0):
        raise ValueError("edge times are not strictly increasing")

    half = np.mean(np.diff(t_ref)) / 2
    nearest = np.clip(np.searchsorted(t_div, t_ref), 1, t_div.size) - 1
    later = np.minimum(nearest + 1, t_div.size - 1)
    pick = np.where(np.abs(t_div[later] - t_ref) < np.abs(t_div[nearest] - t_ref), later, nearest)
    errors = t_div[pick] - t_ref
    if np.any(np.abs(errors) > half):
        k = int(np.flatnonzero(np.abs(errors) > half)[0])
        raise ValueError(f"no divider edge within half a period of reference edge {k}")
    if np.any(np.diff(pick) != 1):
        k = int(np.flatnonzero(np.diff(pick) != 1)[0])
        raise ValueError(f"reference edges {k} and {k + 1} do not pair with consecutive divider edges")
    return errors


def lock_figures(e, hold=50):
    """Start error and largest wander over the hold window, both against the hold mean."""
    e = _finite(e, "phase errors")
    hold = int(hold)
    if hold < 1:
        raise ValueError("hold window must hold at least 1 cycle")
    if e.size < hold + 1:
        raise ValueError(f"{e.size} phase errors; at least {hold + 1} are needed")
    window = e[-hold:]
    centre = np.mean(window)
    return float(abs(e[0] - centre)), float(np.max(np.abs(window - centre)))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def window_mean(t, v, t0, t1):
    """Time mean of a trace over [t0, t1], trapezoidal, with the window's ends interpolated."""
    t, v = _trace(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] lies outside the trace [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (t1 - t0))


def mean_power(t, i, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], from its source current."""
    vdd = float(vdd)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")

    # A source delivering current reads negative in ngspice, hence the minus sign.
    return -vdd * window_mean(t, i, t0, t1)


def worst(figures):
    """The largest of a set of named figures, as (name, value); empty or non-finite fails."""
    if not figures:
        raise ValueError("no figures to take the worst of")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]

