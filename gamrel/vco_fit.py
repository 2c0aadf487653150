# ==============================================================================
# vco_fit.py                  Settled oscillator fit for the loop bench
# ==============================================================================
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamrel import measure, spice

LEVELS         = [spice.ROOT / "circuits" / "vco.spice"]
DIVIDER_LEVEL  = spice.ROOT / "circuits" / "divider.spice"

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

SCAN_CODES   = (0, 8, 16, 24, 31)
SCAN_STOP    = 4.0e-9            # growth from the kick, then the measured window
SCAN_FROM    = 2.0e-9
KVCO_GUESS   = 60e6              # Hz/V, places the first control voltage
SCAN_HIGH_HZ = 10e6              # scan above the settled run with the divider on, places it too
SETTLE       = 100e-9            # bias chain and amplitude at the first control voltage
HOLD         = 25e-9             # each later control voltage
WINDOW       = 10e-9             # measured end of each hold
RAMP         = 2e-9              # control steps, gentle enough for the step cap
OFFSETS      = (0.0, -0.15, 0.15)
VERIFY_HOLD  = 15e-9             # each verify level, which only feeds the pump code's counts
VERIFY_WINDOW = 8e-9
VERIFY_BAND  = 0.1               # V from the level before the reading is moved onto it
DRIFT_LIMIT  = 0.3e6             # Hz between the halves of the first measured window
KICK         = 0.05              # V a side, code scan only
MIN_SWING    = 0.2               # V differential peak of a running core

# Tank state recorded for the loop's start, relative to the vco instance
STATE_NODES  = ("outp", "outn", "xcore.gp", "xcore.gn", "vg", "vbody")
COIL_MID     = "xcoil.mid"


@dataclass
class Fit:
    code: int
    lock_v: float
    kvco: float
    drift: float
    state: dict
    amplitude: float
    common_mode: float
    verify_hz: tuple = None


# ------------------------------------------------------------------------------
# Fixture: the loop's own bias chain, loads and filter around the oscillator
# ------------------------------------------------------------------------------

def register_bits(code, vg_code, vb_code):
    """Level of every static register input of the fixture."""
    fields = [("b", code, 5), ("vg", vg_code, 4), ("vb", vb_code, 3)]
    levels = {f"{prefix}{bit}": (word >> bit) & 1 for prefix, word, count in fields for bit in range(count)}
    levels.update(en=1, s0=0, s1=0, preset=0, preset_b=1)
    return levels


def filter_instance(node):
    """The loop filter with its preset off, whatever its port list."""
    fixed = {"in": "cpout", "vtune": "vtune", "vpreset": "vpreset", "vdd": "vdd", "vss": "0"}
    names = spice.ports(spice.ROOT / "circuits" / "loop_filter.spice", "loop_filter")
    return "xlf    " + " ".join(fixed[name] if name in fixed else node[name] for name in names) + " loop_filter"


# The divider's input load alone, for the code scan and for fits that leave
# the divider out.
DIVIDER_ESTIMATE = """* divider input, estimated 25 fF a side
xdp    outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xdn    outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
"""


# The loop's divider at ratio 29 on the tank, with every latch set by .ic.
# With its clock inputs at rest the CML latches balance, and the operating
# point then took minutes a run at ff and the oscillator did not start. A set
# state gives Newton one solution.
DIVIDER_RATIO = 29
DIVIDER = """* divider at ratio {ratio}, loaded by the detectors' inputs and the route
xdiv   outp outn div {p0} {p1} {p2} {p3} iref_cml vdd 0 divider
xwdiv  div 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
"""


def divider_state(vdd):
    """Levels of the divider's latch nodes, relative to the divider instance.

    The CML latches sit at their full swing (about 0.45 V below vdd) with q1,
    q2 and m low. The level converter and each TSPC output start high, as just
    after the divider's output has risen, so its next rising edge comes about
    a whole count later. Each TSPC stage's dynamic nodes are set to agree with
    its output under a high clock: with them left to the operating point the
    outputs flipped at once and the first edge came within 1.4 ns at tt.
    """
    high, low = vdd, vdd - 0.45
    state = {}
    for true, complement, level in (("c0p", "c0n", 0), ("xcml.q2p", "xcml.q2n", 0), ("mod0", "xcml.mn", 0),
                                    ("xcml.a1p", "xcml.a1n", 1), ("xcml.a2p", "xcml.a2n", 0),
                                    ("xcml.a3p", "xcml.a3n", 0)):
        state[true] = high if level else low
        state[complement] = low if level else high
    state.update({"xconv.yp": vdd, "xconv.yn": 0.0, "clk1": vdd})
    for cell in ("xcell1", "xcell2", "xcell3"):
        state.update({f"{cell}.x1": 0.0, f"{cell}.y1": vdd, f"{cell}.q1b": 0.0,
                      f"{cell}.x2": vdd, f"{cell}.y2": 0.0, f"{cell}.q2b": vdd,
                      f"{cell}.x3": vdd, f"{cell}.y3": 0.0, f"{cell}.mb": vdd})
    state.update({"clk2": vdd, "clk3": vdd})
    return state


def unset_conditions(log):
    """Raise when ngspice ignored an .ic on a node that does not exist."""
    missing = re.findall(r"(?im)^.*IC on non-existent node.*$", log)
    if missing:
        raise spice.SimulationError(f"an initial condition names no node: {missing[0].strip()}")


def divider_conditions(vdd, instance="xdiv"):
    """.ic line of the divider's latch state under the given instance name."""
    return ".ic " + " ".join(f"v({instance}.{node})={value:.4f}" for node, value in divider_state(vdd).items())


def fixture(corner, levels, vtune_source, bank_sources=False, divider=False):
    """Supplies, bias_gen, the vco level, LO buffer and loop filter.

    Static bits sit on one kit buffer a level. With bank_sources the bank bits
    get a source and buffer each, so that a control loop can alter them. With
    divider the loop's own divider loads the tank, else its input estimate.
    """
    node = {name: ("reg_high" if level else "reg_low") for name, level in levels.items()}
    bank = ""
    if bank_sources:
        for bit in range(5):
            bank += (f"vbank{bit} bank_in{bit} 0 dc {levels[f'b{bit}'] * corner.vdd}\n"
                     f"xbank{bit} bank_in{bit} 0 0 vdig vdig b{bit} sky130_fd_sc_hd__buf_2\n")
            node[f"b{bit}"] = f"b{bit}"
    bank_nodes = " ".join(node[f"b{bit}"] for bit in range(5))
    vg_nodes = " ".join(node[f"vg{bit}"] for bit in range(4))
    vb_nodes = " ".join(node[f"vb{bit}"] for bit in range(3))
    return f"""
vsup   vdd  0 {corner.vdd}
vdig   vdig 0 {corner.vdd}

* static register levels
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2
{bank}
* bias chain of the loop
xbias  {node['en']} iref_cp iref_cml iref_vco vpreset {node['s0']} {node['s1']} vdd 0 bias_gen
xcpin  iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9

* oscillator and its buffer
xvco   outp outn vtune {bank_nodes} {vg_nodes} {vb_nodes} iref_vco vdd 0 vco
xlo    outp outn lop lon vdd 0 lo_buffer
xlop   lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlon   lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

{divider_load(corner.vdd) if divider else DIVIDER_ESTIMATE}
* control voltage into the loop filter's input through 110 Ohm of kit poly
vctl   ctl 0 {vtune_source}
xrctl  ctl cpout 0 sky130_fd_pr__res_xhigh_po w=20 l=1
{filter_instance(node)}
xwtune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ic v(outp)={0.6 * corner.vdd + KICK:.4f} v(outn)={0.6 * corner.vdd - KICK:.4f}
"""


def divider_load(vdd):
    """The divider instance at DIVIDER_RATIO on the static register levels, with its latch state."""
    ratio = DIVIDER_RATIO - 16
    bits = {f"p{bit}": "reg_high" if (ratio >> bit) & 1 else "reg_low" for bit in range(4)}
    return DIVIDER.format(ratio=DIVIDER_RATIO, **bits) + divider_conditions(vdd) + "\n"


# ------------------------------------------------------------------------------
# Frequency of a differential trace
# ------------------------------------------------------------------------------

def frequency(t, v, begin, end):
    """Mean frequency from the zero crossings of v inside [begin, end]."""
    inside = (t >= begin) & (t <= end)
    swing = float(np.max(np.abs(v[inside]))) if np.any(inside) else 0.0
    if swing < MIN_SWING:
        raise spice.SimulationError(f"{swing:.3g} V peak between {begin * 1e9:.1f} and {end * 1e9:.1f} ns; "
                                    "the oscillator is not running")
    edges = measure.crossings(t[inside], v[inside], 0.0, "both")
    if edges.size < 8:
        raise spice.SimulationError(f"{edges.size} zero crossings between {begin * 1e9:.1f} and "
                                    f"{end * 1e9:.1f} ns; the oscillator is not running")
    return (edges.size - 1) / (2 * (edges[-1] - edges[0]))


# ------------------------------------------------------------------------------
# Bank code scan at vdd/2, one ngspice process
# ------------------------------------------------------------------------------

def scan(corner, registers, time_step, workdir, codes=SCAN_CODES):
    """Frequency (Hz) of each bank code at vtune = vdd/2, a short run each after the kick."""
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"bank codes run from 0 to 31, not {codes}")
    centre = corner.vdd / 2
    levels = register_bits(codes[0], registers["vg"], registers["vb"])
    body = fixture(corner, levels, f"dc {centre:.4f}", bank_sources=True)
    body += f".ic v(vtune)={centre:.4f} v(cpout)={centre:.4f} v(xlf.plate)={centre:.4f}\n"
    runs = []
    for code in codes:
        alters = "\n".join(f"alter vbank{bit} dc = {((code >> bit) & 1) * corner.vdd}" for bit in range(5))
        runs.append(f"{alters}\ntran {time_step:.3e} {SCAN_STOP:.3e} 0 {time_step:.3e}\n"
                    f"let vd = v(outp) - v(outn)\nwrdata scan_{code}.data vd\ndestroy all")
    control = spice.LOOP_OPTIONS + "\nsave v(outp) v(outn)\n" + "\n".join(runs)
    text = spice.deck(corner, "oscillator code scan", body, control, std_cells=True, includes=LEVELS)
    spice.run(text, workdir, "vco_scan")
    found = []
    for code in codes:
        t, (vd,) = spice.read_wrdata(Path(workdir) / f"scan_{code}.data", 1)
        found.append(frequency(t, vd, SCAN_FROM, SCAN_STOP))
    return np.array(found)


def nearest_code(codes, frequencies_hz, target_hz):
    """The bank code whose frequency at vdd/2 lies nearest the target.

    Between scanned codes the tank capacitance, and so 1/f^2, is taken as
    linear in the code.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if codes.size != frequencies_hz.size or codes.size < 2:
        raise ValueError("a code choice needs at least two matching points")
    order = np.argsort(frequencies_hz)
    if np.any(np.diff(codes[order]) >= 0):
        raise ValueError("frequency does not fall as the bank code rises")
    if not frequencies_hz.min() <= target_hz <= frequencies_hz.max():
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside the bank, "
                         f"{frequencies_hz.min() / 1e9:.4f} to {frequencies_hz.max() / 1e9:.4f} GHz")
    inverse = 1 / frequencies_hz[order][::-1] ** 2
    return int(round(float(np.interp(1 / target_hz ** 2, inverse, codes[order][::-1]))))


def code_frequency(codes, frequencies_hz, code):
    """Frequency of a code between scanned ones, with 1/f^2 linear in the code."""
    inverse = np.interp(code, np.asarray(codes, dtype=float), 1 / np.asarray(frequencies_hz, dtype=float) ** 2)
    return float(1 / np.sqrt(inverse))


def first_centre(vdd, codes, frequencies_hz, code, target_hz, scan_high_hz=0.0):
    """Control voltage of the first settled run: the scan's vdd/2 moved by the target's distance at KVCO_GUESS.

    The code's frequency at vdd/2 comes from 1/f^2 linear in the code, as the
    code choice takes it. A frequency linear in the code put the middle of a
    16-code gap about 17 MHz high, and the first settled run of three scanned
    codes then missed the channel by 0.19 to 0.33 V at every corner.
    scan_high_hz is how far the short scan reads above the settled run at the
    same control voltage.
    """
    near = code_frequency(codes, frequencies_hz, code) - scan_high_hz
    return float(np.clip(vdd / 2 + (target_hz - near) / KVCO_GUESS, 0.45, vdd - 0.45))


# ------------------------------------------------------------------------------
# Settled curve of one code
# ------------------------------------------------------------------------------

def hold_windows(count, verify=0):
    """Start, measured window and end of each control voltage's hold, the verify levels last."""
    windows, start = [], 0.0
    for index in range(count + verify):
        if index >= count:
            end = start + VERIFY_HOLD
            windows.append((start, end - VERIFY_WINDOW, end))
        else:
            end = start + (SETTLE if index == 0 else HOLD)
            windows.append((start, end - WINDOW, end))
        start = end
    return windows


def tank_state(t, traces, begin, end):
    """Node voltages at the last peak of the coil current inside [begin, end].

    At that instant the coil's voltage is zero, so the operating point that a
    deck computes from these node voltages gives the coil its peak current too,
    and the tank starts on its settled orbit. At a voltage peak the same
    operating point would put the whole swing across the coil's series R.
    """
    names = list(STATE_NODES) + [COIL_MID]
    if set(traces) != set(names):
        raise ValueError(f"a tank state needs the traces {names}")
    inside = (t >= begin) & (t <= end)
    coil = traces["outp"][inside] - traces[COIL_MID][inside]
    peaks = measure.crossings(t[inside], coil, 0.0, "fall")
    if peaks.size == 0:
        raise spice.SimulationError(f"no coil current peak between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    at = float(peaks[-1])
    return {name: float(np.interp(at, t, traces[name])) for name in STATE_NODES}


def settled(corner, code, centre, registers, time_step, workdir, divider=False):
    """Frequency at a control voltage and either side of it after the bias chain has settled,
    and the tank state, amplitude and common mode in each window."""
    return settled_levels(corner, code, centre, registers, time_step, workdir, divider)[:4]


def settled_levels(corner, code, centre, registers, time_step, workdir, divider=False, verify=()):
    """settled(), then the frequency at each verify level (0.3 V and vdd - 0.3 V) in the same run."""
    vtunes = [round(centre + offset, 4) for offset in OFFSETS]
    controls = vtunes + [round(level, 4) for level in verify]
    windows = hold_windows(len(vtunes), len(verify))
    points = [f"0 {controls[0]}"]
    for (start, _, _), before, after in zip(windows[1:], controls, controls[1:]):
        points.append(f"{start:.4e} {before} {start + RAMP:.4e} {after}")
    levels = register_bits(code, registers["vg"], registers["vb"])
    body = fixture(corner, levels, f"pwl({' '.join(points)})", divider=divider)
    body += f".ic v(vtune)={vtunes[0]:.4f} v(cpout)={vtunes[0]:.4f} v(xlf.plate)={vtunes[0]:.4f}\n"
    stop = windows[-1][2]
    names = list(STATE_NODES) + [COIL_MID]
    probes = " ".join(f"v({name})" if name in ("outp", "outn") else f"v(xvco.{name})" for name in names)
    control = (spice.LOOP_OPTIONS + f"\nsave v(vtune) {probes}\n"
               f"tran {time_step:.3e} {stop:.4e} 0 {time_step:.3e}\n"
               f"wrdata vco_settle.data v(vtune) {probes}\n"
               "rusage all\n")
    text = spice.deck(corner, f"oscillator settled fit, code {code}", body, control, std_cells=True,
                      includes=LEVELS + ([DIVIDER_LEVEL] if divider else []))
    unset_conditions(spice.run(text, workdir, "vco_settle"))
    t, columns = spice.read_wrdata(Path(workdir) / "vco_settle.data", 1 + len(names))
    vtune = columns[0]
    traces = dict(zip(names, columns[1:]))
    vd = traces["outp"] - traces["outn"]

    # The filter's C1 lags each control step through R1, so the curve takes the
    # measured mean of vtune in each window, not the source's value.
    found, measured, states = [], [], []
    for (_, begin, end), target in zip(windows, vtunes):
        measured.append(measure.window_mean(t, vtune, begin, end))
        if abs(measured[-1] - target) > 10e-3:
            raise spice.SimulationError(f"code {code}: vtune reads {measured[-1]:.4f} V, not {target} V")
        found.append(frequency(t, vd, begin, end))
        inside = (t >= begin) & (t <= end)
        state = tank_state(t, traces, begin, end)
        state["amplitude"] = float(np.max(np.abs(vd[inside])))
        state["common_mode"] = measure.window_mean(t, (traces["outp"] + traces["outn"]) / 2, begin, end)
        states.append(state)

    # After a step of up to 1.2 V, R3 with C3 and the varactor (about 4 ns)
    # leaves the mean of vtune over a verify window up to about 65 mV short of
    # its level, so each reading is moved onto its level along the mean slope
    # of the two.
    readings = []
    for (_, begin, end), target in zip(windows[len(vtunes):], verify):
        level = measure.window_mean(t, vtune, begin, end)
        if abs(level - target) > VERIFY_BAND:
            raise spice.SimulationError(f"code {code}: vtune reads {level:.4f} V, not {target:.4f} V")
        readings.append((target, level, frequency(t, vd, begin, end)))
    verify_found = verify_levels(readings)

    first_end = windows[0][2]
    drift = (frequency(t, vd, first_end - WINDOW / 2, first_end)
             - frequency(t, vd, first_end - WINDOW, first_end - WINDOW / 2))
    return np.array(measured), np.array(found), float(drift), states, tuple(verify_found)


def verify_levels(readings):
    """Frequency at each verify level from (level, vtune read, frequency) pairs, along their mean slope."""
    if not readings:
        return ()
    if len(readings) != 2:
        raise ValueError("verify readings come in pairs")
    (_, low_v, low_f), (_, high_v, high_f) = readings
    if abs(high_v - low_v) < 0.1:
        raise ValueError("the verify readings lie less than 0.1 V apart")
    slope = (high_f - low_f) / (high_v - low_v)
    return tuple(float(found + slope * (target - level)) for target, level, found in readings)


def lock_voltage(vtunes, frequencies_hz, target_hz):
    """Control voltage at which one code's curve meets the target, by linear interpolation."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if vtunes.size != frequencies_hz.size or vtunes.size < 2:
        raise ValueError("a lock voltage needs at least two matching points")
    order = np.argsort(vtunes)
    vtunes, frequencies_hz = vtunes[order], frequencies_hz[order]
    if np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    if not frequencies_hz[0] <= target_hz <= frequencies_hz[-1]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside "
                         f"{frequencies_hz[0] / 1e9:.4f} to {frequencies_hz[-1] / 1e9:.4f} GHz")
    return float(np.interp(target_hz, frequencies_hz, vtunes))


def local_gain(vtunes, frequencies_hz, at):
    """Slope (Hz/V) of the segment of the curve that holds the given control voltage."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    order = np.argsort(vtunes)
    vtunes, frequencies_hz = vtunes[order], frequencies_hz[order]
    if not vtunes[0] <= at <= vtunes[-1]:
        raise ValueError(f"{at:.4f} V lies outside the fitted curve")
    segment = min(int(np.searchsorted(vtunes, at, side="right")) - 1, vtunes.size - 2)
    return float((frequencies_hz[segment + 1] - frequencies_hz[segment])
                 / (vtunes[segment + 1] - vtunes[segment]))


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

def fit(corner, target_hz, registers, time_step, workdir, divider=False, codes=SCAN_CODES, verify=False):
    """Bank code, lock voltage, Kvco and settled bias for a channel, from the loop's bias chain.

    The code scan always carries the divider's input estimate; with divider
    the settled runs carry the divider itself. With verify the run also reads
    the code at 0.3 V and vdd - 0.3 V (verify_hz), the levels asked of the
    preset. The preset buffer leaves vtune about 20 mV above the first and 10
    to 15 mV below the second, where the model bench takes its counts.
    """
    levels = (0.3, corner.vdd - 0.3) if verify else ()
    workdir = Path(workdir)
    codes = sorted(int(code) for code in codes)
    scanned = scan(corner, registers, time_step, workdir, codes)
    code = nearest_code(codes, scanned, target_hz)

    # The scan runs 4 ns from the kick with its bias chain unsettled and no
    # divider on the tank. With the divider on, the settled run read 6, 12 and
    # 13 MHz below it at the loop's channel at tt, ss and ff, so its first
    # window (plus and minus 0.15 V, about 9 MHz) missed at ss and ff and a
    # second run of 1.6 CPU minutes followed.
    centre = first_centre(corner.vdd, codes, scanned, code, target_hz, SCAN_HIGH_HZ if divider else 0.0)
    tried = []
    while True:
        vtunes, found, drift, states, verify_hz = settled_levels(corner, code, centre, registers, time_step,
                                                                 workdir, divider, levels)
        if abs(drift) > DRIFT_LIMIT:
            raise spice.SimulationError(f"code {code}: the frequency still moves by {drift / 1e6:.2f} MHz "
                                        f"over {WINDOW * 1e9 / 2:.0f} ns after {SETTLE * 1e9:.0f} ns")
        if found.min() <= target_hz <= found.max():
            break
        tried.append((code, centre))
        gain = local_gain(vtunes, found, vtunes[0])
        centre = vtunes[0] + (target_hz - found[0]) / gain
        if not 0.3 <= centre <= corner.vdd - 0.3:
            code += 1 if centre < 0.3 else -1
            centre = corner.vdd / 2
        if len(tried) == 3 or not 0 <= code <= 31:
            raise spice.SimulationError(f"no settled fit brackets {target_hz / 1e9:.4f} GHz after {tried}")
    lock = lock_voltage(vtunes, found, target_hz)
    state = dict(states[int(np.argmin(np.abs(vtunes - lock)))])
    amplitude, common_mode = state.pop("amplitude"), state.pop("common_mode")
    return Fit(code=code, lock_v=lock, kvco=local_gain(vtunes, found, lock), drift=drift,
               state=state, amplitude=amplitude, common_mode=common_mode, verify_hz=verify_hz or None)
