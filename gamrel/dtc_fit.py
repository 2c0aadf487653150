# ==============================================================================
# dtc_fit.py                  DTC code-to-delay transients and lean fit
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from gamrel import measure, spice

BITS      = 9
CODES     = 2 ** BITS
FINE      = 32
EDGE      = 100e-12
SOURCE_R  = 50
FIT_CODES = (0, 1, 15, 16, 31, 32, 480, 511)

# The input pulse is short so that both edges cross the line in one busy window,
# which halves the time points a code. The falling edge must trail by 0.4 ns or
# more: at 0.3 ns it moves the rising delay by up to 0.7 ps, unevenly over the codes,
# and at 0.4 ns by 0.16 ps, the same for every code.
PERIOD    = 3.5e-9
RISE_AT   = 0.25e-9
HIGH      = 0.4e-9
CODE_AT   = 2.8e-9

# The time step is set by the truncation error, not by a cap. With chgtol at its
# default of 10 fC the line's node charges (a few fC) never limit the step, which
# then sits at the cap, and a 20 ps cap puts up to 1.5 ps of code-to-code error on
# the delay. At 0.2 fC each delay lies 0.22 to 0.29 ps above a 2 ps capped run, so
# the steps agree within 0.05 ps.
STEP      = 100e-12
CHGTOL    = 2e-16


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    codes: np.ndarray
    rise: np.ndarray
    fall: np.ndarray
    power: float


def code_pwl(codes, bit, vdd):
    """PWL of one code bit; code k is set CODE_AT into period k - 1, after the falling edge has left."""
    level = (int(codes[0]) >> bit) & 1
    points = [(0.0, level * vdd)]
    for k, code in enumerate(codes[1:], start=1):
        new = (int(code) >> bit) & 1
        if new != level:
            start = (k - 1) * PERIOD + CODE_AT
            points += [(start, level * vdd), (start + EDGE, new * vdd)]
            level = new
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def body(codes, vdd):
    """Reference, code buffers, converter and its loads for one pass over codes."""
    lines = [
        "* supplies: vdd feeds the converter alone, vdig the fixture's kit cells",
        f"vsup   vdd   0  {vdd}",
        f"vdig   vdig  0  {vdd}",
        "",
        "* reference: generator with real edges and 50 Ohm, then a kit buffer",
        f"vref   src   0  pulse(0 {vdd} {RISE_AT:.4e} {EDGE:.1e} {EDGE:.1e} {HIGH - EDGE:.4e} {PERIOD:.4e})",
        f"rsrc   src   ref_a  {SOURCE_R}",
        "xref   ref_a 0 0 vdig vdig in  sky130_fd_sc_hd__buf_2",
        "",
        "* code bits through kit buffers",
    ]
    for bit in range(BITS):
        lines.append(f"vc{bit}    s{bit}  0  {code_pwl(codes, bit, vdd)}")
        lines.append(f"xc{bit}    s{bit}  0 0 vdig vdig c{bit}  sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "xdut   in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0  dtc",
        "",
        "* loads: PFD reference flop and sampler input, each a kit flop clock pin",
        "xpfd   out 0 vdig 0 0 vdig vdig q_pfd  sky130_fd_sc_hd__dfrtp_1",
        "xbbpd  out 0 vdig 0 0 vdig vdig q_bbpd sky130_fd_sc_hd__dfrtp_1",
    ]
    return "\n".join(lines)


def control(periods):
    stop = (periods - 1) * PERIOD + CODE_AT
    return "\n".join([
        "save v(in) v(out) i(vsup)",
        f"option method=trap klu trtol=1 chgtol={CHGTOL:.0e}",
        f"tran {STEP:.0e} {stop:.6e}",
        "set numdgt=15",
        "wrdata dtc_wave.txt v(in) v(out) i(vsup)",
    ])


def sweep(corner, codes, name="dtc"):
    """Rising and falling delay for each code, in one transient after a warm-up period at the first code."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must lie in 0 to {CODES - 1}")
    applied = np.concatenate((codes[:1], codes))
    text = spice.deck(corner, f"dtc {name}", body(applied, corner.vdd), control(applied.size),
                      std_cells=True)
    spice.run(text, corner.workdir, name)
    t, (v_in, v_out, i_sup) = spice.read_wrdata(corner.workdir / "dtc_wave.txt", 3)

    level = corner.vdd / 2
    rise = pair_delays(measure.crossings(t, v_in, level, "rise"),
                       measure.crossings(t, v_out, level, "rise"), applied.size)[1:]
    fall = pair_delays(measure.crossings(t, v_in, level, "fall"),
                       measure.crossings(t, v_out, level, "fall"), applied.size)[1:]

    # Energy per period over the measured periods, expressed at the 100 MHz reference
    energy = measure.mean_power(t, i_sup, corner.vdd, CODE_AT, t[-1]) * PERIOD
    return Sweep(codes, rise, fall, energy * 100e6)


def pair_delays(t_in, t_out, count):
    """Delay from each input edge to the first output edge after it, which must come before the code moves."""
    t_in = np.asarray(t_in, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if t_in.size != count:
        raise ValueError(f"{t_in.size} input edges, expected {count}")
    following = np.searchsorted(t_out, t_in)
    if np.any(following >= t_out.size):
        raise ValueError("an input edge has no output edge after it")
    deadline = np.floor(t_in / PERIOD) * PERIOD + CODE_AT
    late = t_out[following] >= deadline
    if np.any(late):
        k = int(np.flatnonzero(late)[0])
        raise ValueError(f"edge {k}: output at {t_out[following[k]] * 1e9:.3f} ns comes after the code moves")
    if np.unique(following).size != count:
        raise ValueError("two input edges share one output edge")
    return t_out[following] - t_in


# ------------------------------------------------------------------------------
# Lean fit for the loop bench
# ------------------------------------------------------------------------------

def fit(corner):
    """Delay at code 0, fine step, tap and mean step per code from a few codes in one short transient."""
    result = sweep(corner, FIT_CODES, name="dtc_fit")
    delay = dict(zip(FIT_CODES, result.rise * 1e12))
    return {
        "delay0_ps":   delay[0],
        "lsb_ps":      (delay[31] - delay[0]) / 31,
        "tap_ps":      delay[32] - delay[0],
        "per_code_ps": (delay[511] - delay[0]) / 511,
    }
