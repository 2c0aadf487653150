# ==============================================================================
# logic.py                    Accumulator, DTC word and LMS, bit-exact
# ==============================================================================
import numpy as np
from numba import njit

from gamrel_model.registers import RESET

ONE            = 1 << 24
FRACTION_BITS  = 27
GAIN_MAX       = 4095
RATIO_MIN      = 192
RATIO_MAX      = 256
GAIN_RESET     = RESET["gain"]
RATIO_RESET    = RESET["ratio"]
DEAD_ZONE      = 1 << 24
PULSE_DEAD     = 5 << 23    # the gain votes on a wrap's first lobe only
RATIO_DEAD     = 4 << 8
REPEATS        = 8
FILTER_SHIFT   = 4
LATENCY        = 2
STUCK_LIMIT    = 1 << 12
GEAR_LAST      = 3          # gear 0 moves g by 8 steps a vote, gear 3 by one
GEAR_EDGES     = 64         # votes a gear window
GEAR_BALANCE   = 16
RATIO_NEED     = 16         # net votes that move p
WINDOW_EDGES   = 16         # sampler window of gamrel_div_domain
TRIM_CODES     = 32
CENTRE_CYCLES  = 2000       # time-out of the centring after lock
TRACK, SETTLE  = 1, 2       # centring in lock, tracking on, and after lock
NEAR_INTEGER   = 1 << 20    # fraction words within this of an integer track on in calibration
WORD_LATENCY   = 6          # edges from the g and p that a word takes to its edge
TAP_LAST       = 15

# Accumulator state: acc, error, residue_q, fine_q, then the g and p of the words in the pipeline, newest first
ACC, ERROR, RESIDUE_Q, FINE_Q, WORD_GAINS = range(5)
WORD_RATIOS = WORD_GAINS + WORD_LATENCY

# LMS state: gain, ratio, the regressors' means, frozen, the gain's second mean, edges since load, the stuck
# count, the gear, votes in the gear's window, p's net votes since its last move, the net votes of g and p in the
# window, trained (gear 3 reached since the last load), the delay lines, then the residue's top bytes of the last
# REPEATS edges
(GAIN, RATIO, GAIN_MEAN, RATIO_MEAN, FROZEN, GAIN_MEAN2, FILLED, STUCK, GEAR, GEAR_COUNT, RATIO_VOTES, GAIN_NET,
 RATIO_NET, TRAINED, LINES) = range(15)

# Sampler window state: edge in the window, earlies counted, a toggle in this window, in the last window, in
# either (the LMS's run gate), the last window's majority and its index
(WINDOW_CYCLE, EARLY_TOTAL, TOGGLED, WINDOW_TOGGLED, RECENT_TOGGLE, WINDOW_EARLY, WINDOW_INDEX) = range(7)

# Centring state: trim, mode (0 none, TRACK or SETTLE), window to drop, last majority (-1 none), centred, trim end,
# and whether a centring after lock goes on tracking once centred (a channel near an integer)
(TRIM, CENTRE_MODE, DROP, LAST_EARLY, CENTRED, AT_END, KEEP_TRACKING) = range(7)


# ------------------------------------------------------------------------------
# Accumulator and DTC word (gamrel_frac)
# ------------------------------------------------------------------------------

def frac_reset(gain=GAIN_RESET, ratio=RATIO_RESET):
    """State at the start, its word pipeline filled on gain and ratio while the accumulator was held."""
    state = np.zeros(WORD_RATIOS + WORD_LATENCY, dtype=np.int64)
    state[ACC] = state[RESIDUE_Q] = ONE - 1
    state[WORD_GAINS:WORD_RATIOS] = gain
    state[WORD_RATIOS:] = ratio
    return state


@njit(cache=True)
def frac_edge(state, mode, nint, frac, gain, ratio):
    """One rising divider edge; returns (modulus, code, residue, fine) and updates state."""
    total = state[ACC] + frac
    carry = 1 if (mode and total >= ONE) else 0
    residue = total & (ONE - 1) if mode else 0
    modulus = nint + carry

    # the word takes g and p from WORD_LATENCY edges before its own
    word_gain = state[WORD_RATIOS - 1]
    word_ratio = state[WORD_RATIOS + WORD_LATENCY - 1]
    for index in range(WORD_LATENCY - 1, 0, -1):
        state[WORD_GAINS + index] = state[WORD_GAINS + index - 1]
        state[WORD_RATIOS + index] = state[WORD_RATIOS + index - 1]
    state[WORD_GAINS] = gain
    state[WORD_RATIOS] = ratio

    # tap = floor(g x (1 - r) / p), restoring division
    step = word_ratio << 24
    remainder = word_gain * (ONE - residue)
    tap = 0
    for bit in range(3, -1, -1):
        if remainder >= step << bit:
            remainder -= step << bit
            tap |= 1 << bit

    # the fed-back error raises the tap once where it fills the remainder to p
    remainder += state[ERROR]
    if tap != TAP_LAST and remainder >= step:
        remainder -= step
        tap += 1
    fine = min(remainder >> FRACTION_BITS, 31)

    code = (tap << 5 | fine) if mode else 0
    state[ERROR] = remainder & ((1 << FRACTION_BITS) - 1) if mode else 0
    state[ACC] = residue
    state[RESIDUE_Q] = residue
    state[FINE_Q] = code & 31
    return modulus, code, residue, code & 31


def divider_bits(modulus):
    return min(max(modulus - 16, 0), 15)


# ------------------------------------------------------------------------------
# Sign-sign LMS (gamrel_lms)
# ------------------------------------------------------------------------------

def lms_reset(latency=LATENCY):
    state = np.zeros(LINES + 2 * latency + REPEATS, dtype=np.int64)
    state[GAIN], state[RATIO] = GAIN_RESET, RATIO_RESET
    state[FROZEN] = 1
    return state


@njit(cache=True)
def lms_load(state, gain_init, ratio_init):
    state[FILLED] = 0
    state[TRAINED] = 0
    lms_gear_reset(state)
    state[GAIN] = gain_init
    state[RATIO] = min(max(ratio_init, RATIO_MIN), RATIO_MAX)


@njit(cache=True)
def lms_gear_reset(state):
    state[GEAR] = GEAR_LAST if state[TRAINED] else 0
    state[GEAR_COUNT] = 0
    state[RATIO_VOTES] = 0
    state[GAIN_NET] = 0
    state[RATIO_NET] = 0


def stuck(state):
    """The LMS's stuck flag: the count has reached its limit."""
    return int(state[STUCK] >= STUCK_LIMIT)


@njit(cache=True)
def lms_edge(state, latency, run, step, early, residue, fine, load=False, gain_init=0, ratio_init=0, clear=False):
    """One rising divider edge of gamrel_lms."""
    residue_line = LINES
    fine_line = LINES + latency
    gain, ratio = state[GAIN], state[RATIO]

    # regressors of the comparison the sampler bit belongs to, the gain's high-passed twice
    gain_first = (state[residue_line + latency - 1] << FILTER_SHIFT) - state[GAIN_MEAN]
    gain_regressor = gain_first - state[GAIN_MEAN2]
    ratio_sample = ((state[fine_line + latency - 1] << 4) - ratio) << FILTER_SHIFT
    ratio_regressor = ratio_sample - state[RATIO_MEAN]
    # a ramp holds the first section inside its dead zone; a wrap's pulse leaves it, and the vote also needs the
    # second section outside its own, so that the gain reads the wrap's step before the loop has taken it up
    dead = (-DEAD_ZONE < gain_first < DEAD_ZONE) or (-PULSE_DEAD < gain_regressor < PULSE_DEAD)

    # residue within 1/64 of one of the last REPEATS residues
    tops = LINES + 2 * latency
    hold = state[FILLED] < REPEATS
    for back in range(REPEATS):
        near = ((residue >> 16) - state[tops + back]) & 0xFC
        if near == 0 or near == 0xFC:
            hold = True

    # votes, moves and the stuck count of votes that a clamp cut
    update = run and not dead and step > 0
    count = state[STUCK]
    gain_vote, ratio_vote = 0, 0
    if load:
        lms_load(state, gain_init, ratio_init)
    elif clear:
        lms_gear_reset(state)
    elif update:
        s_early = 1 if early else -1
        s_gain = 1 if gain_regressor >= 0 else -1
        s_ratio = 0 if hold or -RATIO_DEAD <= ratio_regressor <= RATIO_DEAD else (1 if ratio_regressor > 0 else -1)
        gain_vote = s_early * s_gain
        ratio_vote = -s_early * s_ratio
        gain_sum = gain + (step << (GEAR_LAST - state[GEAR])) * gain_vote
        ratio_sum = ratio + step * ratio_vote
        cut = gain_sum < 0 or gain_sum > GAIN_MAX or (s_ratio != 0 and (ratio_sum < RATIO_MIN or ratio_sum > RATIO_MAX))
        state[GAIN] = min(max(gain_sum, 0), GAIN_MAX)
        state[RATIO_VOTES] += ratio_vote
        if abs(state[RATIO_VOTES]) == RATIO_NEED:
            state[RATIO] = min(max(ratio_sum, RATIO_MIN), RATIO_MAX)
            state[RATIO_VOTES] = 0
        if count < STUCK_LIMIT:
            if cut:
                count += 1
            elif count > 0:
                count -= 1

    # gear windows of votes; a trained LMS restarts in gear 3
    if not (load or clear) and update and state[GEAR] != GEAR_LAST:
        gain_net = state[GAIN_NET] + gain_vote
        ratio_net = state[RATIO_NET] + ratio_vote
        if state[GEAR_COUNT] == GEAR_EDGES - 1:
            if abs(gain_net) < GEAR_BALANCE and abs(ratio_net) < GEAR_BALANCE:
                state[GEAR] += 1
                if state[GEAR] == GEAR_LAST:
                    state[TRAINED] = 1
            state[GEAR_COUNT] = 0
            state[GAIN_NET] = 0
            state[RATIO_NET] = 0
        else:
            state[GEAR_COUNT] += 1
            state[GAIN_NET] = gain_net
            state[RATIO_NET] = ratio_net
    state[STUCK] = 0 if clear or load else count

    # high-pass filters and delay lines
    state[GAIN_MEAN] += gain_first >> FILTER_SHIFT
    state[GAIN_MEAN2] += gain_regressor >> FILTER_SHIFT
    state[RATIO_MEAN] += ratio_regressor >> FILTER_SHIFT
    for index in range(latency - 1, 0, -1):
        state[residue_line + index] = state[residue_line + index - 1]
        state[fine_line + index] = state[fine_line + index - 1]
    state[residue_line] = residue
    state[fine_line] = fine
    for back in range(REPEATS - 1, 0, -1):
        state[tops + back] = state[tops + back - 1]
    state[tops] = residue >> 16
    if not load and state[FILLED] < REPEATS:
        state[FILLED] += 1
    state[FROZEN] = 1 if dead else 0


# ------------------------------------------------------------------------------
# Sampler windows (gamrel_div_domain)
# ------------------------------------------------------------------------------

def window_reset(phase=0):
    """Window state at reset; phase is the window cycle of the first rising edge after it."""
    state = np.zeros(7, dtype=np.int64)
    state[WINDOW_CYCLE] = int(phase) % WINDOW_EDGES
    return state


@njit(cache=True)
def window_edge(state, early_q, early):
    """One rising divider edge of the sampler windows; returns the LMS's run gate as it stood before the edge.

    early_q is the registered sampler bit that the LMS reads on this edge and
    early the bit at the sampler's output, which the next edge registers. The
    LMS runs only while the sampler toggled in this window or the last.
    """
    gate = state[RECENT_TOGGLE]
    change = 1 if early_q != early else 0
    if state[WINDOW_CYCLE] == WINDOW_EDGES - 1:
        state[WINDOW_INDEX] = (state[WINDOW_INDEX] + 1) & 3
        state[WINDOW_EARLY] = 1 if state[EARLY_TOTAL] + early_q > WINDOW_EDGES // 2 else 0
        state[RECENT_TOGGLE] = 1 if state[TOGGLED] or change or state[WINDOW_TOGGLED] else 0
        state[WINDOW_TOGGLED] = 1 if state[TOGGLED] or change else 0
        state[EARLY_TOTAL] = 0
        state[TOGGLED] = 0
    else:
        state[EARLY_TOTAL] += early_q
        state[TOGGLED] = 1 if state[TOGGLED] or change else 0
    state[WINDOW_CYCLE] = (state[WINDOW_CYCLE] + 1) % WINDOW_EDGES
    return gate


# ------------------------------------------------------------------------------
# Sampler centring (gamrel_sequencer)
# ------------------------------------------------------------------------------

def centre_reset(trim=RESET["trim"]):
    """Centring state with the sampler trim at trim and no centring running."""
    state = np.zeros(7, dtype=np.int64)
    state[TRIM], state[LAST_EARLY] = trim, -1
    return state


@njit(cache=True)
def centre_start(state, mode, trim):
    """Start a centring: TRACK in lock, from trim, or SETTLE after lock, from the present trim (trim < 0)."""
    state[CENTRE_MODE] = mode
    state[DROP] = 1
    state[LAST_EARLY] = -1
    state[CENTRED] = 0
    if trim >= 0:
        state[TRIM] = trim


@njit(cache=True)
def centre_window(state, early):
    """One sampler window's majority in a running centring.

    The window in flight at the start is dropped. Each later window steps the
    trim one code against its majority, and a change of sign marks the
    sampler centred: in lock the trim keeps tracking, after lock the centring
    ends there unless KEEP_TRACKING is set, and then tracks on. A trim end
    marks it centred as well.
    """
    if state[CENTRE_MODE] == 0:
        return
    if state[DROP]:
        state[DROP] = 0
        return
    changed = state[LAST_EARLY] >= 0 and early != state[LAST_EARLY]
    state[LAST_EARLY] = early
    if state[CENTRE_MODE] == SETTLE and changed and not state[KEEP_TRACKING]:
        state[CENTRE_MODE] = 0
        state[CENTRED] = 1
    elif (early and state[TRIM] == 0) or (not early and state[TRIM] == TRIM_CODES - 1):
        state[AT_END] = 1
        if state[CENTRE_MODE] == SETTLE and not state[CENTRED]:
            state[CENTRE_MODE] = 0
        state[CENTRED] = 1
    else:
        if changed:
            state[CENTRED] = 1
        state[TRIM] += -1 if early else 1
