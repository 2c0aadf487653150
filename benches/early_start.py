# ==============================================================================
# early_start.py              DTC code change with the divider early
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from gamrel import cosim, logic_cosim, measure, spice  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

# ------------------------------------------------------------------------------
# Channel and run
# ------------------------------------------------------------------------------

# The logic moves the DTC code on the divider's falling edge. With the
# divider early the code moves sooner against the reference's edges in the
# converter, and no code change may give ref_d an edge of its own.

PERIOD          = 1 / loop.REF_HZ
HIGH            = 8 / loop.CHANNEL_HZ  # divider output high time, 2.75 ns in the transistor loop at tt
FIRST_REF       = 8e-9                 # first reference edge, after the logic's load
CYCLES          = 5                    # reference cycles, a code change in each
EARLY           = 1e-9                 # divider edge ahead of ref_d
PATH_DELAY      = 0.62e-9              # reference to ref_d less divider source to div, tt, mean of two codes
QUIET           = 4.5e-9               # run end after the last reference edge, before its falling edge
REACH           = 2.5e-9               # longest reference to ref_d delay counted as its own
LEAD_TOLERANCE  = 0.25e-9              # divider lead that counts as the case asked
TIME_STEP       = 10e-12
DIV_EDGE        = 50e-12
CELLS           = ["dtc", "pfd", "cp", "bbpd", "bias_gen"]
PROBES          = ("v(ref)", "v(refd)", "v(div)", "v(pump_on)", "v(c6)")  # c6 moves at each code change here

# Divider leads at which the code moves while the rising or the falling
# reference edge is inside the converter, at tt
INSIDE_RISE     = 3.2e-9
INSIDE_FALL     = -2.35e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def logic_settings():
    """The lock registers of the channel from the reset table, gain and ratio of the built DTC at tt."""
    return loop.logic_settings(RESET["bank"], dict(gain=RESET["gain"] / 8, ratio=RESET["ratio"] / 8),
                               RESET["pump_code"])


def early_body(vdd, early=EARLY):
    """Reference, divider, logic, converter, both detectors and the pump, each on its next stage."""
    level = loop.register_levels(RESET["bank"], RESET["pump_code"])
    trims = " ".join("reg_high" if level[f"t{bit}"] else "reg_low" for bit in range(5))
    pump = " ".join("reg_high" if level[f"i{bit}"] else "reg_low" for bit in range(3))
    codes = " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    first_div = FIRST_REF + PATH_DELAY - early
    return f"""
* supplies: vsup feeds the analog blocks, vdig the logic's kit cells
vsup   vdd  0 {vdd}
vdig   vdig 0 {vdd}

* static register levels
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2

{loop.reference(vdd, FIRST_REF)}
* divider output, 50 ps edges through kit poly into a kit buffer
vdivs  div_s 0 pulse(0 {vdd} {first_div:.6e} {DIV_EDGE:.3e} {DIV_EDGE:.3e} {HIGH - DIV_EDGE:.6e} {PERIOD:.6e})
xdivr  div_s div_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xdivb  div_in 0 0 vdig vdig div sky130_fd_sc_hd__buf_2

{loop.logic_instance(vdd)}
* converter and detectors with the wires on ref_d and div
xdtc   ref refd {codes} vdd 0 dtc
xpfd   refd div up upb dn dnb vdd 0 pfd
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


def early_deck(corner, logic, early=EARLY):
    control = f"""
{spice.LOOP_OPTIONS}
save {' '.join(PROBES)}
tran {TIME_STEP:.3e} {stop_time():.6e} 0 {TIME_STEP:.3e}
wrdata early.data {' '.join(PROBES)}
rusage all
"""
    return spice.deck(corner, f"DTC code change with the divider {early * 1e9:.2f} ns early", early_body(corner.vdd, early),
                      control,
                      std_cells=True, includes=[logic])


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


def code_changes(t, pump_on, div, vdd, loaded):
    """Divider falling edges after the logic took the deck's clocks, each a code change, with lock held."""
    falls = measure.crossings(t, div, vdd / 2, "fall")
    left = loop.left_lock(t, pump_on, vdd, loaded + loop.FLAG_DELAY)
    if left is not None:
        raise spice.SimulationError(f"the logic left its lock state at {left * 1e9:.2f} ns")
    return int(np.count_nonzero(falls > loaded))


def change_timing(t, ref, refd, tap_bit, vdd, loaded):
    """Code changes that fell while a rising or a falling reference edge was inside the converter.

    A reference edge is inside from its crossing at the converter's input to
    the next crossing of the same sense at ref_d. Also gives the earliest and
    latest change after the nearest reference edge of each sense (ns).
    """
    changes = measure.crossings(t, tap_bit, vdd / 2, "both")
    changes = changes[changes > loaded]
    if changes.size == 0:
        raise ValueError("no code change after the logic's load")
    figures = {}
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


def run(corner, workdir, early=EARLY):
    """The short run and its figures; a failed run raises."""
    workdir = Path(workdir)
    logic = logic_cosim.logic_block(workdir, logic_settings())
    log = spice.run(early_deck(corner, logic, early), workdir, "early")
    loaded = loop.logic_loaded(log)
    counts = spice.transient_counts(log)
    t, (ref, refd, div, pump_on, tap_bit) = cosim.read_trace(workdir / "early.data", len(PROBES))
    if loaded >= FIRST_REF + PATH_DELAY - early:
        raise spice.SimulationError(f"the logic took the deck's clocks at {loaded * 1e9:.2f} ns, after the "
                                    "first divider edge")
    figures = edge_figures(t, ref, refd, div, corner.vdd)
    figures["code_changes"] = code_changes(t, pump_on, div, corner.vdd, loaded)
    figures.update(change_timing(t, ref, refd, tap_bit, corner.vdd, loaded))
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

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "early_start"))
    parser.add_argument("--early", type=float, default=EARLY * 1e9, help="divider lead (ns), negative when late")
    args = parser.parse_args()
    corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir).resolve() / f"{args.corner}_{args.early:g}")
    figures = run(corner, corner.workdir, args.early * 1e-9)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"early-start bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
