# ==============================================================================
# vco_bias_step.py            Bias DAC settling under full tank swing
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from gamrel import measure, spice  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

# ------------------------------------------------------------------------------
# Codes and run settings
# ------------------------------------------------------------------------------

BANK_CODE      = 19
REGISTER       = dict(vg=RESET["vg"], vb=RESET["vb"])
EVENTS         = [("vg_up", 100e-9, dict(vg=3, vb=2)),
                  ("vb_up", 200e-9, dict(vg=3, vb=3)),
                  ("vg_down", 300e-9, dict(vg=2, vb=3)),
                  ("vb_down", 400e-9, dict(vg=2, vb=2))]
STOP           = 500e-9
LIMIT          = 50e-9               # settling limit of either output
BAND           = 2e-3                # or 1% of the step, whichever is wider
FINAL_SPAN     = 10e-9               # final value: mean over the end of each window
AVERAGE        = 8                   # cycles in each frequency point, about 2.7 ns
FREQUENCY_BAND = 0.5e6               # about 7 mV of vtune at the lock point


def ideal_gate(code):
    return 0.5 + code * 0.7 / 15


def ideal_body(code):
    return code * 0.06


def windows():
    """Start, stop and register codes of each stretch: the start from rest, then each step."""
    starts = [("start", 0.0, REGISTER)] + EVENTS
    stops = [start for _, start, _ in EVENTS] + [STOP]
    return [(name, start, stop, codes) for (name, start, codes), stop in zip(starts, stops)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def step_deck(corner):
    """The oscillator level at bank code 19 and vdd/2, with the VG and body codes stepped."""
    controls = ""
    for bit, level in enumerate(vco.bits(BANK_CODE, 5)):
        controls += vco.logic_input(f"b{bit}", level)
    stretches = windows()
    times = [start for _, start, _, _ in stretches[1:]]
    for field, count in (("vg", 4), ("vb", 3)):
        for bit in range(count):
            levels = [vco.bits(codes[field], count)[bit] for _, _, _, codes in stretches]
            controls += vco.stepped_input(f"{field}{bit}", levels, times)
    body = vco.fixture(controls, f"dc {corner.vdd / 2}", 0.05)
    control = ("save v(outp) v(outn) v(xdut.vg) v(xdut.vbody)\n"
               f"tran {vco.TIME_STEP:.3g} {STOP:.4g} 0 {vco.TIME_STEP:.3g}\n"
               "let vd = v(outp) - v(outn)\n"
               "wrdata step.data vd v(xdut.vg) v(xdut.vbody)\n")
    return spice.deck(corner, "vco bias steps under swing", body, control, std_cells=True,
                      includes=[vco.LEVEL])


def level_deck(corner):
    """Sixteen copies of vco_bias alone, one a gate code (body code modulo 8), each on its own supply.

    The code bits sit on one kit buffer a level, as in the loop deck, and the
    reference current comes through the oscillator bench's PMOS mirror.
    """
    body = ("vdig vdig 0 {vdd}\n"
            "xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2\n"
            "xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2\n")
    for code in range(16):
        gate = " ".join("reg_high" if level else "reg_low" for level in vco.bits(code, 4))
        well = " ".join("reg_high" if level else "reg_low" for level in vco.bits(code % 8, 3))
        body += (f"vdd{code} vdd{code} 0 {{vdd}}\n"
                 f"vsup{code} vdd{code} sup{code} 0\n"
                 f"isrc{code} mirror{code} 0 50u\n"
                 f"xpr{code} mirror{code} mirror{code} vdd{code} vdd{code} sky130_fd_pr__pfet_01v8 "
                 "w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23\n"
                 f"xpo{code} iref{code} mirror{code} vdd{code} vdd{code} sky130_fd_pr__pfet_01v8 "
                 "w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23\n"
                 f"xbias{code} vg{code} vb{code} {gate} {well} iref{code} sup{code} 0 vco_bias\n")
    control = "op\n" + "".join(f"let gate_{code} = v(vg{code})\nlet body_{code} = v(vb{code})\n"
                               f"let supply_{code} = i(vsup{code})\nprint gate_{code} body_{code} supply_{code}\n"
                               for code in range(16))
    return spice.deck(corner, "vco bias levels", body, control, std_cells=True)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def cycle_means(t, vd, traces):
    """Cycle times (mid points), cycle edges, and each trace's mean over each oscillation cycle."""
    edges = measure.crossings(t, vd, 0.0, "rise")
    if edges.size < 2 * AVERAGE:
        raise spice.SimulationError(f"{edges.size} oscillation cycles; the core did not run")
    means = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (trace[1:] + trace[:-1]) / 2)])
        means.append(np.diff(np.interp(edges, t, integral)) / np.diff(edges))
    return (edges[1:] + edges[:-1]) / 2, edges, means


def frequency_trace(edges, count=AVERAGE):
    """Frequency over each run of count cycles, at the run's mid time."""
    edges = np.asarray(edges, dtype=float)
    if edges.size <= count:
        raise ValueError(f"{edges.size} edges; more than {count} are needed")
    spans = edges[count:] - edges[:-count]
    return (edges[count:] + edges[:-count]) / 2, count / spans


def final_value(times, values, stop, span=FINAL_SPAN):
    """Mean of the samples in the last span before stop."""
    inside = (times > stop - span) & (times <= stop)
    if not np.any(inside):
        raise ValueError("no samples in the final span")
    return float(np.mean(values[inside]))


def settle_time(times, values, start, stop, final, band):
    """Time from start until values stay within band of final, over the samples inside (start, stop]."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("settle_time needs matching finite traces")
    inside = (times > start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the settling window")
    stamps, points = times[inside], values[inside]
    outside = np.flatnonzero(np.abs(points - final) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == points.size - 1:
        return float("inf")
    return float(stamps[outside[-1] + 1] - start)


def step_figures(t, vd, gate, body):
    """Settling time of each output and of the frequency, and the settled values, for each stretch."""
    mids, edges, (gate_means, body_means) = cycle_means(t, vd, (gate, body))
    f_times, f_values = frequency_trace(edges)
    figures = {}
    previous = None
    for name, start, stop, codes in windows():
        finals = dict(vg=final_value(mids, gate_means, stop), vbody=final_value(mids, body_means, stop),
                      f=final_value(f_times, f_values, stop))
        for key, stamps, values in (("vg", mids, gate_means), ("vbody", mids, body_means)):
            step = abs(finals[key] - previous[key]) if previous else 0.0
            band = max(BAND, 0.01 * step)
            figures[f"{name}.{key}_settle_ns"] = 1e9 * settle_time(stamps, values, start, stop, finals[key], band)
        figures[f"{name}.f_settle_ns"] = 1e9 * settle_time(f_times, f_values, start, stop, finals["f"],
                                                           FREQUENCY_BAND)
        figures[f"{name}.f_step_mhz"] = (finals["f"] - previous["f"]) / 1e6 if previous else 0.0
        figures[f"{name}.f_ghz"] = finals["f"] / 1e9
        figures[f"{name}.vg_v"] = finals["vg"]
        figures[f"{name}.vg_ideal_v"] = ideal_gate(codes["vg"])
        figures[f"{name}.vbody_v"] = finals["vbody"]
        figures[f"{name}.vbody_ideal_v"] = ideal_body(codes["vb"])
        previous = finals
    inside = t > STOP - FINAL_SPAN
    figures["ripple_vg_mv"] = 1e3 * float(np.ptp(gate[inside]))
    figures["ripple_vbody_mv"] = 1e3 * float(np.ptp(body[inside]))
    outputs = [value for key, value in figures.items()
               if key.endswith(("vg_settle_ns", "vbody_settle_ns")) and not key.startswith("start.")]
    figures["worst_step_settle_ns"] = max(outputs)
    return figures


def level_figures(values):
    """DAC levels of every code alone, and the supply current at the register and the top codes."""
    figures = {}
    for code in range(16):
        figures[f"level.vg_code{code}_v"] = values[f"gate_{code}"]
    for code in range(8):
        figures[f"level.vbody_code{code}_v"] = values[f"body_{code}"]
    figures["supply_register_ua"] = 1e6 * abs(values[f"supply_{REGISTER['vg']}"])
    figures["supply_top_ua"] = 1e6 * abs(values["supply_15"])
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(corner):
    log = spice.run(level_deck(corner), corner.workdir, "levels")
    values = spice.measures(log)
    missing = [f"{kind}_{code}" for code in range(16) for kind in ("gate", "body", "supply")
               if f"{kind}_{code}" not in values]
    if missing:
        raise spice.SimulationError(f"levels: {', '.join(missing[:3])} missing from the log")
    figures = level_figures(values)
    figures["supply_register_uw"] = figures["supply_register_ua"] * corner.vdd

    spice.run(step_deck(corner), corner.workdir, "step")
    t, (vd, gate, body) = spice.read_wrdata(Path(corner.workdir) / "step.data", 3)
    figures.update(step_figures(t, vd, gate, body))
    return figures


def main():
    parser = argparse.ArgumentParser(description="VG and body DAC settling under full tank swing")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "vco_bias_step"))
    args = parser.parse_args()
    try:
        if args.corner:
            corner = spice.dev_corner(args.corner, vco.CELLS, Path(args.workdir) / args.corner)
        else:
            corner = spice.corner_from_env()
        figures = bench(corner)
    except (spice.SimulationError, ValueError) as failure:
        print(f"vco bias step bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.startswith("level."):
            code = int(name.split("code")[1].split("_")[0])
            ideal = ideal_gate(code) if ".vg_" in name else ideal_body(code)
            print(f"{name} = {value:.4f}   (ideal {ideal:.4f})")
        else:
            print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")
    within = figures["worst_step_settle_ns"] <= LIMIT * 1e9
    print(f"outputs settle within {LIMIT * 1e9:.0f} ns: {'yes' if within else 'no'}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
