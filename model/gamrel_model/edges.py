# ==============================================================================
# edges.py                    Edge-by-edge loop simulation
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from gamrel_model.logic import (CENTRE_CYCLES, CENTRE_MODE, CENTRED, FINE_Q, GEAR, GEAR_LAST, KEEP_TRACKING, LATENCY,
                                NEAR_INTEGER, ONE, RESIDUE_Q, SETTLE, TRACK, TRAINED, TRIM, WINDOW_EARLY, WINDOW_EDGES,
                                WINDOW_INDEX, centre_reset, centre_start, centre_window, frac_edge, frac_reset,
                                lms_edge, lms_load, lms_reset, window_edge, window_reset)
from gamrel_model.registers import RESET
from gamrel_model.network import state_space

GAUSS_NODES   = np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])
GAUSS_WEIGHTS = np.array([5 / 9, 8 / 9, 5 / 9])
SUBSTEP_S     = 0.5e-9
INFINITE      = 1e300
TRIM_STEP_S   = 4e-12              # sampler trim, one code


# ------------------------------------------------------------------------------
# Filter and oscillator between edges
# ------------------------------------------------------------------------------

@njit(cache=True)
def _modal(rate, duration):
    """exp(rate t) and its integral over 0..t."""
    if rate == 0.0:
        return 1.0, duration
    return math.exp(rate * duration), math.expm1(rate * duration) / rate


@njit(cache=True)
def _product(matrix, vector):
    out = np.zeros(3)
    for row in range(3):
        for column in range(3):
            out[row] += matrix[row, column] * vector[column]
    return out


@njit(cache=True)
def _advance(x, current, duration, rates, modes, inverse, drive):
    z = _product(inverse, x)
    w = _product(inverse, drive)
    out = np.zeros(3)
    for j in range(3):
        decay, integral = _modal(rates[j], duration)
        coefficient = decay * z[j] + integral * w[j] * current
        for row in range(3):
            out[row] += modes[row, j] * coefficient
    return out


@njit(cache=True)
def _vtune(z, w, current, duration, rates, modes):
    value = 0.0
    for j in range(3):
        decay, integral = _modal(rates[j], duration)
        value += modes[2, j] * (decay * z[j] + integral * w[j] * current)
    return value


@njit(cache=True)
def _phase(z, w, current, duration, rates, modes, vt, ft, nodes, weights):
    """Oscillator cycles over 0..duration, f(vtune(t)) by 3-point Gauss-Legendre on short pieces."""
    if duration <= 0.0:
        return 0.0
    pieces = max(1, int(math.ceil(duration / SUBSTEP_S)))
    width = duration / pieces
    total = 0.0
    for piece in range(pieces):
        centre = (piece + 0.5) * width
        for node in range(3):
            v = _vtune(z, w, current, centre + 0.5 * width * nodes[node], rates, modes)
            total += weights[node] * np.interp(v, vt, ft)
    return 0.5 * width * total


@njit(cache=True)
def _crossing(z, w, current, duration, need, rates, modes, vt, ft, nodes, weights):
    """Time within 0..duration at which the oscillator has run `need` cycles."""
    low, high = 0.0, duration
    guess = need / np.interp(_vtune(z, w, current, 0.0, rates, modes), vt, ft)
    if guess <= low or guess >= high:
        guess = 0.5 * (low + high)
    for _ in range(60):
        miss = _phase(z, w, current, guess, rates, modes, vt, ft, nodes, weights) - need
        if miss > 0:
            high = guess
        else:
            low = guess
        if abs(miss) < 1e-10:
            break
        newton = guess - miss / np.interp(_vtune(z, w, current, guess, rates, modes), vt, ft)
        guess = newton if low < newton < high else 0.5 * (low + high)
    return guess


# ------------------------------------------------------------------------------
# Event loop
# ------------------------------------------------------------------------------

@njit(cache=True)
def _decision(t_ref, t_div, level, j):
    """Sampler bit of comparison j: 1 when the divider edge leads the reference by more than the offset."""
    if j < 0 or j >= t_ref.size:
        return 0
    if np.isnan(t_ref[j]) or t_div[j] - t_ref[j] < level[j]:
        return 1
    return 0


@njit(cache=True)
def _run(x, rates, modes, inverse, drive, vt, ft, dtc, icp, mismatch, overlap, div_delay, ref_period,
         mode, nint, frac, frac_state, lms_state, window_state, centre_state, latency, lms_step, lms_start, pause_begin,
         pause_end, centre_first, centre_lock, trim_register, sampler_offset, phase_step, cycles, nodes, weights):
    t_ref = np.full(cycles, np.nan)
    t_div = np.full(cycles, np.nan)
    t_vco = np.full(cycles, np.nan)
    counts = np.zeros(cycles, dtype=np.int64)
    gains = np.zeros(cycles, dtype=np.int64)
    ratios = np.zeros(cycles, dtype=np.int64)
    frozen = np.zeros(cycles, dtype=np.int64)
    vtunes = np.zeros(cycles)
    early = np.zeros(cycles, dtype=np.int64)
    trims = np.full(cycles, centre_state[TRIM], dtype=np.int64)
    level = sampler_offset.copy()
    sequenced = centre_first >= 0
    centred_at, calibrate_at = -1, -1

    # start: divider edge 0 phase_step after the delayed reference edge 0
    code = 0
    first_div = dtc[0] + phase_step
    first_vco = first_div - div_delay
    t = min(0.0, first_vco) - 1e-12
    phase = -(first_vco - t) * np.interp(x[2], vt, ft)
    target = 0.0
    up, dn = 0, 0
    reset_at = INFINITE
    next_raw, raw_index = 0.0, 0
    next_refd, refd_index = INFINITE, 0
    next_div, div_index = INFINITE, 0
    next_fall, code_value = INFINITE, 0
    crossings, cumulative = 0, 0
    guard = 0

    while div_index < cycles or refd_index < cycles:
        guard += 1
        if guard > 40 * cycles + 1000 or raw_index > 4 * cycles + 100:
            break
        t_next = min(next_raw, next_refd, next_div, next_fall, reset_at)
        current = icp * up - icp * (1.0 + mismatch) * dn
        duration = t_next - t
        z = _product(inverse, x)
        w = _product(inverse, drive)

        # oscillator edge inside this stretch
        if target < INFINITE:
            need = target - phase
            if _phase(z, w, current, duration, rates, modes, vt, ft, nodes, weights) >= need:
                step = _crossing(z, w, current, duration, need, rates, modes, vt, ft, nodes, weights)
                x = _advance(x, current, step, rates, modes, inverse, drive)
                t += step
                phase = target
                target = INFINITE
                if crossings < cycles:
                    t_vco[crossings] = t
                    counts[crossings] = cumulative
                next_div = t + div_delay
                crossings += 1
                continue

        phase += _phase(z, w, current, duration, rates, modes, vt, ft, nodes, weights)
        x = _advance(x, current, duration, rates, modes, inverse, drive)
        t = t_next

        # reference into the converter
        if t == next_raw:
            next_refd = t + dtc[code]
            raw_index += 1
            next_raw = raw_index * ref_period
        # delayed reference at the PFD
        elif t == next_refd:
            if refd_index < cycles:
                t_ref[refd_index] = t
            refd_index += 1
            next_refd = INFINITE
            next_fall = t + 0.5 * ref_period
            if reset_at == INFINITE:
                up = 1
                if dn:
                    reset_at = t + overlap
        # divider edge at the PFD and the logic's rising edge
        elif t == next_div:
            k = div_index
            if k < cycles:
                t_div[k] = t
                vtunes[k] = x[2]
            next_div = INFINITE
            if reset_at == INFINITE:
                dn = 1
                if up:
                    reset_at = t + overlap

            # sequencer: centring from the first good lock window, and again after lock
            if sequenced:
                if k == centre_first:
                    centre_start(centre_state, TRACK, trim_register)
                if k == centre_lock:
                    centre_state[KEEP_TRACKING] = 1 if mode and (frac < NEAR_INTEGER or frac >= ONE - NEAR_INTEGER) \
                        else 0
                    centre_start(centre_state, SETTLE, -1)
                if centre_state[CENTRE_MODE] == SETTLE and not centre_state[CENTRED] \
                        and k - centre_lock >= CENTRE_CYCLES:
                    centre_state[CENTRE_MODE] = 0
                    centre_state[CENTRED] = 1
                if k < cycles:
                    level[k] = sampler_offset[k] + (centre_state[TRIM] - 16) * TRIM_STEP_S
                    trims[k] = centre_state[TRIM]

            # the LMS reads the bit of comparison k - latency, and runs only on a sampler that toggles
            bit = _decision(t_ref, t_div, level, k - latency)
            index = window_state[WINDOW_INDEX]
            toggling = window_edge(window_state, bit, _decision(t_ref, t_div, level, k + 1 - latency))
            if sequenced and window_state[WINDOW_INDEX] != index:
                centre_window(centre_state, window_state[WINDOW_EARLY])
            if k < cycles:
                early[k] = bit
            residue_in, fine_in = frac_state[RESIDUE_Q], frac_state[FINE_Q]
            modulus, code_next, residue, fine = frac_edge(frac_state, mode, nint, frac, lms_state[0],
                                                          lms_state[1])
            if sequenced:
                centred = centre_state[CENTRED] == 1
                tracking = centre_first <= k < centre_lock and centred
                calibrating = k >= centre_lock and centred
                if tracking and centred_at < 0:
                    centred_at = k
                if calibrating and calibrate_at < 0:
                    calibrate_at = k
                paused = k >= centre_lock and not calibrating
                running = lms_step > 0 and (tracking or calibrating) and toggling == 1
            else:
                paused = pause_begin <= k < pause_end
                running = lms_step > 0 and k >= lms_start and not paused and toggling == 1
            lms_edge(lms_state, latency, running, lms_step, bit, residue_in, fine_in, clear=paused)
            if k < cycles:
                gains[k] = lms_state[0]
                ratios[k] = lms_state[1]
                frozen[k] = lms_state[4]
            cumulative += modulus
            target = float(cumulative)
            code_value = code_next
            div_index += 1
        # code register on the falling edge of ref_d
        elif t == next_fall:
            code = code_value
            next_fall = INFINITE
        # PFD reset
        else:
            up, dn = 0, 0
            reset_at = INFINITE

    return t_ref, t_div, t_vco, counts, gains, ratios, frozen, vtunes, early, trims, centred_at, calibrate_at


# ------------------------------------------------------------------------------
# Public run
# ------------------------------------------------------------------------------

@dataclass
class Run:
    error_s:    np.ndarray
    ref_s:      np.ndarray
    div_s:      np.ndarray
    vco_s:      np.ndarray
    counts:     np.ndarray
    gain:       np.ndarray
    ratio:      np.ndarray
    frozen:     np.ndarray
    vtune:      np.ndarray
    early:      np.ndarray
    f_out_hz:   float
    trim:       np.ndarray = None
    centred_at: int = -1
    calibrate_at: int = -1

    def output_phase_rad(self):
        """Oscillator excess phase at its edges, trend removed."""
        time = self.vco_s - self.vco_s[0]
        phase = 2 * np.pi * (self.counts - self.f_out_hz * time)
        fit = np.polyfit(time, phase, 1)
        return phase - np.polyval(fit, time)


def _word(value, bits, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer word, got {value!r}")
    if not 0 <= value < 1 << bits:
        raise ValueError(f"{name} word {value} is outside 0 to {(1 << bits) - 1}")
    return int(value)


def simulate(params, nint, frac_word, gain, ratio, phase_step_s, cycles, vtune0, *, fractional=True,
             lms_step=0, lms_start=0, lms_pause=None, sampler_offset_s=0.0, latency=LATENCY, lms_init=None,
             lms_trained=False, window_phase=0, centring=None, trim=RESET["trim"]):
    """Edge-by-edge run from reset; returns a Run with every comparison's edges and logic state.

    The LMS runs from comparison lms_start on; its filters run from the start.
    lms_pause (begin, end) stops it and holds it clear over those
    comparisons, as the sequencer's centring does. sampler_offset_s is one
    offset, or one for each comparison. lms_trained starts the LMS as one
    that has reached its last gear since the registers were written, as after
    a calibration: it runs, and restarts after each clear, in gear 3. The
    LMS moves only while the sampler toggled in its present or last window
    of 16 edges, and window_phase is the edge of that window on which
    comparison 0 falls.

    centring (first, lock) runs the sequencer instead of lms_start and
    lms_pause: from comparison first the sampler is centred from trim, about
    its own offset sampler_offset_s, at TRIM_STEP_S a code, and the trim keeps
    tracking; the LMS runs once the window majority has changed sign. From
    lock the LMS stops while the sampler is centred again from the trim
    reached, and runs once that centring is centred or CENTRE_CYCLES have
    passed. On a word within NEAR_INTEGER of an integer the trim keeps
    tracking from there, as in lock.
    The run's trim, centred_at and calibrate_at (comparison indices, -1 for
    none) record the sequence.
    """
    params.check()
    nint = _word(nint, 5, "nint")
    frac_word = _word(frac_word, 24, "frac_word")
    gain = _word(gain, 12, "gain")
    ratio = _word(ratio, 9, "ratio")
    lms_step = _word(lms_step, 4, "lms_step")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if isinstance(lms_start, (bool, np.bool_)) or not isinstance(lms_start, (int, np.integer)) or lms_start < 0:
        raise ValueError(f"lms_start must be a comparison index of at least 0, got {lms_start!r}")
    pause = (0, 0) if lms_pause is None else tuple(lms_pause)
    if len(pause) != 2 or not all(isinstance(item, (int, np.integer)) and not isinstance(item, (bool, np.bool_))
                                  for item in pause) or not 0 <= pause[0] <= pause[1]:
        raise ValueError(f"lms_pause must be two rising comparison indices, got {lms_pause!r}")
    for name, value in (("phase_step_s", phase_step_s), ("vtune0", vtune0)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    offsets = np.asarray(sampler_offset_s, dtype=float)
    if offsets.ndim == 0:
        offsets = np.full(cycles, float(offsets))
    if offsets.shape != (cycles,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"sampler_offset_s must be one finite value or {cycles} of them")
    if abs(phase_step_s) >= 0.5 / params.ref_hz:
        raise ValueError("phase_step_s must lie within half a reference period")
    if isinstance(window_phase, (bool, np.bool_)) or not isinstance(window_phase, (int, np.integer)) \
            or not 0 <= window_phase < WINDOW_EDGES:
        raise ValueError(f"window_phase must be an edge 0 to {WINDOW_EDGES - 1}, got {window_phase!r}")
    centre_first, centre_lock = -1, -1
    if centring is not None:
        if lms_start != 0 or lms_pause is not None:
            raise ValueError("centring runs the LMS as the sequencer does; lms_start and lms_pause must stay unset")
        marks = tuple(centring)
        if len(marks) != 2 or not all(isinstance(item, (int, np.integer)) and not isinstance(item, (bool, np.bool_))
                                      for item in marks) or not 0 <= marks[0] < marks[1]:
            raise ValueError(f"centring must be two rising comparison indices (first, lock), got {centring!r}")
        centre_first, centre_lock = int(marks[0]), int(marks[1])
    trim = _word(trim, 5, "trim")

    f_out = (nint + (frac_word / ONE if fractional else 0.0)) * params.ref_hz
    vt, ft = params.band(f_centre_hz=f_out, v_centre=vtune0)
    rates, modes, inverse, drive = state_space(params)
    lms_state = lms_reset(latency) if lms_init is None else np.array(lms_init, dtype=np.int64)
    lms_load(lms_state, gain, ratio)
    if lms_trained:
        lms_state[TRAINED], lms_state[GEAR] = 1, GEAR_LAST
    frac_state = frac_reset(lms_state[0], lms_state[1])
    x = np.full(3, float(vtune0))
    result = _run(x, rates, modes, inverse, drive, vt, ft, params.dtc_table(), params.icp_a,
                  params.icp_mismatch, params.overlap_s, params.div_delay_s, 1 / params.ref_hz,
                  bool(fractional), nint, frac_word, frac_state, lms_state, window_reset(window_phase),
                  centre_reset(trim), int(latency), lms_step, int(lms_start), int(pause[0]), int(pause[1]),
                  centre_first, centre_lock, trim, offsets, float(phase_step_s), cycles, GAUSS_NODES, GAUSS_WEIGHTS)
    t_ref, t_div, t_vco, counts, gains, ratios, frozen, vtunes, early, trims, centred_at, calibrate_at = result
    if np.any(np.isnan(t_ref)) or np.any(np.isnan(t_div)) or np.any(np.isnan(t_vco)):
        raise RuntimeError("the loop lost edges: the divider or the reference stopped before the last cycle")
    return Run(t_div - t_ref, t_ref, t_div, t_vco, counts, gains, ratios, frozen, vtunes, early, f_out, trims,
               int(centred_at), int(calibrate_at))


def step_response(params, nint, frac_word, gain, ratio, phase_step_s, cycles, vtune0, **options):
    """Phase error e[k] = divider edge - delayed reference edge (s) for each comparison."""
    return simulate(params, nint, frac_word, gain, ratio, phase_step_s, cycles, vtune0, **options).error_s
