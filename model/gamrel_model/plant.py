# ==============================================================================
# plant.py                    Edge-level closed-loop plant for the logic bench
# ==============================================================================
import math
import random
from dataclasses import dataclass

import numpy as np

from gamrel_model.network import state_space
from gamrel_model.params import DTC_CODES, VDD, LoopParams
from gamrel_model.registers import RESET

BANK_CODES    = 32
COIL_H        = 2.19e-9
SUBSTEP_S     = 1.0e-9
NEWTON_STEPS  = 40
PRESET_LEVELS = (VDD / 2, 0.3, VDD - 0.3)


# ------------------------------------------------------------------------------
# Band and converter tables
# ------------------------------------------------------------------------------

def tt_band_table(f_low_hz=2.722e9, f_high_hz=3.433e9, kvco_mid_hz_v=60e6, f_mid_hz=2.95e9,
                  width_v=0.8, points=37):
    """Band table (vtune, frequency[code, vtune]) of the oscillator at tt.

    The defaults are the oscillator bench's typical figures: coverage 2.722 GHz
    (code 31 at 0.3 V) to 3.433 GHz (code 0 at vdd - 0.3 V) and about 60 MHz/V
    at 2.95 GHz. The tank is 2.19 nH on a fixed capacitance, a binary bank of
    equal units and a varactor whose slope eases towards the rails (tanh).
    """
    vtune = np.linspace(0.0, VDD, points)
    slope_f_per_v = 2 * kvco_mid_hz_v * _tank_c(f_mid_hz) / f_mid_hz

    def varactor(v):
        return -slope_f_per_v * width_v * np.tanh((v - VDD / 2) / width_v)

    c_high = _tank_c(f_high_hz) - varactor(VDD - 0.3)
    c_low = _tank_c(f_low_hz) - varactor(0.3)
    unit = (c_low - c_high) / (BANK_CODES - 1)
    codes = np.arange(BANK_CODES)[:, None]
    capacitance = c_high + codes * unit + varactor(vtune)[None, :]
    return vtune, 1 / (2 * math.pi * np.sqrt(COIL_H * capacitance))


def _tank_c(f_hz):
    return 1 / (COIL_H * (2 * math.pi * f_hz) ** 2)


def check_band(band):
    """(vtune, frequency[32, n]) as arrays, or ValueError."""
    try:
        vtune, freq = (np.asarray(item, dtype=float) for item in band)
    except (TypeError, ValueError) as error:
        raise ValueError("band must be a (vtune, frequency[code, vtune]) pair of numbers") from error
    if vtune.ndim != 1 or vtune.size < 2 or freq.shape != (BANK_CODES, vtune.size):
        raise ValueError(f"band needs a vtune grid of 2 or more points and {BANK_CODES} rows of frequencies")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise ValueError("band holds NaN or infinite values")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("band vtune grid must rise strictly")
    if np.any(freq <= 0):
        raise ValueError("band holds a frequency of 0 or below")
    return vtune, freq


def plant_dtc_table(fine_step_s=0.75e-12, span_over_tap=1.03, offset_s=400e-12):
    """Converter delays: 16 taps and 32 fine steps whose 31-step span exceeds one tap."""
    codes = np.arange(DTC_CODES)
    tap_s = 31 * fine_step_s / span_over_tap
    return offset_s + (codes >> 5) * tap_s + (codes & 31) * fine_step_s


def stretched_taps(table_s, fine_per_tap):
    """A converter table with its fine steps kept and each tap spanning fine_per_tap mean fine steps."""
    table = np.asarray(table_s, dtype=float)
    if table.shape != (DTC_CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"the converter table must hold {DTC_CODES} finite delays")
    if isinstance(fine_per_tap, (bool, str)) or not _finite(fine_per_tap) or fine_per_tap <= 0:
        raise ValueError(f"fine_per_tap must be a positive number, got {fine_per_tap!r}")
    fine = table.reshape(16, 32) - table.reshape(16, 32)[:, :1]
    step = float(np.mean(fine[:, 31])) / 31
    if step <= 0:
        raise ValueError("the converter table's fine steps do not rise")
    codes = np.arange(DTC_CODES)
    return table[0] + (codes >> 5) * fine_per_tap * step + fine.reshape(-1)


def check_preset_levels(levels):
    """(mid, low, high) preset vtune as floats, or ValueError."""
    try:
        values = list(levels)
    except TypeError:
        raise ValueError(f"preset levels must be a (mid, low, high) sequence, got {levels!r}") from None
    if isinstance(levels, (str, bytes)) or len(values) != 3 or \
            any(isinstance(value, (bool, str, bytes)) or not _finite(value) for value in values):
        raise ValueError(f"preset levels must be three finite numbers (mid, low, high), got {levels!r}")
    mid, low, high = (float(value) for value in values)
    if not 0 <= low < mid < high <= VDD:
        raise ValueError(f"preset levels need 0 <= low < mid < high <= {VDD} V, got mid {mid}, low {low}, "
                         f"high {high}")
    return mid, low, high


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@dataclass
class Faults:
    core_dead:    bool  = False
    pump_dead:    bool  = False
    leak_a:       float = 0.0        # pulled from the pump node, against the pump
    leak_floor_v: float = 0.0        # leak fades out as vtune nears this level
    leak_start_s: float = 0.0


class Plant:
    """Oscillator, divider, converter, PFD, pump, filter and sampler, edge by edge.

    Times are absolute seconds on the bench's clock, reference edge j at
    ref_t0_s + j / ref_hz. The divider's delay is applied to the reference side
    of the PFD, which moves the pump pulses by that delay, small against the
    filter's time constants. The preset pulls the filter nodes to the level of
    preset_level in preset_levels (mid, low, high) with preset_tau_s (C1 plate)
    and preset_tau_s / 10 (the other nodes).
    """

    def __init__(self, params=None, band=None, faults=None, ref_t0_s=0.0, sampler_offset_s=0.0,
                 trim_step_s=4e-12, sampler_noise_s=0.5e-12, sampler_delay_s=0.2e-9,
                 preset_tau_s=50e-9, startup_s=10e-9, preset_levels=PRESET_LEVELS, seed=1):
        self.params = (params or LoopParams(c3=0.63e-12, dtc_table_s=plant_dtc_table())).check()
        self.vtune_grid, self.freq = check_band(band if band is not None else tt_band_table())
        self.preset_levels = check_preset_levels(preset_levels)
        self.kvco = np.diff(self.freq, axis=1) / np.diff(self.vtune_grid)[None, :]
        self.dtc = self.params.dtc_table()
        self.faults = faults or Faults()
        for name in ("sampler_offset_s", "trim_step_s", "sampler_noise_s", "sampler_delay_s",
                     "preset_tau_s", "startup_s", "ref_t0_s"):
            value = locals()[name]
            if not _finite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if preset_tau_s <= 0 or sampler_noise_s < 0 or startup_s < 0 or sampler_delay_s < 0:
            raise ValueError("preset_tau_s must be positive; noise, delays and start-up at least 0")
        self.ref_period = 1 / self.params.ref_hz
        self.ref_t0 = float(ref_t0_s)
        self.sampler_offset = float(sampler_offset_s)
        self.trim_step = float(trim_step_s)
        self.sampler_noise = float(sampler_noise_s)
        self.sampler_delay = float(sampler_delay_s)
        self.preset_tau = float(preset_tau_s)
        self.startup = float(startup_s)
        self.random = random.Random(seed)

        rates, modes, inverse, _ = state_space(self.params)
        self.rates = [float(rate) for rate in rates]
        self.modes = modes.tolist()
        self.inverse = inverse.tolist()

        # controls
        self.bank = RESET["bank"]
        self.preset = True
        self.preset_level = 0
        self.pump_on = False
        self.pump_code = RESET["pump_code"]
        self.trim = RESET["trim"]

        # state
        self.x = [self.preset_levels[0]] * 3
        self.running = False
        self.t = 0.0
        self.ref_next = 0
        self.ref_pending = []
        self.up = False
        self.down = False
        self.reset_at = None
        self._consumed = None
        self.error_s = 0.0
        self._last_phase = 0.0
        self.edges = 0
        self.code = 0
        self.code_previous = 0
        self.code_from = -math.inf
        # how far ahead of the divider's frame a reference edge must be queued
        self.lookahead = max(self.params.div_delay_s - float(np.min(self.dtc)), 0.0)

    # --------------------------------------------------------------------------
    # Controls
    # --------------------------------------------------------------------------

    def set_controls(self, bank=None, preset=None, preset_level=None, pump_on=None, pump_code=None, trim=None):
        if bank is not None:
            self.bank = _code(bank, BANK_CODES, "bank")
        if preset is not None:
            self.preset = bool(preset)
        if preset_level is not None:
            self.preset_level = _code(preset_level, len(self.preset_levels), "preset_level")
        if pump_on is not None:
            self.pump_on = bool(pump_on)
        if pump_code is not None:
            self.pump_code = _code(pump_code, 8, "pump_code")
        if trim is not None:
            self.trim = _code(trim, 32, "trim")

    def icp(self):
        """Up current of the pump code, 125 uA x (2 + code) around the 500 uA default."""
        if self.faults.pump_dead or not self.pump_on:
            return 0.0
        return self.params.icp_a * (2 + self.pump_code) / 4

    def vtune(self):
        return self.x[2]

    def frequency(self, vtune=None):
        """Oscillator frequency at the present bank and vtune (or a given vtune)."""
        v = self.x[2] if vtune is None else vtune
        return float(np.interp(v, self.vtune_grid, self.freq[self.bank]))

    def start(self, t_s):
        """Core enabled at t_s; the first cycle starts after the start-up time."""
        if self.faults.core_dead or self.running:
            return
        self._settle_to(t_s)
        self.running = True
        self.t = t_s + self.startup
        self.edges = 0

    def stop(self, t_s):
        self._settle_to(t_s)
        self.running = False

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def advance(self, modulus, dtc_code, code_from_s=None):
        """Next divider rising edge: (time in s, sampler bit), or None with the core stopped.

        modulus is the divider ratio of this cycle, dtc_code the converter word
        for every reference edge that enters the converter at or after
        code_from_s (bench time); edges entering before it keep the previous
        word. Without code_from_s the word applies from the last divider edge.
        """
        modulus = _code(modulus, 32, "modulus")
        if modulus < 16:
            raise ValueError(f"modulus must be 16 to 31, got {modulus}")
        code = _code(dtc_code, DTC_CODES, "dtc_code")
        if code_from_s is not None and not _finite(code_from_s):
            raise ValueError(f"code_from_s must be a finite number, got {code_from_s!r}")
        if not self.running:
            return None
        self.code_previous = self.code
        self.code = code
        self.code_from = self.t if code_from_s is None else float(code_from_s)

        remaining = float(modulus)
        while True:
            self._queue_references(self.t + SUBSTEP_S + self.lookahead)
            end = self.t + SUBSTEP_S
            reference = self._next_reference()
            if reference is not None and reference < end:
                end = reference
            if self.reset_at is not None and self.reset_at < end:
                end = self.reset_at
            if self.t < self.faults.leak_start_s < end:
                end = self.faults.leak_start_s
            duration = max(end - self.t, 0.0)

            crossing = self._segment(duration, remaining)
            if crossing is not None:
                self.t += crossing
                break
            remaining -= self._last_phase
            self.t = end
            self._event(reference)

        edge = self.t
        self._divider_event()
        early = self._sample(edge)
        self.edges += 1
        return edge + self.params.div_delay_s, early

    # --------------------------------------------------------------------------
    # Reference side
    # --------------------------------------------------------------------------

    def _delayed(self, index):
        # Reference times sit on the PFD's frame, moved back by the divider delay.
        # Each edge takes the word on the converter when it enters it.
        raw = self.ref_t0 + index * self.ref_period
        code = self.code if raw >= self.code_from else self.code_previous
        return raw + self.dtc[code] - self.params.div_delay_s

    def _queue_references(self, until):
        # An edge is queued only once its word is known; until stays short of
        # the next word because the bench moves the word half a cycle after
        # the divider edge.
        while self.ref_t0 + self.ref_next * self.ref_period <= until:
            self.ref_pending.append(self._delayed(self.ref_next))
            self.ref_next += 1

    def _next_reference(self):
        while self.ref_pending and self.ref_pending[0] < self.t - 2 * self.ref_period:
            self.ref_pending.pop(0)
        for time in self.ref_pending:
            if time >= self.t:
                return time
        return None

    def _event(self, reference):
        if self.reset_at is not None and self.t >= self.reset_at:
            self.up = self.down = False
            self.reset_at = None
        if reference is not None and self.t >= reference:
            self.ref_pending.remove(reference)
            self._consumed = reference
            self._pfd_edge(up=True)

    def _divider_event(self):
        self._pfd_edge(up=False)

    def _pfd_edge(self, up):
        if self.reset_at is not None:
            return
        if up:
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self.reset_at = self.t + self.params.overlap_s

    def _sample(self, edge):
        """Sampler bit: 1 when the divider edge leads the nearest delayed reference edge."""
        candidates = list(self.ref_pending)
        if self._consumed is not None:
            candidates.append(self._consumed)
        # edges not queued yet, with the present word
        index = self.ref_next
        while self.ref_t0 + index * self.ref_period <= edge + self.ref_period + self.lookahead:
            candidates.append(self._delayed(index))
            index += 1
        nearest = min(candidates, key=lambda time: abs(time - edge))
        self.error_s = edge - nearest
        lead = nearest - edge + (self.trim - 16) * self.trim_step - self.sampler_offset
        if self.sampler_noise > 0:
            lead += self.random.gauss(0.0, self.sampler_noise)
        return 1 if lead > 0 else 0

    # --------------------------------------------------------------------------
    # Filter and oscillator
    # --------------------------------------------------------------------------

    def _currents(self):
        """Pump current into the pump node and leak current out of it, held over a segment."""
        icp = self.icp()
        pump = 0.0
        if self.up:
            pump += icp
        if self.down:
            pump -= icp * (1 + self.params.icp_mismatch)
        leak = 0.0
        if self.faults.leak_a and self.t >= self.faults.leak_start_s:
            share = min(max((self.x[2] - self.faults.leak_floor_v) / 0.05, 0.0), 1.0)
            leak = self.faults.leak_a * share
        return pump, leak

    def _segment(self, duration, remaining):
        """Integrate over duration; return the time at which the phase reaches remaining, else None."""
        v0 = self.x[2]
        f0 = self.frequency(v0)
        index = int(np.clip(np.searchsorted(self.vtune_grid, v0) - 1, 0, self.kvco.shape[1] - 1))
        kvco = float(self.kvco[self.bank, index])

        if self.preset:
            level = self.preset_levels[self.preset_level]
            taus = (self.preset_tau, self.preset_tau / 10, self.preset_tau / 10)

            def state(t):
                return [level + (x0 - level) * math.exp(-t / tau) for x0, tau in zip(self.x, taus)]

            def vtune_integral(t):
                tau = taus[2]
                return level * t + (v0 - level) * tau * -math.expm1(-t / tau)
        else:
            pump, leak = self._currents()
            # The leak leaves the pump node, where the pump must make it up; on
            # the C1 plate the node clamp at 0 V would hand its charge back.
            drive = (0.0, (pump - leak) / self.params.c2, 0.0)
            z = [sum(row[k] * self.x[k] for k in range(3)) for row in self.inverse]
            w = [sum(row[k] * drive[k] for k in range(3)) for row in self.inverse]

            def modal(t):
                out = []
                for rate, z0, w0 in zip(self.rates, z, w):
                    if rate == 0.0:
                        out.append((z0 + w0 * t, z0 * t + w0 * t * t / 2))
                    else:
                        decay = math.exp(rate * t)
                        integral = math.expm1(rate * t) / rate
                        out.append((decay * z0 + integral * w0, integral * z0 + (integral - t) / rate * w0))
                return out

            def state(t):
                values = modal(t)
                return [sum(self.modes[row][j] * values[j][0] for j in range(3)) for row in range(3)]

            def vtune_integral(t):
                values = modal(t)
                return sum(self.modes[2][j] * values[j][1] for j in range(3))

        def phase(t):
            return f0 * t + kvco * (vtune_integral(t) - v0 * t)

        total = phase(duration)
        if total < remaining:
            self._last_phase = total
            self._commit(state(duration))
            return None

        t = min(remaining / max(f0, 1.0), duration)
        for _ in range(NEWTON_STEPS):
            rate = f0 + kvco * (state(t)[2] - v0)
            step = (phase(t) - remaining) / max(rate, 1.0)
            t = min(max(t - step, 0.0), duration)
            if abs(step) < 1e-16:
                break
        self._commit(state(t))
        return t

    def _commit(self, x):
        self.x = [min(max(value, 0.0), VDD) for value in x]

    def _settle_to(self, t_s):
        """Carry the filter to t_s with the core stopped (preset and leak act, no pump pulses)."""
        if t_s <= self.t:
            return
        self.up = self.down = False
        self.reset_at = None
        while self.t < t_s:
            duration = min(SUBSTEP_S * 20, t_s - self.t)
            self._segment(duration, math.inf)
            self.t += duration
        self.ref_pending.clear()
        self.ref_next = max(self.ref_next, math.ceil((t_s - self.ref_t0) / self.ref_period))


def _code(value, size, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer code, got {value!r}")
    if not 0 <= value < size:
        raise ValueError(f"{name} must be 0 to {size - 1}, got {value}")
    return int(value)


def _finite(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False
