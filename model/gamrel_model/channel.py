# ==============================================================================
# channel.py                  Loop parameters of any channel in the band
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from gamrel_model import band
from gamrel_model.logic import ONE
from gamrel_model.params import LoopParams
from gamrel_model.store import load_params, read_record

MAX_VERIFY_MOVES = 2
RANGE_FIELDS     = ("vtune", "load_f", "icp_up_a", "icp_dn_a", "pump_code")


@dataclass
class ChannelPoint:
    params:       LoopParams
    channel_hz:   float
    nint:         int
    frac_word:    int
    bank_code:    int
    verify_moves: int
    pump_code:    int
    lock_vtune_v: float
    verify_vtune_v: tuple            # low and high verify presets that the counts were read at
    below:        str                # stored channel at or below, and its weight
    above:        str
    weight:       float


# ------------------------------------------------------------------------------
# Channel word and range
# ------------------------------------------------------------------------------

def channel_word(f_hz, ref_hz=100e6):
    """(Nint, 24-bit fraction) of a channel."""
    ratio = f_hz / ref_hz
    nint = int(math.floor(ratio + 1e-9))
    frac = int(round((ratio - nint) * ONE))
    if frac == ONE:
        nint, frac = nint + 1, 0
    return nint, max(frac, 0)


def stored_channels(record):
    """Stored channels as (frequency, key), lowest first."""
    record = read_record(record)
    channels = []
    for key in record["channels"]:
        params = load_params(record, key)
        channels.append((params.n_div * params.ref_hz, key))
    return sorted(channels)


def channel_range(record):
    """(lowest, highest) channel in Hz that the record serves."""
    channels = stored_channels(record)
    return channels[0][0], channels[-1][0]


# ------------------------------------------------------------------------------
# Band curve of any bank code
# ------------------------------------------------------------------------------

def _line(x, xp, fp):
    """Piecewise-linear interpolation that continues the end segments."""
    x = np.asarray(x, dtype=float)
    values = np.interp(x, xp, fp)
    low, high = x < xp[0], x > xp[-1]
    values[low] = fp[0] + (x[low] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    values[high] = fp[-1] + (x[high] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return values


def bank_centres(record):
    """Frequency of each of the 32 bank codes at vdd/2, from the model bench's code scan."""
    stored = record.get("band")
    centre = stored.get("centre_hz") if isinstance(stored, dict) else None
    try:
        centre = np.asarray(centre, dtype=float)
    except (TypeError, ValueError):
        centre = None
    if centre is None or centre.shape != (band.CODES,) or not np.all(np.isfinite(centre)) or np.any(centre <= 0):
        raise ValueError(f"the record needs band.centre_hz, the frequency of each of the {band.CODES} bank codes")
    return centre


def measured_curves(record):
    """{bank code: (vtune, frequency)} of the codes whose curves the model bench measured."""
    curves = {}
    for _, key in stored_channels(record):
        entry = record["channels"][key]
        code = entry.get("bank_code")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < band.CODES:
            raise ValueError(f"channel {key}: bank_code must be a code of 0 to {band.CODES - 1}")
        curves.setdefault(code, load_params(record, key).band())
    return curves


def band_curve(record, code, curves=None):
    """(vtune, frequency) of a bank code.

    The tank's 1/f^2 is its capacitance, and the bank adds to it linearly in
    the code at every vtune. A measured code keeps its curve. Any other code
    takes the 1/f^2 of the measured codes on either side, less each one's
    1/f^2 in the scan, interpolated linearly in the code, plus its own 1/f^2
    in the scan, on the vtune points of the nearer measured code. Beyond the
    measured codes the nearest one is moved by the scan alone.
    """
    record = read_record(record)
    curves = measured_curves(record) if curves is None else curves
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < band.CODES:
        raise ValueError(f"bank code {code!r} is outside 0 to {band.CODES - 1}")
    code = int(code)
    if code in curves:
        return curves[code]
    scan = 1 / bank_centres(record) ** 2
    lower = [known for known in curves if known < code]
    upper = [known for known in curves if known > code]
    sides = [max(lower)] if lower else []
    sides += [min(upper)] if upper else []
    if len(sides) == 2:
        weights = [(sides[1] - code) / (sides[1] - sides[0]), (code - sides[0]) / (sides[1] - sides[0])]
    else:
        weights = [1.0]
    nearer = min(sides, key=lambda known: abs(known - code))
    vtune = curves[nearer][0]
    inverse = scan[code] + sum(weight * (_line(vtune, curves[known][0], 1 / curves[known][1] ** 2) - scan[known])
                               for weight, known in zip(weights, sides))
    if np.any(inverse <= 0):
        raise ValueError(f"bank code {code}: the interpolated curve is not a frequency")
    return vtune, 1 / np.sqrt(inverse)


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def lock_point(vtune, f_hz, target_hz):
    """vtune at which a rising curve meets the target, between its points."""
    if np.any(np.diff(f_hz) <= 0):
        raise ValueError("a lock point needs a curve that rises with vtune")
    if not f_hz[0] <= target_hz <= f_hz[-1]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside the code's curve, "
                         f"{f_hz[0] / 1e9:.4f} to {f_hz[-1] / 1e9:.4f} GHz")
    return float(np.interp(target_hz, f_hz, vtune))


def local_slope(vtune, f_hz, at):
    """Slope (Hz/V) at a control voltage from the parabola through the three nearest points."""
    nearest = np.sort(np.argsort(np.abs(vtune - at))[:3])
    _, slope, _ = np.polyfit(vtune[nearest] - at, f_hz[nearest], 2)
    return float(slope)


def verify_counts(curve, nint, ref_hz, levels, offsets=(0, 0)):
    """Verify counts of a code's curve with vtune preset at levels (low, high).

    offsets adds the window's phase to each count: a count of 2^w reference
    cycles reads the floor of the divider's cycles in it, or one more.
    """
    vtune, f_hz = (np.asarray(item, dtype=float) for item in curve)
    low, high = (float(level) for level in levels)
    if not vtune[0] <= low < high <= vtune[-1]:
        raise ValueError(f"verify levels {low:.4f} and {high:.4f} V lie outside the curve, "
                         f"{vtune[0]:.4f} to {vtune[-1]:.4f} V")
    if any(offset not in (0, 1) for offset in offsets):
        raise ValueError(f"a count's window phase adds 0 or 1, not {offsets!r}")
    return [band.window_count(float(np.interp(level, vtune, f_hz)), nint, band.VERIFY_LOG2, ref_hz) + offset
            for level, offset in zip((low, high), offsets)]


def verify_levels(record, key):
    """(low, high) vtune that a stored channel's verify counts were taken at, from the model bench's preset run."""
    levels = record["channels"][key].get("verify_vtune_v")
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        levels = None
    if levels is None or levels.shape != (2,) or not np.all(np.isfinite(levels)) or not levels[0] < levels[1]:
        raise ValueError(f"channel {key}: verify_vtune_v must hold the low and high preset vtune, low first")
    return float(levels[0]), float(levels[1])


def choose_code(record, nint, frac, ref_hz, curves, levels):
    """Bank code after the search and verify, as gamrel_sequencer runs them, and the verify moves."""
    code = band.band_search(bank_centres(record), nint, frac, ref_hz)
    for moves in range(MAX_VERIFY_MOVES + 1):
        move = band.verify_move(*verify_counts(band_curve(record, code, curves), nint, ref_hz, levels), nint, frac)
        if not move:
            return code, moves
        if moves == MAX_VERIFY_MOVES or not 0 <= code + move < band.CODES:
            break
        code += move
    raise ValueError(f"channel word {nint} + {frac}/2^24: band failure after {MAX_VERIFY_MOVES} verify moves")


# ------------------------------------------------------------------------------
# Lock-range tables
# ------------------------------------------------------------------------------

def range_table(record, key):
    """A stored channel's loads and pump currents at the low end, lock point and high end of its range."""
    table = record["channels"][key].get("lock_range")
    if not isinstance(table, dict) or any(name not in table for name in RANGE_FIELDS):
        raise ValueError(f"channel {key}: lock_range must hold {', '.join(RANGE_FIELDS)}")
    try:
        columns = {name: np.asarray(table[name], dtype=float) for name in RANGE_FIELDS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"channel {key}: lock_range holds a value that is not a number: {error}") from None
    count = columns["vtune"].size
    if count < 2 or any(column.shape != (count,) for column in columns.values()):
        raise ValueError(f"channel {key}: lock_range needs two or more points in each column")
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise ValueError(f"channel {key}: lock_range holds NaN or infinite values")
    if np.any(columns["icp_up_a"] <= 0) or np.any(columns["icp_dn_a"] <= 0) or np.any(columns["load_f"] < 0):
        raise ValueError(f"channel {key}: lock_range holds a current of 0 or below or a negative load")
    order = np.argsort(columns["vtune"])
    columns = {name: column[order] for name, column in columns.items()}
    if np.any(np.diff(columns["vtune"]) <= 0):
        raise ValueError(f"channel {key}: lock_range repeats a vtune value")
    return columns


def range_values(table, vtune):
    """Load, up current per unit of (2 + pump code) and pump mismatch at a vtune, held beyond the table's ends."""
    unit = table["icp_up_a"] / (2 + table["pump_code"])
    mismatch = table["icp_dn_a"] / table["icp_up_a"] - 1
    return tuple(float(np.interp(vtune, table["vtune"], column)) for column in (table["load_f"], unit, mismatch))


# ------------------------------------------------------------------------------
# Any channel
# ------------------------------------------------------------------------------

def channel_point(source, channel_hz, count_offsets=(0, 0)):
    """Loop parameters and lock point of any channel between the lowest and highest stored channel.

    The bank code comes from the search on the scan's frequencies and the
    verify on the code's curve (band_curve), the lock vtune and Kvco from that
    curve, and the pump code from its verify counts, each as the logic
    chooses it. The verify counts are read at the preset vtune that the model
    bench measured with the pump as synth wires it, interpolated linearly in
    frequency between the neighbouring stored channels, and count_offsets
    adds the window's phase (0 or 1) to the pump code's low and high count.
    The varactor load, the up current per unit of pump code and the pump
    mismatch are read at the lock vtune on each neighbouring stored channel's
    lock-range table, and interpolated the same way.
    """
    record = read_record(source)
    channels = stored_channels(record)
    low, high = channels[0][0], channels[-1][0]
    try:
        channel_hz = float(channel_hz)
    except (TypeError, ValueError):
        raise ValueError(f"channel {channel_hz!r} is not a frequency") from None
    if not low - 1.0 <= channel_hz <= high + 1.0:
        raise ValueError(f"channel {channel_hz / 1e9:.4f} GHz is outside the model's range, "
                         f"{low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    if "c3_filter" not in record["common"]:
        raise ValueError("shared field c3_filter is missing; the record was written before the model bench stored it")
    c3_filter = record["common"]["c3_filter"]
    if isinstance(c3_filter, bool) or not isinstance(c3_filter, (int, float)) or not c3_filter > 0:
        raise ValueError(f"c3_filter must be a positive number, got {c3_filter!r}")
    stored = load_params(record, channels[0][1])
    ref_hz = stored.ref_hz

    # neighbouring stored channels and their verify levels
    below = max((item for item in channels if item[0] <= channel_hz + 1.0), default=channels[0])
    above = min((item for item in channels if item[0] >= channel_hz - 1.0), default=channels[-1])
    weight = 0.0 if above[0] == below[0] else (channel_hz - below[0]) / (above[0] - below[0])
    levels = [(1 - weight) * first + weight * second
              for first, second in zip(verify_levels(record, below[1]), verify_levels(record, above[1]))]

    # bank code, lock point and pump code
    nint, frac = channel_word(channel_hz, ref_hz)
    curves = measured_curves(record)
    code, moves = choose_code(record, nint, frac, ref_hz, curves, levels)
    vtune, f_hz = band_curve(record, code, curves)
    lock_vtune = lock_point(vtune, f_hz, channel_hz)
    pump = band.pump_code(*verify_counts((vtune, f_hz), nint, ref_hz, levels, count_offsets), nint, frac)

    # load and pump currents between the neighbouring stored channels
    values = [range_values(range_table(record, key), lock_vtune) for _, key in (below, above)]
    load, unit, mismatch = ((1 - weight) * first + weight * second for first, second in zip(*values))

    params = LoopParams(icp_a=unit * (2 + pump), icp_mismatch=mismatch, overlap_s=stored.overlap_s,
                        r1=stored.r1, c1=stored.c1, c2=stored.c2, r3=stored.r3, c3=c3_filter + load,
                        kvco_hz_v=local_slope(vtune, f_hz, lock_vtune), f_vtune=(vtune, f_hz),
                        n_div=channel_hz / ref_hz, div_delay_s=stored.div_delay_s, ref_hz=ref_hz,
                        dtc_table_s=stored.dtc_table(), loop_delay_s=stored.loop_delay_s).check()
    return ChannelPoint(params=params, channel_hz=channel_hz, nint=nint, frac_word=frac, bank_code=code,
                        verify_moves=moves, pump_code=pump, lock_vtune_v=lock_vtune, verify_vtune_v=tuple(levels),
                        below=below[1], above=above[1], weight=weight)


def channel_params(source, channel_hz):
    """LoopParams of any channel between the lowest and highest stored channel (see channel_point)."""
    return channel_point(source, channel_hz).params
