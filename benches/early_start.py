# ==============================================================================
# early_start.py              DTC code change with the divider early
# ==============================================================================
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dtc_edges, loop  # noqa: E402
from gamrel import cosim, edge_count, extracted, logic_cosim, measure, spice  # noqa: E402
from gamrel_model import logic  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

# ------------------------------------------------------------------------------
# Channel and run
# ------------------------------------------------------------------------------

# The logic loads the DTC code on the falling edge of ref_d, whatever the
# divider's lead, and no code change may give ref_d an edge of its own. The
# word steps the tap up by four taps or more at each wrap, the steps that
# gave ref_d a second rising edge while the code moved on the divider's edge.

PERIOD          = 1 / loop.REF_HZ
HIGH            = 8 / loop.CHANNEL_HZ  # divider output high time, 2.75 ns in the transistor loop at tt
FIRST_REF       = 8e-9                 # first reference edge, after the logic's load
CYCLES          = 5                    # reference cycles, a code change in each
EARLY           = 1e-9                 # divider edge ahead of ref_d
QUIET           = 4.5e-9               # run end after the last reference edge, before its falling edge
REACH           = 2.5e-9               # longest reference to ref_d delay counted as its own
LEAD_TOLERANCE  = 0.25e-9              # divider lead that counts as the case asked
CHANGE_SPREAD   = 0.5e-9               # tap bit crossings this close are one code change
TIME_STEP       = 50e-12               # cap; the XSPICE devices hold trtol at 1 below it
DIV_EDGE        = 50e-12
CELLS           = ["pfd", "cp", "bbpd", "bias_gen"]  # and the DTC's extraction
TAP_BITS        = (5, 6, 7, 8)
PROBES          = ("v(ref)", "v(refd)", "v(div)", "v(pump_on)") + tuple(f"v(c{bit})" for bit in TAP_BITS)

# Fraction: the largest in tenths whose wraps step the tap up by at least
# UPWARD taps at the reset gain and ratio, (1 - fraction) x gain / ratio
UPWARD          = 4
FRACTION        = math.floor(10 * (1 - UPWARD * RESET["ratio"] / RESET["gain"])) / 10

# Divider leads at which a code loaded on the divider's falling edge would
# move while the rising or the falling reference edge is inside the
# converter (tt); loaded on the falling edge of ref_d it moves under neither
INSIDE_RISE     = 3.2e-9
INSIDE_FALL     = -2.35e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def logic_settings():
    """The lock registers at FRACTION from the reset table, gain and ratio of the built DTC at tt."""
    settings = loop.logic_settings(RESET["bank"], dict(gain=RESET["gain"] / 8, ratio=RESET["ratio"] / 8),
                                   RESET["pump_code"])
    return dataclasses.replace(settings, frac=FRACTION)


def word_codes():
    """The code in force at each reference edge: the reset code, then the word of the divider edge before.

    The words come from the model's bit-exact accumulator at the lock
    registers; the run checks the taps it reads against them.
    """
    words = logic_settings().words()
    state = logic.frac_reset()
    codes = [0]
    for _ in range(CYCLES - 1):
        _, code, _, _ = logic.frac_edge(state, words["mode"], words["nint"], words["frac"], words["gain"],
                                        words["ratio"])
        codes.append(int(code))
    return codes


def divider_rises(codes, static, early):
    """Divider source edges: with ref_d at each code's static delay, less the lead asked."""
    return (FIRST_REF + PERIOD * np.arange(len(codes)) + np.array([static[code] for code in codes])
            + dtc_edges.DIVIDER_OFFSET - early - DIV_EDGE / 2)


def early_body(vdd, rises):
    """Reference, divider, logic, converter, both detectors and the pump, each on its next stage."""
    level = loop.register_levels(RESET["bank"], RESET["pump_code"])
    trims = " ".join("reg_high" if level[f"t{bit}"] else "reg_low" for bit in range(5))
    pump = " ".join("reg_high" if level[f"i{bit}"] else "reg_low" for bit in range(3))
    codes = " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    return f"""
{dtc_edges.supplies(vdd)}
{loop.reference(vdd, FIRST_REF)}
* divider output, 50 ps edges through kit poly into a kit buffer
{dtc_edges.driven("div", dtc_edges.divider_pwl(rises, vdd))}

{loop.logic_instance(vdd)}
* converter and detectors with the wires on ref_d and div
xdtc   ref refd {codes} vdd 0 dtc
xpfd   refd div reg_high up upb dn dnb vdd 0 pfd
xbbpd  refd div early {trims} vdd 0 bbpd
xwrefd refd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdiv  div  0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* pump on bias_gen, its other outputs on their loads' input devices
xbias  reg_high iref_cp iref_cml iref_vco vpreset reg_low reg_low vdd 0 bias_gen
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvcoi  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.64 pd=34.4 ps=36.7
.nodeset v(xbias.va)=0.7 v(xbias.vb)=0.7 v(xbias.pg)={vdd - 1:.3f}
xcp    up upb dn dnb cpout iref_cp {pump} vdd 0 cp

* pump output held at mid-rail by 20 pF and kit poly
xholdc cpout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xholdr hold cpout 0 sky130_fd_pr__res_high_po w=5.73 l=2
vhold  hold 0 {vdd / 2:.4f}
"""


def stop_time():
    return FIRST_REF + (CYCLES - 1) * PERIOD + QUIET


def early_deck(corner, block, rises, early=EARLY):
    control = f"""
{spice.LOOP_OPTIONS}
save {' '.join(PROBES)}
tran {TIME_STEP:.3e} {stop_time():.6e} 0 {TIME_STEP:.3e}
wrdata early.data {' '.join(PROBES)}
rusage all
"""
    return spice.deck(corner, f"DTC code change with the divider {early * 1e9:.2f} ns early",
                      early_body(corner.vdd, rises), control, std_cells=True, includes=[block])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def edge_figures(t, ref, refd, div, vdd):
    """ref_d edges missing and extra against the reference's, both edges, and the divider's lead."""
    level = vdd / 2
    figures = {}
    for edge in ("rise", "fall"):
        missing, extra = measure.delayed_edges(measure.crossings(t, ref, level, edge),
                                               measure.crossings(t, refd, level, edge), REACH)
        figures[f"{edge}_missing"], figures[f"{edge}_extra"] = missing, extra
    figures["edge_errors"] = sum(figures[f"{edge}_{kind}"] for edge in ("rise", "fall")
                                 for kind in ("missing", "extra"))
    periods = edge_count.periods(t, ref, refd, vdd, QUIET - 1e-9)
    figures["second_edges"] = int(np.sum(np.maximum(periods.rises - 1, 0)))

    # The divider's lead is read only where every edge of ref_d has its pair.
    ref_rises = measure.crossings(t, ref, level, "rise")
    div_rises = measure.crossings(t, div, level, "rise")
    if ref_rises.size != CYCLES or div_rises.size != CYCLES:
        raise ValueError(f"{ref_rises.size} reference and {div_rises.size} divider edges, {CYCLES} each expected")
    figures["cycles"] = CYCLES
    lead = np.array([np.nan])
    if figures["edge_errors"] == 0:
        lead = -measure.phase_errors(div_rises, measure.crossings(t, refd, level, "rise"))
    figures["lead_min_ns"] = float(np.min(lead)) * 1e9
    figures["lead_max_ns"] = float(np.max(lead)) * 1e9
    return figures


def code_changes(t, pump_on, refd, vdd, loaded):
    """Falling edges of ref_d after the logic took the deck's clocks, each a code load, with lock held."""
    falls = measure.crossings(t, refd, vdd / 2, "fall")
    left = loop.left_lock(t, pump_on, vdd, loaded + loop.FLAG_DELAY)
    if left is not None:
        raise spice.SimulationError(f"the logic left its lock state at {left * 1e9:.2f} ns")
    return int(np.count_nonzero(falls > loaded))


def change_timing(t, ref, refd, tap_bits, vdd, loaded):
    """Code changes that fell while a rising or a falling reference edge was inside the converter.

    A change is a crossing of any tap bit, and crossings within CHANGE_SPREAD
    of the first are one change. A reference edge is inside from its crossing
    at the converter's input to the next crossing of the same sense at ref_d.
    Also counts the changes made while the reference was high, from its
    rising crossing until ref_d has fallen, and gives the earliest and latest
    change after the nearest reference edge of each sense (ns).
    """
    crossings = np.sort(np.concatenate([measure.crossings(t, bit, vdd / 2, "both") for bit in tap_bits]))
    crossings = crossings[crossings > loaded]
    changes = crossings[np.insert(np.diff(crossings) > CHANGE_SPREAD, 0, True)] if crossings.size else crossings
    if changes.size == 0:
        raise ValueError("no code change after the logic's load")
    figures = {}
    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    refd_falls = measure.crossings(t, refd, vdd / 2, "fall")
    last_rise = np.searchsorted(ref_rises, changes) - 1
    last_fall = np.searchsorted(refd_falls, changes) - 1
    high = (last_rise >= 0) & ((last_fall < 0) | (refd_falls[np.maximum(last_fall, 0)]
                                                   < ref_rises[np.maximum(last_rise, 0)]))
    figures["changes_while_high"] = int(np.count_nonzero(high))
    for edge in ("rise", "fall"):
        entries = measure.crossings(t, ref, vdd / 2, edge)
        exits = measure.crossings(t, refd, vdd / 2, edge)
        if entries.size == 0 or exits.size == 0:
            raise ValueError(f"no {edge} of the reference or of ref_d")
        paired = np.searchsorted(exits, entries, side="right")
        entries, exits = entries[paired < exits.size], exits[paired[paired < exits.size]]
        within = (changes[:, None] > entries[None, :]) & (changes[:, None] < exits[None, :])
        figures[f"changes_inside_{edge}"] = int(np.count_nonzero(np.any(within, axis=1)))
        nearest = entries[np.argmin(np.abs(changes[:, None] - entries[None, :]), axis=1)]
        figures[f"change_after_{edge}_min_ns"] = float(np.min(changes - nearest)) * 1e9
        figures[f"change_after_{edge}_max_ns"] = float(np.max(changes - nearest)) * 1e9
    return figures


def static_delays(corner):
    """Static delay of each code of the word, from the converter's own table runs."""
    return dtc_edges.static_table(corner, word_codes())


def run(corner, workdir, early=EARLY, static=None):
    """The short run and its figures; a failed run raises. static: the word's static delays, made if None."""
    workdir = Path(workdir)
    codes = word_codes()
    static = static_delays(corner) if static is None else static
    rises = divider_rises(codes, static, early)
    block = logic_cosim.logic_block(workdir, logic_settings())
    log = spice.run(early_deck(corner, block, rises, early), workdir, "early")
    loaded = loop.logic_loaded(log)
    counts = spice.transient_counts(log)
    t, (ref, refd, div, pump_on, *tap_bits) = cosim.read_trace(workdir / "early.data", len(PROBES))
    if loaded >= rises[0]:
        raise spice.SimulationError(f"the logic took the deck's clocks at {loaded * 1e9:.2f} ns, after the "
                                    "first divider edge")
    taps = edge_count.taps_at(t, ref, tap_bits, corner.vdd)
    if taps.tolist() != [code >> 5 for code in codes]:
        raise spice.SimulationError(f"taps {taps.tolist()} at the reference edges, the model's word gives "
                                    f"{[code >> 5 for code in codes]}")
    figures = edge_figures(t, ref, refd, div, corner.vdd)
    figures["code_changes"] = code_changes(t, pump_on, refd, corner.vdd, loaded)
    figures["upward_steps"] = edge_count.upward_steps(t, ref, tap_bits, corner.vdd, UPWARD)
    figures.update(change_timing(t, ref, refd, tap_bits, corner.vdd, loaded))
    figures["logic_loaded_ns"] = loaded * 1e9
    figures["points"] = counts["points"]
    return figures


def is_case(figures, early=EARLY):
    """Whether the run was the case asked for: the divider's lead within LEAD_TOLERANCE of early at every edge."""
    return (abs(figures["lead_min_ns"] - early * 1e9) <= LEAD_TOLERANCE * 1e9
            and abs(figures["lead_max_ns"] - early * 1e9) <= LEAD_TOLERANCE * 1e9)



# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def passed(figures, early=EARLY):
    """One ref_d edge for each reference edge, the case asked, and every code change while the reference is low."""
    return (figures["edge_errors"] == 0 and figures["second_edges"] == 0 and is_case(figures, early)
            and figures["changes_inside_rise"] == 0 and figures["changes_inside_fall"] == 0
            and figures["changes_while_high"] == 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "early_start"))
    parser.add_argument("--early", type=float, default=EARLY * 1e9, help="divider lead (ns), negative when late")
    parser.add_argument("--check", action="store_true", help="exit non-zero unless the run passes")
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve() / f"{args.corner}_{args.early:g}"
    corner = extracted.corner(args.corner, CELLS, workdir)
    figures = run(corner, corner.workdir, args.early * 1e-9)
    print(f"fraction = {FRACTION}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    if not args.check:
        return 0
    verdict = passed(figures, args.early * 1e-9)
    print(f"early_start = {'PASS' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"early-start bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
