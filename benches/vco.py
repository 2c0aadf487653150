# ==============================================================================
# vco.py                      Oscillator bench: bands, Kvco, start-up
# ==============================================================================
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import cpu, measure, spice  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

CELLS = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer"]
LEVEL = ROOT / "circuits" / "vco.spice"

# ------------------------------------------------------------------------------
# Codes and run settings
# ------------------------------------------------------------------------------

REGISTER     = dict(vg=RESET["vg"], vb=RESET["vb"])            # 0.59 V gate, 0.12 V body
KICK         = dict(vg=RESET["vg_kick"], vb=RESET["vb_kick"])  # 0.97 V gate, 0.42 V body
START_CODE   = 16                    # bank code during kick
TIME_STEP    = 6e-12                 # 50 steps a cycle at 3.3 GHz
SWEEP_GROWTH = 1.6e-9                # growth from the initial condition
STEP_LENGTH  = 1.2e-9                # one control point
STEP_SETTLE  = 0.35e-9               # control and amplitude settling
KVCO_STEP    = 0.1                   # half-width of the Kvco difference
KICK_AT      = 1e-9
TRIM_AT      = 61e-9                 # first trim step after the kick
TRIM_STEP    = 100e-9                # one code a step, as the sequencer
STARTUP_STEP = 20e-12                # 17 steps a cycle: amplitude only, trap's frequency error is no matter


def control_points(vdd):
    """Edges of the usable range and the three lock points."""
    centre = vdd / 2
    return [0.3, centre - 0.45, centre, centre + 0.45, vdd - 0.3]


def sweep_points(vdd):
    """Control points, with a pair around each lock point for Kvco."""
    centre = vdd / 2
    points = {0.3, vdd - 0.3}
    for lock in (centre - 0.45, centre, centre + 0.45):
        points |= {lock - KVCO_STEP, lock, lock + KVCO_STEP}
    return sorted(round(point, 4) for point in points)


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def logic_input(name, level):
    """A static control bit through a kit buffer."""
    return (f"v{name} in_{name} 0 dc {{{level}*vdd}}\n"
            f"xbuf_{name} in_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n")


def stepped_input(name, levels, times):
    """A control bit that steps at the given times, 50 ps edges, through a kit buffer."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for when, before, after in zip(times, levels, levels[1:]):
        points.append(f"{when:.4g} {{{before}*vdd}} {when + 50e-12:.4g} {{{after}*vdd}}")
    return (f"v{name} in_{name} 0 pwl({' '.join(points)})\n"
            f"xbuf_{name} in_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n")


def fixture(controls, vtune_source, kick_volts):
    """Supply, reference current, vtune through a kit resistor, the level and its loads."""
    return f"""
vdd     vdd 0 {{vdd}}

* reference current, stands for bias_gen
iref    refd 0 50u
xpr     refd refd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23
xpo     iref refd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.5 as=2.9 pd=12 ps=23

* control voltage through 110 Ohm, filter C3 on vtune
vtsrc   vtsrc 0 {vtune_source}
xrt     vtsrc vtune 0 sky130_fd_pr__res_xhigh_po w=20 l=1
xc3     vtune 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

{controls}
xdut    outp outn vtune b0 b1 b2 b3 b4 vg0 vg1 vg2 vg3 vb0 vb1 vb2 iref vdd 0 vco

* LO buffer with its 100 fF loads
xlo     outp outn lop lon vdd 0 lo_buffer
xlp     lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xln     lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* divider input, estimated 25 fF a side
xdp     outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xdn     outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* A small differential start on the tank shortens each run. A larger one at ff
* stalls the first time steps in the inductor current it sets.
.ic v(outp)={{0.6*vdd+{kick_volts}}} v(outn)={{0.6*vdd-{kick_volts}}}
"""


def static_controls(code, vg_code, vb_code):
    text = ""
    for bit, level in enumerate(bits(code, 5)):
        text += logic_input(f"b{bit}", level)
    for bit, level in enumerate(bits(vg_code, 4)):
        text += logic_input(f"vg{bit}", level)
    for bit, level in enumerate(bits(vb_code, 3)):
        text += logic_input(f"vb{bit}", level)
    return text


# ------------------------------------------------------------------------------
# Band sweep of one bank code
# ------------------------------------------------------------------------------

CORE_DEVICES = ["@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[id]",
                "@m.xdut.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[id]"]


def sweep_windows(count):
    """Start and end of each control step, and the part of it that is measured."""
    starts = SWEEP_GROWTH + STEP_LENGTH * np.arange(count)
    return [(start, start + STEP_SETTLE, start + STEP_LENGTH) for start in starts]


def sweep_deck(corner, code, vtunes, vg_code=REGISTER["vg"], vb_code=REGISTER["vb"], time_step=TIME_STEP):
    """Deck that steps the control voltage of one bank code through its points in one transient."""
    windows = sweep_windows(len(vtunes))
    points = [f"0 {vtunes[0]}"]
    for (start, _, _), before, after in zip(windows[1:], vtunes, vtunes[1:]):
        points.append(f"{start:.4g} {before} {start + 50e-12:.4g} {after}")
    body = fixture(static_controls(code, vg_code, vb_code), f"pwl({' '.join(points)})", 0.05)
    stop = windows[-1][2]
    plates = "".join(f"let plate_{side}{bit} = v(xdut.xbank.b{side}{bit})\nprint plate_{side}{bit}\n"
                     for bit in range(5) for side in "pn")
    control = ("op\n" + plates +
               f"save v(outp) v(outn) v(vtune) {' '.join(CORE_DEVICES)}\n"
               f"tran {time_step:.3g} {stop:.4g} {SWEEP_GROWTH - 0.2e-9:.4g} {time_step:.3g}\n"
               "let vd = v(outp) - v(outn)\n"
               f"let icore = {CORE_DEVICES[0]} + {CORE_DEVICES[1]}\n"
               f"wrdata sweep_{code}.data vd icore v(vtune)\n")
    return spice.deck(corner, f"vco band sweep, code {code}", body, control, std_cells=True,
                      includes=[LEVEL])


def check_plates(values, code, vdd):
    """Bank bottom plates at 0 V (bit on) or vdd (bit off) in the operating point."""
    for bit, level in enumerate(bits(code, 5)):
        for side in "pn":
            name = f"plate_{side}{bit}"
            if name not in values:
                raise spice.SimulationError(f"code {code}: {name} is missing from the log")
            expected = 0.0 if level else vdd
            if abs(values[name] - expected) > 0.05:
                raise spice.SimulationError(f"code {code}: false operating point, {name} at "
                                            f"{values[name]:.3f} V, not {expected:.2f} V")


def time_mean(t, values):
    """Mean over time of a trace with uneven steps."""
    return float(np.trapezoid(values, t) / (t[-1] - t[0]))


def half_cycle_frequency(t, v):
    """Frequency from every zero crossing of a differential wave, so a short window serves."""
    edges = measure.crossings(t, v, 0.0, "both")
    if edges.size < 4:
        raise spice.SimulationError(f"{edges.size} zero crossings in a control step; at least 4 are needed")
    return (edges.size - 1) / (2 * (edges[-1] - edges[0]))


def sweep_code(corner, code, vtunes, workdir, **codes):
    """Frequency (Hz) at each control voltage and the mean core current (A) of one code."""
    name = f"sweep_{code}"
    log = spice.run(sweep_deck(corner, code, vtunes, **codes), workdir, name)
    check_plates(spice.measures(log), code, corner.vdd)
    t, (vd, icore, vtune) = spice.read_wrdata(Path(workdir) / f"{name}.data", 3)
    frequencies, currents = [], []
    for (_, begin, end), target in zip(sweep_windows(len(vtunes)), vtunes):
        inside = (t >= begin) & (t <= end)
        if abs(np.mean(vtune[inside]) - target) > 10e-3:
            raise spice.SimulationError(f"code {code}: vtune not settled at {target} V")
        frequencies.append(half_cycle_frequency(t[inside], vd[inside]))
        currents.append(abs(time_mean(t[inside], icore[inside])))
    return np.array(frequencies), float(np.mean(currents))


# ------------------------------------------------------------------------------
# Start-up from rest at the kick codes, then back to the register codes
# ------------------------------------------------------------------------------

def trim_codes(kick=KICK, register=REGISTER):
    """VG and body codes after each trim step, both down one code a step to the register codes."""
    codes = [dict(kick)]
    while any(codes[-1][field] > register[field] for field in register):
        codes.append({field: max(codes[-1][field] - 1, register[field]) for field in register})
    return codes


TRIM_CODES   = trim_codes()
REGISTER_AT  = TRIM_AT + (len(TRIM_CODES) - 2) * TRIM_STEP
STARTUP_STOP = REGISTER_AT + 30e-9


def startup_deck(corner):
    controls = ""
    for bit, level in enumerate(bits(START_CODE, 5)):
        controls += logic_input(f"b{bit}", level)
    times = [KICK_AT] + [TRIM_AT + k * TRIM_STEP for k in range(len(TRIM_CODES) - 1)]
    for field, count in (("vg", 4), ("vb", 3)):
        levels = [bits(0, count)] + [bits(codes[field], count) for codes in TRIM_CODES]
        for bit in range(count):
            controls += stepped_input(f"{field}{bit}", [level[bit] for level in levels], times)
    body = fixture(controls, f"dc {corner.vdd / 2}", 0.001)
    control = (f"save v(outp) v(outn) {' '.join(CORE_DEVICES)}\n"
               f"tran {STARTUP_STEP:.3g} {STARTUP_STOP:.3g} 0 {STARTUP_STEP:.3g}\n"
               "let vd = v(outp) - v(outn)\n"
               f"let icore = {CORE_DEVICES[0]} + {CORE_DEVICES[1]}\n"
               "wrdata startup.data vd icore\n")
    return spice.deck(corner, "vco start-up", body, control, std_cells=True, includes=[LEVEL])


def envelope(t, v):
    """Peak of |v| in each half cycle, at the time of the peak."""
    edges = measure.crossings(t, v, 0.0, "both")
    times, peaks = [], []
    for start, stop in zip(edges, edges[1:]):
        inside = (t >= start) & (t < stop)
        if np.any(inside):
            k = np.argmax(np.abs(v[inside]))
            times.append(t[inside][k])
            peaks.append(abs(v[inside][k]))
    return np.array(times), np.array(peaks)


def startup_figures(t, v):
    """Start-up time to 90% of the kick amplitude, both amplitudes, and the smallest over the trim."""
    times, peaks = envelope(t, v)
    if peaks.size < 20:
        raise spice.SimulationError("start-up run shows no oscillation")
    kick_window = (times > TRIM_AT - 5e-9) & (times < TRIM_AT)
    register_window = times > STARTUP_STOP - 10e-9
    if not np.any(kick_window) or not np.any(register_window):
        raise spice.SimulationError("start-up run has no oscillation in a judged window")
    amplitude_kick = float(np.mean(peaks[kick_window]))
    amplitude_register = float(np.mean(peaks[register_window]))
    reached = np.flatnonzero((peaks >= 0.9 * amplitude_kick) & (times > KICK_AT))
    if reached.size == 0:
        raise spice.SimulationError("start-up run never reaches 90% of its amplitude")

    # a gap between half-cycle peaks means the core stopped
    trim = times >= TRIM_AT
    gaps = np.diff(times[trim])
    if trim.sum() < 20 or gaps.max() > 2 * np.median(gaps) or times[trim][-1] < STARTUP_STOP - 1e-9:
        raise spice.SimulationError("the core stops during the trim steps")
    amplitude_trim = float(np.min(peaks[trim]))
    return (times[reached[0]] - KICK_AT) * 1e9, amplitude_kick, amplitude_register, amplitude_trim


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def band_figures(vtunes, frequencies, vdd):
    """Band (fmin, fmax) over the usable control range, and Kvco (Hz/V) at the three lock points."""
    vtunes = np.round(np.asarray(vtunes, dtype=float), 4)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.size != frequencies.size:
        raise ValueError("control and frequency lists differ in length")
    usable = (vtunes >= 0.3 - 1e-6) & (vtunes <= vdd - 0.3 + 1e-6)
    if not np.any(vtunes == 0.3) or not np.any(vtunes == round(vdd - 0.3, 4)):
        raise ValueError("the sweep misses an end of the usable control range")
    kvco = []
    for lock in control_points(vdd)[1:4]:
        below = np.flatnonzero(vtunes == round(lock - KVCO_STEP, 4))
        above = np.flatnonzero(vtunes == round(lock + KVCO_STEP, 4))
        if below.size != 1 or above.size != 1:
            raise ValueError(f"no Kvco pair around {lock:.3f} V")
        kvco.append((frequencies[above[0]] - frequencies[below[0]]) / (2 * KVCO_STEP))
    band = (float(frequencies[usable].min()), float(frequencies[usable].max()))
    return band, kvco


def bench(corner, workdir):
    vdd = corner.vdd
    vtunes = sweep_points(vdd)
    bands, kvco, rows, currents = [], [], [], []
    cpu.start("bands")
    for code in range(32):
        frequencies, current = sweep_code(corner, code, vtunes, workdir)
        band, slopes = band_figures(vtunes, frequencies, vdd)
        bands.append(band)
        kvco += slopes
        rows += [(code, vtune, frequency) for vtune, frequency in zip(vtunes, frequencies)]
        currents.append(current)

    with open(Path(workdir) / "vco_bands.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "vtune_v", "f_hz"])
        writer.writerows((code, f"{vtune:.4f}", f"{frequency:.6e}") for code, vtune, frequency in rows)

    cpu.start("startup")
    spice.run(startup_deck(corner), workdir, "startup")
    t, (vd, icore) = spice.read_wrdata(Path(workdir) / "startup.data", 2)
    startup_ns, amplitude_kick, amplitude_register, amplitude_trim = startup_figures(t, vd)
    kick_window = (t > TRIM_AT - 10e-9) & (t < TRIM_AT)
    kick_current = abs(time_mean(t[kick_window], icore[kick_window]))

    f_low, f_high = measure.band_coverage(bands)
    return {
        "f_low_ghz":        f_low / 1e9,
        "f_high_ghz":       f_high / 1e9,
        "overlap_min_mhz":  measure.min_overlap(bands) / 1e6,
        "kvco_min_mhz_v":   min(kvco) / 1e6,
        "kvco_max_mhz_v":   max(kvco) / 1e6,
        "core_current_ma":  float(np.mean(currents)) * 1e3,
        "kick_current_ma":  kick_current * 1e3,
        "startup_ns":       startup_ns,
        "amplitude_kick_v": amplitude_kick,
        "amplitude_reg_v":  amplitude_register,
        "amplitude_trim_v": amplitude_trim,
    }


# ------------------------------------------------------------------------------
# Tuning-curve plot
# ------------------------------------------------------------------------------

def plot_bands(table, png, corner_name):
    """Frequency against vtune for every bank code, from a bench table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    with open(table) as rows:
        for row in csv.DictReader(rows):
            curves.setdefault(int(row["code"]), []).append((float(row["vtune_v"]), float(row["f_hz"])))
    if len(curves) != 32:
        raise ValueError(f"{table} holds {len(curves)} codes, not 32")
    figure, axes = plt.subplots(figsize=(4.8, 3.6), dpi=100)
    for code, points in sorted(curves.items()):
        vtune, frequency = np.array(sorted(points)).T
        axes.plot(vtune, frequency / 1e9, color=plt.cm.viridis(code / 31), linewidth=0.8)
    axes.axhspan(2.90, 3.04, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Bank codes 0 (top) to 31, schematic, {corner_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Oscillator bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "vco"))
    parser.add_argument("--plot", help="tuning-curve PNG drawn from this run's table")
    args = parser.parse_args()
    try:
        if args.corner:
            corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir) / args.corner)
        else:
            corner = spice.corner_from_env()
        figures = bench(corner, corner.workdir)
    except (spice.SimulationError, ValueError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        return 1
    figures.update(cpu.report())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot_bands(Path(corner.workdir) / "vco_bands.csv", args.plot, corner.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
