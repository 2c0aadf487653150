# ==============================================================================
# store.py                    Loop parameters to and from JSON
# ==============================================================================
import json
from pathlib import Path

import numpy as np

from gamrel_model.params import LoopParams

FORMAT         = "gamrel-loop-params-2"
FORMATS        = ("gamrel-loop-params-1", FORMAT)
COMMON_FIELDS  = ("icp_mismatch", "overlap_s", "r1", "c1", "c2", "r3", "div_delay_s", "ref_hz",
                  "dtc_table_s", "loop_delay_s")
CHANNEL_FIELDS = ("icp_a", "c3", "kvco_hz_v", "n_div", "f_vtune")
SOURCE_FIELDS  = ("kind", "f_hz", "psd")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def parameter_record(corner, commit, common, channels, *, vdd=None, band_centre_hz=None, sources=None,
                     noise_channel=None, figures=None):
    """A JSON-ready record: the corner, the commit, the shared fields and one entry a channel.

    Each channel entry holds icp_a, c3, kvco_hz_v, n_div and f_vtune as
    {"vtune": [...], "f_hz": [...]}, and may hold other figures of its lock
    point. Shared fields beyond COMMON_FIELDS (c3_filter) are kept. The
    keywords add the supply, the frequency of each bank code at vdd/2, the
    noise sources {name: (kind, frequency, psd)} with the channel they were
    taken at, and the bench's own figures.
    """
    missing = [name for name in COMMON_FIELDS if name not in common]
    if missing:
        raise ValueError(f"shared fields missing: {missing}")
    record = {"format": FORMAT, "corner": str(corner), "commit": str(commit),
              "common": {name: _plain(value) for name, value in common.items()}, "channels": {}}
    for key, entry in channels.items():
        missing = [name for name in CHANNEL_FIELDS if name not in entry]
        if missing:
            raise ValueError(f"channel {key}: fields missing: {missing}")
        record["channels"][str(key)] = {name: ({"vtune": _plain(np.asarray(value[0], dtype=float)),
                                                "f_hz": _plain(np.asarray(value[1], dtype=float))}
                                               if name == "f_vtune" else _plain(value))
                                        for name, value in entry.items()}
    if vdd is not None:
        record["vdd"] = float(vdd)
    if band_centre_hz is not None:
        record["band"] = {"centre_hz": _plain(np.asarray(band_centre_hz, dtype=float))}
    if sources is not None:
        record["noise_sources"] = {name: dict(zip(SOURCE_FIELDS, _plain(list(source))))
                                   for name, source in sources.items()}
        record["noise_channel"] = str(noise_channel)
    if figures is not None:
        record["figures"] = _plain(figures)
    for key in record["channels"]:
        load_params(record, key)
    if sources is not None:
        load_sources(record)
    return record


def write_params(path, record):
    Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_record(source):
    """The record from a dict, a JSON text or a JSON file written by the model bench, or ValueError."""
    if isinstance(source, dict):
        record = source
    else:
        if str(source).lstrip().startswith("{"):
            text = str(source)
        else:
            try:
                text = Path(source).read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise ValueError(f"cannot read the parameter file {source}: {error}") from None
        try:
            record = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"parameter file is not JSON: {error}") from None
    if not isinstance(record, dict) or record.get("format") not in FORMATS:
        raise ValueError(f"not a {FORMAT} record")
    if not isinstance(record.get("common"), dict) or not isinstance(record.get("channels"), dict):
        raise ValueError("the record needs 'common' and 'channels' tables")
    return record


def load_params(source, channel):
    """LoopParams of one stored channel from a record, a JSON text or a JSON file written by the model bench.

    A channel's own pump mismatch, where the entry holds one, replaces the
    shared one.
    """
    record = read_record(source)
    common, channels = record["common"], record["channels"]
    if str(channel) not in channels:
        raise ValueError(f"no channel {channel!r}; the record holds {sorted(channels)}")
    entry = channels[str(channel)]
    if not isinstance(entry, dict):
        raise ValueError(f"channel {channel}: the entry is not a table")
    fields = {}
    for name in COMMON_FIELDS:
        if name not in common:
            raise ValueError(f"shared field {name} is missing")
        fields[name] = common[name]
    for name in CHANNEL_FIELDS:
        if name not in entry:
            raise ValueError(f"channel {channel}: field {name} is missing")
        fields[name] = entry[name]
    if "icp_mismatch" in entry:
        fields["icp_mismatch"] = entry["icp_mismatch"]
    band = fields["f_vtune"]
    if not isinstance(band, dict) or set(band) != {"vtune", "f_hz"}:
        raise ValueError(f"channel {channel}: f_vtune must hold 'vtune' and 'f_hz'")
    try:
        fields["f_vtune"] = (np.asarray(band["vtune"], dtype=float), np.asarray(band["f_hz"], dtype=float))
        fields["dtc_table_s"] = np.asarray(fields["dtc_table_s"], dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"channel {channel}: a table holds a value that is not a number: {error}") from None
    params = LoopParams(**fields)
    params.check()
    params.band()
    return params


def load_sources(source):
    """Noise sources of the jitter estimate, {name: (kind, frequency, psd)}, from a record."""
    record = read_record(source)
    stored = record.get("noise_sources")
    if not isinstance(stored, dict) or not stored:
        raise ValueError("the record holds no noise sources; it was written before the model bench stored them")
    sources = {}
    for name, entry in stored.items():
        if not isinstance(entry, dict) or set(entry) != set(SOURCE_FIELDS):
            raise ValueError(f"noise source {name} must hold {', '.join(SOURCE_FIELDS)}")
        try:
            freq = np.asarray(entry["f_hz"], dtype=float)
            psd = np.asarray(entry["psd"], dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"noise source {name}: {error}") from None
        if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
            raise ValueError(f"noise source {name} needs at least 2 points of frequency and psd")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
            raise ValueError(f"noise source {name} holds NaN or infinite values")
        sources[name] = (str(entry["kind"]), freq, psd)
    return sources
