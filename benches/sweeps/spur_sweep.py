# ==============================================================================
# spur_sweep.py               Spur of channels calibrated from reset
# ==============================================================================
import argparse
import json
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "model")]

import gamrel_model  # noqa: E402
from gamrel import spice  # noqa: E402
from gamrel_model.figures import word_tones  # noqa: E402

LIMIT_DBC    = -35.0
INTEGERS     = (2.90e9, 3.00e9)
NEAR_SPAN    = 10e6
NEAR_STEP    = 0.2e6
WIDE_STEP    = 5e6
RANGE_HZ     = (2.90e9, 3.04e9)
TONE_SPAN_HZ = (10e3, 10e6)


def channels():
    """0.2 MHz apart within 10 MHz of each integer in the range, 5 MHz apart over it, integers left out."""
    found = set()
    for centre in INTEGERS:
        for step in range(-round(NEAR_SPAN / NEAR_STEP), round(NEAR_SPAN / NEAR_STEP) + 1):
            found.add(round(centre + step * NEAR_STEP))
    for step in range(round((RANGE_HZ[1] - RANGE_HZ[0]) / WIDE_STEP) + 1):
        found.add(round(RANGE_HZ[0] + step * WIDE_STEP))
    inside = (f for f in found if RANGE_HZ[0] <= f <= RANGE_HZ[1])
    return sorted(f for f in inside if round(f) % round(100e6) != 0)


def one(task):
    record, vdd, f_hz = task
    point = gamrel_model.channel_point(record, f_hz)
    if word_tones(point.frac_word, point.params.ref_hz, *TONE_SPAN_HZ).size == 0:
        return f_hz, None, "no tone between 10 kHz and 10 MHz"
    level, gain, ratio = gamrel_model.reset_spur_dbc(point.params, nint=point.nint, frac_word=point.frac_word,
                                                     vtune_start=vdd - 0.3, min_offset_hz=TONE_SPAN_HZ[0],
                                                     max_offset_hz=TONE_SPAN_HZ[1])
    return f_hz, level, f"gain {gain} ratio {ratio}"


def corner_supply(record_path):
    """The corner and its supply of a model bench record."""
    try:
        corner = json.loads(Path(record_path).read_text()).get("corner")
    except (OSError, ValueError, AttributeError) as error:
        raise ValueError(f"cannot read the record {record_path}: {error}") from None
    if corner not in spice.DEV_CORNERS:
        raise ValueError(f"{record_path}: corner {corner!r} is not one of {sorted(spice.DEV_CORNERS)}")
    return corner, spice.DEV_CORNERS[corner]["vdd"]


def summary(results):
    """Worst (frequency, dBc) and the channels over the limit, of (frequency, dBc or None, note) results."""
    judged = [(f_hz, level) for f_hz, level, _ in results if level is not None]
    if not judged:
        raise ValueError("no channel was judged")
    worst = max(judged, key=lambda item: item[1])
    return worst, [f_hz for f_hz, level in judged if level > LIMIT_DBC], len(judged)


def main():
    parser = argparse.ArgumentParser(description="fractional spur of channels run from the reset registers")
    parser.add_argument("record", help="model_params.json of a model bench run")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    corner, vdd = corner_supply(args.record)
    with Pool(max(args.jobs, 1)) as pool:
        results = pool.map(one, [(args.record, vdd, f_hz) for f_hz in channels()])

    for f_hz, level, note in results:
        value = "none" if level is None else f"{level:.2f}"
        print(f"reset_spur_dbc_{f_hz / 1e9:.4f} = {value}   # {note}")
    worst, missed, judged = summary(results)
    print(f"corner = {corner}")
    print(f"channels = {judged}")
    print(f"worst_dbc = {worst[1]:.2f}   # {worst[0] / 1e9:.4f} GHz")
    print(f"channels_missed = {len(missed)}   # {', '.join(f'{f / 1e9:.4f}' for f in missed) or 'none'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
