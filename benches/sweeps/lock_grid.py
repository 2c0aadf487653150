# ==============================================================================
# lock_grid.py                Lock time over reset words and sampler offsets
# ==============================================================================
import argparse
import importlib.util
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "model")]

import gamrel_model  # noqa: E402
from gamrel import spice  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

GAINS    = range(RESET["gain"] - 30, RESET["gain"] + 31, 10)
RATIOS   = range(RESET["ratio"] - 6, RESET["ratio"] + 3, 2)
OFFSETS  = (-60e-12, -40e-12, -20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 20e-12, 40e-12, 60e-12)
PHASES   = (0, 5, 11)


def reset_words():
    """(gain, ratio) words around the reset registers: 7 gains 10 apart and 5 ratios 2 apart."""
    return [(gain, ratio) for gain in GAINS for ratio in RATIOS]


def load(record_path):
    """Middle channel's loop parameters, the corner's supply and the verify moves from a model bench record."""
    record = json.loads(Path(record_path).read_text())
    corner = record.get("corner")
    if corner not in spice.DEV_CORNERS:
        raise ValueError(f"{record_path}: corner {corner!r} is not one of {sorted(spice.DEV_CORNERS)}")
    params = gamrel_model.load_params(record, model_bench.MIDDLE)
    moves = record["channels"][model_bench.MIDDLE].get("verify_moves")
    if not isinstance(moves, int):
        raise ValueError(f"{record_path}: the middle channel has no verify move count")
    return corner, params, spice.DEV_CORNERS[corner]["vdd"], moves


def lock_us(params, vdd, moves, gain=RESET["gain"], ratio=RESET["ratio"], **options):
    """lock_time_us as the model bench runs it, or None for a loop that does not settle."""
    nint, frac = model_bench.channel_word(model_bench.CHANNELS[model_bench.MIDDLE])
    try:
        return gamrel_model.lock_time_us(params, nint=nint, frac_word=frac, gain=gain, ratio=ratio,
                                         lms_step=RESET["lms_step"], vtune_start=vdd - 0.3,
                                         cycles=model_bench.LOCK_CYCLES, vg=model_bench.REGISTERS["vg"],
                                         body=model_bench.REGISTERS["vb"], verify_steps=moves, **model_bench.KICKS,
                                         **options)
    except ValueError as error:
        if "not settled" not in str(error):
            raise
        return None


def settled_error(params, vdd):
    """Mean phase error (s) that the loop settles to from the reset registers, the LMS held."""
    nint, frac = model_bench.channel_word(model_bench.CHANNELS[model_bench.MIDDLE])
    run = gamrel_model.simulate(params, nint, frac, RESET["gain"], RESET["ratio"], 0.0, model_bench.LOCK_CYCLES,
                                vdd - 0.3)
    return float(run.error_s[-50:].mean())


def main():
    parser = argparse.ArgumentParser(description="lock time over reset words, sampler offsets about the loop's "
                                                 "settled error and window phases")
    parser.add_argument("record", help="model_params.json of a model bench run")
    args = parser.parse_args()
    corner, params, vdd, moves = load(args.record)

    found = []
    for gain, ratio in reset_words():
        value = lock_us(params, vdd, moves, gain, ratio)
        found.append(value)
        print(f"lock_time_us_{gain}_{ratio} = {'unsettled' if value is None else f'{value:.2f}'}")
    settled = settled_error(params, vdd)
    print(f"settled_error_ps = {settled * 1e12:.2f}")
    for offset in OFFSETS:
        value = lock_us(params, vdd, moves, sampler_offset_s=settled + offset)
        print(f"lock_time_us_offset_{offset * 1e12:+.0f}ps = {'unsettled' if value is None else f'{value:.2f}'}")
    for phase in PHASES:
        value = lock_us(params, vdd, moves, window_phase=phase)
        print(f"lock_time_us_phase_{phase} = {'unsettled' if value is None else f'{value:.2f}'}")
    done = [value for value in found if value is not None]
    print(f"corner = {corner}")
    print(f"words = {len(found)}, unsettled {len(found) - len(done)}")
    if done:
        print(f"lock_time_us_words = {min(done):.2f} to {max(done):.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 1 if len(done) < len(found) else 0


if __name__ == "__main__":
    sys.exit(main())
