# ==============================================================================
# bias.py                  Bias generator and preset bench
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamrel import spice  # noqa: E402

CELLS       = ["bias_gen", "loop_filter"]
PUMP_GAIN   = 10          # cp output at code 2 over its ibias
SETTLE_BAND = 5e-3
CROSSINGS   = {"ss_cold": ("ss", 1.71, -40), "ff_hot": ("ff", 1.71, 105)}
STEPS       = ((0.0, "0", "0"), (1.0e-6, "1", "0"), (2.0e-6, "0", "1"), (3.0e-6, "0", "0"))
STOP        = 4.0e-6


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settle_time(t, v, start, stop, band):
    """Time after start until v stays within band of its value at stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("settle_time needs matching finite traces")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the settling window falls outside the trace")
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    final = np.interp(stop, t, v)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    settled = times[outside[-1] + 1]
    if settled > start + 0.9 * (stop - start):
        raise ValueError("the trace is still moving in the last tenth of its window")
    return float(settled - start)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

BODY = """
vsupply   vdd 0 {{vdd}}
vground   vss 0 0

* control bits through kit buffers, real edges
ven_src   en_s 0 {{vdd}}
vs0_src   s0_s 0 pwl({s0})
vs1_src   s1_s 0 pwl({s1})
vpre_src  pre_s 0 {{vdd}}
xen_buf   en_s vss vss vdd vdd en          sky130_fd_sc_hd__buf_2
xs0_buf   s0_s vss vss vdd vdd s0          sky130_fd_sc_hd__buf_2
xs1_buf   s1_s vss vss vdd vdd s1          sky130_fd_sc_hd__buf_2
xpre_buf  pre_s vss vss vdd vdd preset     sky130_fd_sc_hd__buf_2
xpreb_inv preset vss vss vdd vdd preset_b   sky130_fd_sc_hd__inv_2

* device under test, loaded by the filter with preset held
xbias     en iref_cp iref_cml iref_vco vpreset s0 s1 vdd vss bias_gen
xfilter   pump_out vtune vpreset preset preset_b vdd vss loop_filter

* The operating point is found without a nodeset. At ss_cold a nodeset on va,
* vb and pg led Newton to a false point with vb above vdd and the supply
* taking current in, which no power-up transient reaches.

* reference outputs into the receiving diode terminations
vm_cp     iref_cp load_cp 0
vm_cml    iref_cml load_cml 0
vm_vco    iref_vco load_vco 0
xload_cp  load_cp load_cp vss vss   sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xload_cml load_cml load_cml vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2
xload_vco load_vco load_vco vss vss sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=29.8 ps=37.2

* filter R1 of the same geometry, read at 1 V
vr1_test  r1_a 0 1
xr1_copy  r1_a 0 vss                sky130_fd_pr__res_xhigh_po w=1.41 l=8.09
"""

CONTROL = """
option method=trap
op
let iref_cp = i(vm_cp)
let iref_cml = i(vm_cml)
let iref_vco = i(vm_vco)
let r1_current = i(vr1_test)
let supply_current = i(vsupply)
print iref_cp iref_cml iref_vco r1_current supply_current
tran 2n {stop} 0 2n uic
wrdata {name}_preset v(vpreset) v(vtune) v(xfilter.plate) i(vsupply)
"""


def pwl(levels):
    values = ["{vdd}" if level == "1" else "0" for level in levels]
    points = [f"0 {values[0]}"]
    for (time, *_), before, after in zip(STEPS[1:], values, values[1:]):
        points += [f"{time:.4g} {before}", f"{time + 1e-9:.4g} {after}"]
    return " ".join(points)


def bias_deck(corner, name):
    s0 = pwl([step[1] for step in STEPS])
    s1 = pwl([step[2] for step in STEPS])
    return spice.deck(corner, "bias generator and preset", BODY.format(s0=s0, s1=s1),
                      CONTROL.format(stop=STOP, name=name), std_cells=True)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def measure_corner(corner, name):
    log = spice.run(bias_deck(corner, name), corner.workdir, name)
    values = spice.measures(log)
    needed = ["iref_cp", "iref_cml", "iref_vco", "r1_current", "supply_current"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise spice.SimulationError(f"{name}: operating point lacks {', '.join(missing)}")
    r1 = 1.0 / abs(values["r1_current"])
    iref_cp = values["iref_cp"]

    t, (vpreset, vtune, plate, supply) = spice.read_wrdata(Path(corner.workdir) / f"{name}_preset", 4)
    figures = dict(
        iref_cp_ua=1e6 * iref_cp,
        iref_cml_ua=1e6 * values["iref_cml"],
        iref_vco_ua=1e6 * values["iref_vco"],
        r1_kohm=1e-3 * r1,
        icp_r1_v=PUMP_GAIN * iref_cp * r1,
        power_mw=1e3 * corner.vdd * abs(values["supply_current"]),
    )
    for (start, *_), (stop, *_), key in zip(STEPS, STEPS[1:] + ((STOP,),), ("mid", "low", "high", "mid_again")):
        figures[f"preset_{key}_v"] = float(np.interp(stop - 1e-9, t, vtune))
        try:
            settle = max(settle_time(t, vtune, start + 2e-9, stop - 1e-9, SETTLE_BAND),
                         settle_time(t, plate, start + 2e-9, stop - 1e-9, SETTLE_BAND))
        except ValueError:
            settle = stop - start
        figures[f"preset_{key}_settle_us"] = 1e6 * settle
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="bias generator and preset bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS) + sorted(CROSSINGS) + ["all"],
                        help="design run outside signoff")
    parser.add_argument("--workdir", default="build/bias")
    args = parser.parse_args()

    if not args.corner:
        for key, value in measure_corner(spice.corner_from_env(), "bias").items():
            print(f"{key} = {value:.4g}")
        return

    names = ["tt", "ss", "ff", *CROSSINGS] if args.corner == "all" else [args.corner]
    results = {}
    for name in names:
        process, vdd, temp = CROSSINGS.get(name, (name, None, None))
        corner = spice.dev_corner(process, CELLS, Path(args.workdir) / name, vdd=vdd, temp=temp)
        results[name] = measure_corner(corner, "bias")
        for key, value in results[name].items():
            print(f"{name}.{key} = {value:.4g}")
    if len(results) > 1:
        products = np.array([result["icp_r1_v"] for result in results.values()])
        nominal = results.get("tt", next(iter(results.values())))["icp_r1_v"]
        print(f"icp_r1_spread_pct = {100 * max(abs(products - nominal)) / nominal:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"bias bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
