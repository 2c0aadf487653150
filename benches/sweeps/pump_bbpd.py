# ==============================================================================
# pump_bbpd.py             Sampler threshold against trim code
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from gamrel import measure, spice  # noqa: E402

PERIOD  = 10e-9
FIRST   = 2e-9
OFFSETS = np.arange(-150e-12, 150.1e-12, 10e-12)
CODES   = (0, 16, 31)
EDGE    = 50e-12


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def threshold(offsets, decisions):
    """Divider lead at which the decision turns from late (0) to early (1)."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.size < 2 or offsets.size != decisions.size or np.any(np.diff(offsets) <= 0):
        raise ValueError("need rising offsets, each with one decision")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the decisions do not span late to early")
    first_early = np.argmax(decisions == 1)
    return float(0.5 * (offsets[first_early - 1] + offsets[first_early]))


def clock_pwl(edges, vdd_name="{vdd}"):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd_name}",
                   f"{edge + PERIOD / 2:.6e} {vdd_name}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    return " ".join(points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

BODY = """
vsupply   vdd 0 {{vdd}}
vground   vss 0 0

* clocks through 1 kOhm into kit buffers, divider lead stepped each cycle
vref_src  ref_s 0 pwl({ref})
vdiv_src  div_s 0 pwl({div})
xref_r    ref_s ref_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xdiv_r    div_s div_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xref_buf  ref_in vss vss vdd vdd ref   sky130_fd_sc_hd__buf_2
xdiv_buf  div_in vss vss vdd vdd div   sky130_fd_sc_hd__buf_2

* trim code from kit buffers
{code}

xdut      ref div early t0 t1 t2 t3 t4 vdd vss bbpd
xload     early vss vss vdd vdd early_load sky130_fd_sc_hd__buf_2
"""


def bbpd_deck(corner, code, name):
    ref_edges = FIRST + PERIOD * np.arange(OFFSETS.size)
    div_edges = ref_edges - OFFSETS
    bits = "\n".join(f"xcode{k}    {'vdd' if code >> k & 1 else 'vss'} vss vss vdd vdd t{k} sky130_fd_sc_hd__buf_2"
                     for k in range(5))
    body = BODY.format(ref=clock_pwl(ref_edges), div=clock_pwl(div_edges), code=bits)
    stop = FIRST + PERIOD * OFFSETS.size
    control = f"option method=trap\ntran 5p {stop:.6e} 0 5p\nwrdata {name}_wave v(early) v(ref)"
    return spice.deck(corner, f"bbpd code {code}", body, control, std_cells=True)


def decisions(t, early, ref, level):
    """The early output 4 ns after each reference edge."""
    edges = measure.crossings(t, ref, level, "rise")
    if edges.size != OFFSETS.size:
        raise ValueError(f"{edges.size} reference edges, expected {OFFSETS.size}")
    return (np.interp(edges + 4e-9, t, early) > level).astype(int)


def main():
    parser = argparse.ArgumentParser(description="sampler threshold against trim code")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt")
    parser.add_argument("--workdir", default="build/pump_bbpd")
    args = parser.parse_args()
    corner = spice.dev_corner(args.corner, ["bbpd"], Path(args.workdir) / args.corner)
    for code in CODES:
        name = f"bbpd_{code}"
        spice.run(bbpd_deck(corner, code, name), corner.workdir, name)
        t, (early, ref) = spice.read_wrdata(Path(corner.workdir) / f"{name}_wave", 2)
        found = decisions(t, early, ref, corner.vdd / 2)
        print(f"bbpd_threshold_ps_code{code} = {1e12 * threshold(OFFSETS, found):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"bbpd sweep failed: {failure}", file=sys.stderr)
        sys.exit(1)
