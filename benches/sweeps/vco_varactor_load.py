# ==============================================================================
# vco_varactor_load.py        Varactor capacitance seen from vtune
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

FREQUENCY = 3e9
CYCLES    = 30
RAMP      = 0.1          # vtune rise over the measured cycles
SWING     = 0.85         # tank peak a side, from the band sweep
COMMON    = 0.9          # tank mean common mode, from the band sweep


def load_deck(corner, vtune):
    """Tank sides driven at full swing while vtune ramps slowly, so the mean vtune current is C dV/dt."""
    period = 1 / FREQUENCY
    start, stop = 2 * period, (2 + CYCLES) * period
    body = f"""
vp      outp 0 sin({COMMON} {SWING} {FREQUENCY:.6g} 0 0 0)
vn      outn 0 sin({COMMON} {SWING} {FREQUENCY:.6g} 0 0 180)
vt      vtune 0 pwl(0 {vtune - RAMP / 2} {start:.6g} {vtune - RAMP / 2} {stop:.6g} {vtune + RAMP / 2})
xvar    outp outn vtune 0 vco_varactor
"""
    control = (f"tran {period / 100:.4g} {stop:.6g} 0 {period / 100:.4g}\n"
               f"meas tran charge integ i(vt) from={start:.6g} to={stop:.6g}\n")
    return spice.deck(corner, f"varactor load at {vtune} V", body, control)


def main():
    parser = argparse.ArgumentParser(description="Varactor load on vtune, averaged over the swing")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "vco" / "varactor_load"))
    args = parser.parse_args()
    corner = spice.dev_corner(args.corner, ["vco_varactor"], Path(args.workdir) / args.corner)
    centre = corner.vdd / 2
    for index, vtune in enumerate((0.3, centre - 0.45, centre, centre + 0.45, corner.vdd - 0.3)):
        log = spice.run(load_deck(corner, vtune), corner.workdir, f"load_{index}")
        values = spice.measures(log)
        if "charge" not in values:
            raise spice.SimulationError(f"no charge measured at {vtune} V")
        capacitance = -values["charge"] / RAMP
        print(f"load_{vtune:.3f}_ff = {capacitance * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
