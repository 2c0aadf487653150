# ==============================================================================
# store.py                    Loop parameters to and from JSON
# ==============================================================================
import json
from pathlib import Path

import numpy as np

from gamrel_model.params import LoopParams

FORMAT         = "gamrel-loop-params-1"
COMMON_FIELDS  = ("icp_mismatch", "overlap_s", "r1", "c1", "c2", "r3", "div_delay_s", "ref_hz",
                  "dtc_table_s", "loop_delay_s")
CHANNEL_FIELDS = ("icp_a", "c3", "kvco_hz_v", "n_div", "f_vtune")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, np.ndarray):
        return [float(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def parameter_record(corner, commit, common, channels):
    """A JSON-ready record: the corner, the commit, the shared fields and one entry a channel.

    Each channel entry holds icp_a, c3, kvco_hz_v, n_div and f_vtune as
    {"vtune": [...], "f_hz": [...]}, and may hold other figures of its lock
    point, which the loader ignores.
    """
    missing = [name for name in COMMON_FIELDS if name not in common]
    if missing:
        raise ValueError(f"shared fields missing: {missing}")
    record = {"format": FORMAT, "corner": str(corner), "commit": str(commit),
              "common": {name: _plain(common[name]) for name in COMMON_FIELDS}, "channels": {}}
    for key, entry in channels.items():
        missing = [name for name in CHANNEL_FIELDS if name not in entry]
        if missing:
            raise ValueError(f"channel {key}: fields missing: {missing}")
        record["channels"][str(key)] = {name: ({"vtune": _plain(np.asarray(value[0], dtype=float)),
                                                "f_hz": _plain(np.asarray(value[1], dtype=float))}
                                               if name == "f_vtune" else _plain(value))
                                        for name, value in entry.items()}
    for key in record["channels"]:
        load_params(record, key)
    return record


def write_params(path, record):
    Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load_params(source, channel):
    """LoopParams of one channel from a record, a JSON text or a JSON file written by the model bench."""
    if isinstance(source, dict):
        record = source
    else:
        text = Path(source).read_text() if not str(source).lstrip().startswith("{") else str(source)
        try:
            record = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"parameter file is not JSON: {error}") from None
    if not isinstance(record, dict) or record.get("format") != FORMAT:
        raise ValueError(f"not a {FORMAT} record")
    common = record.get("common")
    channels = record.get("channels")
    if not isinstance(common, dict) or not isinstance(channels, dict):
        raise ValueError("the record needs 'common' and 'channels' tables")
    if str(channel) not in channels:
        raise ValueError(f"no channel {channel!r}; the record holds {sorted(channels)}")
    entry = channels[str(channel)]
    fields = {}
    for name in COMMON_FIELDS:
        if name not in common:
            raise ValueError(f"shared field {name} is missing")
        fields[name] = common[name]
    for name in CHANNEL_FIELDS:
        if name not in entry:
            raise ValueError(f"channel {channel}: field {name} is missing")
        fields[name] = entry[name]
    band = fields["f_vtune"]
    if not isinstance(band, dict) or set(band) != {"vtune", "f_hz"}:
        raise ValueError(f"channel {channel}: f_vtune must hold 'vtune' and 'f_hz'")
    fields["f_vtune"] = (np.asarray(band["vtune"], dtype=float), np.asarray(band["f_hz"], dtype=float))
    fields["dtc_table_s"] = np.asarray(fields["dtc_table_s"], dtype=float)
    params = LoopParams(**fields)
    params.check()
    params.band()
    return params
