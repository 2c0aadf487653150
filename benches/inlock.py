# ==============================================================================
# inlock.py                   Whole transistor loop started in lock
# ==============================================================================
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from gamrel import cosim, cpu, edge_count, inlock_measure, logic_cosim, measure, spice, vco_fit  # noqa: E402

# ------------------------------------------------------------------------------
# Channel and run
# ------------------------------------------------------------------------------

# The PFD holds both pump branches on for 0.5 to 1 ns after the later edge, so
# it has no dead zone. A pump that meets the static phase error row may still
# hold its zero of net charge anywhere within 20 ps, so only errors beyond that
# are judged for sign; the check is on the sign of the correction, the offset
# is the pump bench's. Every cycle is judged for its count.

# At each wrap the tap steps up by about (1 - fraction) x gain / ratio taps,
# the steps that gave ref_d a second rising edge while the code moved on the
# divider's falling edge. Fraction 0.12 steps up by four taps or more at
# every corner (gain / ratio reads 4.7 taps at ss, 5.9 at tt), with the
# second wrap in the ninth cycle; 0.3 gave only one such step at ss.
FRACTION     = 0.12
CHANNEL_HZ   = loop.REF_HZ * (loop.NINT + FRACTION)
UPWARD       = 4
TIME_STEP    = loop.TIME_STEP
PERIOD       = 1 / loop.REF_HZ
OFFSET       = 30e-12           # divider edge late at the first comparison
CYCLES       = 10               # reference cycles judged
MODULUS_READ = 2e-9             # after each divider edge, before the divider samples p
FLOOR        = 20e-12           # phase error below which a sign is not judged
AIM_EDGE     = 3e-9             # programmed reference edge of the path run
AIM_CODES    = (0, 15, 31, 480)
PATH_RUN     = 3.5e-9           # after the programmed edge, past the slowest code at ss
FIT_REACH    = 0.1              # V beyond the fitted windows that a lock voltage may lie
START_WINDOW = 2e-9             # vtune mean before the first divider edge
START_LIMIT  = 30e-3            # V from the lock voltage, 2 MHz at 64 MHz/V

CELLS = loop.CELLS
RUNS  = {}                      # rusage counts of each transient, by run name
LOADED = {}                     # time the logic takes the deck's clocks in its lock state, by run name

# Probes of the main run, with the pump's two output switches. ngspice gives a
# drain current positive when the device conducts, out of the PMOS drain and
# into the NMOS drain, so the pump's output current is the first less the second.
SWITCHES = ("@m.xsynth.xcp.xsw_up_out.msky130_fd_pr__pfet_01v8[id]",
            "@m.xsynth.xcp.xsw_dn_out.msky130_fd_pr__nfet_01v8[id]")
TAP_BITS = ("v(c5)", "v(c6)", "v(c7)", "v(c8)")
PROBES   = ("v(refd)", "v(div)", "v(vtune)", "v(xsynth.outp)", "v(xsynth.outn)",
            "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(pump_on)") + SWITCHES + TAP_BITS


# ------------------------------------------------------------------------------
# Lean oscillator fit
# ------------------------------------------------------------------------------

def fit_oscillator(corner, workdir):
    """Bank code, lock voltage and settled tank state from the code scan and one settled run.

    The loop's fit repeats the 150 ns settled run whenever its three windows
    miss the channel, which the scan's unsettled frequencies make likely. Here
    a miss of up to FIT_REACH is extrapolated along the nearest segment, and
    the tank state comes from the window nearest the lock voltage.
    """
    registers = dict(vg=loop.REGISTERS["vg"], vb=loop.REGISTERS["vb"])
    workdir = Path(workdir)
    scanned = vco_fit.scan(corner, registers, TIME_STEP, workdir)
    code = vco_fit.nearest_code(vco_fit.SCAN_CODES, scanned, CHANNEL_HZ)
    centre = vco_fit.first_centre(corner.vdd, vco_fit.SCAN_CODES, scanned, code, CHANNEL_HZ)
    for _ in range(2):
        vtunes, found, drift, states, verify_hz = vco_fit.settled_levels(corner, code, centre, registers, TIME_STEP,
                                                                         workdir, verify=(0.3, corner.vdd - 0.3))
        if abs(drift) > vco_fit.DRIFT_LIMIT:
            raise spice.SimulationError(f"code {code}: the frequency still moves by {drift / 1e6:.2f} MHz")
        lock = extend_lock(vtunes, found, CHANNEL_HZ)
        if lock is not None:
            break
        centre = float(vtunes[0] + (CHANNEL_HZ - found[0]) / vco_fit.local_gain(vtunes, found, vtunes[0]))
    else:
        raise spice.SimulationError(f"code {code}: two settled runs leave {CHANNEL_HZ / 1e9:.4f} GHz "
                                    f"more than {FIT_REACH} V away")
    state = dict(states[int(np.argmin(np.abs(vtunes - lock)))])
    amplitude, common_mode = state.pop("amplitude"), state.pop("common_mode")
    order = np.argsort(vtunes)
    at = float(np.clip(lock, vtunes[order][0], vtunes[order][-1]))
    return vco_fit.Fit(code=code, lock_v=lock, kvco=vco_fit.local_gain(vtunes, found, at), drift=drift,
                       state=state, amplitude=amplitude, common_mode=common_mode, verify_hz=verify_hz)


def extend_lock(vtunes, frequencies_hz, target_hz):
    """Lock voltage inside the fitted curve, or up to FIT_REACH beyond it along the end segment; else None."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    order = np.argsort(vtunes)
    vtunes, frequencies_hz = vtunes[order], frequencies_hz[order]
    if np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    if frequencies_hz[0] <= target_hz <= frequencies_hz[-1]:
        return vco_fit.lock_voltage(vtunes, frequencies_hz, target_hz)
    end = 0 if target_hz < frequencies_hz[0] else -2
    slope = (frequencies_hz[end + 1] - frequencies_hz[end]) / (vtunes[end + 1] - vtunes[end])
    anchor = 0 if end == 0 else -1
    lock = vtunes[anchor] + (target_hz - frequencies_hz[anchor]) / slope
    return float(lock) if abs(lock - vtunes[anchor]) <= FIT_REACH else None


# ------------------------------------------------------------------------------
# Reference path: delay to ref_d and the converter's steps
# ------------------------------------------------------------------------------

def path_deck(corner):
    """The loop's reference chain into the DTC, ref_d loaded as in the synthesizer, one run a code."""
    code_lines = "\n".join(f"vcode{bit} code_in{bit} 0 dc 0\n"
                           f"xcode{bit} code_in{bit} 0 0 vdig vdig c{bit} sky130_fd_sc_hd__buf_2"
                           for bit in range(cosim.CODE_BITS))
    codes = " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    trim = loop.bits(loop.REGISTERS["trim"], 5)
    trims = " ".join("reg_high" if level else "reg_low" for level in trim)
    body = f"""
vsup   vdd  0 {corner.vdd}
vdig   vdig 0 {corner.vdd}
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2

{loop.reference(corner.vdd, AIM_EDGE)}
* code bits on kit buffers, as the logic drives them
{code_lines}

* converter with the detectors and the wire on ref_d, divider input held low
xdtc   ref refd {codes} vdd 0 dtc
xpfd   refd reg_low reg_high up upb dn dnb vdd 0 pfd
xbbpd  refd reg_low early {trims} vdd 0 bbpd
xwrefd refd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
"""
    runs = []
    for code in AIM_CODES:
        alters = "\n".join(f"alter vcode{bit} dc = {((code >> bit) & 1) * corner.vdd}"
                           for bit in range(cosim.CODE_BITS))
        runs.append(f"{alters}\ntran {TIME_STEP:.3e} {AIM_EDGE + PATH_RUN:.4e} 0 {TIME_STEP:.3e}\n"
                    f"wrdata path_{code}.data v(ref) v(refd)\ndestroy all")
    control = spice.LOOP_OPTIONS + "\nsave v(ref) v(refd)\n" + "\n".join(runs)
    return spice.deck(corner, "reference path", body, control, std_cells=True)


def path_delays(corner, workdir):
    """Delay from the programmed reference edge to ref_d at each code of AIM_CODES."""
    spice.run(path_deck(corner), workdir, "path")
    delays = []
    for code in AIM_CODES:
        t, (_, refd) = spice.read_wrdata(Path(workdir) / f"path_{code}.data", 2)
        edges = measure.crossings(t, refd, corner.vdd / 2, "rise")
        if edges.size != 1:
            raise spice.SimulationError(f"code {code}: {edges.size} ref_d edges in the path run, 1 expected")
        delays.append(edges[0] - AIM_EDGE)
    return np.array(delays)


def converter(delays):
    """Delay at code 0, fine step and tap ratio, and the logic's gain word, from the path delays."""
    codes = np.array(AIM_CODES, dtype=float)
    fine = codes < 32
    lsb = float(np.polyfit(codes[fine], delays[fine], 1)[0])
    tap = float((delays[codes == 480][0] - delays[codes == 0][0]) / 15)
    if lsb <= 0 or tap <= 0:
        raise spice.SimulationError("the DTC delay does not rise with its code")
    return dict(delay=float(delays[0]), lsb=lsb, ratio=tap / lsb, gain=1 / (CHANNEL_HZ * lsb))


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

def inlock_body(corner, start, ref_delay):
    """The loop bench's supplies, reference, logic and synthesizer, started at the lock voltage.

    The divider starts from the loop bench's latch state, with its output
    just risen, so that its next rising edge comes a whole count after the
    logic leaves reset. Its dynamic TSPC nodes left to the operating point
    gave no operating point at ff.
    """
    return f"""
* supplies: vsup feeds the analog blocks, vdig the logic's kit cells
vsup   vdd  0 {corner.vdd}
vdig   vdig 0 {corner.vdd}

{loop.reference(corner.vdd, ref_delay)}

{loop.logic_instance(corner.vdd)}

* synthesizer, static register bits on one kit buffer a level
{loop.synth_instance(start.code)}

* LO loads, 100 fF a side
xlop   lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlon   lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start: filter at the lock voltage, tank and bias at the fit's settled state
.ic v(vtune)={start.lock_v:.4f} v(xsynth.cpout)={start.lock_v:.4f} v(xsynth.xlf.plate)={start.lock_v:.4f}
.ic {loop.start_conditions(start)}

* divider latches, output just risen
{vco_fit.divider_conditions(corner.vdd, "xsynth.xdiv")}

* detector flops cleared
{loop.detector_conditions(corner.vdd)}
"""


def inlock_deck(corner, logic, start, ref_delay, stop, name, probes):
    body = inlock_body(corner, start, ref_delay)
    control = f"""
{spice.LOOP_OPTIONS}
save {' '.join(probes)}
tran {TIME_STEP:.3e} {stop:.6e} 0 {TIME_STEP:.3e}
wrdata {name}.data {' '.join(probes)}
rusage all
"""
    return spice.deck(corner, f"gamrel in-lock loop, {name}", body, control, std_cells=True,
                      includes=loop.LEVELS + [logic])


def run_deck(corner, logic, start, ref_delay, stop, workdir, name, probes):
    log = spice.run(inlock_deck(corner, logic, start, ref_delay, stop, name, probes), workdir, name)
    vco_fit.unset_conditions(log)
    RUNS[name] = spice.transient_counts(log)
    t, traces = cosim.read_trace(Path(workdir) / f"{name}.data", len(probes))
    traces = dict(zip(probes, traces))
    LOADED[name] = loop.check_lock_held(name, log, t, traces["v(pump_on)"], corner.vdd)
    return t, traces


def first_divider_edge(corner, logic, start, workdir):
    """First divider rising edge after the logic takes the deck's clocks, with the reference held off."""
    probes = ("v(div)", "v(vtune)", "v(pump_on)")
    t, traces = run_deck(corner, logic, start, None, loop.TIMING_STOP, workdir, "timing", probes)
    edges = measure.crossings(t, traces["v(div)"], corner.vdd / 2, "rise")
    edges = edges[edges > loop.RESET_DONE]
    if edges.size and edges[0] <= LOADED["timing"]:
        raise spice.SimulationError(f"the divider rose at {edges[0] * 1e9:.2f} ns, before the logic took the "
                                    f"deck's clocks at {LOADED['timing'] * 1e9:.2f} ns")
    if edges.size == 0:
        raise spice.SimulationError(f"the divider gave no edge in the first {loop.TIMING_STOP * 1e9:.0f} ns")
    drift = measure.window_mean(t, traces["v(vtune)"], edges[0] - START_WINDOW, edges[0]) - start.lock_v
    if abs(drift) > START_LIMIT:
        raise spice.SimulationError(f"vtune sits {drift * 1e3:.1f} mV from the lock voltage before the first "
                                    "divider edge; the loop does not start in lock")
    return float(edges[0]), drift


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def pump_current(traces):
    """Pump output current into the filter from the two output switches."""
    return traces[SWITCHES[0]] - traces[SWITCHES[1]]


def figures(t, traces, vdd):
    """Counts against the moduli asked, and pump charge against phase error, over the judged cycles."""
    level = vdd / 2
    refd = measure.crossings(t, traces["v(refd)"], level, "rise")
    div = measure.crossings(t, traces["v(div)"], level, "rise")

    # The divider's edges before the first comparison come from its operating
    # point and the logic's reset, so cycles are judged from the first edge.
    div = div[div > refd[0] - PERIOD / 2]
    if div.size < CYCLES + 1 or refd.size < CYCLES:
        raise ValueError(f"{div.size} divider and {refd.size} ref_d edges; the run is too short")
    div, refd = div[:CYCLES + 1], refd[:CYCLES]

    osc = inlock_measure.oscillator_edges(t, traces["v(xsynth.outp)"], traces["v(xsynth.outn)"])
    counted, stray = inlock_measure.periods_counted(osc, div)
    bits = [traces[f"v(p{bit})"] for bit in range(4)]
    asked = inlock_measure.moduli_asked(t, bits, div, vdd, MODULUS_READ)
    count_errors, count_worst = inlock_measure.count_errors(counted, asked)

    errors, centres = inlock_measure.comparisons(refd, div[:CYCLES])
    pump = pump_current(traces)
    charges = inlock_measure.cycle_charges(t, pump, centres, PERIOD)
    judged, wrong, sign_worst = inlock_measure.wrong_signs(errors, charges, FLOOR)
    if judged == 0:
        raise ValueError(f"no comparison lies beyond {FLOOR * 1e12:.0f} ps, so no sign was judged")
    slope, zero, scatter = inlock_measure.charge_line(errors, charges)
    upward = edge_count.upward_steps(t, traces["v(refd)"], [traces[bit] for bit in TAP_BITS], vdd, UPWARD,
                                     edges=CYCLES)
    return dict(cycles=counted.size, count_cycles=counted.size, sign_cycles=judged, upward_steps=upward,
                count_errors=count_errors, count_worst=count_worst, wrong_sign=wrong,
                sign_worst_ps=sign_worst * 1e12, start_offset_ps=errors[0] * 1e12,
                latency_stray=stray, pump_gain_ua=slope * 1e6, zero_charge_ps=zero * 1e12,
                charge_scatter_ps=scatter * 1e12), errors, charges, counted, asked


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default="build/inlock")
    args = parser.parse_args()
    if args.corner:
        corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir).resolve() / args.corner)
    else:
        corner = spice.corner_from_env()
    workdir = corner.workdir

    cpu.start("fits")
    oscillator = fit_oscillator(corner, workdir / "vco_fit")
    loop.PUMP.update(loop.sequencer_pump(oscillator.verify_hz, FRACTION))
    path = converter(path_delays(corner, workdir))
    settings = dataclasses.replace(loop.logic_settings(oscillator.code, path), frac=FRACTION)
    logic = logic_cosim.logic_block(workdir, settings)

    # reference edge placed so that ref_d leads the first divider edge by OFFSET
    cpu.start("aim")
    divider_edge, start_drift = first_divider_edge(corner, logic, oscillator, workdir)
    cpu.start("main")
    ref_delay = divider_edge - OFFSET - path["delay"]
    stop = ref_delay + CYCLES * PERIOD + MODULUS_READ
    t, traces = run_deck(corner, logic, oscillator, ref_delay, stop, workdir, "inlock", PROBES)
    result, errors, charges, counted, asked = figures(t, traces, corner.vdd)
    cpu_figures = cpu.report()

    np.savetxt(workdir / "inlock_cycles.csv", np.column_stack([errors, charges, counted, asked]),
               delimiter=",", header="phase error (s), pump charge (C), periods counted, modulus asked")
    print(f"bank_code = {oscillator.code}")
    print(f"pump_code = {loop.PUMP['code']}")
    print(f"lock_vtune_v = {oscillator.lock_v:.4f}")
    print(f"kvco_mhz_v = {oscillator.kvco / 1e6:.2f}")
    print(f"dtc_delay_ps = {path['delay'] * 1e12:.2f}")
    print(f"dtc_lsb_ps = {path['lsb'] * 1e12:.4f}")
    print(f"dtc_ratio_steps = {path['ratio']:.3f}")
    print(f"start_vtune_error_mv = {start_drift * 1e3:.2f}")
    print(f"logic_loaded_ns = {LOADED['inlock'] * 1e9:.3f}")
    print(f"phase_error_min_ps = {errors.min() * 1e12:.2f}")
    print(f"phase_error_max_ps = {errors.max() * 1e12:.2f}")
    for name in ("start_offset_ps", "sign_worst_ps", "latency_stray", "pump_gain_ua", "zero_charge_ps",
                 "charge_scatter_ps"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("cycles", "count_cycles", "sign_cycles", "count_errors", "count_worst", "wrong_sign",
                 "upward_steps"):
        print(f"{name} = {result[name]}")
    for name, counts in RUNS.items():
        print(f"{name}_points = {counts['points']:.0f}")
        print(f"{name}_analysis_minutes = {counts['seconds'] / 60:.2f}")
    for name, value in cpu_figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"in-lock bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
