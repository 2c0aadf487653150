# ==============================================================================
# dtc_ratio.py                Drawn DTC's tap ratio on its extraction
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gamrel import dtc_fit, extracted, measure, spice  # noqa: E402

FINE      = dtc_fit.FINE
TAPS      = dtc_fit.CODES // FINE
LAST      = dtc_fit.CODES - 1
POINTS    = ["tt", "ss", "ff", *spice.CROSSINGS]

# Each tap's first and last code give the tap and the fine step; codes 1 to 17
# give the first fine steps and the weight of c4 against c0 to c3.
FIRST = {FINE * k for k in range(TAPS)}
LASTS = {FINE * k + FINE - 1 for k in range(TAPS)}
CODES = sorted({0, 1, 2, 4, 8, 15, 16, 17} | FIRST | LASTS)

# The falling run takes the reference's 5 ns high time and the longest code,
# whose falling edge runs through every cell and every set fine unit.
REF_HIGH  = 5e-9
FALL_RUN  = 12e-9


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(codes, rise):
    """Tap and fine step in ps, the tap in fine steps, the worst boundary step and the weight of c4.

    codes must hold 0, 1, 2, 4, 8, 16 and every tap's first and last code.
    """
    codes = np.asarray(codes, dtype=int)
    rise = np.asarray(rise, dtype=float)
    if codes.shape != rise.shape or codes.ndim != 1:
        raise ValueError(f"{codes.size} codes against {rise.size} delays")
    if not np.all(np.isfinite(rise)):
        raise ValueError("a delay is not finite")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code is repeated")
    delay = dict(zip(codes.tolist(), rise))
    missing = sorted(({0, 1, 2, 4, 8, 16} | FIRST | LASTS) - delay.keys())
    if missing:
        raise ValueError(f"codes {missing} are missing")

    first = np.array([delay[FINE * k] for k in range(TAPS)])
    last = np.array([delay[FINE * k + FINE - 1] for k in range(TAPS)])
    fine = np.mean((last - first) / (FINE - 1))
    taps = np.diff(first)
    if fine <= 0 or np.any(taps <= 0):
        raise ValueError("the delay does not rise with the code")
    boundary = first[1:] - last[:-1]
    worst = boundary[np.argmax(np.abs(boundary))]

    # code 16 against codes 1, 2, 4 and 8 plus one fine step
    lower = sum(delay[code] - delay[0] for code in (1, 2, 4, 8)) + (delay[1] - delay[0])
    steps = [delay[code + 1] - delay[code] for code in codes if code + 1 in delay]
    return {
        "tap_ps":        np.mean(taps) * 1e12,
        "tap_spread_ps": (np.max(taps) - np.min(taps)) * 1e12,
        "fine_ps":       fine * 1e12,
        "tap_fine":      np.mean(taps) / fine,
        "boundary_ps":   worst * 1e12,
        "c4_weight":     (delay[16] - delay[0]) / lower,
        "step_ps":       np.max(np.abs(steps)) * 1e12,
        "range_ps":      (delay[LAST] - delay[0]) * 1e12 if LAST in delay else np.nan,
        "delay0_ps":     delay[0] * 1e12,
    }


def fall_delay(t, v_in, v_out, level):
    """Falling delay of a run that holds one reference pulse at input and output."""
    falls = {}
    for node, v in (("in", v_in), ("out", v_out)):
        rise, fall = (measure.crossings(t, v, level, edge) for edge in ("rise", "fall"))
        if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
            raise ValueError(f"{node}: {rise.size} rising and {fall.size} falling edges, expected one pulse")
        falls[node] = fall[0]
    delay = falls["out"] - falls["in"]
    if delay <= 0:
        raise ValueError("output edge before the input edge")
    return delay


# ------------------------------------------------------------------------------
# Parts of the tap and of the fine step
# ------------------------------------------------------------------------------

# Chain nodes on the rising edge of code 32 (entry at cell 1), and the fine
# path's nodes, each with the edge it carries
PROBES = {"w1": "fall", "y0": "rise", "w0": "fall", "wo": "fall", "fine": "rise", "ob": "fall", "out": "rise"}


def parts(times):
    """Tap parts and fine-step parts in ps from the probe times (s) of codes 0, 31 and 32.

    nand is cell 0's NAND2 rise (w1 to y0) and inverter its fall (y0 to w0), on
    code 32. The fine step's parts are the growth of each fine-path stage's
    delay from code 0 to code 31, over 31: the driver (wo to fine), ob and out.
    """
    needed = {0: ("wo", "fine", "ob", "out"), 31: ("wo", "fine", "ob", "out"), 32: ("w1", "y0", "w0")}
    for code, nodes in needed.items():
        if code not in times:
            raise ValueError(f"no probe times for code {code}")
        lacking = [node for node in nodes if not np.isfinite(times[code].get(node, np.nan))]
        if lacking:
            raise ValueError(f"code {code}: no {', '.join(lacking)} edge")

    def stage(code, start, end):
        return times[code][end] - times[code][start]

    values = {
        "nand_ps":     stage(32, "w1", "y0") * 1e12,
        "inverter_ps": stage(32, "y0", "w0") * 1e12,
    }
    for name, start, end in (("driver", "wo", "fine"), ("ob", "fine", "ob"), ("out", "ob", "out")):
        values[f"fine_{name}_ps"] = (stage(31, start, end) - stage(0, start, end)) / (FINE - 1) * 1e12
    if values["nand_ps"] <= 0 or values["inverter_ps"] <= 0:
        raise ValueError("a chain stage has no positive delay")
    return values


def probe_times(corner, code):
    """Times of PROBES' edges, in s, on one run of code."""
    vdd = corner.vdd
    sources = [f"dc {dtc_fit.bit_level(code, bit, vdd):.4g}" for bit in range(dtc_fit.BITS)]
    body = dtc_fit.body(sources, vdd, dtc_fit.pulse(vdd, 2 * dtc_fit.RUN_MAX, dtc_fit.RUN_MAX), buffered=False)
    vectors = " ".join(f"v({node})" if node == "out" else f"v(xdut.{node})" for node in PROBES)
    control = "\n".join([f"option {dtc_fit.OPTIONS}", "set numdgt=15",
                         f"tran 1p {dtc_fit.RUN_MAX:.4e} 0 5p", f"wrdata dtc_probe.txt {vectors}"])
    name = f"dtc_probe_{code}"
    spice.run(spice.deck(corner, name, body, control, std_cells=True), corner.workdir, name)
    t, traces = spice.read_wrdata(corner.workdir / "dtc_probe.txt", len(PROBES))
    found = {}
    for (node, edge), v in zip(PROBES.items(), traces):
        edges = measure.crossings(t, v, vdd / 2, edge)
        found[node] = edges[0] if edges.size == 1 else np.nan
    return found


# ------------------------------------------------------------------------------
# Devices of the extraction by role, for resized design runs
# ------------------------------------------------------------------------------

CHAIN_Y = r"y\d+|yo|ya\d+|yao"


def role(line):
    """Role of a kit MOSFET line of the extraction (name d g s b model ...), or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X"):
        return None
    _, drain, gate, source, _, model = words[:6]
    kind = "p" if "pfet" in model else "n" if "nfet" in model else None
    if kind is None:
        return None
    ends = {drain, source}
    if gate == "fine" and drain == source:
        return "unit"
    if gate == "wo" and "fine" in ends:
        return f"driver_{kind}"
    if gate == "fine":
        return f"ob_{kind}"
    if re.fullmatch(r"y\d+|yo", gate):
        return f"inverter_{kind}"
    if any(re.fullmatch(CHAIN_Y, end) for end in ends):
        return f"nand_{kind}"
    return None


def resize(text, widths):
    """The extraction with the devices of each role in widths set to that width.

    Diffusion areas scale with the width and perimeters move by twice its
    change, while the wiring stays as drawn.
    """
    unknown = set(widths) - {"unit", "driver_p", "driver_n", "ob_p", "ob_n", "inverter_p", "inverter_n",
                             "nand_p", "nand_n"}
    if unknown:
        raise ValueError(f"unknown roles {sorted(unknown)}")
    found, lines = set(), []
    for line in text.splitlines():
        name = role(line)
        if name in widths:
            old = float(re.search(r"\bw=([\d.]+)", line).group(1))
            new = float(widths[name])
            if new <= 0:
                raise ValueError(f"width {new} for {name}")

            def scaled(match):
                key, value = match.group(1), float(match.group(2))
                if key in ("ad", "as"):
                    value *= new / old
                elif key in ("pd", "ps") and value > 0:
                    value += 2 * (new - old)
                elif key == "w":
                    value = new
                return f"{key}={value:.6g}"

            line = re.sub(r"\b(ad|as|pd|ps|w)=([\d.eE+-]+)", scaled, line)
            found.add(name)
        lines.append(line)
    if found != set(widths):
        raise ValueError(f"no device of role {sorted(set(widths) - found)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def point_corner(label, netlist, workdir):
    """Design corner of a signoff corner or a crossing, with the converter's netlist alone."""
    workdir = Path(workdir).resolve()
    if label in spice.CROSSINGS:
        return extracted.corner(None, [], workdir, crossing=label, netlist=Path(netlist))
    return extracted.corner(label, [], workdir, netlist=Path(netlist))


def run_point(label, netlist, workdir):
    """Rising delays of CODES, their figures, and the falling delay of the last code."""
    corner = point_corner(label, netlist, Path(workdir) / label)
    result = dtc_fit.sweep(corner, CODES, name="dtc_ratio")
    values = figures(result.codes, result.rise)
    (t, v_in, v_out, _), = dtc_fit.session(corner, [LAST], "dtc_fall", REF_HIGH, FALL_RUN, stop=False)
    values["fall_last_ns"] = fall_delay(t, v_in, v_out, corner.vdd / 2) * 1e9
    rows = ["code,rise_ps"] + [f"{code},{r * 1e12:.4f}" for code, r in zip(result.codes, result.rise)]
    (corner.workdir / "dtc_ratio.csv").write_text("\n".join(rows) + "\n")
    return values


def run_parts(label, netlist, workdir):
    corner = point_corner(label, netlist, Path(workdir) / label)
    return parts({code: probe_times(corner, code) for code in (0, 31, 32)})


def main():
    parser = argparse.ArgumentParser(description="tap ratio of the drawn DTC on its extraction")
    parser.add_argument("--point", action="append", choices=POINTS)
    parser.add_argument("--netlist", default=str(extracted.NETLIST),
                        help="converter netlist (default: the capacitance-only extraction that make build writes)")
    parser.add_argument("--resize", action="append", default=[], metavar="ROLE=W",
                        help="design run with the devices of a role at another width")
    parser.add_argument("--parts", action="store_true", help="the parts of the tap and of the fine step alone")
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "dtc_ratio"))
    args = parser.parse_args()
    try:
        netlist = Path(args.netlist)
        if args.resize:
            widths = dict(item.split("=", 1) for item in args.resize)
            netlist_text = resize(netlist.read_text(), widths)
            netlist = Path(args.workdir) / "resized.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(netlist_text)
        for label in args.point or POINTS:
            values = (run_parts if args.parts else run_point)(label, netlist, args.workdir)
            for name, value in values.items():
                print(f"{label}.{name} = {value:.4f}", flush=True)
    except (spice.SimulationError, ValueError) as failure:
        print(f"dtc ratio run failed: {failure}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {spice.cpu_minutes():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
