# ==============================================================================
# preset.py                  Loop filter preset from bias_gen
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice, verify_preset  # noqa: E402
from gamrel.measure import worst  # noqa: E402

CELLS        = ["bias_gen", "loop_filter", "vco_varactor"]
VERIFY_CELLS = ["bias_gen", "pfd", "cp", "loop_filter", "vco_varactor"]

# The 2.90 GHz channel's verify at tt: bank 21 at 0.3 V and vdd - 0.3 V
# (model bench record), the divider 0.77% slow and 1.6% fast.
VERIFY_CASE = {"2p90": dict(low=2.878e9, high=2.947e9, nint=29)}
VERIFY_LEVELS = ("high",)       # where the pump pulled furthest, 0.15 V at code 2

# ------------------------------------------------------------------------------
# Levels and run settings
# ------------------------------------------------------------------------------

# Each level is asked for with the select bits moving at the preset edge from
# another level, and with the C1 plate and vtune at the far rail.
LEVELS = {
    "low":  dict(select=(1, 0), before=(0, 0), start="vdd"),
    "mid":  dict(select=(0, 0), before=(0, 1), start="0"),
    "high": dict(select=(0, 1), before=(1, 0), start="0"),
}
EDGE_AT     = 50e-9           # select and preset edges
STOP        = 450e-9
TIME_STEP   = 1e-9
BAND        = 5e-3            # settled within 5 mV of the final value
TIME_LIMIT  = 0.2e-6


def target(level, vdd):
    return {"low": 0.3, "mid": vdd / 2, "high": vdd - 0.3}[level]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settle_time(t, v, start, band):
    """Time after start until v stays within band of its last value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("settle_time needs two matching traces")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("settle_time got a trace that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("settle_time needs rising time points")
    if not t[0] <= start < t[-1] or band <= 0:
        raise ValueError("the start lies outside the trace or the band is empty")
    inside = t >= start
    times, values = t[inside], v[inside]
    outside = np.nonzero(np.abs(values - values[-1]) > band)[0]
    if outside.size == 0:
        return 0.0
    settled = times[outside[-1] + 1] if outside[-1] + 1 < times.size else times[-1]
    if settled > start + 0.8 * (t[-1] - start):
        raise ValueError("the trace is still moving in the last fifth of its window")
    return float(settled - start)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stepped(name, before, after, node):
    """A control bit through a kit buffer, one 100 ps edge at EDGE_AT."""
    return (f"v{name} {name}_src 0 pwl(0 {{{before}*vdd}} {EDGE_AT:.4g} {{{before}*vdd}} "
            f"{EDGE_AT + 100e-12:.4g} {{{after}*vdd}})\n"
            f"xbuf_{name} {name}_src 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def preset_deck(corner, level, name):
    spec = LEVELS[level]
    controls = (stepped("s0", spec["before"][0], spec["select"][0], "s0")
                + stepped("s1", spec["before"][1], spec["select"][1], "s1")
                + stepped("pre", 0, 1, "preset")
                + stepped("preb", 1, 0, "preset_b"))
    body = f"""
vdd     vdd 0 {{vdd}}
ven     en_src 0 {{vdd}}
xbuf_en en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

{controls}
* bias generator with its three reference loads
xbias   en iref_cp iref_cml iref_vco vpreset s0 s1 vdd 0 bias_gen
xlcp    iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xlcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xlvco   iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
.nodeset v(xbias.va)=0.7 v(xbias.vb)=0.7 v(xbias.pg)={{vdd-1}}

* filter, with the varactor and the top-level route on vtune
* The tank sides rest at the core's common mode through kit poly.
xlf     cpout vtune vpreset preset preset_b vdd 0 loop_filter
xvar    tank tank vtune 0 vco_varactor
vtank   tank_src 0 {{0.6*vdd}}
xrtank  tank_src tank 0 sky130_fd_pr__res_xhigh_po w=20 l=1
xwtune  vtune 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpout  cpout 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ic v(xlf.plate)={spec['start']} v(vtune)={spec['start']} v(cpout)={spec['start']}
"""
    control = f"""
option method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
tran {TIME_STEP:.3g} {STOP:.4g}
wrdata {name} v(vpreset) v(vtune) v(xlf.plate) v(preset)
meas tran supply_current avg i(vdd) from={STOP - 50e-9:.4g} to={STOP:.4g}
"""
    return spice.deck(corner, f"loop filter preset, {level}", body, control, std_cells=True)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def preset_figures(t, traces, vdd, level, edge):
    """Settling time of vtune and plate, and the final errors of vpreset, vtune and plate."""
    goal = target(level, vdd)
    figures = {}
    times = {}
    for key, trace in traces.items():
        times[key] = settle_time(t, trace, edge, BAND)
        figures[f"{level}_{key}_error_mv"] = 1e3 * (float(trace[-1]) - goal)
    figures[f"{level}_time_us"] = 1e6 * worst({key: times[key] for key in ("vtune", "plate")})[1]
    figures[f"{level}_vpreset_time_us"] = 1e6 * times["vpreset"]
    return figures


def measure_corner(corner):
    figures = {}
    for level in LEVELS:
        name = f"preset_{level}"
        log = spice.run(preset_deck(corner, level, name), corner.workdir, name)
        supply = spice.measures(log).get("supply_current")
        if supply is None:
            raise spice.SimulationError(f"{name}: no supply current")
        figures[f"{level}_supply_ma"] = -1e3 * supply
        t, (vpreset, vtune, plate, preset) = spice.read_wrdata(Path(corner.workdir) / name, 4)
        rising = np.nonzero(preset > corner.vdd / 2)[0]
        if rising.size == 0:
            raise spice.SimulationError(f"{name}: preset never rose")
        edge = float(t[rising[0]])
        traces = dict(vpreset=vpreset, vtune=vtune, plate=plate)
        figures.update(preset_figures(t, traces, corner.vdd, level, edge))
    figures["preset_time_us"] = worst({level: figures[f"{level}_time_us"] for level in LEVELS})[1]
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def verify_check(corner):
    """The high verify preset with the pump as synth wires it: vtune and PFD pulses, judged by the pulses."""
    figures = verify_preset.reading_figures(verify_preset.verify_presets(corner, VERIFY_CASE, corner.workdir,
                                                                         VERIFY_LEVELS))
    figures["verify_presets"] = "pass" if figures["verify_pulses"] == 0 else "FAIL"
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop filter preset bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "preset"))
    parser.add_argument("--verify", action="store_true", help="the verify presets with the pump as synth wires it")
    parser.add_argument("--check", action="store_true", help="with --verify, exit non-zero when the PFD pulses")
    args = parser.parse_args()
    if args.check and not args.verify:
        parser.error("--check judges the verify presets; give --verify")
    if args.verify:
        if not args.corner:
            parser.error("--verify is a design run; give --corner")
        corner = spice.dev_corner(args.corner, VERIFY_CELLS, Path(args.workdir).resolve() / f"verify_{args.corner}")
        figures = verify_check(corner)
        for key, value in figures.items():
            print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.4g}")
        print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
        return 1 if args.check and figures["verify_presets"] != "pass" else 0
    if args.corner:
        corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir) / args.corner)
    else:
        corner = spice.corner_from_env()
    for key, value in measure_corner(corner).items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"preset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
