# ==============================================================================
# dtc_track.py                DTC fine unit against line tap, by corner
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
MUX_N   = 0.42
MUX_P   = 0.84
DRIVE_N = 1.26
DRIVE_P = 3.78
OUT_N   = 0.84
OUT_P   = 1.68
UNITS   = 16

# Each unit type sits on the fine-node edge that it loads in the converter:
# NMOS gates on a falling node, PMOS gates on a rising one. The line carries
# the opposite edge at its taps, as in the converter, and the set level is the
# rail at which the unit's channel is inverted through the half swing.
UNIT_TYPES = {
    "nmos": dict(line="rise", unit="xu{k} x fine x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15", set="0", unset="vdd"),
    "pmos": dict(line="fall", unit="xu{k} x fine x vdd sky130_fd_pr__pfet_01v8 w=1.42 l=0.15", set="vdd", unset="0"),
    "mim":  dict(line="rise", unit="xu{k} fine x sky130_fd_pr__cap_mim_m3_1 w=1 l=1", set="0", unset=None),
}

POINTS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]


def inverter(name, a, y, n, p):
    return (f"xp{name} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={p} l=0.15\n"
            f"xn{name} {y} {a} vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15")


def body(unit, vdd, on):
    """Line stages with the tap select's inverter on every second node, then the
    driver with 16 units set or not, then the output stage and its load."""
    first, second = (0, vdd) if UNIT_TYPES[unit]["line"] == "rise" else (vdd, 0)
    lines = [f"vsup vdd 0 {vdd}", "vgnd vss 0 0", f"vin a0 0 pulse({first} {second} 0.1n 50p 50p 2n 5n)"]
    for k in range(6):
        lines.append(inverter(f"l{k}", f"a{k}", f"a{k + 1}", LINE_N, LINE_P))
        if k % 2:
            lines.append(inverter(f"m{k}", f"a{k + 1}", f"s{k}", MUX_N, MUX_P))
    lines.append(inverter("d", "a6", "fine", DRIVE_N, DRIVE_P))
    lines.append(inverter("o", "fine", "out", OUT_N, OUT_P))
    lines.append(inverter("q", "out", "q", OUT_N, OUT_P))

    level = UNIT_TYPES[unit]["set" if on else "unset"]
    rail = {"0": "0", "vdd": str(vdd)}
    lines.append(f"vx x 0 {rail[level] if level else 0}")
    count = UNITS if (on or level is not None) else 0
    lines += [UNIT_TYPES[unit]["unit"].format(k=k) for k in range(count)]
    return "\n".join(lines)


CONTROL = """
tran 1p 3n 0 2p
meas tran tap trig v(a2) val={half} {edge}=1 targ v(a4) val={half} {edge}=1
meas tran path trig v(a4) val={half} {edge}=1 targ v(out) val={half} {edge}=1
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def point_corner(label, workdir):
    if label in spice.CROSSINGS:
        process, vdd, temp, passives, coil_q = spice.CROSSINGS[label]
        return spice.dev_corner(process, [], workdir, vdd=vdd, temp=temp, passives=passives, coil_q=coil_q)
    return spice.dev_corner(label, [], workdir)


def run(label, unit, workdir):
    corner = point_corner(label, Path(workdir) / label)
    edge = UNIT_TYPES[unit]["line"]
    found = {}
    for on in (False, True):
        text = spice.deck(corner, f"dtc track {unit}", body(unit, corner.vdd, on),
                          CONTROL.format(half=corner.vdd / 2, edge=edge))
        found[on] = spice.measures(spice.run(text, corner.workdir, f"{unit}_{int(on)}"))
        if not {"tap", "path"} <= found[on].keys():
            raise spice.SimulationError(f"{unit} at {label}: the run measured no tap or path delay")
    tap = found[False]["tap"]
    per_unit = (found[True]["path"] - found[False]["path"]) / UNITS
    if per_unit <= 0:
        raise spice.SimulationError(f"{unit} at {label}: a set unit does not add delay")
    return tap, per_unit


def main():
    parser = argparse.ArgumentParser(description="fine unit against a line tap, by corner")
    parser.add_argument("--units", nargs="+", default=sorted(UNIT_TYPES), choices=sorted(UNIT_TYPES))
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "dtc_track"))
    args = parser.parse_args()
    print("unit  point     tap_ps  step_ps  tap_over_step")
    for unit in args.units:
        for label in POINTS:
            tap, per_unit = run(label, unit, Path(args.workdir) / unit)
            print(f"{unit:<5} {label:<9} {tap * 1e12:6.2f}  {per_unit * 1e12:7.3f}  {tap / per_unit:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
