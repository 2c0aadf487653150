# ==============================================================================
# loop.py                     Whole transistor loop from a phase step
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gamrel import (block_fits, cosim, cpu, dtc_fit, extracted, logic_cosim, loop_compare, measure,  # noqa: E402
                    pump_measure, spice, vco_fit)
from gamrel_model import band  # noqa: E402
from gamrel_model.logic import ONE  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

# ------------------------------------------------------------------------------
# Channel and run
# ------------------------------------------------------------------------------

REF_HZ       = 100e6
NINT         = 29
FRACTION     = 0.5
CHANNEL_HZ   = REF_HZ * (NINT + FRACTION)
PHASE_STEP   = 500e-12          # divider edge late at the first comparison
RUN_TIME     = 1.0e-6
TIME_STEP    = 10e-12           # 34 steps a cycle at 2.95 GHz, shared with the fit
HOLD         = 50               # reference cycles in the hold window
TIMING_STOP  = 20e-9            # first divider edge, no reference
RESET_DONE   = 1.5e-9           # logic out of reset
FLAG_DELAY   = 1e-9             # logic's flag change to its buffer's output, with margin
EDGE         = 100e-12
EARLY_EDGE   = 0.5e-9           # earliest first edge, which then needs no enable
SOURCE_R     = 50

REGISTERS = dict(vg=RESET["vg"], vb=RESET["vb"], pump=RESET["pump_code"], trim=RESET["trim"], preset_level=0)
RATIO_LIMITS = (24.0, 32.0)     # fine steps a tap that the ratio register holds

# Bank codes of the oscillator fit's scan, each from its own operating point.
# Between them the tank capacitance is linear in the code, so three place the
# channel; each code costs about 20 CPU seconds, mostly its operating point.
FIT_SCAN     = (0, 16, 31)

# Pump and varactor fits for the model
PUMP_OFFSET  = 1e-9             # divider late and early by this much
PUMP_FIRST   = 2e-9
PUMP_CYCLES  = 4
PUMP_SETTLE  = 2                # cycles before the measured ones
PUMP_STEP    = 10e-12           # five steps on each 50 ps clock edge
LEVELS    = [spice.ROOT / "circuits" / name for name in ("vco.spice", "divider.spice", "synth.spice")]
RUNS      = {}                 # rusage counts of each transient, by run name
LOADED    = {}                 # time the logic takes the deck's clocks in its lock state, by run name
START_DIP = {}                 # vtune offset from the lock voltage before the first divider edge, mV
START_MEAN = 1e-9              # window of that offset, long against the 2f ripple
PUMP      = {}                 # pump code that the sequencer takes on the fitted code, and its counts
CELLS     = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer", "div_cml23",
             "cml2cmos", "div_tspc23", "dtc", "pfd", "cp", "bbpd", "loop_filter", "bias_gen"]


# ------------------------------------------------------------------------------
# Lean fits at the corner
# ------------------------------------------------------------------------------

def fit_oscillator(corner, workdir):
    """Bank code, lock voltage and Kvco for the channel, with the loop's bias chain settled
    and the loop's own divider on the tank, and the code's frequency at the verify levels."""
    registers = dict(vg=REGISTERS["vg"], vb=REGISTERS["vb"])
    return vco_fit.fit(corner, CHANNEL_HZ, registers, TIME_STEP, workdir, divider=True, codes=FIT_SCAN,
                       verify=True)


def sequencer_pump(verify_hz, fraction=FRACTION):
    """Pump code and verify counts of the sequencer's rule on the code's frequencies at 0.3 V and vdd - 0.3 V."""
    if verify_hz is None or len(verify_hz) != 2:
        raise spice.SimulationError("the oscillator fit gave no frequencies at the verify levels")
    low, high = (band.window_count(f_hz, NINT, band.VERIFY_LOG2, REF_HZ) for f_hz in verify_hz)
    return dict(code=band.pump_code(low, high, NINT, round(fraction * ONE)), count_low=low, count_high=high)


def fit_converter(corner, workdir):
    """Fine step and tap ratio of the DTC from a few codes."""
    sub = spice.Corner(corner.name, corner.vdd, corner.temp, corner.coil_q, corner.header,
                       corner.netlist, Path(workdir) / "dtc_fit")
    result = dtc_fit.sweep(sub, dtc_fit.FIT_CODES, name="dtc_fit")
    codes = result.codes.astype(float)
    fine = codes < dtc_fit.FINE
    lsb = np.polyfit(codes[fine], result.rise[fine], 1)[0]
    tap = (result.rise[codes == 480][0] - result.rise[codes == 0][0]) / 15
    if lsb <= 0 or tap <= 0:
        raise spice.SimulationError("the DTC delay does not rise with its code")
    return dict(lsb=lsb, ratio=tap / lsb, gain=1 / (CHANNEL_HZ * lsb))


PUMP_BODY = """
vsup   vdd  0 {vdd}
vdig   vdig 0 {vdd}
.param offset=0

* static register levels and the loop's bias chain, its other outputs on
* their loads' input devices
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2
xbias  reg_high iref_cp iref_cml iref_vco vpreset reg_low reg_low vdd 0 bias_gen
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvcoi  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=4.35 as=4.64 pd=34.4 ps=36.7
.nodeset v(xbias.va)=0.7 v(xbias.vb)=0.7 v(xbias.pg)={pg:.3f}

* The direct operating point failed at some levels, and gmin stepping then
* overflowed in a kit resistor's body expression. A 1 TOhm shunt on each node
* (1 pA) lets the direct solve through.
.options rshunt=1e12

* reference and divider clocks, 50 ps edges through kit poly into kit buffers
vrefs  ref_s 0 pulse(0 {vdd} {first} 50p 50p {half} {period})
vdivs  div_s 0 pulse(0 {vdd} {{{first}+offset}} 50p 50p {half} {period})
xrefr  ref_s ref_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xdivr  div_s div_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xrefb  ref_in 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2
xdivb  div_in 0 0 vdig vdig div sky130_fd_sc_hd__buf_2

* detector and pump at the loop's pump code
xpfd   ref div reg_high up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cpout iref_cp {i0} {i1} {i2} vdd 0 cp

* output held at the lock voltage by 20 pF and 150 Ohm of kit parts
vmeter cpout held 0
xholdc held 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xholdr hold held 0 sky130_fd_pr__res_high_po w=5.73 l=2
vhold  hold 0 {level:.4f}
"""


def pump_current(corner, level, workdir):
    """Pump gain (A): net charge per cycle against the divider's lateness, over plus and minus PUMP_OFFSET.

    Across both signs the overlap and the static error cancel, so this is the
    mean of the up and down currents that the loop's phase error meets.
    """
    bit = register_levels(0)
    period = 1 / REF_HZ
    body = PUMP_BODY.format(vdd=corner.vdd, pg=corner.vdd - 1, first=PUMP_FIRST, half=period / 2,
                            period=period, level=level,
                            **{f"i{k}": "reg_high" if bit[f"i{k}"] else "reg_low" for k in range(3)})
    stop = PUMP_FIRST + PUMP_CYCLES * period
    runs = "\n".join(f"alterparam offset={offset:.4g}\nreset\ntran {PUMP_STEP:.3g} {stop:.4g} 0 {PUMP_STEP:.3g}\n"
                      f"wrdata pump_{name}.data i(vmeter)" for name, offset in (("late", PUMP_OFFSET),
                                                                                ("early", -PUMP_OFFSET)))
    text = spice.deck(corner, f"pump gain at {level:.3f} V", body, "option method=trap\n" + runs,
                      std_cells=True)
    spice.run(text, workdir, "pump_gain")
    first = PUMP_FIRST + PUMP_SETTLE * period - 1e-9
    charge = {}
    for name in ("late", "early"):
        t, (current,) = spice.read_wrdata(Path(workdir) / f"pump_{name}.data", 1)
        charge[name] = pump_measure.charge_per_cycle(t, current, period, first, PUMP_CYCLES - PUMP_SETTLE)
    return pump_gain(charge["late"], charge["early"], PUMP_OFFSET)


def pump_gain(late_charge, early_charge, offset):
    """Mean pump current from the net charge a cycle with the divider late and early by offset."""
    gain = (late_charge - early_charge) / (2 * offset)
    if not (np.isfinite(gain) and 10e-6 < gain < 10e-3):
        raise ValueError(f"{gain:.3g} A is no pump current; the late charge must exceed the early one")
    return float(gain)


def fit_model(corner, start, converter, workdir):
    """Model parameters at the corner: filter parts, varactor load, pump gain, Kvco and DTC step.

    Returns the parameters and the measured values for the log.
    """
    network = block_fits.filter_network(corner.netlist, corner.header, Path(workdir) / "filter")
    network["c3_mim"] = network["c3"]
    network["varactor"] = block_fits.varactor_load(corner, start.lock_v, start.common_mode, start.amplitude,
                                                     CHANNEL_HZ, workdir)
    network["c3"] = network["c3_mim"] + network["varactor"]
    network["icp"] = pump_current(corner, start.lock_v, workdir)
    params = loop_compare.loop_params(start.kvco, network["icp"], network, converter["lsb"], converter["ratio"],
                                      REF_HZ, NINT + FRACTION)
    return params, network


def model_comparison(params, start, converter, errors):
    """The model's response to the run's starting step, and the step error (percent)."""
    return loop_compare.compare(errors, params, NINT, FRACTION, converter["gain"], converter["ratio"],
                                start.lock_v, HOLD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def register_levels(code, pump_code=None):
    """Level of each register bit held through the run, at the sequencer's pump code unless one is given."""
    fields = [("b", code, 5), ("vg", REGISTERS["vg"], 4), ("vb", REGISTERS["vb"], 3),
              ("i", PUMP["code"] if pump_code is None else pump_code, 3), ("t", REGISTERS["trim"], 5), ("s", REGISTERS["preset_level"], 2)]
    level = {f"{prefix}{bit}": value for prefix, word, count in fields for bit, value in enumerate(bits(word, count))}
    level.update(en=1, preset=0, preset_b=1, pump_on=1)
    return level


def synth_instance(code):
    """The synthesizer with each static register bit on the kit buffer of its level.

    One buffer a level, not one a bit, because the bits are static and every
    buffer costs six transistors in each time step of the longest run.
    """
    level = register_levels(code)
    ports = spice.ports(spice.ROOT / "circuits" / "synth.spice", "synth")
    fixed = {"vdd": "vdd", "vss": "0"}
    nodes = [fixed.get(port, ("reg_high" if level[port] else "reg_low") if port in level else port)
             for port in ports]
    return ("xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2\n"
            "xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2\n"
            f"xsynth {' '.join(nodes[:23])}\n+ {' '.join(nodes[23:])} synth")


def reference(vdd, first_edge):
    """Crystal sine through 50 Ohm, squared by kit cells and enabled a quarter period before first_edge.

    A sine has no breakpoints. At the corners of a pulse source the step
    restarts, and at one of them every run stopped with a time step too small
    in the core's p-well diode, somewhere between 60 and 140 ns. A first edge
    too early for the enable needs none, as the sine is still low from time
    zero until then.
    """
    period = 1 / REF_HZ
    if first_edge is None:
        source, enable = f"sin({vdd / 2} {vdd / 2} {REF_HZ:.6g} 0 0 0)", "dc 0"
    else:
        phase = -360 * ((first_edge % period) / period)
        opens = first_edge - period / 4
        source = f"sin({vdd / 2} {vdd / 2} {REF_HZ:.6g} 0 0 {phase:.6f})"
        if first_edge >= period / 4 + 0.5e-9:
            enable = f"pwl(0 0 {opens:.6e} 0 {opens + EDGE:.6e} {vdd})"
        elif first_edge >= EARLY_EDGE:
            enable = f"dc {vdd}"
        else:
            raise spice.SimulationError(f"a first reference edge at {first_edge * 1e9:.2f} ns leaves no "
                                        "room for the sine to start low")
    return f"""* reference: crystal sine with 50 Ohm, enabled and squared by kit cells
vref   refsine 0 {source}
rref   refsine ref_a {SOURCE_R}
vrefen ref_en 0 {enable}
xrefg  ref_a ref_en 0 0 vdig vdig ref_g sky130_fd_sc_hd__and2_1
xrefb  ref_g 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2
"""


def start_conditions(start):
    """.ic of the tank and its bias at the fit's settled state, synthesizer node names."""
    nodes = {name: f"xsynth.{name}" if name in ("outp", "outn") else f"xsynth.xvco.{name}"
             for name in start.state}
    return " ".join(f"v({nodes[name]})={value:.5f}" for name, value in start.state.items())


def detector_conditions(vdd):
    """.ic of both PFD flops in their cleared state, whatever their clock's level.

    Setting Q alone is undone at once by the flop's own latches, and a flop
    left set holds the pump on until the first reference edge, which pulled
    vtune from the lock voltage to near 0 V. The master holds a low and the
    slave a low, which is a state of the flop for either clock level.
    """
    nodes = {"a_543_47#": vdd, "a_761_289#": 0.0, "a_1108_47#": 0.0, "a_1283_21#": vdd}
    lines = [".ic v(xsynth.xpfd.qup)=0 v(xsynth.xpfd.qdn)=0"]
    for flop in ("xflop_up", "xflop_dn"):
        lines.append(".ic " + " ".join(f"v(xsynth.xpfd.{flop}.{node})={value:.4f}"
                                       for node, value in nodes.items()))
    return "\n".join(lines)


def logic_instance(vdd):
    """gamrel_logic on the reference, the divider and the sampler, loaded before the first divider edge.

    Its register outputs stay on the static levels of synth_instance, and its
    pump enable and lock flag drive only their buffers.
    """
    return f"""* logic, loaded with its lock registers after reset
vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})
xlogic ref refd div rst_n early p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 c8 pump_on logic_preset lock vdig 0
+ gamrel_logic_block
"""


def logic_settings(code, converter, pump_code=None):
    """Registers of the lock state: the channel, the bank code, the static pump code and the converter's words.

    The ratio register holds 24 to 32 fine steps and clamps a write beyond,
    so the fitted ratio is clamped the same way.
    """
    pump = PUMP["code"] if pump_code is None else pump_code
    ratio = float(np.clip(converter["ratio"], RATIO_LIMITS[0], RATIO_LIMITS[1]))
    return logic_cosim.LogicSettings(nint=NINT, frac=FRACTION, gain=converter["gain"], ratio=ratio, bank=code,
                                     pump_code=pump)


def logic_loaded(log):
    """Time (s) at which the logic takes the deck's clocks; it must hold the lock state then."""
    loaded, state = logic_cosim.load_report(log)
    if state != logic_cosim.STATE_LOCK:
        raise spice.SimulationError(f"the logic was loaded in state {state}, not in lock ({logic_cosim.STATE_LOCK})")
    return loaded


def check_lock_held(name, log, t, pump_on, vdd):
    """Load time of a run's logic (LOADED); the run fails if the logic left its lock state after it."""
    LOADED[name] = logic_loaded(log)
    left = left_lock(t, pump_on, vdd, LOADED[name] + FLAG_DELAY)
    if left is not None:
        raise spice.SimulationError(f"{name}: the logic left its lock state at {left * 1e9:.2f} ns")
    return LOADED[name]


def left_lock(t, pump_on, vdd, after):
    """Time at which the logic's pump enable fell after time after, or None while it holds lock."""
    falls = measure.crossings(t, pump_on, vdd / 2, "fall")
    falls = falls[falls > after]
    if np.interp(after, t, pump_on) < vdd / 2:
        return float(after)
    return float(falls[0]) if falls.size else None


def loop_body(corner, start, ref_delay):
    """Supplies, reference, register bits, logic and the synthesizer, started at the lock voltage."""
    return f"""
* supplies: vsup feeds the analog blocks, vdig the logic's kit cells
vsup   vdd  0 {corner.vdd}
vdig   vdig 0 {corner.vdd}

{reference(corner.vdd, ref_delay)}

{logic_instance(corner.vdd)}

* synthesizer, static register bits on one kit buffer a level
{synth_instance(start.code)}

* LO loads, 100 fF a side
xlop   lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlon   lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start: filter at the lock voltage, detector flops cleared, tank and bias
* at the fit's settled state at a peak of the coil current
.ic v(vtune)={start.lock_v:.4f} v(xsynth.cpout)={start.lock_v:.4f} v(xsynth.xlf.plate)={start.lock_v:.4f}
.ic {start_conditions(start)}

* detector flops cleared and the divider's latches set, output high
{detector_conditions(corner.vdd)}
{vco_fit.divider_conditions(corner.vdd, "xsynth.xdiv")}
"""


# ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the
# loop's truncation error held its step near 8.4 ps whatever the cap, while
# the fit, which has none, ran at the cap. xtrtol keeps the loop at 7 too.
TRTOL = 7


def loop_deck(corner, logic, start, ref_delay, stop, name):
    control = f"""
{spice.LOOP_OPTIONS}
set xtrtol={TRTOL}
save v(refd) v(div) v(vtune) vsup#branch v(pump_on)
tran {TIME_STEP:.3e} {stop:.6e} 0 {TIME_STEP:.3e}
wrdata {name}.data v(refd) v(div) v(vtune) vsup#branch v(pump_on)
rusage all
"""
    return spice.deck(corner, f"gamrel loop, {name}", loop_body(corner, start, ref_delay),
                      control, std_cells=True, includes=LEVELS + [logic])


def run_loop(corner, logic, start, ref_delay, stop, workdir, name):
    log = spice.run(loop_deck(corner, logic, start, ref_delay, stop, name), workdir, name)
    vco_fit.unset_conditions(log)
    RUNS[name] = spice.transient_counts(log)
    t, (refd, div, vtune, isup, pump_on) = cosim.read_trace(Path(workdir) / f"{name}.data", 5)
    check_lock_held(name, log, t, pump_on, corner.vdd)
    return t, refd, div, vtune, isup


# ------------------------------------------------------------------------------
# Phase step timing
# ------------------------------------------------------------------------------

def first_divider_edge(corner, logic, start, workdir):
    """Time of the first divider rising edge after the logic leaves reset, with no reference edge yet.

    The divider starts from its set latch state just after an output edge, so
    its first rising edge comes about a whole count later.
    """
    t, _, div, vtune, _ = run_loop(corner, logic, start, None, TIMING_STOP, workdir, "timing")
    return first_edge(t, div, vtune, corner.vdd, start.lock_v, max(RESET_DONE, LOADED["timing"]))


def first_edge(t, div, vtune, vdd, lock_v, ready=RESET_DONE):
    """First divider rising edge, after the logic is ready, and the mean vtune offset before it (START_DIP).

    A rising edge before ready would set the detector's down flop with no
    reference edge to clear it, and the logic would miss it, so it fails the run.
    """
    edges = measure.crossings(t, div, vdd / 2, "rise")
    if edges.size and edges[0] <= ready:
        raise spice.SimulationError(f"the divider rose at {edges[0] * 1e9:.2f} ns, before the logic left reset "
                                    f"and took the deck's clocks at {ready * 1e9:.2f} ns")
    if edges.size == 0:
        raise spice.SimulationError(f"the divider gave no edge in the first {TIMING_STOP * 1e9:.0f} ns")
    START_DIP["mv"] = (measure.window_mean(t, vtune, max(t[0], edges[0] - START_MEAN), edges[0]) - lock_v) * 1e3
    return float(edges[0])


def reference_delay(corner, logic, start, workdir):
    """Generator delay that puts the first ref_d edge PHASE_STEP ahead of the first divider edge."""
    divider_edge = first_divider_edge(corner, logic, start, workdir)
    guess = divider_edge - PHASE_STEP - 1.0e-9
    t, refd, div, _, _ = run_loop(corner, logic, start, guess, divider_edge + 1e-9, workdir, "aim")
    ref_edges = measure.crossings(t, refd, corner.vdd / 2, "rise")
    div_edges = measure.crossings(t, div, corner.vdd / 2, "rise")
    div_edges = div_edges[div_edges > max(RESET_DONE, LOADED["aim"])]
    if ref_edges.size == 0 or div_edges.size == 0:
        raise spice.SimulationError("no reference or divider edge in the aiming run")
    error = div_edges[0] - ref_edges[0]
    return guess - (PHASE_STEP - error)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_figures(t, refd, div, isup, vdd):
    level = vdd / 2
    t_ref = measure.crossings(t, refd, level, "rise")
    t_div = measure.crossings(t, div, level, "rise")
    if t_div.size == 0:
        raise ValueError("the divider gave no edge")
    inside = (t_ref > t_div[0] - 0.5 / REF_HZ) & (t_ref < t_div[-1] + 0.5 / REF_HZ)
    if np.count_nonzero(t_ref <= t_div[0] - 0.5 / REF_HZ) or np.count_nonzero(t_ref >= t_div[-1] + 0.5 / REF_HZ) > 1:
        raise ValueError("reference edges without divider edges: the divider started late or stopped")
    t_ref = t_ref[inside]
    errors = measure.phase_errors(t_div, t_ref)
    start, wander = measure.lock_figures(errors, HOLD)
    hold_from = t_ref[-HOLD]
    power = measure.mean_power(t, isup, vdd, hold_from, t_ref[-1])
    return errors, t_ref, dict(start_error_ps=start * 1e12, hold_wander_ps=wander * 1e12,
                               power_mw=power * 1e3, cycles=float(errors.size))


def plot(png, t_ref, errors, model, t, vtune, corner_name):
    """Phase error with the model's, and vtune averaged over each reference period to hide the 2f ripple."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bounds = np.searchsorted(t, t_ref)
    mean_vtune = [np.trapezoid(vtune[a:b], t[a:b]) / (t[b - 1] - t[a]) for a, b in zip(bounds[:-1], bounds[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(t_ref * 1e6, (errors - np.mean(errors[-HOLD:])) * 1e12, ".-", markersize=2, linewidth=0.8,
             label="transistors (schematic, DTC extracted)")
    top.plot(t_ref * 1e6, (model - np.mean(model[-HOLD:])) * 1e12, linewidth=0.8, label="model")
    top.legend(fontsize=7)
    top.axvspan(t_ref[-HOLD] * 1e6, t_ref[-1] * 1e6, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot(t_ref[:-1] * 1e6, mean_vtune, linewidth=0.9)
    bottom.set_ylabel("vtune, period mean (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"loop bench, {corner_name}, 2.95 GHz, transistors, DTC extracted; hold window shaded",
                  fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default="build/loop")
    parser.add_argument("--plot", help="PNG of the lock transient")
    args = parser.parse_args()
    if args.corner:
        corner = extracted.corner(args.corner, [cell for cell in CELLS if cell != "dtc"],
                                  Path(args.workdir).resolve() / args.corner)
    else:
        corner = spice.corner_from_env()
    workdir = corner.workdir

    cpu.start("fits")
    oscillator = fit_oscillator(corner, workdir / "vco_fit")
    PUMP.update(sequencer_pump(oscillator.verify_hz))
    converter = fit_converter(corner, workdir)
    settings = logic_settings(oscillator.code, converter)
    logic = logic_cosim.logic_block(workdir, settings)
    params, network = fit_model(corner, oscillator, converter, workdir)

    cpu.start("aim")
    ref_delay = reference_delay(corner, logic, oscillator, workdir)
    cpu.start("main")
    stop = ref_delay + RUN_TIME
    t, refd, div, vtune, isup = run_loop(corner, logic, oscillator, ref_delay, stop, workdir, "loop")
    errors, t_ref, figures = loop_figures(t, refd, div, isup, corner.vdd)
    figures["lock_vtune_error_mv"] = (measure.window_mean(t, vtune, t_ref[-HOLD], t_ref[-1])
                                      - oscillator.lock_v) * 1e3
    cpu.start("model")
    model, figures["step_error_pct"] = model_comparison(params, oscillator, converter, errors)

    cpu_figures = cpu.report()
    np.savetxt(workdir / "phase_error.csv", np.column_stack([t_ref, errors, model]), delimiter=",",
               header="ref_d edge time (s), divider edge minus ref_d edge (s), model (s)")

    print(f"bank_code = {oscillator.code}")
    print(f"lock_vtune_v = {oscillator.lock_v:.4f}")
    print(f"kvco_mhz_v = {oscillator.kvco / 1e6:.2f}")
    print(f"fit_drift_mhz = {oscillator.drift / 1e6:.4f}")
    print(f"pump_code = {PUMP['code']}")
    print(f"verify_count_low = {PUMP['count_low']}")
    print(f"verify_count_high = {PUMP['count_high']}")
    print(f"tank_amplitude_v = {oscillator.amplitude:.4f}")
    print(f"tank_common_mode_v = {oscillator.common_mode:.4f}")
    print(f"start_vtune_offset_mv = {START_DIP['mv']:.2f}")
    print(f"logic_loaded_ns = {LOADED['loop'] * 1e9:.3f}")
    print(f"dtc_lsb_ps = {converter['lsb'] * 1e12:.4f}")
    print(f"dtc_gain_steps = {converter['gain']:.3f}")
    print(f"dtc_ratio_steps = {converter['ratio']:.3f}")
    print(f"icp_ua = {network['icp'] * 1e6:.2f}")
    print(f"r1_kohm = {network['r1'] / 1e3:.3f}")
    print(f"c1_pf = {network['c1'] * 1e12:.3f}")
    print(f"c2_pf = {network['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {network['r3'] / 1e3:.3f}")
    print(f"c3_mim_pf = {network['c3_mim'] * 1e12:.4f}")
    print(f"varactor_load_pf = {network['varactor'] * 1e12:.4f}")
    for name in ("start_error_ps", "hold_wander_ps", "lock_vtune_error_mv", "step_error_pct", "power_mw",
                 "cycles"):
        print(f"{name} = {figures[name]:.4f}")
    for name, counts in RUNS.items():
        print(f"{name}_points = {counts['points']:.0f}")
        print(f"{name}_iterations_per_point = {counts['iterations'] / counts['points']:.3f}")
        print(f"{name}_analysis_minutes = {counts['seconds'] / 60:.2f}")
    for name, value in cpu_figures.items():
        print(f"{name} = {value:.2f}")
    if args.plot:
        plot(args.plot, t_ref, errors, model, t, vtune, corner.name)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
