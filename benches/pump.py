# ==============================================================================
# pump.py                  PFD and charge pump bench with mismatch
# ==============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamrel import measure, pump_measure, spice, vco_fit  # noqa: E402

PERIOD       = 10e-9
FIRST_EDGE   = 2e-9
CYCLES       = 5
SETTLE       = 2                    # cycles before the measured ones
WIDE_OFFSET  = 1.0e-9
FINE_OFFSETS = (-50e-12, 0.0, 50e-12)
CHANNEL_HZ   = 2.95e9               # the loop bench's channel, N 29.5
REGISTERS    = dict(vg=2, vb=2)
TIME_STEP    = 8e-12                # the loop's step, so the fit's trap error is the loop's
C3_MIM       = 0.2e-12
FILTER       = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3)
LOAD_RAMP    = 0.1                  # V of vtune over the load measurement
LOAD_CYCLES  = 30
CELLS        = ["pfd", "cp", "vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer",
                "div_cml23", "cml2cmos", "div_tspc23", "loop_filter", "bias_gen"]


# ------------------------------------------------------------------------------
# Pump deck
# ------------------------------------------------------------------------------

BODY = """
vsupply   vdd 0 {{vdd}}
vground   vss 0 0
.param    offset=0

* bias fixture standing for bias_gen, 50 uA from a PMOS mirror
ifixture  fix_d 0 50u
xfix_d    fix_d fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8
xfix_m    ibias fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8

* reference and divider clocks, 50 ps edges through 1 kOhm into kit buffers
vref_src  ref_s 0 pulse(0 {{vdd}} {first}           50p 50p {half} {period})
vdiv_src  div_s 0 pulse(0 {{vdd}} {{{first}+offset}} 50p 50p {half} {period})
xref_r    ref_s ref_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xdiv_r    div_s div_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xref_buf  ref_in vss vss vdd vdd ref   sky130_fd_sc_hd__buf_2
xdiv_buf  div_in vss vss vdd vdd div   sky130_fd_sc_hd__buf_2

* pump code 2 (500 uA) from kit buffers
xcode0    vss vss vss vdd vdd i0  sky130_fd_sc_hd__buf_2
xcode1    vdd vss vss vdd vdd i1  sky130_fd_sc_hd__buf_2
xcode2    vss vss vss vdd vdd i2  sky130_fd_sc_hd__buf_2

* device under test
xpfd      ref div up upb dn dnb vdd vss          pfd
xcp       up upb dn dnb out ibias i0 i1 i2 vdd vss cp

* output held near {vout} V by 20 pF and a 150 Ohm kit resistor
vmeter    out out_h 0
xhold_c   out_h vss               sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xhold_r   hold out_h vss          sky130_fd_pr__res_high_po w=5.73 l=2
vhold     hold 0 {vout}
"""

CONTROL = """
option method=trap
foreach delta {offsets}
  alterparam offset=$delta
  reset
  tran 5p {stop} 0 5p
  wrdata {prefix}_$delta v(up) v(dn) i(vmeter)
end
"""


def pump_deck(corner, vout, offsets, prefix):
    body = BODY.format(first=FIRST_EDGE, half=PERIOD / 2, period=PERIOD, vout=f"{vout:.4f}")
    control = CONTROL.format(offsets=" ".join(f"{x:.4g}" for x in offsets),
                             stop=FIRST_EDGE + CYCLES * PERIOD, prefix=prefix)
    return spice.deck(corner, f"pump at out {vout:.3f} V", body, control, std_cells=True)


def read_offset(workdir, prefix, offset):
    path = Path(workdir) / f"{prefix}_{offset:.4g}"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    t, (up, dn, current) = spice.read_wrdata(path, 3)
    return t, up, dn, current


# ------------------------------------------------------------------------------
# One output level
# ------------------------------------------------------------------------------

def measure_level(corner, vout, name):
    offsets = (-WIDE_OFFSET, WIDE_OFFSET) + FINE_OFFSETS
    spice.run(pump_deck(corner, vout, offsets, name), corner.workdir, name)
    level = corner.vdd / 2
    first = FIRST_EDGE + SETTLE * PERIOD - 1e-9
    measured = CYCLES - SETTLE

    # up current: divider late, only up on between the two rising edges
    t, up, dn, current = read_offset(corner.workdir, name, WIDE_OFFSET)
    up_rise = measure.crossings(t, up, level, "rise")
    dn_rise = measure.crossings(t, dn, level, "rise")
    start = up_rise[up_rise > first][:2]
    stop = np.array([dn_rise[dn_rise > s][0] for s in start])
    icp_up = pump_measure.window_current(t, current, start, stop)

    # down current: divider early
    t, up, dn, current = read_offset(corner.workdir, name, -WIDE_OFFSET)
    up_rise = measure.crossings(t, up, level, "rise")
    dn_rise = measure.crossings(t, dn, level, "rise")
    start = dn_rise[dn_rise > first][:2]
    stop = np.array([up_rise[up_rise > s][0] for s in start])
    icp_dn = -pump_measure.window_current(t, current, start, stop)

    # net charge and fundamental against offset
    charges, phasors, widths = [], [], []
    for offset in FINE_OFFSETS:
        t, up, dn, current = read_offset(corner.workdir, name, offset)
        charges.append(pump_measure.charge_per_cycle(t, current, PERIOD, first, measured))
        phasors.append(pump_measure.phasor(t, current, PERIOD, first, measured))
        widths += [pump_measure.pulse_widths(t, up, level), pump_measure.pulse_widths(t, dn, level)]
    static_offset, fundamental = pump_measure.zero_charge(FINE_OFFSETS, charges, phasors)
    widths = np.concatenate(widths)

    return dict(icp_up=icp_up, icp_dn=icp_dn, static_offset=static_offset, fundamental=abs(fundamental),
                min_pulse=widths.min(), max_pulse=widths.max())


def mismatch(result):
    return 100 * (result["icp_up"] - result["icp_dn"]) / (0.5 * (result["icp_up"] + result["icp_dn"]))


# ------------------------------------------------------------------------------
# Oscillator gain and varactor load at the lock point
# ------------------------------------------------------------------------------

def load_deck(corner, fit):
    """Varactor under the fitted tank swing while vtune ramps slowly; the mean current is C dV/dt."""
    period = 1 / CHANNEL_HZ
    start, stop = 2 * period, (2 + LOAD_CYCLES) * period
    side = fit.amplitude / 2
    low, high = fit.lock_v - LOAD_RAMP / 2, fit.lock_v + LOAD_RAMP / 2
    body = f"""
vp      outp 0 sin({fit.common_mode:.4f} {side:.4f} {CHANNEL_HZ:.6g} 0 0 0)
vn      outn 0 sin({fit.common_mode:.4f} {side:.4f} {CHANNEL_HZ:.6g} 0 0 180)
vt      vtune 0 pwl(0 {low:.4f} {start:.6g} {low:.4f} {stop:.6g} {high:.4f})
xvar    outp outn vtune 0 vco_varactor
"""
    control = (f"option method=trap\ntran {period / 100:.4g} {stop:.6g} 0 {period / 100:.4g}\n"
               f"meas tran charge integ i(vt) from={start:.6g} to={stop:.6g}\n")
    return spice.deck(corner, f"varactor load at {fit.lock_v:.3f} V", body, control)


def nominal(corner):
    """The corner without its mismatch sample.

    The lock voltage and Kvco are figures of the corner, and under the drawn
    mismatch sample the oscillator fixture fails to start at ss, so the fit and
    the varactor load take the corner's nominal models.
    """
    workdir = Path(corner.workdir).resolve() / "nominal"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(re.sub(r"(?i)(MC_MM_SWITCH\s*=\s*)1", r"\g<1>0", Path(corner.header).read_text()))
    return spice.Corner(corner.name, corner.vdd, corner.temp, corner.coil_q, header,
                        Path(corner.netlist).resolve(), workdir)


def oscillator(corner):
    """Lock voltage, Kvco and varactor load on vtune for the channel at this corner."""
    corner = nominal(corner)
    fit = vco_fit.fit(corner, CHANNEL_HZ, REGISTERS, TIME_STEP, Path(corner.workdir) / "vco_fit")
    log = spice.run(load_deck(corner, fit), corner.workdir, "varactor_load")
    values = spice.measures(log)
    if "charge" not in values:
        raise spice.SimulationError("the varactor load run measured no charge")
    return fit, pump_measure.load_capacitance(-values["charge"], LOAD_RAMP)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def design_corner(name, seed, workdir):
    """A design corner, with one mismatch sample drawn where a seed is given."""
    corner = spice.dev_corner(name, CELLS, Path(workdir).resolve())
    if seed:
        text = corner.header.read_text()
        text = re.sub(r"MC_MM_SWITCH=0", "MC_MM_SWITCH=1", text)
        text = re.sub(r"\.option seed=\d+", f".option seed={seed}", text)
        corner.header.write_text(text)
    return corner


def main():
    parser = argparse.ArgumentParser(description="PFD and charge pump bench with mismatch")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample of a design run")
    parser.add_argument("--ends", action="store_true", help="design run: add 0.3 V and vdd - 0.3 V")
    parser.add_argument("--workdir", default="build/pump")
    args = parser.parse_args()
    if args.corner:
        corner = design_corner(args.corner, args.seed, Path(args.workdir) / f"{args.corner}_{args.seed}")
    else:
        corner = spice.corner_from_env()

    fit, varactor = oscillator(corner)
    levels = {"lock": fit.lock_v}
    if args.ends:
        levels.update(low=0.3, high=corner.vdd - 0.3)
    results = {key: measure_level(corner, vout, f"pump_{key}") for key, vout in levels.items()}

    for key, result in results.items():
        if key == "lock":
            continue
        print(f"icp_up_ua_{key} = {1e6 * result['icp_up']:.2f}")
        print(f"icp_dn_ua_{key} = {1e6 * result['icp_dn']:.2f}")
        print(f"mismatch_pct_{key} = {mismatch(result):.3f}")
        print(f"static_offset_ps_{key} = {1e12 * result['static_offset']:.2f}")

    lock = results["lock"]
    network = dict(FILTER, c3=C3_MIM + varactor)
    ripple = lock["fundamental"] * pump_measure.filter_transimpedance(1 / PERIOD, **network)
    print(f"lock_vtune_v = {fit.lock_v:.4f}")
    print(f"kvco_mhz_v = {fit.kvco / 1e6:.2f}")
    print(f"varactor_load_pf = {1e12 * varactor:.4f}")
    print(f"icp_up_ua = {1e6 * lock['icp_up']:.2f}")
    print(f"icp_dn_ua = {1e6 * lock['icp_dn']:.2f}")
    print(f"mismatch_pct = {mismatch(lock):.3f}")
    print(f"min_pulse_ns = {1e9 * lock['min_pulse']:.3f}")
    print(f"max_pulse_ns = {1e9 * lock['max_pulse']:.3f}")
    print(f"static_offset_ps = {1e12 * lock['static_offset']:.2f}")
    print(f"static_error_ps = {1e12 * abs(lock['static_offset']):.2f}")
    print(f"ripple_uv = {1e6 * ripple:.3f}")
    print(f"ref_spur_dbc = {pump_measure.spur_dbc(ripple, 1 / PERIOD, fit.kvco):.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
