# ==============================================================================
# dtc_track.py                DTC fine unit against line stage, by corner
# ==============================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gamrel import spice

# ------------------------------------------------------------------------------
# Stage and units
# ------------------------------------------------------------------------------

LINE_N  = 1.26
LINE_P  = 1.89
DRIVE_N = 1.68
DRIVE_P = 2.52
UNITS   = 16

UNIT_TYPES = {
    "nmos": "xu{k} x fine x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15",
    "pmos": "xu{k} x fine x vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15",
    "mim":  "xu{k} fine x sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
}


def inverter(name, a, y, n, p):
    return (f"xp{name} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={p} l=0.15\n"
            f"xn{name} {y} {a} vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15")


def body(unit, vdd, on):
    """Six line stages, then the fine driver with 16 units switched on or off, then the output stage."""
    lines = ["vsup vdd 0 {0}".format(vdd), "vgnd vss 0 0",
             f"vin a0 0 pulse(0 {vdd} 0.1n 50p 50p 2n 5n)"]
    for k in range(6):
        lines.append(inverter(f"l{k}", f"a{k}", f"a{k + 1}", LINE_N, LINE_P))
    lines.append(inverter("d", "a6", "fine", DRIVE_N, DRIVE_P))
    lines.append(inverter("o", "fine", "out", LINE_N, LINE_P))
    lines.append(inverter("q", "out", "q", LINE_N, LINE_P))
    # Set units put their lower side at the rail where they load the edge fully.
    rail = {"nmos": "0" if on else str(vdd), "pmos": str(vdd) if on else "0", "mim": "0"}[unit]
    lines.append(f"vx x 0 {rail}")
    count = UNITS if (on or unit != "mim") else 0
    lines += [UNIT_TYPES[unit].format(k=k) for k in range(count)]
    return "\n".join(lines)


CONTROL = """
tran 2p 3n
meas tran stage trig v(a2) val={half} rise=1 targ v(a4) val={half} rise=1
meas tran path trig v(a4) val={half} rise=1 targ v(out) val={half} rise=1
"""


def run(corner_name, unit):
    corner = spice.dev_corner(corner_name, [], Path("/tmp") / "gamrel_dtc_track" / corner_name)
    found = {}
    for on in (False, True):
        text = spice.deck(corner, f"dtc track {unit}", body(unit, corner.vdd, on),
                          CONTROL.format(half=corner.vdd / 2))
        values = spice.measures(spice.run(text, corner.workdir, f"{unit}_{int(on)}"))
        found[on] = values
    tap = found[False]["stage"]
    per_unit = (found[True]["path"] - found[False]["path"]) / UNITS
    return tap, per_unit


def main():
    parser = argparse.ArgumentParser(description="fine unit against a line tap, by corner")
    parser.add_argument("--units", nargs="+", default=sorted(UNIT_TYPES), choices=sorted(UNIT_TYPES))
    args = parser.parse_args()
    print("unit  corner  tap_ps  step_ps  step_per_tap")
    for unit in args.units:
        for name in ("tt", "ss", "ff"):
            tap, per_unit = run(name, unit)
            print(f"{unit:<5} {name:<7} {tap * 1e12:6.2f}  {per_unit * 1e12:7.3f}  {per_unit / tap:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
