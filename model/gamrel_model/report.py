# ==============================================================================
# report.py                   Figures of one channel from a parameter file
# ==============================================================================
import dataclasses

import numpy as np

from gamrel_model.channel import channel_point
from gamrel_model.edges import step_response
from gamrel_model.figures import (converge_lms, frac_spur_dbc, jitter_estimate, lock_time_us, settle_cycles,
                                  spur_words, word_tones)
from gamrel_model.linear import bandwidth_margin
from gamrel_model.logic import ONE
from gamrel_model.registers import RESET
from gamrel_model.store import load_sources, read_record

PHASE_STEP_S   = 100e-12
STEP_CYCLES    = 800
STEP_SETTLED   = 0.05            # of the phase step
LOCK_CYCLES    = 3000
TRAIN_WORD     = round(0.3712 * ONE)
SPUR_OFFSETS   = (10e3, 10e6)


def moved_band(params, lock_vtune, nint, word):
    """The parameters with their band curve moved in frequency to put a word's channel at lock_vtune.

    The spur words reach from Nint to Nint + 1, beyond one code's curve, so
    each runs on the channel's curve, shape and slope kept, as the code that
    the search would choose for it.
    """
    vtune, f_hz = (np.asarray(item, dtype=float) for item in params.f_vtune)
    target = (nint + word / ONE) * params.ref_hz
    return dataclasses.replace(params, f_vtune=(vtune, f_hz + target - np.interp(lock_vtune, vtune, f_hz)))


def report(source, channel_hz, *, phase_step_s=PHASE_STEP_S, step_cycles=STEP_CYCLES):
    """Figures of one channel from the model bench's parameter record, as a dict.

    The bandwidth, phase margin and jitter estimate are those of the channel's
    loop. The fractional spur is the worst over the spur words on the
    channel's curve, after the LMS has converged, as the model bench reads it
    on its middle channel, and channel_spur_dbc is that of the channel's own
    word (None when its word has no tone between 10 kHz and 10 MHz). The
    lock time runs from reset through the sequencer with the reset registers.
    The step response is e[k] after the divider starts phase_step_s late,
    with the converged gain and ratio and the LMS still. The noise sources
    are the model bench's at its middle channel, shaped by this channel's
    loop.
    """
    record = read_record(source)
    sources = load_sources(record)
    vdd = record.get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 1.0 < vdd < 2.5:
        raise ValueError(f"the record needs the corner's supply vdd in volts, got {vdd!r}")
    point = channel_point(record, channel_hz)
    params, nint, frac, lock_vtune = point.params, point.nint, point.frac_word, point.lock_vtune_v

    # linear figures
    bandwidth, margin = bandwidth_margin(params)
    jitter, by_source = jitter_estimate(params, sources)

    # spurs, calibration converged
    trained = converge_lms(moved_band(params, lock_vtune, nint, TRAIN_WORD), nint=nint, vtune0=lock_vtune)
    levels = {}
    for word in spur_words(params.ref_hz):
        levels.update(frac_spur_dbc(moved_band(params, lock_vtune, nint, word), [word], nint=nint,
                                    vtune0=lock_vtune, trained=trained)[1])
    own = None
    if frac and word_tones(frac, params.ref_hz, *SPUR_OFFSETS).size:
        own = frac_spur_dbc(params, [frac], nint=nint, vtune0=lock_vtune, trained=trained)[0]

    # lock from reset, the loop closed from the high verify preset
    lock_us = lock_time_us(params, nint=nint, frac_word=frac, gain=RESET["gain"], ratio=RESET["ratio"],
                           lms_step=RESET["lms_step"], vtune_start=point.verify_vtune_v[1], cycles=LOCK_CYCLES,
                           verify_steps=point.verify_moves)

    # phase step
    error = step_response(params, nint, frac, trained[0], trained[1], phase_step_s, step_cycles, lock_vtune,
                          sampler_offset_s=trained[2])
    settle = settle_cycles(error, settled_s=STEP_SETTLED * abs(phase_step_s))

    return dict(corner=record.get("corner"), commit=record.get("commit"), channel_hz=point.channel_hz, nint=nint,
                frac_word=frac, bank_code=point.bank_code, verify_moves=point.verify_moves,
                pump_code=point.pump_code, lock_vtune_v=lock_vtune, kvco_hz_v=params.kvco_hz_v,
                icp_a=params.icp_a, c3_f=params.c3, bandwidth_hz=bandwidth, phase_margin_deg=margin,
                jitter_s=jitter, jitter_by_source_s=by_source, frac_spur_dbc=max(levels.values()),
                spur_dbc_by_word=levels, channel_spur_dbc=own, dtc_gain=trained[0], dtc_ratio=trained[1],
                lock_time_us=lock_us, phase_step_s=phase_step_s, step_time_s=np.arange(error.size) / params.ref_hz,
                step_error_s=error, step_settle_us=settle / params.ref_hz * 1e6, params=params)
