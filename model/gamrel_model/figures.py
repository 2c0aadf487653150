# ==============================================================================
# figures.py                  Spur, lock time and jitter estimate
# ==============================================================================
import numpy as np

from gamrel_model.edges import simulate
from gamrel_model.linear import transfers
from gamrel_model.logic import CENTRE_CYCLES, ONE
from gamrel_model.registers import RESET

SETTLED_S         = 25e-12
HOLD_CYCLES       = 50
JITTER_BAND_HZ    = (10e3, 50e6)
SPUR_PERIODS      = 6
RESET_SPUR_CYCLES = 14500          # from the released preset; calibration starts near comparison 1100
RESET_SPUR_READ   = 10000          # comparisons of calibration before the spur is read

# Sequencer times from reset (us), reference cycles of gamrel_sequencer at 100 MHz
BIAS_US         = 1.0
KICK_US         = 0.5
TRIM_STEP_US    = 0.1
SEARCH_US       = 7 * 2.8            # seven windows of 24 + 256 cycles
VERIFY_US       = 5.36               # one window of 24 + 512 cycles, two a verify
PUMP_SEARCH_US  = 0.16               # pump-code search of 16 cycles after each verify
CLOSE_US        = 0.16

# Comparisons from loop close: close, then lock windows of 2^8 cycles and the restart cycle of each
CLOSE_EDGES     = 16
LOCK_WINDOW     = 257
LOCK_WINDOWS    = 4
CENTRE_EDGES    = 256
LONGEST_RUN     = 4



# ------------------------------------------------------------------------------
# Fractional spur
# ------------------------------------------------------------------------------

def spur_words(ref_hz=100e6, offsets_hz=(10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 5e6)):
    """Fraction words at each offset above and below an integer channel, and a few mid-band words."""
    words = []
    for offset in offsets_hz:
        step = round(offset / ref_hz * ONE)
        words += [step, ONE - step]
    words += [round(0.25 * ONE) + 4099, round(0.5 * ONE) + 8191, round(0.3712 * ONE)]
    return words


def tone_dbc(phase_rad, sample_hz, tones_hz):
    """Single-sideband level (dBc) of each tone in an output phase record, Hann-weighted."""
    window = np.hanning(phase_rad.size)
    index = np.arange(phase_rad.size)
    levels = []
    for tone in tones_hz:
        amplitude = 2 * abs(np.sum(window * phase_rad * np.exp(-2j * np.pi * tone / sample_hz * index)))
        levels.append(20 * np.log10(max(amplitude / np.sum(window), 1e-30) / 2))
    return np.array(levels)


def word_tones(word, ref_hz, min_offset_hz, max_offset_hz, harmonics=400):
    """Tone frequencies of a first-order accumulator, folded into 0..fPFD/2 and kept within the offsets."""
    base = word / ONE * ref_hz
    tones = np.abs((np.arange(1, harmonics + 1) * base + ref_hz / 2) % ref_hz - ref_hz / 2)
    tones = np.unique(np.round(tones, 3))
    return tones[(tones >= min_offset_hz) & (tones <= max_offset_hz)]


def converge_lms(params, *, nint=29, vtune0=0.9, gain=None, ratio=256, lms_step=1, converge_cycles=6000):
    """Gain, tap ratio and sampler offset after the LMS converges on a mid-band word.

    The gain starts from the table's mean fine step against the oscillator
    period unless given, and the sampler is centred on the mean phase error.
    """
    params.check()
    table = params.dtc_table()
    if gain is None:
        fine_step = (table[-1] - table[0]) / (15 * ratio / 8 + 31)
        gain = int(round(8 / (nint * params.ref_hz * fine_step)))
    start = round(0.3712 * ONE)
    centre = simulate(params, nint, start, gain, ratio, 0.0, 400, vtune0, lms_step=0)
    offset = float(np.mean(centre.error_s[-HOLD_CYCLES:]))
    trained = simulate(params, nint, start, gain, ratio, 0.0, converge_cycles, vtune0, lms_step=lms_step,
                       sampler_offset_s=offset)
    return int(trained.gain[-1]), int(trained.ratio[-1]), offset


def frac_spur_dbc(params, words=None, *, nint=29, vtune0=0.9, gain=None, ratio=256, lms_step=1,
                  converge_cycles=6000, min_offset_hz=10e3, max_offset_hz=10e6, max_cycles=80000, trained=None):
    """Worst fractional spur (dBc) over words, after the LMS has converged.

    The LMS first converges on a mid-band word (converge_lms), unless trained
    gives (gain, ratio, sampler offset). Each word then runs from that gain and
    ratio, with the LMS on from comparison CENTRE_EDGES, once the loop and the
    regressors' filters have settled, as they have when the sequencer reaches
    calibration, and in its last gear, as a trained LMS restarts after a
    channel change. Returns (worst dBc, {word: dBc}).
    """
    params.check()
    words = spur_words(params.ref_hz) if words is None else [int(word) for word in words]
    if not words:
        raise ValueError("no fraction words given")
    for word in words:
        if not 0 < word < ONE:
            raise ValueError(f"fraction word {word} is outside 1 to {ONE - 1}")
    if trained is None:
        trained = converge_lms(params, nint=nint, vtune0=vtune0, gain=gain, ratio=ratio, lms_step=lms_step,
                               converge_cycles=converge_cycles)
    gain, ratio, offset = trained

    levels = {}
    for word in words:
        tones = word_tones(word, params.ref_hz, min_offset_hz, max_offset_hz)
        if tones.size == 0:
            raise ValueError(f"word {word} has no tone between {min_offset_hz} and {max_offset_hz} Hz")
        record = int(min(max_cycles, max(2000, SPUR_PERIODS * params.ref_hz / tones[0])))
        settle = 1000
        run = simulate(params, nint, word, gain, ratio, 0.0, settle + record, vtune0, lms_step=lms_step,
                       lms_start=CENTRE_EDGES, sampler_offset_s=offset, lms_trained=True)
        phase = run.output_phase_rad()[settle:]
        levels[word] = float(np.max(tone_dbc(phase - phase.mean(), params.ref_hz, tones)))
    worst = max(levels.values())
    return worst, levels


def worst_tone_dbc(phase_rad, sample_hz, tones_hz):
    """Level (dBc) of the strongest of the tones in an output phase record, its mean removed."""
    phase_rad = np.asarray(phase_rad, dtype=float)
    if phase_rad.size < 2 or not np.all(np.isfinite(phase_rad)):
        raise ValueError("the phase record needs at least two finite samples")
    if len(tones_hz) == 0:
        raise ValueError("no tone given")
    return float(np.max(tone_dbc(phase_rad - phase_rad.mean(), sample_hz, tones_hz)))


def reset_spur_dbc(params, *, nint, frac_word, vtune_start, cycles=RESET_SPUR_CYCLES, read_after=RESET_SPUR_READ,
                   lms_step=RESET["lms_step"], sampler_offset_s=0.0, window_phase=0, min_offset_hz=10e3,
                   max_offset_hz=10e6):
    """Fractional spur (dBc) of a channel run from the reset registers, as the chip calibrates it.

    The loop starts from the released preset with the reset gain and ratio
    and the LMS step, and the sequencer centres the sampler and calibrates
    (lock_run's sequence). The spur is the strongest of the word's tones, read
    from read_after comparisons after calibration starts to the end of the
    run. Returns (dBc, gain, ratio) with the gain and ratio at the end.
    """
    tones = word_tones(frac_word, params.ref_hz, min_offset_hz, max_offset_hz)
    if tones.size == 0:
        raise ValueError(f"word {frac_word} has no tone between {min_offset_hz} and {max_offset_hz} Hz")
    for name, value in (("cycles", cycles), ("read_after", read_after)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < 1:
            raise ValueError(f"{name} must be a count of at least 1, not {value!r}")
    marks = lock_marks(params, nint, frac_word, RESET["gain"], RESET["ratio"], 0.0, vtune_start, window_phase,
                       CLOSE_EDGES + LOCK_WINDOWS * LOCK_WINDOW + 1)
    run = simulate(params, nint, frac_word, RESET["gain"], RESET["ratio"], 0.0, int(cycles), vtune_start,
                   lms_step=lms_step, sampler_offset_s=sampler_offset_s, window_phase=window_phase, centring=marks)
    if run.calibrate_at < 0:
        raise ValueError("calibration did not start within the run")
    begin = run.calibrate_at + int(read_after)
    if cycles - begin < SPUR_PERIODS * params.ref_hz / tones[0]:
        raise ValueError(f"the run ends {cycles - begin} comparisons after the read starts, under "
                         f"{SPUR_PERIODS} periods of the {tones[0] / 1e3:.1f} kHz tone")
    level = worst_tone_dbc(run.output_phase_rad()[begin:], params.ref_hz, tones)
    return level, int(run.gain[-1]), int(run.ratio[-1])


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def sequencer_us(vg=RESET["vg"], body=RESET["vb"], vg_kick=RESET["vg_kick"], body_kick=RESET["vb_kick"],
                 verify_steps=0):
    """Time from reset to loop close (us): bias, kick, trim, search, verify, pump-code search and close.

    The trim ends on the step that brings both codes to their registers, and
    takes one step when the kick codes equal them.
    """
    trim = max(vg_kick - vg, body_kick - body, 1) * TRIM_STEP_US
    return BIAS_US + KICK_US + trim + SEARCH_US + (2 * VERIFY_US + PUMP_SEARCH_US) * (1 + verify_steps) + CLOSE_US


def settle_cycles(error_s, settled_s=SETTLED_S, hold=HOLD_CYCLES):
    """First comparison after which |e - final mean| stays under settled_s."""
    error_s = np.asarray(error_s, dtype=float)
    if error_s.size <= hold or not np.all(np.isfinite(error_s)):
        raise ValueError(f"phase error record needs more than {hold} finite cycles")
    outside = np.nonzero(np.abs(error_s - error_s[-hold:].mean()) >= settled_s)[0]
    if outside.size and outside[-1] >= error_s.size - hold:
        raise ValueError("the phase error has not settled within the run")
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def first_good_window(div_s, ref_hz):
    """Comparison at the end of the first lock window that counts 256 divider edges within one."""
    div_s = np.asarray(div_s, dtype=float)
    for window in range(LOCK_WINDOWS):
        begin = (CLOSE_EDGES + window * LOCK_WINDOW) / ref_hz
        count = np.count_nonzero((div_s >= begin) & (div_s < begin + 256 / ref_hz))
        if abs(count - 256) <= 1:
            return CLOSE_EDGES + (window + 1) * LOCK_WINDOW
    raise ValueError(f"none of the first {LOCK_WINDOWS} lock windows counts 256 edges within one")


def lock_marks(params, nint, frac_word, gain, ratio, phase_step_s, vtune_start, window_phase, cycles):
    """Comparisons (first, lock) at the end of the first good lock window and at lock, from a run with the LMS
    held: no LMS move changes a lock window's count."""
    held = simulate(params, nint, frac_word, gain, ratio, phase_step_s, cycles, vtune_start, window_phase=window_phase)
    first = first_good_window(held.div_s, params.ref_hz)
    return first, first + (LOCK_WINDOWS - 1) * LOCK_WINDOW


def lock_run(params, *, nint=RESET["nint"], frac_word=RESET["frac"], gain=RESET["gain"], ratio=RESET["ratio"],
             lms_step=RESET["lms_step"], sampler_offset_s=0.0, window_phase=0, vtune_start=0.9, phase_step_s=0.0,
             cycles=3000):
    """Loop from the released preset as the sequencer runs it; returns the settled Run and its marks.

    The loop starts from the reset gain and ratio. The sampler, at its own
    offset sampler_offset_s (taken as zero), is centred from the end of the
    first good lock window, and four good windows declare lock (simulate's
    centring). A run that has not settled is run again twice as long, up to
    LONGEST_RUN times cycles. The marks are the comparisons first (end of the
    first good window), centred (the LMS's start in lock, or None), lock,
    calibrate and settle.
    """
    if isinstance(sampler_offset_s, (bool, np.bool_)) or not np.isfinite(sampler_offset_s):
        raise ValueError(f"sampler_offset_s must be one finite offset, not {sampler_offset_s!r}")
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a count of at least 1, not {cycles!r}")
    length = max(int(cycles), CLOSE_EDGES + LOCK_WINDOWS * LOCK_WINDOW + CENTRE_CYCLES)

    first, lock = lock_marks(params, nint, frac_word, gain, ratio, phase_step_s, vtune_start, window_phase, length)

    while True:
        run = simulate(params, nint, frac_word, gain, ratio, phase_step_s, length, vtune_start, lms_step=lms_step,
                       sampler_offset_s=sampler_offset_s, window_phase=window_phase, centring=(first, lock))
        try:
            settle = settle_cycles(run.error_s)
            break
        except ValueError:
            if length >= LONGEST_RUN * int(cycles) or not np.all(np.isfinite(run.error_s)):
                raise
            length *= 2
    marks = dict(first=first, centred=run.centred_at if run.centred_at >= 0 else None, lock=lock,
                 calibrate=run.calibrate_at if run.calibrate_at >= 0 else None, settle=settle)
    return run, marks


def lock_time_us(params, *, nint=RESET["nint"], frac_word=RESET["frac"], gain=RESET["gain"], ratio=RESET["ratio"],
                 lms_step=RESET["lms_step"], sampler_offset_s=0.0, window_phase=0, vtune_start=0.9,
                 phase_step_s=0.0, cycles=3000, **sequencer):
    """Lock from reset (us): sequencer time plus the settling of lock_run."""
    _, marks = lock_run(params, nint=nint, frac_word=frac_word, gain=gain, ratio=ratio, lms_step=lms_step,
                        sampler_offset_s=sampler_offset_s, window_phase=window_phase, vtune_start=vtune_start,
                        phase_step_s=phase_step_s, cycles=cycles)
    return sequencer_us(**sequencer) + marks["settle"] / params.ref_hz * 1e6


# ------------------------------------------------------------------------------
# Jitter estimate
# ------------------------------------------------------------------------------

def output_phase(params, sources, grid):
    """Output phase noise (rad^2/Hz, double-sided sum of both sidebands) of each source on a grid.

    Each source is (kind, frequency_hz, psd), interpolated log-log over the grid:
      vco_dbc     free-running oscillator L(f), dBc/Hz, through 1 / (1 + G)
      input_dbc   L(f) at the PFD input, dBc/Hz, through N G / (1 + G)
      input_s2    time noise at the PFD input, s^2/Hz, through N G / (1 + G)
      pump_a2     pump output current noise, A^2/Hz, 2 pi / Icp to input phase
      vtune_v2    vtune noise with the pump open, V^2/Hz, through Kvco / (j f (1 + G))
      output_dbc  L(f) already at the output, dBc/Hz
    """
    params.check()
    if not sources:
        raise ValueError("no noise sources given")
    closed, high_pass = transfers(params, grid)
    by_source = {}
    for name, source in sources.items():
        try:
            kind, freq, psd = source
        except (TypeError, ValueError) as error:
            raise ValueError(f"source {name} must be (kind, frequency, psd)") from error
        values = _interpolate(name, kind, freq, psd, grid)
        if kind == "vco_dbc":
            phase = 2 * 10 ** (values / 10) * np.abs(high_pass) ** 2
        elif kind == "input_dbc":
            phase = 2 * 10 ** (values / 10) * np.abs(closed) ** 2
        elif kind == "input_s2":
            phase = values * (2 * np.pi * params.ref_hz) ** 2 * np.abs(closed) ** 2
        elif kind == "pump_a2":
            phase = values * (2 * np.pi / params.icp_a) ** 2 * np.abs(closed) ** 2
        elif kind == "vtune_v2":
            phase = values * (params.kvco_hz_v / grid) ** 2 * np.abs(high_pass) ** 2
        elif kind == "output_dbc":
            phase = 2 * 10 ** (values / 10)
        else:
            raise ValueError(f"source {name} has unknown kind {kind!r}")
        by_source[name] = phase
    return by_source


def jitter_estimate(params, sources, band_hz=JITTER_BAND_HZ, points=2000):
    """Estimated rms jitter (s) at the output from 10 kHz to 50 MHz, total and by source (see output_phase)."""
    grid = np.logspace(np.log10(band_hz[0]), np.log10(band_hz[1]), points)
    f_out = params.n_div * params.ref_hz
    by_source = {}
    for name, phase in output_phase(params, sources, grid).items():
        variance = np.sum(0.5 * (phase[1:] + phase[:-1]) * np.diff(grid))
        by_source[name] = float(np.sqrt(variance) / (2 * np.pi * f_out))
    total = float(np.sqrt(sum(value ** 2 for value in by_source.values())))
    return total, by_source


def _interpolate(name, kind, freq, psd, grid):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise ValueError(f"source {name} needs at least 2 points of frequency and psd")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ValueError(f"source {name} holds NaN or infinite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError(f"source {name} frequencies must rise from above 0")
    if freq[0] > grid[0] * 1.0001 or freq[-1] < grid[-1] * 0.9999:
        raise ValueError(f"source {name} does not cover {grid[0]:.0f} to {grid[-1]:.0f} Hz")
    if kind.endswith("_dbc"):
        return np.interp(np.log(grid), np.log(freq), psd)
    if np.any(psd <= 0):
        raise ValueError(f"source {name} holds a density of 0 or below")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
