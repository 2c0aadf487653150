# ==============================================================================
# bank.py                     Binary weights of the oscillator bank
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

CELLS = ["vco_bank"]
BITS  = 5

# ------------------------------------------------------------------------------
# Drive and judgement
# ------------------------------------------------------------------------------

FREQUENCY       = 3.0e9
COMMON_MODE     = 0.6         # of vdd, the core's tank common mode
PLATE_MARGIN    = 0.1         # V from the rail that a plate must reach
DRAWN_RATIO     = 2.0

# Each MIM pair doubles in area, but its perimeter does not: 0.19 fF/um at tt
# and 0.35 fF/um at the high-cap corner bring the drawn pairs' ratios to 1.96
# and 1.94. The switches' off-state junction and overlap capacitance in series
# with each pair moves a ratio by under 1% more (bit 3's switch has 80 um of
# drain perimeter against the 96 um that doubling bit 2's would give). A
# tolerance of 5% covers both with 2 points in hand, and a swapped pair or a
# missing switch reads 50 to 100% off.
RATIO_TOLERANCE = 0.05

STATES = {"off": 0, **{f"bit{bit}": 1 << bit for bit in range(BITS)}}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def differential_capacitance(current_p, current_n, volts_p, volts_n, frequency):
    """Differential capacitance (F) from the AC currents into both sides and the side voltages.

    The differential current is half the difference of the side currents, so a
    series pair of C each reads C / 2.
    """
    values = [complex(value) for value in (current_p, current_n, volts_p, volts_n)]
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ValueError("differential_capacitance got a value that is not finite")
    if not frequency > 0:
        raise ValueError("differential_capacitance needs a positive frequency")
    current_p, current_n, volts_p, volts_n = values
    drive = volts_p - volts_n
    if abs(drive) == 0:
        raise ValueError("differential_capacitance got no differential drive")
    admittance = (current_p - current_n) / 2 / drive
    return admittance.imag / (2 * math.pi * frequency)


def switched_capacitances(readings):
    """Each bit's switched capacitance (F): the bank with that bit on minus the bank all off."""
    for state in STATES:
        if state not in readings:
            raise ValueError(f"no capacitance read for the bank state {state}")
        if not math.isfinite(readings[state]) or readings[state] <= 0:
            raise ValueError(f"the bank state {state} read {readings[state]!r}")
    steps = [readings[f"bit{bit}"] - readings["off"] for bit in range(BITS)]
    for bit, step in enumerate(steps):
        if step <= 0:
            raise ValueError(f"bit {bit} switches {step:.4g} F, not a positive capacitance")
    return steps


def bit_ratios(steps):
    """Each bit's switched capacitance over the one below, from bit 1 up."""
    steps = list(steps)
    if len(steps) < 2 or not all(math.isfinite(step) and step > 0 for step in steps):
        raise ValueError("bit_ratios needs two or more positive capacitances")
    return [steps[bit] / steps[bit - 1] for bit in range(1, len(steps))]


def worst_ratio(ratios):
    """The bit (from 1) and ratio furthest from the drawn ratio, as a share of it."""
    ratios = list(ratios)
    if not ratios or not all(math.isfinite(ratio) for ratio in ratios):
        raise ValueError("worst_ratio needs finite ratios")
    bit = max(range(len(ratios)), key=lambda index: abs(ratios[index] / DRAWN_RATIO - 1))
    return bit + 1, ratios[bit]


def weights_pass(ratios, tolerance=RATIO_TOLERANCE):
    _, ratio = worst_ratio(ratios)
    return abs(ratio / DRAWN_RATIO - 1) <= tolerance


def plate_bias(plates, states, vdd):
    """Highest plate of an on bit and lowest plate of an off bit (V), over every state."""
    on, off = [], []
    for state, code in states.items():
        for bit in range(BITS):
            for side in ("p", "n"):
                key = f"plate_{state}_{side}{bit}"
                if key not in plates or not math.isfinite(plates[key]):
                    raise ValueError(f"no plate voltage {key}")
                (on if code >> bit & 1 else off).append(plates[key])
    if not on or not off:
        raise ValueError("plate_bias needs on and off bits")
    return max(on), min(off)


def read_log(path):
    """Capacitance and plate readings of the bank run, from its ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    found = spice.measures(path.read_text())
    readings, plates = {}, {}
    for state in STATES:
        for part in ("ir", "ii", "vr", "vi"):
            for side in ("p", "n"):
                key = f"{part}{side}_{state}"
                if key not in found or not math.isfinite(found[key]):
                    raise spice.SimulationError(f"{path.name} holds no reading {key}")
        currents = [complex(found[f"irp_{state}"], found[f"iip_{state}"]),
                    complex(found[f"irn_{state}"], found[f"iin_{state}"])]
        volts = [complex(found[f"vrp_{state}"], found[f"vip_{state}"]),
                 complex(found[f"vrn_{state}"], found[f"vin_{state}"])]
        readings[state] = differential_capacitance(*currents, *volts, FREQUENCY)
        plates.update({key: value for key, value in found.items() if key.startswith(f"plate_{state}_")})
    return readings, plates


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def state_fixture(state, code):
    """One bank in one state: tank sides through kit poly, its bits through kit buffers."""
    text = f"""
* bank {state}: sides at the tank common mode, driven in antiphase through 24 Ohm
vp_{state}   src_p_{state} 0 dc {{{COMMON_MODE}*vdd}} ac 0.5
vn_{state}   src_n_{state} 0 dc {{{COMMON_MODE}*vdd}} ac 0.5 180
xrp_{state}  src_p_{state} p_{state} sky130_fd_pr__res_generic_po w=2 l=1
xrn_{state}  src_n_{state} n_{state} sky130_fd_pr__res_generic_po w=2 l=1
"""
    for bit in range(BITS):
        level = code >> bit & 1
        text += (f"vbit_{state}_{bit} in_{state}_{bit} 0 dc {{{level}*vdd}}\n"
                 f"xbuf_{state}_{bit} in_{state}_{bit} 0 0 vdd vdd b{bit}_{state} sky130_fd_sc_hd__buf_2\n")
    gates = " ".join(f"b{bit}_{state}" for bit in range(BITS))
    text += f"xbank_{state} p_{state} n_{state} {gates} vdd 0 vco_bank\n"
    return text


def bank_deck(corner):
    body = "vdd     vdd 0 {vdd}\n" + "".join(state_fixture(state, code) for state, code in STATES.items())

    # plates at the operating point
    control = ["option reltol=1e-4 abstol=1e-15", "op"]
    for state in STATES:
        for bit in range(BITS):
            for side in ("p", "n"):
                control.append(f"let plate_{state}_{side}{bit} = v(xbank_{state}.b{side}{bit})")
                control.append(f"print plate_{state}_{side}{bit}")

    # side currents into the bank and side voltages at 3 GHz
    control.append(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
    for state in STATES:
        for side in ("p", "n"):
            # a source's current is positive into its + node, so into the bank it is negated
            control += [f"let ir{side}_{state} = -real(i(v{side}_{state}))",
                        f"let ii{side}_{state} = -imag(i(v{side}_{state}))",
                        f"let vr{side}_{state} = real(v({side}_{state}))",
                        f"let vi{side}_{state} = imag(v({side}_{state}))"]
            control += [f"print {part}{side}_{state}" for part in ("ir", "ii", "vr", "vi")]
    return spice.deck(corner, "bank weights", body, "\n".join(control), std_cells=True)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def measure_corner(corner):
    name = "bank"
    spice.run(bank_deck(corner), corner.workdir, name)
    readings, plates = read_log(Path(corner.workdir) / f"{name}.log")
    steps = switched_capacitances(readings)
    ratios = bit_ratios(steps)
    on_plate, off_plate = plate_bias(plates, STATES, corner.vdd)
    worst_bit, worst = worst_ratio(ratios)

    figures = {"bank_lsb_ff": 1e15 * steps[0]}
    figures.update({f"bank_step_ff_{bit}": 1e15 * step for bit, step in enumerate(steps)})
    figures.update({f"bank_ratio_{bit}": ratio for bit, ratio in enumerate(ratios, start=1)})
    figures["bank_ratio_worst_bit"] = worst_bit
    figures["bank_ratio_error_pct"] = 100 * (worst / DRAWN_RATIO - 1)
    figures["bank_off_ff"] = 1e15 * readings["off"]
    figures["bank_plate_on_v"] = on_plate
    figures["bank_plate_off_v"] = off_plate
    biased = on_plate <= PLATE_MARGIN and off_plate >= corner.vdd - PLATE_MARGIN
    figures["bank_weights"] = "pass" if weights_pass(ratios) and biased else "FAIL"
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="oscillator bank weights")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt", help="design corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "bank"))
    parser.add_argument("--check", action="store_true", help="exit non-zero when the weighting fails")
    args = parser.parse_args()
    corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir).resolve() / args.corner)
    figures = measure_corner(corner)
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 1 if args.check and figures["bank_weights"] != "pass" else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"bank bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
