# ==============================================================================
# edge_count.py               Delayed reference edges counted per period
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from gamrel import measure


@dataclass
class Periods:
    starts: np.ndarray      # reference rising crossings, one a period
    rises: np.ndarray       # ref_d rising crossings in each period
    delays: np.ndarray      # first ref_d rise less the reference rise (s), NaN where none
    sags: np.ndarray        # deepest fall of ref_d from an earlier level while the reference is high (V)


def periods(t, ref, refd, vdd, span):
    """ref_d's rising edges, first delay and sag in each period of the reference.

    A period runs from a rising crossing of the reference to the next one, and
    the last from its crossing for span. Every crossing is taken at vdd/2, so
    a runt that crosses counts as an edge and one that does not shows as sag.
    """
    t = np.asarray(t, dtype=float)
    ref = np.asarray(ref, dtype=float)
    refd = np.asarray(refd, dtype=float)
    if ref.shape != t.shape or refd.shape != t.shape:
        raise ValueError(f"traces differ in shape: time {t.shape}, reference {ref.shape}, ref_d {refd.shape}")
    vdd = float(vdd)
    span = float(span)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    if not (np.isfinite(span) and span > 0):
        raise ValueError("span must be positive")
    level = vdd / 2

    starts = measure.crossings(t, ref, level, "rise")
    ref_falls = measure.crossings(t, ref, level, "fall")
    refd_rises = measure.crossings(t, refd, level, "rise")
    if starts.size == 0:
        raise ValueError("the reference never rises")
    if starts.size > 1 and span > np.min(np.diff(starts)):
        raise ValueError("span is longer than a reference period")
    if t[-1] < starts[-1] + span:
        raise ValueError(f"the trace ends {(t[-1] - starts[-1]) * 1e9:.3f} ns after the last reference edge, "
                         f"{span * 1e9:.3f} ns needed")

    ends = np.append(starts[1:], starts[-1] + span)
    rises = np.zeros(starts.size, dtype=int)
    delays = np.full(starts.size, np.nan)
    sags = np.full(starts.size, np.nan)
    for k, (start, end) in enumerate(zip(starts, ends)):
        owned = refd_rises[(refd_rises >= start) & (refd_rises < end)]
        rises[k] = owned.size
        if owned.size == 0:
            continue
        delays[k] = owned[0] - start

        # sag: the largest drop below an earlier level, from ref_d's rise to the reference's fall
        falls = ref_falls[(ref_falls > owned[0]) & (ref_falls < end)]
        close = falls[0] if falls.size else end
        high = refd[(t >= owned[0]) & (t <= close)]
        if high.size:
            sags[k] = float(np.max(np.maximum.accumulate(high) - high))
    return Periods(starts, rises, delays, sags)


def judge(found, expected, tolerance):
    """Edge counts and delays of each period against the delay expected at its code.

    expected holds, for each period, the static delay of the code in force at
    its reference edge. Each delay is compared after the median of the
    differences is taken off, so an offset common to every code (another load
    on ref_d, the first edge's lack of history) drops out while a few wrong
    codes do not move it. A period passes with exactly one ref_d rise whose
    delay lies within tolerance.
    """
    expected = np.asarray(expected, dtype=float)
    if expected.shape != found.rises.shape:
        raise ValueError(f"{found.rises.size} periods, {expected.size} expected delays")
    if not np.all(np.isfinite(expected)):
        raise ValueError("expected delays hold NaN or infinite values")
    tolerance = float(tolerance)
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError("tolerance must be positive")

    missing = int(np.count_nonzero(found.rises == 0))
    extra = int(np.sum(np.maximum(found.rises - 1, 0)))
    differences = found.delays - expected
    errors = np.full(expected.size, np.nan)
    if np.any(np.isfinite(differences)):
        errors = differences - np.nanmedian(differences)
    judged = np.isfinite(errors)
    worst = int(np.argmax(np.where(judged, np.abs(errors), -1.0))) if np.any(judged) else -1
    off = int(np.count_nonzero(judged & (np.abs(errors) > tolerance)))
    unjudged = int(np.count_nonzero(~judged))
    return dict(periods=int(expected.size), missing=missing, extra=extra,
                most_rises=int(np.max(found.rises)), most_rises_period=int(np.argmax(found.rises)),
                delay_error_worst=float(errors[worst]) if worst >= 0 else float("nan"),
                delay_error_period=worst, delays_off=off, delays_unjudged=unjudged,
                passed=missing == 0 and extra == 0 and off == 0 and unjudged == 0,
                errors=errors)


def taps_at(t, clock, tap_bits, vdd):
    """The tap code at each rising edge of clock, from its bit traces, least significant first."""
    if len(tap_bits) == 0:
        raise ValueError("no tap bits")
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    taps = np.zeros(edges.size, dtype=int)
    for weight, bit in enumerate(tap_bits):
        t_bit, level = measure._trace(t, bit)
        taps += (np.interp(edges, t_bit, level) > vdd / 2).astype(int) << weight
    return taps


def upward_steps(t, clock, tap_bits, vdd, least, edges=None):
    """Steps of the tap up by least taps or more between consecutive rising edges of clock.

    edges, if given, limits the count to the first that many edges, all of
    which must be there.
    """
    taps = taps_at(t, clock, tap_bits, vdd)
    if edges is not None:
        if taps.size < edges:
            raise ValueError(f"{taps.size} clock edges, {edges} asked")
        taps = taps[:edges]
    if taps.size < 2:
        raise ValueError(f"{taps.size} clock edges; at least 2 are needed")
    return int(np.count_nonzero(np.diff(taps) >= least))
