# ==============================================================================
# verify_preset.py            vtune under the verify presets, pump as synth wires it
# ==============================================================================
# During the band search and verify the reference and the divider keep running
# while bias_gen presets vtune. synth ties the PFD's enable to the logic's
# pump_on, which is low while preset is high, so the PFD's flops load lows,
# the pump steers its whole current into its dump node and vtune stays at the
# preset level. This run takes bias_gen, pfd, cp, loop_filter and the route
# loads from synth's own netlist, instance lines unchanged, with the varactor
# on vtune, the logic's levels on kit buffers, the preset on, the reference at
# 100 MHz and the divider at each channel's own frequency at the preset level,
# both through kit poly into kit buffers. Every channel runs at pump code 2
# (the reset code, first verify) and then at code 7 (the largest code that a
# repeated verify can run at). vtune and the PFD's up and down pulses are read
# over the last cycle of each segment; the model bench takes its verify
# counts at the vtune read at code 2.
from pathlib import Path

import numpy as np

from gamrel import block_fits, measure, spice

SYNTH        = spice.ROOT / "circuits" / "synth.spice"
SYNTH_PARTS  = ("xbias", "xpfd", "xcp", "xlf", "xwrefd", "xwdiv", "xwtune")

REF_HZ       = 100e6
EDGE         = 50e-12
FIRST_REF    = 2e-9
START        = 50e-9              # first segment's start: the preset settles from the .ic at the target
SEGMENT      = 20e-9              # two reference cycles a channel and pump code
READ_CYCLES  = 1                  # the segment's last reference cycle is read
MAX_STEP     = 1e-9
CODES        = (2, 7)
SELECT       = {"low": (1, 0), "high": (0, 1)}    # bias_gen's s0, s1 for 0.3 V and vdd - 0.3 V


def target(level, vdd):
    return {"low": 0.3, "high": vdd - 0.3}[level]


def divider_period(f_osc_hz, nint):
    """Divider period during a verify count: the logic counts at modulus nint with the fraction off."""
    if (not np.isfinite(f_osc_hz) or f_osc_hz <= 0 or isinstance(nint, (bool, np.bool_))
            or not isinstance(nint, (int, np.integer)) or nint <= 0):
        raise ValueError(f"a divider period needs a positive frequency and modulus, got {f_osc_hz!r}, {nint!r}")
    return nint / f_osc_hz


# ------------------------------------------------------------------------------
# Segments and sources
# ------------------------------------------------------------------------------

def segments(keys):
    """(key, code, start, end) of each segment: every channel at code 2, then at code 7."""
    order = [(key, code) for key in keys for code in CODES]
    return [(key, code, START + index * SEGMENT, START + (index + 1) * SEGMENT)
            for index, (key, code) in enumerate(order)]


def windows(plan):
    """Reading window of each segment, {(key, code): (start, end)}: its last READ_CYCLES reference cycles."""
    return {(key, code): (end - READ_CYCLES / REF_HZ, end) for key, code, _, end in plan}


def divider_rises(plan, periods):
    """Rising edges of the divider, each segment at its channel's period, from FIRST_REF + 1 ns."""
    rises = [FIRST_REF + 1e-9]
    stop = plan[-1][3]
    while True:
        at = rises[-1]
        period = next((periods[key] for key, _, begin, end in plan if begin <= at < end), periods[plan[0][0]])
        if at + period >= stop:
            return rises
        rises.append(at + period)


def clock_pwl(rises, highs, vdd):
    """pwl points of a clock with 50 ps edges, high for highs[i] after rise i."""
    points = ["0 0"]
    for rise, high in zip(rises, highs):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{rise + high:.6e} {vdd}",
                   f"{rise + high + EDGE:.6e} 0"]
    return " ".join(points)


def code_bit(bit, plan, vdd):
    """Pump-code bit through a kit buffer, 100 ps edges at the segment boundaries."""
    level = ((plan[0][1] >> bit) & 1) * vdd
    points = [f"0 {level:.4f}"]
    for _, code, begin, _ in plan[1:]:
        new = ((code >> bit) & 1) * vdd
        if new != level:
            points += [f"{begin:.6e} {level:.4f}", f"{begin + 100e-12:.6e} {new:.4f}"]
            level = new
    return (f"vi{bit} i{bit}_src 0 pwl({' '.join(points)})\n"
            f"xi{bit} i{bit}_src 0 0 vdig vdig i{bit} sky130_fd_sc_hd__buf_2\n")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def synth_parts(path=SYNTH):
    """synth's instance lines of bias_gen, pfd, cp, loop_filter and the route loads, unchanged."""
    _, lines = block_fits.subcircuit(path, "synth")
    found = {line.split()[0].lower(): line for line in lines}
    missing = [name for name in SYNTH_PARTS if name not in found]
    if missing:
        raise spice.SimulationError(f"synth has no instance {', '.join(missing)}")
    return "\n".join(found[name] for name in SYNTH_PARTS)


def preset_body(vdd, level, plan, periods, parts):
    s0, s1 = (("vdig" if bit else "0") for bit in SELECT[level])
    codes = "".join(code_bit(bit, plan, vdd) for bit in range(3))
    goal = target(level, vdd)
    rises = divider_rises(plan, periods)
    highs = [0.5 * (later - rise) for rise, later in zip(rises, rises[1:])] + [0.5 * (plan[-1][3] - rises[-1])]
    return f"""
vsup   vdd  0 {vdd}
vdig   vdig 0 {vdd}
vvss   vss  0 0

* the logic's levels on kit buffers: bias on, this preset level selected,
* preset on and pump_on low, as the sequencer holds them during a verify count
xen    vdig 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
xs0    {s0:4} 0 0 vdig vdig s0 sky130_fd_sc_hd__buf_2
xs1    {s1:4} 0 0 vdig vdig s1 sky130_fd_sc_hd__buf_2
xpre   vdig 0 0 vdig vdig preset sky130_fd_sc_hd__buf_2
xpreb  0    0 0 vdig vdig preset_b sky130_fd_sc_hd__buf_2
xpon   0    0 0 vdig vdig pump_on sky130_fd_sc_hd__buf_2
{codes}
* reference at 100 MHz and divider at each channel's own frequency at this
* preset level, 50 ps edges through kit poly into kit buffers
vrefs  ref_s 0 pulse(0 {vdd} {FIRST_REF:.4g} {EDGE:.3g} {EDGE:.3g} {0.5 / REF_HZ - EDGE:.6e} {1 / REF_HZ:.6e})
vdivs  div_s 0 pwl({clock_pwl(rises, highs, vdd)})
xrefr  ref_s ref_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xdivr  div_s div_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xrefb  ref_in 0 0 vdig vdig refd sky130_fd_sc_hd__buf_2
xdivb  div_in 0 0 vdig vdig div sky130_fd_sc_hd__buf_2

* bias_gen, pfd, cp, loop_filter and route loads, as synth wires them
{parts}
.nodeset v(xbias.va)=0.7 v(xbias.vb)=0.7 v(xbias.pg)={vdd - 1:.3f}

* bias_gen's other outputs on their loads' input devices
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvcoi  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.64 pd=34.4 ps=36.7

* varactor on vtune; the tank sides rest at the core's common mode through kit poly
xvar   tank tank vtune 0 vco_varactor
vtank  tank_src 0 {0.6 * vdd:.4f}
xrtank tank_src tank 0 sky130_fd_pr__res_xhigh_po w=20 l=1

* The free operating point of the preset buffer at the low level is not the
* circuit's (2.3 V on vpreset), so the run starts the filter at the level.
.ic v(vtune)={goal:.4f} v(cpout)={goal:.4f} v(xlf.plate)={goal:.4f} v(vpreset)={goal:.4f}
"""


def preset_deck(corner, level, plan, periods, name, parts):
    control = f"""
option method=trap
tran {MAX_STEP:.3g} {plan[-1][3] + 1e-9:.6e} 0 {MAX_STEP:.3g}
wrdata {name}.data v(vtune) v(up) v(dn)
"""
    return spice.deck(corner, f"vtune under the {level} verify preset, pump as synth wires it",
                      preset_body(corner.vdd, level, plan, periods, parts), control, std_cells=True)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def window_means(t, trace, spans):
    """Time-weighted mean of a trace over each (start, end) span, {key: mean}."""
    return {key: measure.window_mean(t, trace, start, end) for key, (start, end) in spans.items()}


def pulses(t, trace, vdd, spans):
    """Count of rising crossings of vdd/2 in each span, {key: count}."""
    rises = measure.crossings(t, trace, vdd / 2, "rise")
    first, last = float(np.asarray(t, dtype=float)[0]), float(np.asarray(t, dtype=float)[-1])
    for start, end in spans.values():
        if not first <= start < end <= last:
            raise ValueError(f"window {start:.3g} to {end:.3g} s lies outside the run")
    return {key: int(np.count_nonzero((rises >= start) & (rises < end))) for key, (start, end) in spans.items()}


def read_run(path, vdd, plan):
    """{(key, code): dict(vtune_v, up_pulses, dn_pulses)} from one run's wrdata file."""
    t, (vtune, up, dn) = spice.read_wrdata(path, 3)
    spans = windows(plan)
    vt = window_means(t, vtune, spans)
    ups, dns = pulses(t, up, vdd, spans), pulses(t, dn, vdd, spans)
    return {key: dict(vtune_v=vt[key], up_pulses=ups[key], dn_pulses=dns[key]) for key in spans}


def verify_presets(corner, cases, workdir, levels=tuple(SELECT)):
    """vtune and PFD pulses under each verify preset in levels, one run a level.

    cases maps a channel key to dict(low=f_osc_hz, high=f_osc_hz, nint=n):
    the channel's oscillator frequency at each preset level on its bank code
    and its modulus. Returns {key: {level: {code: readings}}}.
    """
    if not levels or any(level not in SELECT for level in levels):
        raise ValueError(f"preset levels must be taken from {', '.join(SELECT)}, got {levels!r}")
    plan = segments(list(cases))
    parts = synth_parts()
    result = {key: {} for key in cases}
    for level in levels:
        name = f"verify_{level}"
        periods = {key: divider_period(case[level], case["nint"]) for key, case in cases.items()}
        spice.run(preset_deck(corner, level, plan, periods, name, parts), workdir, name)
        readings = read_run(Path(workdir) / f"{name}.data", corner.vdd, plan)
        for key in cases:
            result[key][level] = {code: readings[key, code] for code in CODES}
    return result


def reading_figures(presets):
    """{name: value}: vtune and PFD pulses of each channel, level and pump code, and verify_pulses, their total."""
    figures = {}
    total = 0
    for key, by_level in presets.items():
        for level, by_code in by_level.items():
            for code, reading in by_code.items():
                count = reading["up_pulses"] + reading["dn_pulses"]
                figures[f"verify_vtune_v_{key}_{level}_code{code}"] = reading["vtune_v"]
                figures[f"verify_pulses_{key}_{level}_code{code}"] = count
                total += count
    figures["verify_pulses"] = total
    return figures
