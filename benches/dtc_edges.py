# ==============================================================================
# dtc_edges.py                ref_d edges through upward tap steps
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from gamrel import dtc_fit, edge_count, extracted, measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Cases and run
# ------------------------------------------------------------------------------

# With the reference high and the entry at cell s, the cells above s hold
# w = 1. An entry that moves up while the reference is high releases cell s
# before the new front has come down to it, and ref_d can rise a second time.
# The code register is clocked either as before (a positive-edge flop on the
# divider's falling edge, 8 oscillator periods after the divider rose with
# ref_d) or on the falling edge of ref_d, when every entry gate is off.

PERIOD          = 1 / loop.REF_HZ
HIGH            = 8 / loop.CHANNEL_HZ  # divider output high time
FIRST_REF       = 3e-9                 # first reference edge, 0.5 ns after the reference is enabled
RESET_END       = 1e-9                 # code flops out of reset, code 0
DATA_AT         = 1e-9                 # data inputs switch this long after each reference edge
DATA_EDGE       = 100e-12
DIV_EDGE        = 50e-12
TAIL            = 4.5e-9               # run end after the last reference edge, before its fall
SPAN            = 3.5e-9               # last period judged over this much of the tail

# Delays are compared with the table's to well within a fine step, so the
# truncation error is held as in the table's runs (gamrel/dtc_fit.py) with
# chgtol fifteen times looser: the first four edges at tt then read within
# 0.8 ps of the table's settings in half the time. The loop's options put up
# to 5.6 ps of error on a fifteen-tap step.
OPTIONS         = "method=trap klu trtol=1 chgtol=3e-15 vntol=1e-5 abstol=1e-11 noopiter"
TIME_STEP       = 100e-12

# The divider source's edge follows the programmed reference edge by the
# code's static delay and this much more, so that div and ref_d cross
# together as in lock at tt: the squared reference lags its sine by more than
# the divider's buffer lags its source. That lag moves by about 0.15 ns
# either way at ss and ff, so the run holds the divider within LOCK_TOLERANCE
# of ref_d at every edge and checks the code change's phase apart.
DIVIDER_OFFSET  = 0.16e-9
LOCK_TOLERANCE  = 0.4e-9

# A delay that differs from the static table's at its code by more than this
# many fine steps, once the offset common to every edge is taken off, fails
# the edge. The converter remembers its last edge: at slow, 1.71 V and -40 C
# code 16 read 2.1 ps later after a fifteen-tap step than after a five-tap
# one, with the table's own settings. The nearest wrong code in the sequence
# lies 16 fine steps away.
TOLERANCE_STEPS = 2.0

CELLS     = ["pfd", "bbpd"]
TIMINGS   = ("refd", "divider")

# Upward tap steps, each taken with c4 set and with c4 cleared at the same
# moment; c0 to c3 stay low.
STEPS  = ((0, 15), (0, 5), (1, 4))
MOVING = (4, 5, 6, 7, 8)
PROBES = ("v(ref)", "v(refd)", "v(div)") + tuple(f"v(c{bit})" for bit in MOVING)


def code(tap, c4):
    return tap * dtc_fit.FINE + c4 * dtc_fit.FINE // 2


def sequence():
    """Code at each reference edge: each step up with c4 set, down, up with c4 cleared, down."""
    codes = []
    for low, high in STEPS:
        codes += [code(low, 0), code(high, 1), code(low, 1), code(high, 0)]
    return codes


def cases(codes):
    """The upward tap steps of a code sequence, as (edge before the change, from code, to code)."""
    return [(k, before, after) for k, (before, after) in enumerate(zip(codes[:-1], codes[1:]))
            if after // dtc_fit.FINE > before // dtc_fit.FINE]


def case_name(before, after):
    fine = dtc_fit.FINE
    c4 = "set" if after & (fine // 2) else "cleared"
    return f"tap_{before // fine}_{after // fine}_c4_{c4}"


def edge_times(count):
    return FIRST_REF + PERIOD * np.arange(count)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points, vdd):
    """A PWL of levels switched at the given times, each switch DATA_EDGE long."""
    start, *changes = points
    text = [f"0 {start * vdd:.4g}"]
    level = start
    for time, new in changes:
        if new != level:
            text.append(f"{time:.6e} {level * vdd:.4g} {time + DATA_EDGE:.6e} {new * vdd:.4g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def data_source(codes, bit, vdd):
    """Data of one code bit: the next edge's code from DATA_AT after each reference edge."""
    times = edge_times(len(codes)) + DATA_AT
    points = [(codes[0] >> bit) & 1]
    points += [(time, (after >> bit) & 1) for time, after in zip(times, codes[1:])]
    return pwl(points, vdd)


def divider_pwl(rises, vdd):
    """Divider output rising at each of rises (the start of its edge) and high for HIGH."""
    return "pwl(0 0 " + " ".join(f"{rise:.6e} 0 {rise + DIV_EDGE:.6e} {vdd} {rise + HIGH:.6e} {vdd} "
                                 f"{rise + HIGH + DIV_EDGE:.6e} 0" for rise in rises) + ")"


def divider_source(codes, static, vdd):
    """Divider output rising with ref_d at each code's static delay."""
    rises = edge_times(len(codes)) + np.array([static[c] for c in codes]) + DIVIDER_OFFSET - DIV_EDGE / 2
    return divider_pwl(rises, vdd)


def supplies(vdd):
    """vsup for the analog blocks, vdig for the kit cells, and the static levels on kit buffers."""
    return f"""* supplies (vdig for the kit cells) and static levels
vsup   vdd  0 {vdd}
vdig   vdig 0 {vdd}
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2
"""


def flops(timing):
    """Code flops of the moving bits, and the clock pins that the ref_d-clocked register puts on ref_d."""
    lines = []
    if timing == "divider":
        lines.append("* code register on the divider's falling edge, positive-edge flops on its inverse")
        lines.append("xdivi  div 0 0 vdig vdig div_b sky130_fd_sc_hd__inv_1")
        for bit in MOVING:
            lines.append(f"xflop{bit} div_b d{bit} rst_b 0 0 vdig vdig c{bit} sky130_fd_sc_hd__dfrtp_1")
        lines.append("")
        lines.append("* the ref_d-clocked register's clock pins, data held low")
        for bit in MOVING:
            lines.append(f"xload{bit} refd reg_low rst_b 0 0 vdig vdig q_load{bit} sky130_fd_sc_hd__dfrtn_1")
    else:
        lines.append("* code register on the falling edge of ref_d")
        for bit in MOVING:
            lines.append(f"xflop{bit} refd d{bit} rst_b 0 0 vdig vdig c{bit} sky130_fd_sc_hd__dfrtn_1")
    return "\n".join(lines)


def driven(node, source):
    """A source through kit poly into a kit buffer that drives node."""
    return (f"v{node}_s {node}_s 0 {source}\n"
            f"x{node}_r {node}_s {node}_in 0 sky130_fd_pr__res_high_po w=0.35 l=1\n"
            f"x{node}_b {node}_in 0 0 vdig vdig {node} sky130_fd_sc_hd__buf_2")


def edges_body(vdd, codes, static, timing):
    """Reference, converter, detectors and code register, each on its next stage."""
    trims = " ".join("reg_high" if level else "reg_low" for level in loop.bits(loop.REGISTERS["trim"], 5))
    pins = " ".join("reg_low" if bit not in MOVING else f"c{bit}" for bit in range(dtc_fit.BITS))
    data = "\n".join(driven(f"d{bit}", data_source(codes, bit, vdd)) for bit in MOVING)
    reset = f"pwl(0 0 {RESET_END:.3e} 0 {RESET_END + DATA_EDGE:.3e} {vdd})"
    return f"""
{supplies(vdd)}
{loop.reference(vdd, FIRST_REF)}
* divider output, reset and code data, each through kit poly into a kit buffer
{driven("div", divider_source(codes, static, vdd))}
{driven("rst_b", reset)}
{data}

{flops(timing)}

* converter, detectors and the wires on ref_d and div
xdtc   ref refd {pins} vdd 0 dtc
xpfd   refd div reg_high up upb dn dnb vdd 0 pfd
xbbpd  refd div early {trims} vdd 0 bbpd
xwrefd refd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdiv  div  0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* pump switch gates on the detector's outputs, about 150 fF each
xgup   up   0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xgupb  upb  0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xgdn   dn   0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xgdnb  dnb  0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
"""


def stop_time(count):
    return FIRST_REF + (count - 1) * PERIOD + TAIL


def edges_deck(corner, codes, static, timing):
    control = f"""
option {OPTIONS}
save {' '.join(PROBES)}
tran {TIME_STEP:.3e} {stop_time(len(codes)):.6e} 0 {TIME_STEP:.3e}
wrdata edges.data {' '.join(PROBES)}
rusage all
"""
    return spice.deck(corner, f"ref_d edges through tap steps, code register on {timing}",
                      edges_body(corner.vdd, codes, static, timing), control, std_cells=True)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def static_table(corner, codes):
    """Static rising delay of each code in the sequence, from the converter's own table runs."""
    unique = sorted(set(codes))
    result = dtc_fit.sweep(corner, unique, name="dtc_table")
    return dict(zip(unique, result.rise))


def fine_step(static):
    """Fine step from the static delays at codes 0 and 16."""
    half = dtc_fit.FINE // 2
    if 0 not in static or half not in static:
        raise ValueError(f"the static table lacks code 0 or {half}")
    step = (static[half] - static[0]) / half
    if not step > 0:
        raise ValueError("the static delay does not rise with c4")
    return step


def change_times(t, bits, vdd, starts):
    """First crossing of any moving code bit in each reference period, NaN where none."""
    crossings = np.sort(np.concatenate([measure.crossings(t, bit, vdd / 2, "both") for bit in bits]))
    ends = np.append(starts[1:], np.inf)
    changes = np.full(starts.size, np.nan)
    for k, (start, end) in enumerate(zip(starts, ends)):
        inside = crossings[(crossings > start) & (crossings < end)]
        if inside.size:
            changes[k] = inside[0]
    return changes


def change_phases(t, ref, refd, changes, vdd, starts, codes, timing):
    """Whether each upward step's code change falls in the phase its timing asks for.

    On the divider's edge a change must come after ref_d rose and before the
    reference falls; on ref_d's falling edge, after ref_d fell and before the
    next reference edge.
    """
    level = vdd / 2
    ref_falls = measure.crossings(t, ref, level, "fall")
    refd_rises = measure.crossings(t, refd, level, "rise")
    refd_falls = measure.crossings(t, refd, level, "fall")
    phases = {}
    for k, before, after in cases(codes):
        change = changes[k]
        if not np.isfinite(change):
            raise ValueError(f"no code change after edge {k} ({before} to {after})")
        start, end = starts[k], starts[k + 1] if k + 1 < starts.size else np.inf
        if timing == "divider":
            opens = refd_rises[(refd_rises > start) & (refd_rises < end)]
            closes = ref_falls[(ref_falls > start) & (ref_falls < end)]
            valid = opens.size > 0 and closes.size > 0 and opens[0] < change < closes[0]
        else:
            opens = refd_falls[(refd_falls > start) & (refd_falls < end)]
            valid = opens.size > 0 and opens[-1] < change < end
        phases[case_name(before, after)] = (bool(valid), float(change - start))
    return phases


def divider_lags(t, div, vdd, periods):
    """Divider rise less the first ref_d rise of each period (s)."""
    rises = measure.crossings(t, div, vdd / 2, "rise")
    if rises.size != periods.starts.size:
        raise ValueError(f"{rises.size} divider edges for {periods.starts.size} reference edges")
    return rises - (periods.starts + periods.delays)


def run(corner, timing, workdir=None):
    """The static table, the run and its figures; a failed run raises."""
    if timing not in TIMINGS:
        raise ValueError(f"timing must be one of {TIMINGS}, not {timing!r}")
    workdir = Path(workdir or corner.workdir)
    codes = sequence()
    static = static_table(corner, codes)
    step = fine_step(static)
    log = spice.run(edges_deck(corner, codes, static, timing), workdir, "edges")
    counts = spice.transient_counts(log)
    t, traces = spice.read_wrdata(workdir / "edges.data", len(PROBES))
    ref, refd, div, *bits = traces

    found = edge_count.periods(t, ref, refd, corner.vdd, SPAN)
    if found.starts.size != len(codes):
        raise ValueError(f"{found.starts.size} reference edges, {len(codes)} expected")
    verdict = edge_count.judge(found, [static[c] for c in codes], TOLERANCE_STEPS * step)
    changes = change_times(t, bits, corner.vdd, found.starts)
    phases = change_phases(t, ref, refd, changes, corner.vdd, found.starts, codes, timing)
    lags = divider_lags(t, div, corner.vdd, found)
    return dict(codes=codes, static=static, step=step, found=found, verdict=verdict, phases=phases,
                lags=lags, points=counts["points"])


def report(result):
    """Figure lines of a run: each case's ref_d rises, then every edge's delay error."""
    found, verdict = result["found"], result["verdict"]
    codes = result["codes"]
    lines = [f"fine_step_ps = {result['step'] * 1e12:.4f}",
             f"tolerance_ps = {TOLERANCE_STEPS * result['step'] * 1e12:.4f}"]
    for k, before, after in cases(codes):
        name = case_name(before, after)
        valid, change = result["phases"][name]
        lines += [f"{name}_rises = {found.rises[k]}",
                  f"{name}_change_ns = {change * 1e9:.3f}",
                  f"{name}_in_phase = {int(valid)}"]
    for k, code_now in enumerate(codes):
        lines += [f"edge_{k}_code = {code_now}",
                  f"edge_{k}_rises = {found.rises[k]}",
                  f"edge_{k}_delay_ps = {found.delays[k] * 1e12:.3f}",
                  f"edge_{k}_static_ps = {result['static'][code_now] * 1e12:.3f}",
                  f"edge_{k}_delay_error_ps = {verdict['errors'][k] * 1e12:.3f}",
                  f"edge_{k}_sag_v = {found.sags[k]:.4f}"]
    lags = result["lags"][np.isfinite(result["lags"])]
    lines += [f"divider_lag_min_ns = {np.min(lags) * 1e9:.3f}",
              f"divider_lag_max_ns = {np.max(lags) * 1e9:.3f}",
              f"missing = {verdict['missing']}",
              f"extra = {verdict['extra']}",
              f"delays_off = {verdict['delays_off']}",
              f"delay_error_worst_ps = {verdict['delay_error_worst'] * 1e12:.3f}",
              f"sag_worst_v = {np.nanmax(found.sags):.4f}",
              f"points = {result['points']:.0f}"]
    return lines


def failures(result):
    """Reasons the run fails: edge errors, a change out of its phase, the divider away from ref_d."""
    reasons = []
    verdict = result["verdict"]
    if not verdict["passed"]:
        reasons.append(f"{verdict['missing']} missing and {verdict['extra']} extra ref_d edges, "
                       f"{verdict['delays_off']} delays off the table")
    for name, (valid, _) in result["phases"].items():
        if not valid:
            reasons.append(f"{name}: the code changed outside the phase of its timing")
    lags = result["lags"]
    if np.any(~np.isfinite(lags)) or np.any(np.abs(lags) > LOCK_TOLERANCE):
        reasons.append(f"the divider lies more than {LOCK_TOLERANCE * 1e9:.2f} ns from ref_d")
    return reasons


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="ref_d edges through upward tap steps, extracted converter")
    parser.add_argument("--timing", choices=TIMINGS, default="refd",
                        help="code register on the falling edge of ref_d, or on the divider's falling edge")
    parser.add_argument("--corner", action="append", choices=sorted(spice.DEV_CORNERS))
    parser.add_argument("--crossing", action="append", choices=sorted(spice.CROSSINGS) + ["all"])
    parser.add_argument("--workdir", default=str(ROOT / "build" / "dtc_edges"))
    args = parser.parse_args()
    crossings = list(spice.CROSSINGS) if "all" in (args.crossing or []) else args.crossing or []
    runs = [(corner, None) for corner in args.corner or []] + [("tt", crossing) for crossing in crossings]

    failed = []
    for corner_name, crossing in runs or [("tt", None)]:
        label = crossing or corner_name
        prefix = f"{label}.{args.timing}"
        before = spice.cpu_minutes()
        try:
            corner = extracted.corner(corner_name, CELLS, Path(args.workdir).resolve() / f"{args.timing}_{label}",
                                      crossing)
            result = run(corner, args.timing)
        except (spice.SimulationError, ValueError) as failure:
            print(f"{prefix} failed: {failure}", flush=True)
            failed.append(label)
            continue
        for line in report(result):
            print(f"{prefix}.{line}")
        print(f"{prefix}.cpu_minutes = {spice.cpu_minutes() - before:.2f}", flush=True)
        reasons = failures(result)
        for reason in reasons:
            print(f"{prefix} fails: {reason}", flush=True)
        if reasons:
            failed.append(label)
    print(f"failed_runs = {len(failed)}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
