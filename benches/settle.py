# ==============================================================================
# settle.py                   Settling run on a behavioural oscillator and divider
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import divider as divider_bench  # noqa: E402
from benches import loop as loop_bench  # noqa: E402
from gamrel import block_fits, cosim, cpu, dtc_fit, measure, settle_models, spice, vco_fit  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

# ------------------------------------------------------------------------------
# Channel and run
# ------------------------------------------------------------------------------

REF_HZ       = 100e6
NINT         = 29
FRACTION     = 0.5
CHANNEL_HZ   = REF_HZ * (NINT + FRACTION)
PHASE_STEP   = 500e-12          # divider edge late at the first comparison
RUN_TIME     = 1.0e-6           # as the transistor loop, hold window its last 50 cycles
TIME_STEP    = 100e-12          # step cap; edges are resolved by the truncation error
FIT_STEP     = 8e-12            # the transistor loop's step, for the oscillator fit
FIRST_COUNT  = 44               # oscillator cycles to the first divider edge, about 15 ns
HOLD         = 50               # reference cycles in the hold window
EDGE         = 100e-12
SOURCE_R     = 50

REGISTERS    = dict(vg=RESET["vg"], vb=RESET["vb"], pump=RESET["pump_code"], trim=RESET["trim"], preset_level=0)
SCAN_CODES   = (8, 18, 28)      # bracket the channel's code at every corner
RUNS         = {}               # rusage counts of each transient, by run name

# The loop's options, with the operating point's gmin stepping in fixed steps.
# The dynamic stepping of the default fails on this deck and prints an error
# from a kit resistor's body expression on its way, which voids the run.
# Against a 10 ps cap the phase errors of the first 20 cycles lie within 3 ps
# at the 100 ps cap. A 1 ns cap let ngspice step back behind the co-simulator
# ("time reversal"), and chgtol=2e-16 cost three times the time points.
OPTIONS      = spice.LOOP_OPTIONS + " gminsteps=10"
CELLS        = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer", "div_cml23",
                "cml2cmos", "div_tspc23", "dtc", "pfd", "cp", "bbpd", "loop_filter", "bias_gen"]


# ------------------------------------------------------------------------------
# Lean fits at the corner
# ------------------------------------------------------------------------------

def sub_corner(corner, folder):
    return spice.Corner(corner.name, corner.vdd, corner.temp, corner.coil_q, corner.header,
                        corner.netlist, Path(corner.workdir) / folder)


def fit_oscillator(corner):
    """Settled frequency at three control voltages about the channel, with the loop's bias chain.

    Three scanned codes choose the bank code, then the settled run of
    gamrel/vco_fit.py is moved until its three points bracket the channel.
    """
    workdir = Path(corner.workdir) / "vco_fit"
    registers = dict(vg=REGISTERS["vg"], vb=REGISTERS["vb"])
    scanned = vco_fit.scan(corner, registers, FIT_STEP, workdir, codes=SCAN_CODES)
    code = vco_fit.nearest_code(SCAN_CODES, scanned, CHANNEL_HZ)
    centre = vco_fit.first_centre(corner.vdd, SCAN_CODES, scanned, code, CHANNEL_HZ)
    for _ in range(3):
        vtunes, found, drift, states, verify_hz = vco_fit.settled_levels(corner, code, centre, registers, FIT_STEP,
                                                                         workdir, verify=(0.3, corner.vdd - 0.3))
        if abs(drift) > vco_fit.DRIFT_LIMIT:
            raise spice.SimulationError(f"code {code}: the frequency still moves by {drift / 1e6:.2f} MHz "
                                        "at the end of the first hold")
        if found.min() <= CHANNEL_HZ <= found.max():
            curve = settle_models.curve(vtunes, found, CHANNEL_HZ)
            state = states[int(np.argmin(np.abs(vtunes - curve.vlock)))]
            return code, curve, state, verify_hz
        gain = vco_fit.local_gain(vtunes, found, vtunes[0])
        centre = vtunes[0] + (CHANNEL_HZ - found[0]) / gain
        if not 0.3 <= centre <= corner.vdd - 0.3:
            code += 1 if centre < 0.3 else -1
            centre = corner.vdd / 2
        if not 0 <= code <= 31:
            break
    raise spice.SimulationError(f"no settled fit brackets {CHANNEL_HZ / 1e9:.4f} GHz")


def fit_load(corner, curve, state):
    """Varactor capacitance on vtune at the lock voltage."""
    return block_fits.varactor_load(corner, curve.vlock, state["common_mode"], state["amplitude"], CHANNEL_HZ,
                                    corner.workdir)


def fit_divider(corner):
    """Counts, delay, rise and high time of the transistor divider at the channel frequency."""
    sub = sub_corner(corner, "divider_fit")
    sub.workdir.mkdir(parents=True, exist_ok=True)
    result = divider_bench.measure(sub, CHANNEL_HZ, "divider_fit")
    t, traces = spice.read_wrdata(sub.workdir / "divider_fit.txt", len(divider_bench.TRACES))
    vin, v0, v1, v2, v3, vout, *bits = traces[:10]
    half = corner.vdd / 2
    out_edges = measure.crossings(t, vout, half)[divider_bench.SKIP:]
    stages = [measure.crossings(t, vin, 0.0), measure.crossings(t, v0, 0.0), measure.crossings(t, v1, half),
              measure.crossings(t, v2, half), measure.crossings(t, v3, half), out_edges]
    settle_models.check_counts(divider_bench.periods_counted(stages),
                               divider_bench.ratios_asked(out_edges, t, bits, half, divider_bench.P_SETTLE))
    after = t > out_edges[0] - 0.5e-9
    return settle_models.divider_timing(result["delay_ps"] * 1e-12,
                                        settle_models.rise_times(t[after], vout[after], corner.vdd),
                                        settle_models.high_times(t[after], vout[after], corner.vdd))


def fit_converter(corner):
    """Fine step and tap ratio of the DTC from a few codes."""
    result = dtc_fit.sweep(sub_corner(corner, "dtc_fit"), dtc_fit.FIT_CODES, name="dtc_fit")
    codes = result.codes.astype(float)
    fine = codes < dtc_fit.FINE
    lsb = np.polyfit(codes[fine], result.rise[fine], 1)[0]
    tap = (result.rise[codes == 480][0] - result.rise[codes == 0][0]) / 15
    if lsb <= 0 or tap <= 0:
        raise spice.SimulationError("the DTC delay does not rise with its code")
    return dict(lsb=lsb, ratio=tap / lsb, gain=1 / (CHANNEL_HZ * lsb))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def register_levels(pump_code):
    """Level of each static register bit of the blocks on transistors, at the sequencer's pump code."""
    fields = [("i", pump_code, 3), ("t", REGISTERS["trim"], 5), ("s", REGISTERS["preset_level"], 2)]
    level = {f"{prefix}{bit}": value for prefix, word, count in fields for bit, value in enumerate(bits(word, count))}
    level.update(en=1, preset=0, preset_b=1, pump_on=1)
    return {name: "reg_high" if value else "reg_low" for name, value in level.items()}


def reference(vdd, first_edge):
    """Reference generator with real edges through 50 Ohm, squared by the kit cells of the loop's path.

    The loop's crystal sine has no breakpoints. At this run's 100 ps cap the
    squared edge then moved by up to 17 ps against a 10 ps cap, and ref_d by up
    to 80 ps. The corners of a pulse are breakpoints, which pin its edges.
    """
    period = 1 / REF_HZ
    start = first_edge - EDGE / 2
    if start <= 0:
        raise spice.SimulationError(f"a first reference edge at {first_edge * 1e9:.2f} ns comes before the run")
    return f"""* reference: generator with 100 ps edges and 50 Ohm, squared by kit cells
vref   refgen 0 pulse(0 {vdd} {start:.6e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.6e} {period:.6e})
rref   refgen ref_a {SOURCE_R}
xrefg  ref_a vdig 0 0 vdig vdig ref_g sky130_fd_sc_hd__and2_1
xrefb  ref_g 0 0 vdig vdig ref sky130_fd_sc_hd__buf_2
"""


def settle_body(corner, fits, ref_delay, down=False):
    """Supplies, reference, logic, the blocks on transistors and the behavioural oscillator and divider."""
    level = register_levels(fits["pump"]["code"])
    code = " ".join(f"c{bit}" for bit in range(cosim.CODE_BITS))
    trim = " ".join(level[f"t{bit}"] for bit in range(5))
    pump = " ".join(level[f"i{bit}"] for bit in range(3))
    lock = fits["curve"].vlock
    return f"""
* supplies: vsup feeds the analog blocks, vdig the logic's kit cells
vsup   vdd  0 {corner.vdd}
vdig   vdig 0 {corner.vdd}

{reference(corner.vdd, ref_delay)}

* fractional logic and divider count, released before the first divider edge
{settle_models.RESET.format(vdd=corner.vdd)}
{settle_models.logic_instance(Path(corner.workdir))}

* static register bits, one kit buffer a level
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2

* bias, with the input mirrors of the two model blocks as its loads
xbias  {level['en']} iref_cp iref_cml iref_vco vpreset {level['s0']} {level['s1']} vdd 0 bias_gen
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvref  iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 nf=30 ad=4.35 as=8.7 pd=38.7 ps=77.4

* reference path and detectors
xdtc   ref refd {code} vdd 0 dtc
xpfd   refd div {level['pump_on']} up upb dn dnb vdd 0 pfd
xbbpd  refd div early {trim} vdd 0 bbpd

* pump and filter
xcp    up upb dn dnb cpout iref_cp {pump} vdd 0 cp
xlf    cpout vtune vpreset {level['preset']} {level['preset_b']} vdd 0 loop_filter

* wire loads between blocks, as in the synthesizer
xwrefd refd 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwdiv  div  0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwtune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* behavioural oscillator and divider
{settle_models.oscillator_instance(fits['curve'], fits['divider'], fits['load'], corner.vdd)}

* start: filter at the lock voltage, detector flops cleared, no cycles counted
.ic v(vtune)={lock:.4f} v(cpout)={lock:.4f} v(xlf.plate)={lock:.4f}
.ic v(xpfd.qup)=0 v(xpfd.qdn)={corner.vdd if down else 0}
{DOWN_SET.format(vdd=corner.vdd) if down else ''}.ic v(xosc.cycles)=0
"""


# The down flop's slave latch and master set as a clocked 1 leaves them, for
# the design start that mimics the transistor loop's.
DOWN_SET = (".ic v(xpfd.xflop_dn.a_1283_21#)=0 v(xpfd.xflop_dn.a_1108_47#)={vdd} "
            "v(xpfd.xflop_dn.a_761_289#)={vdd} v(xpfd.xflop_dn.a_543_47#)=0\n")

TRACES = ["v(refd)", "v(div)", "v(vtune)", "v(xosc.cycles)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]


def settle_deck(corner, fits, ref_delay, stop, name, down=False):
    control = f"""
{OPTIONS}
save {' '.join(TRACES)}
tran {TIME_STEP:.3e} {stop:.6e} 0 {TIME_STEP:.3e}
set numdgt=12
wrdata {name}.data {' '.join(TRACES)}
rusage all
"""
    logic = Path(corner.workdir) / "settle_loop.spice"
    return spice.deck(corner, f"gamrel settling run, {name}", settle_body(corner, fits, ref_delay, down), control,
                      std_cells=True, includes=[settle_models.MODELS, logic])


def run_settle(corner, fits, ref_delay, stop, name, down=False):
    log = spice.run(settle_deck(corner, fits, ref_delay, stop, name, down), corner.workdir, name)
    RUNS[name] = spice.transient_counts(log)
    t, traces = cosim.read_trace(Path(corner.workdir) / f"{name}.data", len(TRACES))
    return t, dict(zip(["refd", "div", "vtune", "cycles", "p0", "p1", "p2", "p3"], traces))


def reference_delay(corner, fits, down=False):
    """Generator delay that puts the first ref_d edge PHASE_STEP ahead of the first divider edge."""
    divider_edge = FIRST_COUNT / CHANNEL_HZ + fits["divider"].delay
    guess = divider_edge - PHASE_STEP - 0.4e-9
    t, traces = run_settle(corner, fits, guess, divider_edge + 1e-9, "aim", down)
    ref_edges = measure.crossings(t, traces["refd"], corner.vdd / 2, "rise")
    div_edges = measure.crossings(t, traces["div"], corner.vdd / 2, "rise")
    if ref_edges.size == 0 or div_edges.size == 0:
        raise spice.SimulationError("no reference or divider edge in the aiming run")
    return guess - (PHASE_STEP - (div_edges[0] - ref_edges[0]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settle_figures(t, refd, div, vdd):
    """Phase error of each reference cycle with the loop's edge pairing, start error and hold wander."""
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
    return errors, t_ref, t_div, dict(start_error_ps=start * 1e12, hold_wander_ps=wander * 1e12)


def check_run_counts(t, traces, t_div, vdd):
    """Refuse a run whose behavioural divider counted other than the ratios the logic asked."""
    counted = settle_models.counted_cycles(t, traces["cycles"], t_div)
    asked = settle_models.asked_ratios(t, [traces[f"p{bit}"] for bit in range(4)], t_div, vdd)
    settle_models.check_counts(counted, asked)
    return counted


def compare_errors(errors, other, cycles):
    """Largest difference of two runs' phase errors over their first cycles, cycle by cycle.

    Each run's errors are taken against the mean of its own hold window, as
    well as raw, since the two runs may settle to different static offsets.
    """
    errors = np.asarray(errors, dtype=float)
    other = np.asarray(other, dtype=float)
    if min(errors.size, other.size) < max(cycles, HOLD):
        raise ValueError(f"{min(errors.size, other.size)} cycles, at least {max(cycles, HOLD)} needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(other))):
        raise ValueError("phase errors hold NaN or infinite values")
    raw = errors[:cycles] - other[:cycles]
    centred = raw - (np.mean(errors[-HOLD:]) - np.mean(other[-HOLD:]))
    worst_raw = int(np.argmax(np.abs(raw)))
    worst = int(np.argmax(np.abs(centred)))
    return dict(largest_raw_ps=float(raw[worst_raw]) * 1e12, cycle_raw=worst_raw,
                largest_ps=float(centred[worst]) * 1e12, cycle=worst)


def read_errors(path):
    """Phase errors of a phase_error.csv that the loop or settle bench wrote."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns of edge times and errors")
    return data[:, 0], data[:, 1]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default="build/settle")
    parser.add_argument("--compare", help="design run: phase_error.csv of a loop run at the same corner")
    parser.add_argument("--start-down", action="store_true",
                        help="design run: start with the PFD's down flop set, as the transistor loop starts")
    args = parser.parse_args()
    if args.corner:
        corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir).resolve() / args.corner)
    else:
        corner = spice.corner_from_env()
    workdir = Path(corner.workdir)

    cpu.start("fits")
    code, curve, state, verify_hz = fit_oscillator(corner)
    fits = dict(curve=curve, load=fit_load(corner, curve, state), divider=fit_divider(corner),
                pump=loop_bench.sequencer_pump(verify_hz))
    converter = fit_converter(corner)
    settings = cosim.FracSettings(nint=NINT, frac=FRACTION, gain=converter["gain"], ratio=converter["ratio"])
    settle_models.logic_block(workdir, settings, fits["divider"], FIRST_COUNT)

    cpu.start("aim")
    ref_delay = reference_delay(corner, fits, args.start_down)
    cpu.start("main")
    t, traces = run_settle(corner, fits, ref_delay, ref_delay + RUN_TIME, "settle", args.start_down)
    errors, t_ref, t_div, figures = settle_figures(t, traces["refd"], traces["div"], corner.vdd)
    counted = check_run_counts(t, traces, t_div, corner.vdd)
    lock_vtune = measure.window_mean(t, traces["vtune"], t_ref[-HOLD], t_ref[-1])

    cpu_figures = cpu.report()
    np.savetxt(workdir / "phase_error.csv", np.column_stack([t_ref, errors]), delimiter=",",
               header="ref_d edge time (s), divider edge minus ref_d edge (s)")

    print(f"bank_code = {code}")
    print(f"pump_code = {fits['pump']['code']}")
    print(f"fit_lock_vtune_v = {curve.vlock:.4f}")
    print(f"kvco_mhz_v = {curve.k1 / 1e6:.2f}")
    print(f"varactor_load_pf = {fits['load'] * 1e12:.4f}")
    print(f"divider_delay_ps = {fits['divider'].delay * 1e12:.2f}")
    print(f"divider_rise_ps = {fits['divider'].rise * 1e12:.2f}")
    print(f"divider_high_ns = {fits['divider'].high * 1e9:.3f}")
    print(f"dtc_lsb_ps = {converter['lsb'] * 1e12:.4f}")
    print(f"dtc_gain_steps = {converter['gain']:.3f}")
    print(f"dtc_ratio_steps = {converter['ratio']:.3f}")
    print(f"divider_periods_checked = {counted.size}")
    print(f"start_error_ps = {figures['start_error_ps']:.4f}")
    print(f"hold_wander_ps = {figures['hold_wander_ps']:.4f}")
    print(f"lock_vtune_v = {lock_vtune:.4f}")
    print(f"lock_vtune_error_mv = {(lock_vtune - curve.vlock) * 1e3:.3f}")
    print(f"cycles = {errors.size}")
    for name, counts in RUNS.items():
        print(f"{name}_points = {counts['points']:.0f}")
        print(f"{name}_iterations_per_point = {counts['iterations'] / counts['points']:.3f}")
        print(f"{name}_analysis_minutes = {counts['seconds'] / 60:.2f}")
    for name, value in cpu_figures.items():
        print(f"{name} = {value:.2f}")
    if args.compare:
        loop_times, loop_errors = read_errors(args.compare)
        cycles = int(np.count_nonzero(loop_times - loop_times[0] < 1e-6))
        found = compare_errors(errors, loop_errors, cycles)
        print(f"compare_cycles = {cycles}")
        for name, value in found.items():
            print(f"compare_{name} = {value:.4f}" if "ps" in name else f"compare_{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"settle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
