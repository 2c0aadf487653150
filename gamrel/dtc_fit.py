# ==============================================================================
# dtc_fit.py                  DTC code-to-delay transients and lean fit
# ==============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamrel import cpu, measure, spice

BITS      = 9
CODES     = 2 ** BITS
FINE      = 32
EDGE      = 100e-12
SOURCE_R  = 50
FIT_CODES = (0, 1, 15, 16, 31, 32, 480, 511)
REF_HZ    = 100e6

# Each code gets a transient of its own from its DC operating point, all in one
# ngspice session. The reference rises once and stays high through the run,
# which stops at the first time point after the output has risen: the PFD and
# the sampler take the rising edge alone, and a falling edge in the same run
# would keep the chain busy for up to twice as long (the entry chain carries a
# falling edge at about twice its rising tap).

# A train of pulses with the code stepped between them was no cheaper on the
# multiplexed line that came before the entry chain: the converter remembered
# its last edge for about 1.5 ns (a rising edge 0.8 ns after a falling one
# came 0.2 to 2.2 ps early, more with more fine units set), so each code
# needed 2 ns of its own, and such a train took 19 to 25% more Newton
# iterations than runs of one code each at tt.
RISE_AT    = 0.25e-9
RUN_MAX    = 4e-9

# The energy runs take a reference pulse with both edges and run until the
# falling edge has left the converter. Their codes come in complementary pairs
# (c and 511 - c): the energy of an edge grows with the cells that carry it and
# with each set fine bit, so the mean over the pairs is the mean over all
# codes.
POWER_HIGH  = 2.5e-9
POWER_RUN   = 8e-9
POWER_CODES = (0, 511, 85, 426, 170, 341, 255, 256)

# The time step is set by the truncation error, not by a cap. With chgtol at its
# default of 10 fC the line's node charges (a few fC) never limit the step, which
# then sits at the cap, and a 20 ps cap puts up to 1.5 ps of code-to-code error on
# the delay. At 0.2 fC each delay lies 0.22 to 0.29 ps above a 2 ps capped run, so
# the steps agree within 0.05 ps. The cap is given explicitly, since a short run
# would otherwise cap the step at a fiftieth of its length. vntol and abstol ten
# times looser than their defaults save 4% of the Newton iterations and move no
# delay; a hundred times looser they move the delays by 0.07 ps on average.
# The operating point goes straight to gmin stepping (noopiter): the direct
# solve fails on leakage-held nodes at every ff code and a third of the tt codes,
# after 100 wasted iterations. A nodeset taken from a stored operating point lets
# it converge in 7 to 30 iterations, but only while the nodeset matches the
# code's decoder enables and fine switches, and it cannot change between runs
# of one session.
STEP       = 100e-12
CHGTOL     = 2e-16
OPTIONS    = f"method=trap klu trtol=1 chgtol={CHGTOL:.0e} vntol=1e-5 abstol=1e-11 noopiter"

# The code bits hold still through both edges of a delay run, so there they
# come from their sources through a plain source resistance instead of kit
# buffers. The nine buffers were 54 of the 363 devices evaluated at every
# Newton iteration, and without them every rising delay at tt stays within
# 0.03 ps of the buffered bench. The energy run, where the bits switch, keeps
# the buffers.
CODE_R     = 1e3

# Time between code changes in the energy run
SETTLE     = 1e-9
# Code changes for the energy run: each +1 step that ends a carry chain of every
# length, with the codes between them
STEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256)


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    codes: np.ndarray
    rise: np.ndarray
    power: float | None


def bit_level(code, bit, vdd):
    return ((int(code) >> bit) & 1) * vdd


def code_pwl(codes, bit, vdd):
    """PWL of one code bit that steps through codes, one every SETTLE."""
    level = bit_level(codes[0], bit, vdd)
    points = [(0.0, level)]
    for k, code in enumerate(codes[1:], start=1):
        new = bit_level(code, bit, vdd)
        if new != level:
            points += [(k * SETTLE, level), (k * SETTLE + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def body(code_sources, vdd, reference, buffered=True):
    """Reference, code bits through kit buffers or CODE_R, converter and its loads."""
    lines = [
        "* supplies: vdd feeds the converter alone, vdig the fixture's kit cells",
        f"vsup   vdd   0  {vdd}",
        f"vdig   vdig  0  {vdd}",
        "",
        "* reference: generator with real edges and 50 Ohm, then a kit buffer",
        f"vref   src   0  {reference}",
        f"rsrc   src   ref_a  {SOURCE_R}",
        "xref   ref_a 0 0 vdig vdig in  sky130_fd_sc_hd__buf_2",
        "",
        "* code bits through kit buffers" if buffered else f"* code bits through {CODE_R:.0f} Ohm",
    ]
    for bit, source in enumerate(code_sources):
        lines.append(f"vc{bit}    s{bit}  0  {source}")
        if buffered:
            lines.append(f"xc{bit}    s{bit}  0 0 vdig vdig c{bit}  sky130_fd_sc_hd__buf_2")
        else:
            lines.append(f"rc{bit}    s{bit}  c{bit}  {CODE_R:.0f}")
    lines += [
        "",
        "xdut   in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0  dtc",
        "",
        "* loads: PFD reference flop and sampler input, each a kit flop clock pin",
        "xpfd   out 0 vdig 0 0 vdig vdig q_pfd  sky130_fd_sc_hd__dfrtp_1",
        "xbbpd  out 0 vdig 0 0 vdig vdig q_bbpd sky130_fd_sc_hd__dfrtp_1",
    ]
    return "\n".join(lines)


def pulse(vdd, high, run):
    return f"pulse(0 {vdd} {RISE_AT:.4e} {EDGE:.1e} {EDGE:.1e} {high - EDGE:.4e} {2 * run:.4e})"


def control(codes, vdd, run, stop):
    """One transient a code, each stopped once the output has risen when stop is set."""
    lines = [
        "save v(in) v(out) i(vsup)",
        f"option {OPTIONS}",
        "set numdgt=15",
        "set appendwrite",
    ]
    previous = codes[0]
    for code in codes:
        lines += [f"alter vc{bit} dc = {bit_level(code, bit, vdd):.4g}" for bit in range(BITS)
                  if bit_level(code, bit, vdd) != bit_level(previous, bit, vdd)]
        if stop:
            lines.append(f"stop when v(out) > {0.9 * vdd:.4g}")
        lines.append(f"tran {STEP:.0e} {run:.4e} 0 {STEP:.0e}")
        if stop:
            lines.append("delete all")
        lines += ["wrdata dtc_wave.txt v(in) v(out) i(vsup)", "destroy all"]
        previous = code
    return "\n".join(lines)


def step_control():
    stop = len(STEP_CODES) * SETTLE
    return "\n".join([
        "save i(vsup)",
        f"option {OPTIONS}",
        f"tran {STEP:.0e} {stop:.4e} 0 {STEP:.0e}",
        "set numdgt=15",
        "wrdata dtc_steps.txt i(vsup)",
    ])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def segments(path, count):
    """The runs of an appended wrdata file, split where time starts again."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected 6")
    starts = np.flatnonzero(np.diff(data[:, 0]) <= 0) + 1
    parts = np.split(data, starts)
    if len(parts) != count:
        raise spice.SimulationError(f"{path}: {len(parts)} runs, expected {count}")
    return [(part[:, 0], part[:, 1], part[:, 3], part[:, 5]) for part in parts]


def rise_delay(t, v_in, v_out, level):
    """Rising delay of one run, which must hold one rising edge at input and output and no falling one."""
    edges = {(node, edge): measure.crossings(t, v, level, edge)
             for node, v in (("in", v_in), ("out", v_out)) for edge in ("rise", "fall")}
    for node in ("in", "out"):
        if edges[node, "rise"].size != 1 or edges[node, "fall"].size != 0:
            raise ValueError(f"{edges[node, 'rise'].size} rising and {edges[node, 'fall'].size} falling "
                             f"edges at {node}, expected one rising edge")
    rise = edges["out", "rise"][0] - edges["in", "rise"][0]
    if rise <= 0:
        raise ValueError("output edge before the input edge")
    return rise


def energy(t, i, vdd, t0, t1):
    """Energy drawn from a supply over [t0, t1] above its current at t0."""
    window = (t >= t0) & (t <= t1)
    return -vdd * np.trapezoid(i[window] - i[window][0], t[window])


def carry_weights():
    """Share of the +1 code changes over a binary count that end a carry chain of each length."""
    counts = np.zeros(BITS)
    for code in range(CODES - 1):
        counts[(code ^ (code + 1)).bit_length() - 1] += 1
    return counts / CODES


def step_energy(corner):
    """Mean energy of a code change over a binary count of all codes."""
    sources = [code_pwl(STEP_CODES, bit, corner.vdd) for bit in range(BITS)]
    text = spice.deck(corner, "dtc code steps", body(sources, corner.vdd, "0"), step_control(),
                      std_cells=True)
    spice.run(text, corner.workdir, "dtc_steps", stops=True)
    t, (i_sup,) = spice.read_wrdata(corner.workdir / "dtc_steps.txt", 1)

    chain = {}
    for k in range(1, len(STEP_CODES)):
        before, after = STEP_CODES[k - 1], STEP_CODES[k]
        if after == before + 1:
            chain[(before ^ after).bit_length() - 1] = energy(t, i_sup, corner.vdd, k * SETTLE - EDGE,
                                                              (k + 1) * SETTLE - EDGE)
    return sum(weight * chain[length] for length, weight in enumerate(carry_weights()) if weight)


def session(corner, codes, name, high, run, stop):
    """Runs one session of a transient a code; returns the runs of its wave file."""
    vdd = corner.vdd
    wave = Path(corner.workdir) / "dtc_wave.txt"
    wave.unlink(missing_ok=True)
    sources = [f"dc {bit_level(codes[0], bit, vdd):.4g}" for bit in range(BITS)]
    text = spice.deck(corner, f"dtc {name}", body(sources, vdd, pulse(vdd, high, run), buffered=False),
                      control(codes, vdd, run, stop), std_cells=True)
    spice.run(text, corner.workdir, name, stops=stop)
    return segments(wave, len(codes))


def power(corner):
    """Mean power at the reference rate over the codes: both edges, a code change and the static draw."""
    vdd = corner.vdd
    runs = session(corner, POWER_CODES, "dtc_power", POWER_HIGH, POWER_RUN, stop=False)
    for t, v_in, v_out, _ in runs:
        if measure.crossings(t, v_out, vdd / 2, "fall").size != 1 or t[-1] < POWER_RUN * 0.999:
            raise spice.SimulationError("an energy run ends before its falling output edge")
    edges = [energy(t, i_sup, vdd, 0, t[-1]) for t, _, _, i_sup in runs]
    static = -vdd * np.mean([i_sup[0] for _, _, _, i_sup in runs])
    return (np.mean(edges) + step_energy(corner)) * REF_HZ + static


def sweep(corner, codes, name="dtc", with_power=False):
    """Rising delay for each code, each from its own transient at that code.

    The power, which needs runs of its own, comes only with_power.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes must lie in 0 to {CODES - 1}")
    runs = session(corner, codes, name, 2 * RUN_MAX, RUN_MAX, stop=True)
    rise = np.array([rise_delay(t, v_in, v_out, corner.vdd / 2) for t, v_in, v_out, _ in runs])
    if not with_power:
        return Sweep(codes, rise, None)
    with cpu.group("power"):
        return Sweep(codes, rise, power(corner))


# ------------------------------------------------------------------------------
# Lean fit for the loop bench
# ------------------------------------------------------------------------------

def fit(corner):
    """Delay at code 0, fine step, tap and mean step per code from a few codes in one short session."""
    result = sweep(corner, FIT_CODES, name="dtc_fit")
    delay = dict(zip(FIT_CODES, result.rise * 1e12))
    return {
        "delay0_ps":   delay[0],
        "lsb_ps":      (delay[31] - delay[0]) / 31,
        "tap_ps":      delay[32] - delay[0],
        "per_code_ps": (delay[511] - delay[0]) / 511,
    }
