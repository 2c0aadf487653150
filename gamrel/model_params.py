# ==============================================================================
# model_params.py             Example parameter record of the packaged model
# ==============================================================================
import argparse
import json
import sys
from pathlib import Path

from gamrel import plant_params
from gamrel_model import channel, store

ROOT      = Path(__file__).resolve().parent.parent
RECORD    = ROOT / "tests" / "cases" / "model_params_tt.json"
GENERATOR = "make model-params (signoff sim signoff/gamrel.toml model --corner tt --out build/sim_model_params, " \
            "then python3 -m gamrel.model_params build/sim_model_params/spec/model/tt/model_params.json " \
            "tests/cases/model_params_tt.json)"


def model_record(source):
    """The model bench's record at tt, checked to serve every channel, with its generator named, or ValueError."""
    record = plant_params.plant_record(source)
    del record["generator"]
    store.load_sources(record)
    low, high = channel.channel_range(record)
    for channel_hz in (low, (low + high) / 2, high):
        channel.channel_point(record, channel_hz)
    return dict(record, generator=GENERATOR)


def write_record(source, destination=RECORD):
    record = model_record(source)
    Path(destination).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return Path(destination)


def main():
    parser = argparse.ArgumentParser(description="copy the model bench's tt record as the packaged model's example")
    parser.add_argument("source")
    parser.add_argument("destination", nargs="?", default=str(RECORD))
    args = parser.parse_args()
    try:
        write_record(args.source, args.destination)
    except ValueError as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
