# ==============================================================================
# jitter.py                   Noise sources of the jitter estimate
# ==============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from gamrel import measure, spice, vco_fit  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

BOLTZMANN    = 1.380649e-23
BAND_HZ      = (10e3, 50e6)
GRID_POINTS  = 41
NOISE_SWEEP  = "dec 5 1e4 1e10"

# Oscillator kicks
KICKS        = 20
KICK_CHARGE  = 40e-15            # C, about 2% of the tank's charge swing at tt
KICK_WIDTH   = 20e-12            # triangle base, a sixteenth of a cycle
KICK_FROM    = 6e-9              # amplitude within 3% of its final value
KICK_CYCLES  = 5.618             # cycles between kicks, spreads the phases
STEPS        = 50                # time steps a cycle, both runs
SETTLED      = 0.5e-9            # amplitude recovery after a kick
PHASES       = 12                # bias points over the cycle for the core's noise

# Reference, an assumption about the crystal oscillator, not a measurement
REF_FLOOR    = -150.0            # dBc/Hz
REF_1KHZ     = -130.0            # dBc/Hz at 1 kHz, falling 10 dB a decade

# Pump: broadband level that folds at the reference rate
REF_HZ_WHITE = 100e6

# Edge-path stages of the DTC and divider
DTC_CODE     = 256
DIV_RATIO    = 29
REF_RISE     = 3e-9
EDGE         = 100e-12
SLEW_STOP    = 16e-9             # the divider's second out edge comes near 15 ns
SLEW_STEP    = 6e-12
MIN_DRIVE    = 1e-6              # A, nodes driven by less carry no edge
ON_VOLTS     = 0.4               # gate drive of a conducting pass transistor

CORE_CELLS   = ["vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer", "loop_filter",
                "bias_gen"]
CELLS        = CORE_CELLS + ["pfd", "cp", "dtc", "div_cml23", "cml2cmos", "div_tspc23"]
LEVELS       = [spice.ROOT / "circuits" / "vco.spice", spice.ROOT / "circuits" / "divider.spice"]
LOCK_KEYS    = ("code", "vg_code", "vb_code", "vtune_v", "f_out_hz", "icp_a", "kvco_hz_v")


def grid():
    """Offsets at which every source is given, 10 kHz to 50 MHz."""
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), GRID_POINTS)


def check_lock(lock):
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise ValueError(f"lock lacks {', '.join(missing)}")
    for key in LOCK_KEYS:
        if not np.isfinite(float(lock[key])):
            raise ValueError(f"lock {key} is not finite")
    if not 0 <= int(lock["code"]) <= 31 or float(lock["f_out_hz"]) <= 0 or float(lock["icp_a"]) <= 0:
        raise ValueError("lock code, f_out_hz or icp_a out of range")


# ------------------------------------------------------------------------------
# Impulse sensitivity function from kicks
# ------------------------------------------------------------------------------

def kick_times(f_out_hz, count=KICKS, start=KICK_FROM, cycles=KICK_CYCLES):
    """Centre of each kick; the fractional cycle count walks the phase over the cycle."""
    return start + cycles / f_out_hz * np.arange(count)


def kick_charges(count=KICKS, charge=KICK_CHARGE):
    """Kicks of alternate sign, so that the tank takes no net charge and its bias does not creep."""
    return charge * (-1.0) ** np.arange(count)


def kick_pwl(times, charges, width=KICK_WIDTH, scale="kick_scale"):
    """Triangle current pulses of the given charges centred on times, each peak times the parameter scale."""
    points = ["0 0"]
    for centre, charge in zip(times, charges):
        peak = 2 * charge / width
        points.append(f"{centre - width / 2:.6e} 0 {centre:.6e} {{{scale}*{peak:.6e}}} {centre + width / 2:.6e} 0")
    return "pwl(" + " ".join(points) + ")"


def phase_steps(t_ref, v_ref, t_kick, v_kick, times, period, settled=SETTLED):
    """Phase step (rad) of the kicked record against the reference at each kick.

    Crossings of both edges are paired from settled after a kick to the next
    kick, and the phase -2 pi (t_kick - t_ref) / period is fitted by a line in
    each window. Each step is the jump between the lines on either side of its
    kick, taken at the kick, so a slow drift common to both windows drops out.
    A kick that moves the crossings earlier advances the phase.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError("at least two kicks are needed")
    ref = measure.crossings(t_ref, v_ref, 0.0, "both")
    kicked = measure.crossings(t_kick, v_kick, 0.0, "both")
    spacing = times[1] - times[0]
    starts = np.concatenate(([times[0] - spacing + settled], times + settled))
    ends = np.concatenate((times, [times[-1] + spacing])) - KICK_WIDTH
    if ends[-1] > min(t_ref[-1], t_kick[-1]):
        raise ValueError("the records end before the window after the last kick")
    lines = []
    for begin, end in zip(starts, ends):
        inside = ref[(ref > begin) & (ref < end)]
        if inside.size < 3:
            raise ValueError(f"fewer than 3 crossings between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        after = np.clip(np.searchsorted(kicked, inside), 1, kicked.size - 1)
        nearest = np.where(np.abs(kicked[after - 1] - inside) < np.abs(kicked[after] - inside),
                           kicked[after - 1], kicked[after])
        shift = nearest - inside
        if np.any(np.abs(shift) > period / 8):
            raise ValueError("a kick moved a crossing by more than an eighth of a cycle")
        lines.append(np.polyfit(inside - begin, -2 * np.pi * shift / period, 1))
    return np.array([np.polyval(lines[k + 1], kick - starts[k + 1]) - np.polyval(lines[k], kick - starts[k])
                     for k, kick in enumerate(times)])


def kick_phases(t_ref, v_ref, times):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising zero crossing of the reference."""
    rises = measure.crossings(t_ref, v_ref, 0.0, "rise")
    index = np.searchsorted(rises, times) - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise ValueError("a kick lies outside the reference's rising crossings")
    return 2 * np.pi * (times - rises[index]) / (rises[index + 1] - rises[index])


def periodic(phases, values, points):
    """Values at points uniform phases 0 .. 2 pi, interpolated around the cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 4 or not np.all(np.isfinite(values)):
        raise ValueError("an ISF needs at least 4 finite samples")
    order = np.argsort(phases)
    uniform = 2 * np.pi * np.arange(points) / points
    return np.interp(uniform, phases[order], values[order], period=2 * np.pi)


def gamma_figures(gamma):
    """Gamma_rms and Gamma_dc of an ISF sampled at uniform phases."""
    gamma = np.asarray(gamma, dtype=float)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# ------------------------------------------------------------------------------
# Phase noise by the ISF
# ------------------------------------------------------------------------------

def isf_phase_noise(freq_hz, gamma, q_max, white_a2, flicker_a2=None):
    """Single-sideband phase noise (ratio a hertz) of noise currents into one node.

    gamma holds the ISF at P uniform phases; white_a2 is (D, P), the white
    density of D independent devices at each phase; flicker_a2 is (D, P, F),
    their flicker density at each offset. Each density is its device's noise at
    that point of the cycle, so gamma times its root is the effective ISF
    (Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators", section on cyclostationary noise sources). White noise folds
    in through the rms of the effective ISF and flicker through its mean:

        L(f) = sum_d [mean(G^2 S_w) + mean(G sqrt(S_fl(f)))^2] / (2 q_max^2 (2 pi f)^2)
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    white = np.atleast_2d(np.asarray(white_a2, dtype=float))
    if white.shape[1] != gamma.size:
        raise ValueError("white densities and ISF differ in phase count")
    if not (np.all(np.isfinite(white)) and np.all(white >= 0) and np.all(np.isfinite(gamma))):
        raise ValueError("ISF or noise densities hold NaN or negative values")
    if q_max <= 0 or np.any(freq_hz <= 0):
        raise ValueError("q_max and offsets must be positive")
    rate = np.full(freq_hz.shape, float(np.sum(np.mean(gamma ** 2 * white, axis=1))))
    if flicker_a2 is not None:
        flicker = np.asarray(flicker_a2, dtype=float)
        if flicker.shape != white.shape + freq_hz.shape:
            raise ValueError("flicker densities must be (devices, phases, offsets)")
        if not (np.all(np.isfinite(flicker)) and np.all(flicker >= 0)):
            raise ValueError("flicker densities hold NaN or negative values")
        effective = np.mean(gamma[None, :, None] * np.sqrt(flicker), axis=1)
        rate = rate + np.sum(effective ** 2, axis=0)
    return rate / (2 * q_max ** 2 * (2 * np.pi * freq_hz) ** 2)


def to_dbc(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise ValueError("phase noise holds NaN or values of 0 or below")
    return 10 * np.log10(ratio)


# ------------------------------------------------------------------------------
# Edge time noise
# ------------------------------------------------------------------------------

def edge_time_noise(freq_hz, white_a2, flicker_a2, drive_a, slew_v_s, swing_v, ref_hz):
    """Time noise (s^2/Hz) of one edge a reference period from its node's noise current.

    The node charges through swing/2 in tau = swing / (2 slew). White current
    noise over tau gives sigma^2 = S_w tau / (2 I^2) each edge, which the
    once-a-period sampling spreads flat as 2 sigma^2 / f_ref; slow current
    noise moves the crossing by i tau / I.
    """
    drive_a, slew_v_s = abs(float(drive_a)), abs(float(slew_v_s))
    if not (drive_a > 0 and slew_v_s > 0 and swing_v > 0 and ref_hz > 0):
        raise ValueError("drive, slew, swing and reference frequency must be positive")
    flicker = np.asarray(flicker_a2, dtype=float)
    if white_a2 < 0 or not np.isfinite(white_a2) or not np.all(np.isfinite(flicker)) or np.any(flicker < 0):
        raise ValueError("edge noise densities hold NaN or negative values")
    tau = swing_v / (2 * slew_v_s)
    sigma2 = white_a2 * tau / (2 * drive_a ** 2)
    return 2 * sigma2 / ref_hz + flicker * (tau / drive_a) ** 2 * np.ones_like(np.asarray(freq_hz, dtype=float))


def gated(freq, density, points, on_fraction, white_at=REF_HZ_WHITE):
    """Density of a noise current passed for on_fraction of each reference period.

    Slow noise passes as its mean, on_fraction times its amplitude; broadband
    noise from white_at up folds into the band as on_fraction times its level.
    """
    if not 0 < on_fraction < 1:
        raise ValueError(f"on-time fraction {on_fraction} is outside 0 to 1")
    white, flicker = split(freq, density, points, white_at)
    return on_fraction ** 2 * flicker + on_fraction * white


def reference_dbc(freq_hz):
    """Assumed crystal reference: -130 dBc/Hz at 1 kHz falling 10 dB a decade onto a -150 dBc/Hz floor."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    return 10 * np.log10(10 ** (REF_FLOOR / 10) + 10 ** (REF_1KHZ / 10) * 1e3 / freq_hz)


# ------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------

def read_noise(path):
    """Frequency and density (unit^2/Hz) of an ngspice onoise_spectrum written by wrdata."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written; the noise vector is missing")
    if not path.read_text().strip():
        raise spice.SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable noise data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise spice.SimulationError(f"{path}: {data.shape} noise table, expected (points, 2)")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise spice.SimulationError(f"{path}: noise holds NaN or infinite values")
    if np.any(density < 0) or np.any(np.diff(freq) <= 0):
        raise spice.SimulationError(f"{path}: negative density or unsorted frequency")
    return freq, density ** 2


def at(freq, density, points):
    """Log-log interpolation of a density, which must cover the points."""
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if points.min() < freq[0] * 0.999 or points.max() > freq[-1] * 1.001:
        raise spice.SimulationError("noise sweep does not cover the offsets asked")
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(np.maximum(density, 1e-60))))


def split(freq, density, points, white_at):
    """White level at white_at and the excess above it (flicker) at points."""
    white = float(at(freq, density, white_at)[0])
    return white, np.maximum(at(freq, density, points) - white, 0.0)


# ------------------------------------------------------------------------------
# Kit transistors of a cell, flattened
# ------------------------------------------------------------------------------

def subcircuits(paths):
    """Ports and instance lines of every subcircuit in the files, continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for name, ports, lines in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            words = [word for word in ports.split() if "=" not in word]
            found[name.lower()] = (words, [line.split(";")[0].split() for line in lines.splitlines()
                                           if line.strip() and line.strip()[0] in "xX"])
    return found


def cell_library(corner):
    """Subcircuits of the circuit files, overridden by the corner's netlist where it holds them."""
    return subcircuits([*sorted((spice.ROOT / "circuits").glob("*.spice")), corner.netlist])


def transistors(cells, cell, nodes, path):
    """Kit MOSFETs under an instance: (instance path, model, d g s b nodes, parameters)."""
    ports, lines = cells[cell.lower()]
    if len(ports) != len(nodes):
        raise ValueError(f"{cell} has {len(ports)} ports, {len(nodes)} given")
    local = dict(zip((port.lower() for port in ports), nodes))
    found = []
    for words in lines:
        name = words[0].lower()
        args = [word for word in words[1:] if "=" not in word]
        params = " ".join(word for word in words[1:] if "=" in word)
        model = args[-1].lower()
        mapped = [local.get(node.lower(), node.lower() if node == "0" else f"{path}.{node.lower()}")
                  for node in args[:-1]]
        if re.match(r"sky130_fd_pr__[np]fet", model):
            found.append((f"{path}.{name}", model, mapped[:4], params))
        elif model in cells:
            found += transistors(cells, model, mapped, f"{path}.{name}")
    return found


def drivers(devices, node):
    """Transistors with a channel end on node, each with the index of that end (0 drain, 2 source)."""
    found = []
    for device in devices:
        _, model, terminals, _ = device
        for end in (0, 2):
            if terminals[end] == node and terminals[2 - end] != node:
                if "g5v0d10v5" in model:
                    raise spice.SimulationError(f"{device[0]}: the kit's nfet_g5v0d10v5 gives negative "
                                                "thermal noise when fully on")
                found.append((device, end))
    return found


# ------------------------------------------------------------------------------
# Operating-point noise of transistors held at given terminal voltages
# ------------------------------------------------------------------------------

def probe_lines(index, held):
    """Copies of transistors with every terminal on a source, and the node that sums their node ends.

    held is a list of ((path, model, terminals, params), end, volts) with volts
    the d g s b voltages. The summed sensor current reads as the voltage of
    the returned node, so its noise density is the node's noise current density.
    """
    lines = [f"* probe {index}"]
    chain = "0"
    for copy, ((path, model, _, params), end, volts) in enumerate(held):
        tag = f"p{index}_{copy}"
        pins = [f"{tag}_{name}" for name in "dgsb"]
        for pin, volt in zip(pins, volts):
            lines.append(f"v{pin} {pin}_h 0 dc {volt:.5f}" if pin == pins[end] else f"v{pin} {pin} 0 dc {volt:.5f}")
        lines.append(f"vs{tag} {pins[end]}_h {pins[end]} 0")
        lines.append(f"x{tag} {' '.join(pins)} {model} {params}        ; copy of {path}")
        lines.append(f"h{tag} {tag}_sum {chain} vs{tag} 1")
        chain = f"{tag}_sum"
    return "\n".join(lines), chain


# ------------------------------------------------------------------------------
# Oscillator: kicked and unkicked runs of one deck
# ------------------------------------------------------------------------------

def instance_nodes(text, name):
    """Nodes of instance name in a deck body, the subcircuit name last."""
    found = re.search(rf"(?im)^{re.escape(name)}\s+([^\n]*)$", re.sub(r"\n\+", " ", text))
    if not found:
        raise ValueError(f"no instance {name} in the deck")
    words = [word for word in found.group(1).split() if "=" not in word]
    return [word.lower() for word in words[:-1]], words[-1].lower()


def coil_henry():
    """Series inductance of the coil model."""
    text = (spice.ROOT / "circuits" / "coil_pi.spice").read_text()
    found = re.search(r"(?im)^l\w*\s+\S+\s+\S+\s+([0-9.]+)n\s*$", text)
    if not found:
        raise ValueError("no inductor in coil_pi.spice")
    return float(found.group(1)) * 1e-9


def vector(node):
    return "0" if node == "0" else f"v({node})"


def oscillator_run(corner, lock, workdir):
    """ISF samples, kick phases, tank figures and the bias of each core transistor on outp over a cycle."""
    f_out = float(lock["f_out_hz"])
    period = 1 / f_out
    step = period / STEPS
    times = kick_times(f_out)
    stop = times[-1] + KICK_CYCLES * period + 2 * step
    vtune = float(lock["vtune_v"])
    levels = vco_fit.register_bits(int(lock["code"]), int(lock["vg_code"]), int(lock["vb_code"]))
    body = vco_fit.fixture(corner, levels, f"dc {vtune:.4f}")
    body += f".ic v(vtune)={vtune:.4f} v(cpout)={vtune:.4f} v(xlf.plate)={vtune:.4f}\n"
    body += ".param kick_scale=1\n"
    charges = kick_charges()
    body += f"ikick 0 outp {kick_pwl(times, charges)}\n"

    # bias nodes of the transistors on outp
    nodes, cell = instance_nodes(body, "xvco")
    cells = cell_library(corner)
    core = drivers(transistors(cells, cell, nodes, "xvco"), "outp")
    if len(core) < 2:
        raise spice.SimulationError(f"{len(core)} transistors found on the tank node, 2 or more expected")
    bias = sorted({node for (_, _, terminals, _), _ in core for node in terminals if node != "0"})
    probes = " ".join(vector(node) for node in bias)

    control = (spice.LOOP_OPTIONS + f"\nsave v(outp) v(outn) {probes}\n"
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
               "wrdata isf_kicked.data v(outp)-v(outn)\n"
               "alterparam kick_scale=0\nreset\n"
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
               f"wrdata isf_reference.data v(outp)-v(outn) {probes}\n")
    text = spice.deck(corner, f"oscillator kicks, code {lock['code']}", body, control, std_cells=True,
                      includes=vco_fit.LEVELS)
    spice.run(text, workdir, "isf")
    t_kick, (v_kick,) = spice.read_wrdata(Path(workdir) / "isf_kicked.data", 1)
    t_ref, columns = spice.read_wrdata(Path(workdir) / "isf_reference.data", 1 + len(bias))
    v_ref = columns[0]

    steps = phase_steps(t_ref, v_ref, t_kick, v_kick, times, period)
    phases = kick_phases(t_ref, v_ref, times)
    inside = t_ref >= KICK_FROM
    amplitude = float(np.max(np.abs(v_ref[inside])))
    measured = measure.crossings(t_ref[inside], v_ref[inside], 0.0, "rise")
    f_measured = (measured.size - 1) / (measured[-1] - measured[0])

    # terminal voltages of each core transistor at uniform phases of the last whole cycle
    start, end = measured[-2], measured[-1]
    instants = start + (end - start) * np.arange(PHASES) / PHASES
    volts = {node: np.interp(instants, t_ref, trace) for node, trace in zip(bias, columns[1:])}
    volts["0"] = np.zeros(PHASES)
    held = [[(device, end_index, [float(volts[node][k]) for node in device[2]]) for k in range(PHASES)]
            for device, end_index in core]
    return dict(phases=phases, steps=steps, charges=charges, amplitude=amplitude, f_hz=f_measured, held=held,
                names=[device[0] for device, _ in core])


def isf_figures(run, coil_h):
    """ISF (rad/C) at PHASES uniform phases, q_max and Gamma figures from an oscillator run.

    q_max is the kicked node's charge swing, twice the tank's differential
    capacitance 1 / (w^2 L) at half the differential amplitude. Half of a
    single-ended kick is common mode, so Gamma peaks near 0.5 on this scale.
    """
    omega = 2 * np.pi * run["f_hz"]
    q_max = run["amplitude"] / (omega ** 2 * coil_h)
    gamma_samples = run["steps"] * q_max / run["charges"]
    fine = periodic(run["phases"], gamma_samples, 256)
    gamma_rms, gamma_dc = gamma_figures(fine)
    return dict(q_max=q_max, gamma=periodic(run["phases"], gamma_samples, PHASES), fine=fine,
                gamma_rms=gamma_rms, gamma_dc=gamma_dc)


# ------------------------------------------------------------------------------
# Edge-path stages of the DTC and divider, one short transient
# ------------------------------------------------------------------------------

def register_cells():
    return ("xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2\n"
            "xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2\n")


def level(value):
    return "reg_high" if value else "reg_low"


def slew_body(corner, f_out_hz):
    """DTC at a mid code on a reference edge, the divider at ratio 29 on the oscillator's sine,
    and the PFD on aligned edges into the pump."""
    vdd = corner.vdd
    divide = DIV_RATIO - 16
    p_bits = " ".join(level((divide >> bit) & 1) for bit in range(4))
    code = " ".join(level((DTC_CODE >> bit) & 1) for bit in range(9))
    return f"""
vsup   vdd  0 pwl(0 0 0.5n {vdd})
vdig   vdig 0 pwl(0 0 0.5n {vdd})
{register_cells()}
* reference edge through 50 Ohm and a kit buffer into the DTC, loaded by PFD and sampler flops
vref   ref_src 0 pulse(0 {vdd} {REF_RISE:.3e} {EDGE:.1e} {EDGE:.1e} 2n 10n)
rref   ref_src ref_a 50
xrefb  ref_a 0 0 vdig vdig dtc_in sky130_fd_sc_hd__buf_2
xdtc   dtc_in dtc_out {code} vdd 0 dtc
xdtcl1 dtc_out 0 vdig 0 0 vdig vdig q_dtc1 sky130_fd_sc_hd__dfrtp_1
xdtcl2 dtc_out 0 vdig 0 0 vdig vdig q_dtc2 sky130_fd_sc_hd__dfrtp_1

* oscillator stand-in, sine through kit poly on each side, into the divider
vinp   srcp 0 sin({vdd / 2} 0.5 {f_out_hz:.6g} 0 0 90)
vinn   srcn 0 sin({vdd / 2} 0.5 {f_out_hz:.6g} 0 0 270)
xsrcp  srcp div_inp 0 sky130_fd_pr__res_high_po w=1 l=0.6
xsrcn  srcn div_inn 0 sky130_fd_pr__res_high_po w=1 l=0.6
iref   pref 0 50u
xpref  pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout  div_iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp   cp_iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiv   div_inp div_inn div_out {p_bits} div_iref vdd 0 divider
xdivl1 div_out 0 vdig 0 0 vdig vdig q_div1 sky130_fd_sc_hd__dfrtp_1
xdivl2 div_out 0 0 vdig vdig div_clk sky130_fd_sc_hd__buf_2

* The prescaler's clock bias settles through tens of kOhm, over 12 ns at ss
* from rest, so the run starts it at its divider's 0.68 vdd.
.ic v(xdiv.xcml.vck)={0.68 * vdd:.4f} v(xdiv.xcml.ckp)={0.68 * vdd:.4f} v(xdiv.xcml.ckn)={0.68 * vdd:.4f}

* PFD on two aligned edges through 1 kOhm into kit buffers, pump at 500 uA into 20 pF
vpa    pa_src 0 pulse(0 {vdd} 4n {EDGE:.1e} {EDGE:.1e} 2n 5n)
xpar   pa_src pa_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xpbr   pa_src pb_in 0 sky130_fd_pr__res_high_po w=0.35 l=1
xpab   pa_in 0 0 vdig vdig pfd_ref sky130_fd_sc_hd__buf_2
xpbb   pb_in 0 0 vdig vdig pfd_div sky130_fd_sc_hd__buf_2
xpfd   pfd_ref pfd_div reg_high up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb cp_out cp_iref reg_low reg_high reg_low vdd 0 cp
xcph   cp_out 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ic v(cp_out)={vdd / 2:.4f}
"""


def inputs(devices, node, volts):
    """Nodes that can move node: the gates of its transistors, and the far channel end of those
    that conduct (volts gives a node's voltage at the instant)."""
    found = set()
    for (_, model, terminals, _), end in drivers(devices, node):
        drain, gate, source = terminals[end], terminals[1], terminals[2 - end]
        found.add(gate)
        low, high = min(volts(drain), volts(source)), max(volts(drain), volts(source))
        on = volts(gate) - low > ON_VOLTS if "nfet" in model else high - volts(gate) > ON_VOLTS
        if on:
            found.add(source)
    return sorted(found - {"0", "vdd"})


def edge_path(output, before, edges, inputs):
    """The stages behind an edge, traced back from output to the block's input.

    edges maps each rail-to-rail node to its crossing times; inputs(node, time)
    lists the nodes that can move node at that time. From each stage the edge
    is taken to come from the input that crossed last before it. Returns
    (node, crossing) pairs from output back.
    """
    if output not in edges:
        raise ValueError(f"{output} does not swing rail to rail")
    earlier = edges[output][edges[output] < before]
    if earlier.size == 0:
        raise ValueError(f"{output} has no edge in the window")
    path = [(output, float(earlier[-1]))]
    seen = {output}
    while True:
        node, crossing = path[-1]
        candidates = []
        for source in inputs(node, crossing):
            times = edges.get(source, np.array([]))
            times = times[times < crossing]
            if times.size and source not in seen:
                candidates.append((float(times[-1]), source))
        if not candidates:
            return path
        crossing, source = max(candidates)
        path.append((source, crossing))
        seen.add(source)


def slew_run(corner, f_out_hz, workdir):
    """Edge-path stages of the DTC and divider with their crossing bias and slew, and the PFD overlap."""
    body = slew_body(corner, f_out_hz)
    cells = cell_library(corner)
    blocks = {}
    for name in ("xdtc", "xdiv"):
        nodes, cell = instance_nodes(body, name)
        blocks[name] = transistors(cells, cell, nodes, name)
    internal = sorted({node for devices in blocks.values() for _, _, terminals, _ in devices
                       for node in terminals if node != "0"} | {"dtc_in", "dtc_out", "div_out", "up", "dn"})
    step = min(SLEW_STEP, 1 / (25 * f_out_hz))
    control = ("option method=trap\n"
               f"tran {step:.3e} {SLEW_STOP:.3e} 0 {step:.3e}\n"
               f"wrdata slew.data {' '.join(vector(node) for node in internal)}\n")
    text = spice.deck(corner, "DTC and divider edges, PFD overlap", body, control, std_cells=True,
                      includes=LEVELS)
    spice.run(text, workdir, "slew")
    t, columns = spice.read_wrdata(Path(workdir) / "slew.data", len(internal))
    traces = dict(zip(internal, columns))
    traces["0"] = np.zeros_like(t)
    half = corner.vdd / 2

    # PFD overlap: up and dn high together on the second aligned edge
    up = measure.crossings(t, traces["up"], half, "both")
    dn = measure.crossings(t, traces["dn"], half, "both")
    up, dn = up[(up > 8.5e-9) & (up < 12.5e-9)], dn[(dn > 8.5e-9) & (dn < 12.5e-9)]
    if up.size != 2 or dn.size != 2:
        raise spice.SimulationError(f"PFD gave {up.size} up and {dn.size} dn crossings on the aligned edge")
    overlap = min(up[1], dn[1]) - max(up[0], dn[0])

    # edge windows: DTC from its input's rising edge to its output's; divider from the clk1 edge behind out
    dtc_begin = measure.crossings(t, traces["dtc_in"], half, "rise")
    dtc_end = measure.crossings(t, traces["dtc_out"], half, "rise")
    out_rise = measure.crossings(t, traces["div_out"], half, "rise")
    clk1 = measure.crossings(t, traces["xdiv.clk1"], half, "rise")
    if dtc_begin.size < 1 or dtc_end.size < 1 or out_rise.size < 2:
        raise spice.SimulationError("the DTC or divider gave no output edge in the slew run")
    dtc_window = (dtc_begin[0] - 5e-12, dtc_end[dtc_end > dtc_begin[0]][0] + 5e-12)
    last = out_rise[-1]
    div_window = (clk1[clk1 < last][-1] - 2 / f_out_hz, last + 5e-12)

    stages = {}
    for name, window, output in (("xdtc", dtc_window, "dtc_out"), ("xdiv", div_window, "div_out")):
        swinging = {node: measure.crossings(t, trace, half, "both") for node, trace in traces.items()
                    if trace.min() < 0.2 * corner.vdd and trace.max() > 0.8 * corner.vdd}
        edges = {node: times[(times > window[0]) & (times < window[1])] for node, times in swinging.items()}
        path = edge_path(output, window[1], edges,
                         lambda node, at, devices=blocks[name]: inputs(
                             devices, node, lambda n: float(np.interp(at, t, traces[n]))))
        found = []
        for node, crossing in path:
            trace = traces[node]
            slew = (np.interp(crossing + step, t, trace) - np.interp(crossing - step, t, trace)) / (2 * step)
            held = [(device, end, [float(np.interp(crossing, t, traces[n])) for n in device[2]])
                    for device, end in drivers(blocks[name], node)]
            if held:
                found.append(dict(node=node, slew=slew, held=held, crossing=crossing))
        if not found:
            raise spice.SimulationError(f"no switching stage found on the {name} edge path")
        stages[name] = found
    return stages, overlap


# ------------------------------------------------------------------------------
# Operating-point noise runs
# ------------------------------------------------------------------------------

def pump_code(icp_a):
    """Pump code of the nearest current, 125 uA x (2 + code)."""
    code = int(round(icp_a / 125e-6)) - 2
    if not 0 <= code <= 7:
        raise ValueError(f"{icp_a * 1e6:.0f} uA is no pump setting")
    return code


def pump_and_filter(lock):
    """Pump with both sources on into the lock vtune, and the loop filter with its input open."""
    vtune = float(lock["vtune_v"])
    # The sequencer's code where the bench gives it: at ss and ff the current
    # of one code lies nearer another code's nominal current.
    code = int(lock["pump_code"]) if "pump_code" in lock else pump_code(float(lock["icp_a"]))
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code} lies outside 0 to 7")
    bits = " ".join(level((code >> bit) & 1) for bit in range(3))
    names = spice.ports(spice.ROOT / "circuits" / "loop_filter.spice", "loop_filter")
    fixed = dict(vtune="lf_vtune", vpreset="lf_preset", preset="reg_low", preset_b="reg_high", vdd="vdd", vss="0")
    fixed["in"] = "lf_in"
    filter_line = "xlf    " + " ".join(fixed[name] for name in names) + " loop_filter"
    return f"""
* pump: bias_gen into the pump, both sources on, output held at the lock vtune
xbg    reg_high bg_cp bg_cml bg_vco bg_preset reg_low reg_low vdd 0 bias_gen
vbgsen bg_cp cp_ibias 0
xbgcml bg_cml bg_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xbgvco bg_vco bg_vco 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xcp    reg_high reg_low reg_high reg_low cp_out cp_ibias {bits} vdd 0 cp
vcpsen cp_out cp_hold 0
vcphld cp_hold 0 dc {vtune:.4f}
hcp    pump_out 0 vcpsen 1

* loop filter, pump open, preset off at the lock vtune
{filter_line}
vlfpre lf_preset 0 dc {vtune:.4f}

* coil with both ends on AC ground
xcoil  coil_p coil_n coil_pi
vcoilp coil_p 0 0
vcoiln coil_n 0 0
hcoil  coil_out 0 vcoilp 1
"""


def noise_run(corner, body, outputs, workdir, name, drives=(), after=""):
    """Noise density of each output node of a deck, and the named DC values printed after the operating point."""
    control = ["op"] + [f"let {key} = {expression}\nprint {key}" for key, expression in drives]
    for index, node in enumerate(outputs):
        control += [f"noise v({node}) vnin {NOISE_SWEEP}", "setplot previous",
                    f"wrdata {name}_{index}.data onoise_spectrum"]
    control.append(after)
    text = spice.deck(corner, f"operating-point noise, {name}", "vnin   nin  0 dc 0 ac 1\n" + body,
                      "\n".join(control), std_cells=True)
    values = spice.measures(spice.run(text, workdir, name))
    for key, _ in drives:
        if key not in values:
            raise spice.SimulationError(f"the {name} log holds no {key}")
    spectra = [read_noise(Path(workdir) / f"{name}_{index}.data") for index in range(len(outputs))]
    return spectra, values


def probe_noise(corner, groups, workdir):
    """Noise current density and net DC current into the node of each group of held transistors."""
    outputs, bodies = [], []
    for index, held in enumerate(groups):
        text, node = probe_lines(index, held)
        bodies.append(text)
        outputs.append(node)
    drives = [(f"drive_{index}", f"v({node})") for index, node in enumerate(outputs)]
    spectra, values = noise_run(corner, "\n".join(bodies) + "\n", outputs, workdir, "probes", drives)
    return spectra, np.array([-values[key] for key, _ in drives])


def filter_resistors():
    """One flat copy of the loop filter for each of its kit resistors, with a unit AC current across
    that resistor, and a copy of each resistor alone under 0.1 V for its resistance."""
    ports, lines = subcircuits([spice.ROOT / "circuits" / "loop_filter.spice"])["loop_filter"]
    fixed = dict(vpreset="lf_preset", preset="reg_low", preset_b="reg_high", vdd="vdd", vss="0")
    split_lines = []
    for words in lines:
        args = [word for word in words[1:] if "=" not in word]
        split_lines.append((words[0].lower(), args[:-1], args[-1], [word for word in words[1:] if "=" in word]))
    resistors = [index for index, line in enumerate(split_lines) if line[2].lower().startswith("sky130_fd_pr__res")]
    if not resistors:
        raise ValueError("loop_filter holds no kit resistor")
    text = []
    for copy, target in enumerate(resistors):
        local = {port.lower(): fixed.get(port.lower(), f"rf{copy}_{port.lower()}") for port in ports}
        for index, (name, nodes, model, params) in enumerate(split_lines):
            mapped = [node if node == "0" else local.get(node.lower(), f"rf{copy}_{node.lower()}") for node in nodes]
            text.append(f"x{copy}{name} {' '.join(mapped)} {model} {' '.join(params)}")
            if index == target:
                text.append(f"iinj{copy} {mapped[0]} {mapped[1]} dc 0 ac 1")
        _, _, model, params = split_lines[target]
        text += [f"vrdc{copy} rdc{copy} 0 dc 0.1", f"xrdc{copy} rdc{copy} 0 0 {model} {' '.join(params)}"]
    return "\n".join(text), len(resistors)


def loop_noise(corner, lock, workdir):
    """Noise of the pump current with both sources on, of vtune from the filter, and of the coil.

    The kit's poly resistors give their body resistance by an expression in
    the terminal voltages, which ngspice's .noise treats as noiseless, so
    only their heads appear in the filter's .noise. Each body's thermal noise
    is added as 4kT/R across the resistor through the transfer to vtune that
    an AC run of a flat copy of the filter gives.
    """
    cells = cell_library(corner)
    for cell in ("bias_gen", "cp", "loop_filter"):
        ports = cells[cell][0]
        thick = [path for path, model, _, _ in transistors(cells, cell, ports, cell) if "g5v0d10v5" in model]
        if thick:
            raise spice.SimulationError(f"{', '.join(thick)}: the kit's nfet_g5v0d10v5 gives negative thermal "
                                        "noise when fully on, so the loop's .noise would read low")
    copies, count = filter_resistors()
    body = (f"vsup   vdd  0 {corner.vdd}\nvdig   vdig 0 {corner.vdd}\n" + register_cells()
            + pump_and_filter(lock) + "\n* filter copies, one resistor driven in each\n" + copies + "\n")
    after = [f"ac {NOISE_SWEEP}"] + [f"let zmag{k} = mag(v(rf{k}_vtune))\nwrdata transfer_{k}.data zmag{k}"
                                     for k in range(count)]
    drives = [("bias_cp", "i(vbgsen)")] + [(f"rdc_{k}", f"0.1 / abs(i(vrdc{k}))") for k in range(count)]
    spectra, values = noise_run(corner, body, ["pump_out", "lf_vtune", "coil_out"], workdir, "loop", drives,
                                "\n".join(after))
    if not 25e-6 < abs(values["bias_cp"]) < 100e-6:
        raise spice.SimulationError(f"bias_gen gives the pump {values['bias_cp']:.3g} A, not about 50 uA")
    kelvin = corner.temp + 273.15
    freq, vtune = spectra[1]
    for k in range(count):
        transfer_freq, transfer = read_noise(Path(workdir) / f"transfer_{k}.data")
        if transfer_freq.size != freq.size or np.any(np.abs(transfer_freq / freq - 1) > 1e-6):
            raise spice.SimulationError("the AC transfer and the noise sweep differ in frequency")
        vtune = vtune + 4 * BOLTZMANN * kelvin / values[f"rdc_{k}"] * transfer
    spectra[1] = (freq, vtune)
    return spectra, {k: values[f"rdc_{k}"] for k in range(count)}


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

REF_HZ       = 100e6
EDGE_WHITE   = 1e9               # Hz, white level of an edge stage's transistors


def edge_source(freq, stages, spectra, drives, vdd):
    """Summed time noise (s^2/Hz) at the PFD input of the stages on one edge path."""
    total = np.zeros(freq.size)
    used = 0
    for stage, (noise_freq, density), drive in zip(stages, spectra, drives):
        if abs(drive) < MIN_DRIVE:
            continue
        white, flicker = split(noise_freq, density, freq, EDGE_WHITE)
        total = total + edge_time_noise(freq, white, flicker, drive, stage["slew"], vdd, REF_HZ)
        used += 1
    if used == 0:
        raise spice.SimulationError("no stage on the edge path carries drive current")
    return total, used


def noise_sources(corner, workdir, lock, details=None):
    """Every noise source of the jitter estimate at this corner, name -> (kind, frequency, psd).

    All are estimates from this corner's simulations on the kit's devices,
    except the reference, which is an assumption about the crystal oscillator.
    A details dict, where given, receives the ISF, tank, overlap, stage counts
    and CPU minutes of each part.
    """
    check_lock(lock)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    freq = grid()

    minutes = [spice.cpu_minutes()]
    run = oscillator_run(corner, lock, workdir)
    isf = isf_figures(run, coil_henry())
    minutes.append(spice.cpu_minutes())
    stages, overlap = slew_run(corner, float(lock["f_out_hz"]), workdir)
    minutes.append(spice.cpu_minutes())
    groups = [stage["held"] for name in ("xdtc", "xdiv") for stage in stages[name]]
    core_held = [[entry] for device in run["held"] for entry in device]
    spectra, drives = probe_noise(corner, core_held + groups, workdir)
    loop, resistors = loop_noise(corner, lock, workdir)
    spectra += loop
    minutes.append(spice.cpu_minutes())

    # oscillator: core transistors on each tank node, and the coil across the tank
    devices = len(run["held"])
    core = spectra[:devices * PHASES]
    white = np.empty((devices, PHASES))
    flicker = np.empty((devices, PHASES, freq.size))
    for index, (noise_freq, density) in enumerate(core):
        white[index // PHASES, index % PHASES], flicker[index // PHASES, index % PHASES] = \
            split(noise_freq, density, freq, run["f_hz"])
    pump, filt, coil = spectra[-3:]
    coil_white, _ = split(*coil, freq, run["f_hz"])
    across = isf["gamma"] - np.roll(isf["gamma"], -PHASES // 2)
    tank = (2 * isf_phase_noise(freq, isf["gamma"], isf["q_max"], white, flicker)
            + isf_phase_noise(freq, across, isf["q_max"], np.full((1, PHASES), coil_white)))

    # pump on for the overlap each reference period
    on_fraction = overlap * REF_HZ
    if not 0 < on_fraction < 0.5:
        raise spice.SimulationError(f"PFD overlap {overlap * 1e9:.3f} ns is not a sensible on-time")

    first = len(core_held)
    dtc_count = len(stages["xdtc"])
    dtc, dtc_used = edge_source(freq, stages["xdtc"], spectra[first:first + dtc_count],
                                drives[first:first + dtc_count], corner.vdd)
    divider, div_used = edge_source(freq, stages["xdiv"], spectra[first + dtc_count:-3],
                                    drives[first + dtc_count:], corner.vdd)

    sources = {
        "oscillator": ("vco_dbc", freq, to_dbc(tank)),
        "pump":       ("pump_a2", freq, gated(*pump, freq, on_fraction)),
        "filter":     ("vtune_v2", freq, at(*filt, freq)),
        "dtc":        ("input_s2", freq, dtc),
        "divider":    ("input_s2", freq, divider),
        "reference":  ("input_dbc", freq, reference_dbc(freq)),
    }
    for name, (_, _, psd) in sources.items():
        if not np.all(np.isfinite(psd)):
            raise spice.SimulationError(f"the {name} source holds NaN or infinite values")
    if details is None:
        return sources
    details.update(gamma_rms=isf["gamma_rms"], gamma_dc=isf["gamma_dc"], q_max=isf["q_max"],
                                 amplitude=run["amplitude"], f_hz=run["f_hz"], overlap_s=overlap,
                                 coil_a2=coil_white, dtc_stages=dtc_used, divider_stages=div_used,
                                 kicks=len(run["steps"]), cpu_kicks=minutes[1] - minutes[0],
                                 cpu_edges=minutes[2] - minutes[1], cpu_noise=minutes[3] - minutes[2])
    details.update({f"filter_r{index}_ohm": value for index, value in resistors.items()})
    return sources


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def output_phase_noise(params, sources):
    """Output L(f) in dBc/Hz of each source through the loop's transfers, and their sum."""
    from gamrel_model.figures import output_phase
    freq = grid()
    parts = output_phase(params, sources, freq)
    curves = {name: 10 * np.log10(phase / 2) for name, phase in parts.items()}
    curves["total"] = 10 * np.log10(sum(parts.values()) / 2)
    return freq, curves


def plot_phase_noise(path, params, sources):
    """Small PNG of the output phase noise by source and in total, labelled an estimate."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freq, curves = output_phase_noise(params, sources)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, curve in curves.items():
        axes.semilogx(freq, curve, "k-" if name == "total" else "-", linewidth=2 if name == "total" else 1,
                      label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title("Output phase noise by source (estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Design run
# ------------------------------------------------------------------------------

CHANNEL_HZ   = 2.95e9
REGISTERS    = dict(vg=RESET["vg"], vb=RESET["vb"])
FIT_STEP     = 8e-12
ICP_A        = 500e-6


def design_lock(corner, workdir, given=None):
    """Lock dict from a settled oscillator fit at the corner, or from given code, vtune and Kvco."""
    if given:
        code, vtune, kvco = given
    else:
        fit = vco_fit.fit(corner, CHANNEL_HZ, REGISTERS, FIT_STEP, Path(workdir) / "vco_fit")
        code, vtune, kvco = fit.code, fit.lock_v, fit.kvco
    return dict(code=int(code), vg_code=REGISTERS["vg"], vb_code=REGISTERS["vb"], vtune_v=float(vtune),
                f_out_hz=CHANNEL_HZ, icp_a=ICP_A, kvco_hz_v=float(kvco))


def main():
    parser = argparse.ArgumentParser(description="noise sources of the jitter estimate, design run")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), required=True)
    parser.add_argument("--lock", help="code,vtune,kvco instead of a settled oscillator fit")
    parser.add_argument("--workdir", default="/tmp/gamrel_jitter")
    parser.add_argument("--plot", help="PNG of the output phase noise by source")
    args = parser.parse_args()
    from gamrel_model import LoopParams, jitter_estimate

    workdir = Path(args.workdir).resolve() / args.corner
    corner = spice.dev_corner(args.corner, CELLS, workdir)
    given = [float(word) for word in args.lock.split(",")] if args.lock else None
    lock = design_lock(corner, workdir, given)
    fit_minutes = spice.cpu_minutes()
    details = {}
    sources = noise_sources(corner, workdir / "sources", lock, details)
    source_minutes = spice.cpu_minutes() - fit_minutes

    params = LoopParams(icp_a=lock["icp_a"], kvco_hz_v=lock["kvco_hz_v"], n_div=lock["f_out_hz"] / REF_HZ,
                        overlap_s=details["overlap_s"])
    total, by_source = jitter_estimate(params, sources)
    print(f"lock = {lock}")
    for key, value in details.items():
        print(f"{key} = {value:.6g}")
    freq, curves = output_phase_noise(params, sources)
    for offset in (100e3, 1e6):
        free = float(np.interp(np.log(offset), np.log(sources["oscillator"][1]), sources["oscillator"][2]))
        print(f"vco_free_dbc_{offset / 1e6:g}mhz = {free:.1f}")
        print(f"output_dbc_{offset / 1e6:g}mhz = {float(np.interp(np.log(offset), np.log(freq), curves['total'])):.1f}")
    for name, value in by_source.items():
        print(f"jitter_fs_{name} = {value * 1e15:.1f}")
    print(f"jitter_fs_total = {total * 1e15:.1f}")
    print(f"cpu_minutes_sources = {source_minutes:.3f}")
    if args.plot:
        plot_phase_noise(args.plot, params, sources)
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"jitter sources failed: {failure}", file=sys.stderr)
        sys.exit(1)
