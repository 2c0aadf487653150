# ==============================================================================
# bias_start.py              Bias generator start-up after enable
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402
from gamrel.measure import worst  # noqa: E402

CELLS   = ["bias_gen", "loop_filter"]
OUTPUTS = ("iref_cp", "iref_cml", "iref_vco", "vpreset")
CORE    = ("pg", "va", "vb", "tap_a", "tap_b", "amp_o")

# ------------------------------------------------------------------------------
# Enable step and run settings
# ------------------------------------------------------------------------------

ENABLE_AT  = 0.2e-6
EDGE       = 100e-12
STOP       = 4.0e-6
TIME_STEP  = 2e-9
BAND       = 0.02          # of the final value
FINAL_SPAN = 0.2e-6        # averaged for the settled value
RAIL_SLACK = 0.2           # beyond either rail, a false solution
AGREEMENT  = 5e-3          # settled value against the enabled operating point


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a start-up trace needs matching time and value arrays")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("a start-up trace is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("a start-up trace needs rising time points")
    return t, v


def edge_time(t, v, level):
    """First time v rises through level, interpolated."""
    t, v = check_trace(t, v)
    above = np.nonzero(v >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("the enable never rises through mid-rail after the start")
    k = above[0]
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def settled_value(t, v, span):
    """Mean of v over the last span of the trace."""
    t, v = check_trace(t, v)
    if not 0 < span < t[-1] - t[0]:
        raise ValueError("the settling span does not fit in the trace")
    inside = t >= t[-1] - span
    times, values = t[inside], v[inside]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def start_time(t, v, enable, band, span):
    """Time after enable until v stays within band (a fraction) of its settled value.

    A trace that still leaves the band in its last fifth has not settled and fails.
    """
    t, v = check_trace(t, v)
    if not t[0] <= enable < t[-1] or not 0 < band < 1:
        raise ValueError("the enable lies outside the trace or the band is not a fraction")
    final = settled_value(t, v, span)
    if final == 0:
        raise ValueError("the settled value is zero, so the output never started")
    outside = np.nonzero((t >= enable) & (np.abs(v - final) > band * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size or t[last + 1] > enable + 0.8 * (t[-1] - enable):
        raise ValueError("the output still leaves its band in the last fifth of the window")
    return float(t[last + 1] - enable)


def within_rails(traces, vdd, slack):
    """Fail if any node leaves the rails by more than slack.

    The kit's poly resistor admits Newton solutions with nodes tens of volts
    outside the rails, which no circuit reaches, so such a run is void.
    """
    if not traces:
        raise ValueError("no node traces to check against the rails")
    for name, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.size == 0 or not np.all(np.isfinite(trace)):
            raise ValueError(f"node {name} has no finite trace")
        if trace.min() < -slack or trace.max() > vdd + slack:
            raise ValueError(f"node {name} reaches {trace.min():.3g} to {trace.max():.3g} V, outside the rails")


def agree(settled, operating, tolerance):
    """Fail unless each settled value lies within tolerance (a fraction) of its operating point.

    A core that sits on its slow near-equilibrium at the end of the window
    looks settled, so only the operating point with the enable high tells.
    """
    if not settled or set(settled) != set(operating):
        raise ValueError("the settled values and the operating point name different outputs")
    for name, value in settled.items():
        point = operating[name]
        if not np.isfinite(value) or not np.isfinite(point) or point == 0:
            raise ValueError(f"{name} has no finite, non-zero operating point to compare with")
        if abs(value - point) > tolerance * abs(point):
            raise ValueError(f"{name} settles at {value:.4g}, away from its operating point {point:.4g}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

BODY = """
vsupply   vdd 0 {{vdd}}

* enable through a kit buffer, vdd already present
* The operating point takes the enable's dc value, high, and the transient
* starts from its time-zero value, low.
ven_src   en_s 0 dc {{vdd}} pwl(0 0 {enable:.4g} 0 {rise:.4g} {{vdd}})
vpre_src  pre_s 0 {{vdd}}
xen_buf   en_s 0 0 vdd vdd en              sky130_fd_sc_hd__buf_2
xpre_buf  pre_s 0 0 vdd vdd preset         sky130_fd_sc_hd__buf_2
xpreb_inv preset 0 0 vdd vdd preset_b      sky130_fd_sc_hd__inv_2

* device under test, mid level selected
xbias     en iref_cp iref_cml iref_vco vpreset 0 0 vdd 0 bias_gen

* reference outputs into the receiving diode terminations
vm_cp     iref_cp load_cp 0
vm_cml    iref_cml load_cml 0
vm_vco    iref_vco load_vco 0
xload_cp  load_cp load_cp 0 0   sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xload_cml load_cml load_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xload_vco load_vco load_vco 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2

* preset level into the filter with the preset held
xfilter   pump_out vtune vpreset preset preset_b vdd 0 loop_filter
"""

# Gear, since trap rings by about 5% on the load currents at the 2 ns step
# and the 2% band would read that as a core still starting. The operating
# points go straight to gmin stepping (noopiter), because a plain Newton start
# overflows in the poly resistor model with mismatch at ss_cold.
CONTROL = """
option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 klu noopiter
op
{op_lets}
print {op_names}
tran {step:.3g} {stop:.4g}
wrdata {name} v(en) i(vm_cp) i(vm_cml) i(vm_vco) v(vpreset) i(vsupply) {core}
"""


def start_deck(corner, name, stop=STOP):
    body = BODY.format(enable=ENABLE_AT, rise=ENABLE_AT + EDGE)
    core = " ".join(f"v(xbias.{node})" for node in CORE)
    probes = dict(iref_cp="i(vm_cp)", iref_cml="i(vm_cml)", iref_vco="i(vm_vco)", vpreset="v(vpreset)",
                  **{node: f"v(xbias.{node})" for node in CORE})
    op_lets = "\n".join(f"let op_{key} = {probe}" for key, probe in probes.items())
    op_names = " ".join(f"op_{key}" for key in probes)
    control = CONTROL.format(step=TIME_STEP, stop=stop, name=name, core=core, op_lets=op_lets, op_names=op_names)
    return spice.deck(corner, "bias generator start-up after enable", body, control, std_cells=True)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def start_figures(t, traces, enable):
    """Worst start time over the outputs and each settled value."""
    missing = [key for key in OUTPUTS if key not in traces]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")
    times = {key: start_time(t, traces[key], enable, BAND, FINAL_SPAN) for key in OUTPUTS}
    figures = dict(start_time_us=1e6 * worst(times)[1])
    for key in OUTPUTS:
        figures[f"{key}_start_us"] = 1e6 * times[key]
    for key in OUTPUTS[:3]:
        figures[f"{key}_ua"] = 1e6 * settled_value(t, traces[key], FINAL_SPAN)
    figures["vpreset_v"] = settled_value(t, traces["vpreset"], FINAL_SPAN)
    return figures


def operating_point(values):
    """Outputs and core nodes of the enabled operating point from the log's values."""
    keys = [*OUTPUTS, *CORE]
    missing = [key for key in keys if f"op_{key}" not in values]
    if missing:
        raise spice.SimulationError(f"the operating point lacks {', '.join(missing)}")
    return {key: values[f"op_{key}"] for key in keys}


def measure_corner(corner, name="bias_start", stop=STOP):
    log = spice.run(start_deck(corner, name, stop), corner.workdir, name)
    point = operating_point(spice.measures(log))
    within_rails({key: [point[key]] for key in (*CORE, "vpreset")}, corner.vdd, RAIL_SLACK)
    t, (enable, cp, cml, vco, vpreset, supply, *core) = spice.read_wrdata(Path(corner.workdir) / name, 6 + len(CORE))
    within_rails(dict(zip(CORE, core), vpreset=vpreset), corner.vdd, RAIL_SLACK)
    traces = dict(iref_cp=cp, iref_cml=cml, iref_vco=vco, vpreset=vpreset)
    agree({key: settled_value(t, trace, FINAL_SPAN) for key, trace in traces.items()},
          {key: point[key] for key in OUTPUTS}, AGREEMENT)
    figures = start_figures(t, traces, edge_time(t, enable, corner.vdd / 2))
    figures["power_mw"] = -1e3 * corner.vdd * settled_value(t, supply, FINAL_SPAN)
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def design_corner(label, workdir, circuit=None):
    """A dev corner or crossing, with bias_gen read from circuit if given."""
    process, vdd, temp, passives, coil_q = spice.CROSSINGS.get(label, (label, None, None, None, None))
    corner = spice.dev_corner(process, CELLS, Path(workdir) / label, vdd=vdd, temp=temp,
                              passives=passives, coil_q=coil_q)
    if circuit:
        texts = [Path(circuit).read_text(), (ROOT / "circuits" / "loop_filter.spice").read_text()]
        corner.netlist.write_text("\n".join(texts))
    return corner


def main():
    parser = argparse.ArgumentParser(description="bias generator start-up bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS) + sorted(spice.CROSSINGS),
                        help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "bias_start"))
    parser.add_argument("--circuit", help="a design copy of bias_gen, for design runs")
    parser.add_argument("--stop", type=float, default=STOP, help="end of the transient (s)")
    args = parser.parse_args()
    if args.corner:
        corner = design_corner(args.corner, args.workdir, args.circuit)
    else:
        corner = spice.corner_from_env()
    for key, value in measure_corner(corner, stop=args.stop).items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"bias start bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
