# ==============================================================================
# varactor.py                Mean vtune current under full tank swing
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

CELLS = ["vco_varactor"]

# ------------------------------------------------------------------------------
# Drive and run settings
# ------------------------------------------------------------------------------

FREQUENCY   = 2.95e9
DRIVE       = 0.905           # source amplitude a side, 0.9 V at the tank
COMMON_MODE = 0.6             # of vdd, the core's tank common mode
SETTLE      = 45              # cycles dropped
CYCLES      = 30              # cycles measured
BLOCK       = 5               # cycles a mean
STEPS       = 200             # time steps a cycle
CURRENT_LIMIT_UA = 0.5        # mean vtune current allowed, either sign


def control_points(vdd):
    """Lock-range ends and centre."""
    return {"low": vdd / 2 - 0.45, "mid": vdd / 2, "high": vdd / 2 + 0.45}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cycle_means(t, i, frequency, start, cycles, block):
    """Mean of i over consecutive blocks of whole cycles from start, by trapezoid."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2:
        raise ValueError("cycle_means needs two matching traces")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(i)):
        raise ValueError("cycle_means got a trace that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("cycle_means needs rising time points")
    if frequency <= 0 or block < 1 or cycles < block or cycles % block:
        raise ValueError("cycle_means needs whole blocks of cycles")
    period = 1 / frequency
    stop = start + cycles * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError("the measured cycles fall outside the trace")
    means = []
    for first in range(0, cycles, block):
        begin, end = start + first * period, start + (first + block) * period
        inside = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[inside], [end]))
        values = np.concatenate(([np.interp(begin, t, i)], i[inside], [np.interp(end, t, i)]))
        charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
        means.append(charge / (end - begin))
    return means


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not np.all(np.isfinite(values)):
        raise ValueError("largest needs finite values")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def varactor_deck(corner, vtune, name):
    period = 1 / FREQUENCY
    stop = (SETTLE + CYCLES) * period
    body = f"""
* tank sides driven in antiphase through 24 Ohm of kit poly
vside_p  src_p 0 sin({{{COMMON_MODE}*vdd}} {DRIVE} {FREQUENCY:.6g} 0 0 0)
vside_n  src_n 0 sin({{{COMMON_MODE}*vdd}} {DRIVE} {FREQUENCY:.6g} 0 0 180)
xrs_p    src_p outp sky130_fd_pr__res_generic_po w=2 l=1
xrs_n    src_n outn sky130_fd_pr__res_generic_po w=2 l=1

* vtune held, its current read by the source
vtune    vtune 0 {vtune:.4f}
xvar     outp outn vtune 0 vco_varactor
"""
    control = f"""
option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 klu
tran {period / STEPS:.4g} {stop * 1.001:.9g} 0 {period / STEPS:.4g}
wrdata {name} i(vtune) v(outp) v(outn)
"""
    return spice.deck(corner, f"varactor current at vtune {vtune:.3f} V", body, control)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def measure_corner(corner):
    figures = {}
    start = SETTLE / FREQUENCY
    for key, vtune in control_points(corner.vdd).items():
        name = f"varactor_{key}"
        spice.run(varactor_deck(corner, vtune, name), corner.workdir, name)
        t, (current, outp, outn) = spice.read_wrdata(Path(corner.workdir) / name, 3)
        # the source's current is positive into its + node, so into vtune it is negated
        means = cycle_means(t, -current, FREQUENCY, start, CYCLES, BLOCK)
        figures[f"{key}_current_ua"] = 1e6 * largest(means)
        held = t >= start
        figures[f"{key}_swing_v"] = 0.25 * (np.ptp(outp[held]) + np.ptp(outn[held]))
    figures["varactor_current_ua"] = abs(largest(figures[f"{key}_current_ua"] for key in control_points(corner.vdd)))
    figures["varactor_swing_v"] = min(figures[f"{key}_swing_v"] for key in control_points(corner.vdd))
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="varactor vtune current bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "varactor"))
    args = parser.parse_args()
    if args.corner:
        corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir) / args.corner)
    else:
        corner = spice.corner_from_env()
    for key, value in measure_corner(corner).items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"varactor bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
