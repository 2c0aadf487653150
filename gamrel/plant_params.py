# ==============================================================================
# plant_params.py             Logic bench plant parameters from the model bench
# ==============================================================================
import argparse
import json
import sys
from pathlib import Path

from gamrel_model import store

ROOT      = Path(__file__).resolve().parent.parent
RECORD    = ROOT / "tests" / "cases" / "plant_params_tt.json"
CORNER    = "tt"
GENERATOR = "make plant-params (signoff sim signoff/gamrel.toml model --corner tt --out build/sim_plant, then " \
            "python3 -m gamrel.plant_params build/sim_plant/spec/model/tt/model_params.json " \
            "tests/cases/plant_params_tt.json)"


def plant_record(source):
    """The model bench's parameter record at tt with its generator named, or ValueError."""
    try:
        record = json.loads(Path(source).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read the model bench's record {source}: {error}") from None
    if not isinstance(record, dict) or record.get("corner") != CORNER:
        raise ValueError(f"{source} is not a record of corner {CORNER}")
    if not record.get("commit") or record["commit"] == "unknown":
        raise ValueError(f"{source} does not name the commit it was made on")
    channels = record.get("channels")
    if not isinstance(channels, dict) or not channels:
        raise ValueError(f"{source} holds no channel")
    for channel in channels:
        store.load_params(record, channel)
    return dict(record, generator=GENERATOR)


def write_record(source, destination=RECORD):
    record = plant_record(source)
    Path(destination).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return Path(destination)


def main():
    parser = argparse.ArgumentParser(description="copy the model bench's tt record for the logic bench's plant")
    parser.add_argument("source")
    parser.add_argument("destination", nargs="?", default=str(RECORD))
    args = parser.parse_args()
    try:
        write_record(args.source, args.destination)
    except ValueError as error:
        print(f"plant parameters: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
