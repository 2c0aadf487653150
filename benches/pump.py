# ==============================================================================
# pump.py                  PFD and charge pump bench
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamrel import measure, spice  # noqa: E402

PERIOD       = 10e-9
FIRST_EDGE   = 2e-9
CYCLES       = 5
WIDE_OFFSET  = 1.0e-9
FINE_OFFSETS = (-40e-12, 0.0, 40e-12)
CELLS        = ["pfd", "cp"]
KVCO_LIMIT   = 79e6       # top of the held oscillator gain window, Hz/V
FILTER       = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3, c3=0.3e-12)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_current(t, current, start, stop):
    """Mean current over the middle half of each (start, stop) window."""
    t, current = measure._trace(t, current)
    start = measure._finite(start, "window starts")
    stop = measure._finite(stop, "window stops")
    if start.size == 0 or start.size != stop.size:
        raise ValueError("window starts and stops must pair up")
    if np.any(stop <= start):
        raise ValueError("a window stops before it starts")
    means = []
    for begin, end in zip(start, stop):
        quarter = (end - begin) / 4
        inside = (t >= begin + quarter) & (t <= end - quarter)
        if inside.sum() < 3:
            raise ValueError("too few samples inside a current window")
        means.append(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return float(np.mean(means))


def charge_per_cycle(t, current, period, first, cycles):
    """Mean net charge over whole periods starting at first."""
    t, current = measure._trace(t, current)
    if cycles < 1 or first < t[0] or first + cycles * period > t[-1] + 1e-15:
        raise ValueError("the charge window falls outside the trace")
    last = first + cycles * period
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    return float(np.trapezoid(np.interp(grid, t, current), grid) / cycles)


def zero_offset(offsets, charges):
    """Phase offset at which the straight-line fit of charge against offset crosses zero."""
    offsets = measure._finite(offsets, "offsets")
    charges = measure._finite(charges, "charges")
    if offsets.size < 2 or offsets.size != charges.size:
        raise ValueError("need at least 2 offsets, each with a charge")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError("net charge does not rise with the reference lead")
    return float(-intercept / slope)


def harmonic(t, current, period, first, cycles):
    """Amplitude of the current's component at 1 / period, over whole periods from first."""
    t, current = measure._trace(t, current)
    last = first + cycles * period
    if cycles < 1 or first < t[0] or last > t[-1] + 1e-15:
        raise ValueError("the harmonic window falls outside the trace")
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    phasor = np.trapezoid(np.interp(grid, t, current) * np.exp(-2j * np.pi * grid / period), grid)
    return float(2 * abs(phasor) / (cycles * period))


def filter_transimpedance(f, r1, c1, c2, r3, c3):
    """vtune over the pump current for the filter network at frequency f."""
    s = 2j * np.pi * f
    branch_zero = r1 + 1 / (s * c1)
    branch_pole = r3 + 1 / (s * c3)
    z_in = 1 / (s * c2 + 1 / branch_zero + 1 / branch_pole)
    return abs(z_in / (s * c3 * branch_pole))


def spur_dbc(amplitude, f_ref, kvco):
    """Sideband of a sinusoidal vtune ripple of the given amplitude, narrowband FM."""
    if amplitude < 0 or f_ref <= 0 or kvco <= 0:
        raise ValueError("spur needs a non-negative ripple and positive frequency and gain")
    return float(20 * np.log10(max(kvco * amplitude / (2 * f_ref), 1e-30)))


def pulse_widths(t, v, level):
    """Widths of the complete high pulses of v."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


# ------------------------------------------------------------------------------
# Deck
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
option {options}
foreach delta {offsets}
  alterparam offset=$delta
  reset
  tran 5p {stop} 0 5p
  wrdata {prefix}_$delta v(up) v(dn) i(vmeter) v(xcp.dump) v(out)
end
"""


def pump_deck(corner, vout, offsets, prefix):
    body = BODY.format(first=FIRST_EDGE, half=PERIOD / 2, period=PERIOD, vout=f"{vout:.4f}")
    control = CONTROL.format(options="method=trap", offsets=" ".join(f"{x:.4g}" for x in offsets),
                             stop=FIRST_EDGE + CYCLES * PERIOD, prefix=prefix)
    return spice.deck(corner, f"pump at out {vout:.2f} V", body, control, std_cells=True)


def read_offset(workdir, prefix, offset):
    path = Path(workdir) / f"{prefix}_{offset:.4g}"
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    t, (up, dn, current, dump, out) = spice.read_wrdata(path, 5)
    return t, up, dn, current, dump, out


# ------------------------------------------------------------------------------
# One output level
# ------------------------------------------------------------------------------

def measure_level(corner, vout, name):
    offsets = (-WIDE_OFFSET, WIDE_OFFSET) + FINE_OFFSETS
    spice.run(pump_deck(corner, vout, offsets, name), corner.workdir, name)
    level = corner.vdd / 2
    settle = FIRST_EDGE + 2 * PERIOD - 1e-9

    # up current: divider late, only up on between the two rising edges
    t, up, dn, current, _, _ = read_offset(corner.workdir, name, WIDE_OFFSET)
    up_rise = measure.crossings(t, up, level, "rise")
    dn_rise = measure.crossings(t, dn, level, "rise")
    start = up_rise[up_rise > settle][:2]
    stop = np.array([dn_rise[dn_rise > s][0] for s in start])
    icp_up = window_current(t, current, start, stop)

    # down current: divider early
    t, up, dn, current, _, _ = read_offset(corner.workdir, name, -WIDE_OFFSET)
    up_rise = measure.crossings(t, up, level, "rise")
    dn_rise = measure.crossings(t, dn, level, "rise")
    start = dn_rise[dn_rise > settle][:2]
    stop = np.array([up_rise[up_rise > s][0] for s in start])
    icp_dn = -window_current(t, current, start, stop)

    # net charge against offset, pulse widths at zero offset
    charges = []
    for offset in FINE_OFFSETS:
        t, up, dn, current, _, _ = read_offset(corner.workdir, name, offset)
        charges.append(charge_per_cycle(t, current, PERIOD, settle, CYCLES - 2))
        if offset == 0.0:
            widths = np.concatenate([pulse_widths(t, up, level), pulse_widths(t, dn, level)])
            ripple = harmonic(t, current, PERIOD, settle, CYCLES - 2) * \
                filter_transimpedance(1 / PERIOD, **FILTER)
    static_error = zero_offset(np.array(FINE_OFFSETS), np.array(charges))

    return dict(icp_up=icp_up, icp_dn=icp_dn, static_error=static_error, min_pulse=widths.min(),
                max_pulse=widths.max(), ripple=ripple)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="PFD and charge pump bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default="build/pump")
    args = parser.parse_args()
    if args.corner:
        corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir) / args.corner)
    else:
        corner = spice.corner_from_env()

    # A signoff run measures at vdd/2 only, where the lock point sits. Design runs add
    # the two compliance ends.
    levels = {"mid": corner.vdd / 2}
    if args.corner:
        levels = {"low": 0.3, "mid": corner.vdd / 2, "high": corner.vdd - 0.3}
    results = {key: measure_level(corner, vout, f"pump_{key}") for key, vout in levels.items()}

    for key, result in results.items():
        print(f"icp_up_ua_{key} = {1e6 * result['icp_up']:.2f}")
        print(f"icp_dn_ua_{key} = {1e6 * result['icp_dn']:.2f}")
        print(f"mismatch_pct_{key} = {mismatch(result):.3f}")
        print(f"static_error_ps_{key} = {1e12 * result['static_error']:.2f}")

    mid = results["mid"]
    print(f"icp_up_ua = {1e6 * mid['icp_up']:.2f}")
    print(f"icp_dn_ua = {1e6 * mid['icp_dn']:.2f}")
    print(f"mismatch_pct = {max(abs(mismatch(result)) for result in results.values()):.3f}")
    print(f"min_pulse_ns = {1e9 * min(result['min_pulse'] for result in results.values()):.3f}")
    print(f"max_pulse_ns = {1e9 * max(result['max_pulse'] for result in results.values()):.3f}")
    print(f"static_error_ps = {1e12 * abs(mid['static_error']):.2f}")
    print(f"ripple_uv = {1e6 * mid['ripple']:.3f}")
    print(f"ref_spur_dbc = {spur_dbc(mid['ripple'], 1 / PERIOD, KVCO_LIMIT):.2f}")


def mismatch(result):
    return 100 * (result["icp_up"] - result["icp_dn"]) / (0.5 * (result["icp_up"] + result["icp_dn"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
