# ==============================================================================
# band.py                     Band search, verify and pump code
# ==============================================================================
import numpy as np

from gamrel_model.logic import ONE

CODES          = 32
SEARCH_LOG2    = 8
VERIFY_LOG2    = 9
PUMP_CODES     = 8
PUMP_LIMIT     = 345             # 2.70 x 2^7, halfway thresholds of gamrel_sequencer
PUMP_SHAPE     = (13, 16, 17, 18, 18, 17, 15, 13)    # local over mean slope by eighth, sixteenths
ICP_UNIT_A     = 125e-6


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def window_count(f_hz, nint, log2, ref_hz=100e6):
    """Divider cycles at modulus nint over 2^log2 reference cycles."""
    if not np.isfinite(f_hz) or f_hz <= 0:
        raise ValueError(f"a count needs a positive frequency, got {f_hz!r}")
    count = int(np.floor((1 << log2) * f_hz / (nint * ref_hz)))
    if not 0 <= count < 1 << 16:
        raise ValueError(f"count {count} does not fit the 16-bit counter")
    return count


def _target(nint, frac, log2):
    if not (0 <= frac < ONE and 0 < nint < 32):
        raise ValueError(f"channel word nint {nint}, frac {frac} is out of range")
    return (nint * ONE + frac) << log2


# ------------------------------------------------------------------------------
# Band search and verify
# ------------------------------------------------------------------------------

def band_search(f_centre_hz, nint, frac, ref_hz=100e6, log2=SEARCH_LOG2):
    """Bank code that the search settles on, from the frequency of every code at vdd/2.

    Code 24 is counted first, then code 16, then each lower bit, and a bit is
    kept while the band is still fast, as gamrel_sequencer does.
    """
    f_centre_hz = np.asarray(f_centre_hz, dtype=float)
    if f_centre_hz.shape != (CODES,) or not np.all(np.isfinite(f_centre_hz)):
        raise ValueError(f"band search needs {CODES} finite frequencies")
    target = _target(nint, frac, log2)
    code = 16
    for step in range(1, 6):
        count = window_count(f_centre_hz[code], nint, log2, ref_hz)
        if not count * nint * ONE > target:
            code &= ~(1 << (5 - step))
        if step != 5:
            code |= 1 << (4 - step)
    return code


def verify_move(count_low, count_high, nint, frac, log2=VERIFY_LOG2):
    """+1 when the target lies below the middle half of the verify span, -1 above it, else 0."""
    low, high = sorted((int(count_low), int(count_high)))
    target_times_4 = _target(nint, frac, log2) << 2
    if target_times_4 < (3 * low * nint + high * nint) * ONE:
        return 1
    if target_times_4 > (low * nint + 3 * high * nint) * ONE:
        return -1
    return 0


def pump_position(count_low, count_high, nint, frac, log2=VERIFY_LOG2):
    """Eighth of the verify span (0 to 7) that holds the target, counted from the slow end."""
    low, high = sorted((int(count_low), int(count_high)))
    target_times_8 = _target(nint, frac, log2) << 3
    eighth = 0
    for step in range(1, 8):
        if target_times_8 >= ((8 - step) * low * nint + step * high * nint) * ONE:
            eighth = step
    return eighth


def pump_code(count_low, count_high, nint, frac, log2=VERIFY_LOG2):
    """Pump code from the local slope at the target, as gamrel_sequencer chooses it.

    The local slope is the mean slope over the verify span times the
    varactor's shape at the target's eighth of the span (PUMP_SHAPE), and the
    code keeps Icp x local slope x 1.2 V at 2.70 x 2^w counts, with
    Icp = 125 uA x (2 + code) and each threshold halfway between codes.
    """
    low, high = sorted((int(count_low), int(count_high)))
    span = (high - low) * nint
    shape = PUMP_SHAPE[pump_position(low, high, nint, frac, log2)]
    choice = 0
    for code in range(PUMP_CODES - 1):
        if (span * (5 + 2 * code) * shape) << 2 <= PUMP_LIMIT << log2:
            choice = code + 1
    return choice


def pump_current(code, icp_code2_a):
    """Up current at a pump code, from the current measured at code 2 (125 uA x (2 + code))."""
    if not 0 <= int(code) < PUMP_CODES:
        raise ValueError(f"pump code {code} is outside 0 to {PUMP_CODES - 1}")
    return icp_code2_a * (2 + int(code)) / 4
