# ==============================================================================
# block_fits.py               Lean block fits for the loop model
# ==============================================================================
import os
import tempfile
from pathlib import Path

import numpy as np

from gamrel import cpu, dtc_fit, pump_measure, spice, vco_fit

FILTER_CELL   = "loop_filter"
FILTER_PORTS  = ("in", "vtune")
TEST_VOLTS    = 0.1               # across each resistor
TEST_HZ       = 1e6               # capacitor reading


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subcircuit(path, name):
    """Port list and instance lines of one subcircuit, comments dropped and continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"netlist {path} does not exist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    body, ports = None, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if body is not None:
                raise spice.SimulationError(f"{path} defines {name} twice")
            body, ports = [], [word.lower() for word in words[2:] if "=" not in word]
        elif body is not None and ports is not None and words[0].lower() == ".ends":
            ports = tuple(ports)
            break
        elif body is not None:
            body.append(line)
    if body is None:
        raise spice.SimulationError(f"no subcircuit {name} in {path}")
    if not isinstance(ports, tuple):
        raise spice.SimulationError(f"subcircuit {name} in {path} has no .ends")
    return ports, body


def kit_instances(lines):
    """Kit resistor and MIM capacitor instances: (name, nodes, model, parameter text)."""
    found = []
    for line in lines:
        words = line.split()
        models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if not words[0].lower().startswith("x") or not models:
            continue
        index = models[0]
        model = words[index].lower()
        if not (model.startswith("sky130_fd_pr__res_") or model.startswith("sky130_fd_pr__cap_")):
            continue
        found.append((words[0].lower(), [word.lower() for word in words[1:index]], model,
                      " ".join(words[index + 1:])))
    return found


def filter_roles(ports, instances):
    """Each kit part of the filter under its role: r1, c1, c2, r3, c3.

    R1 runs from the pump node to the plate, which carries C1; C2 sits on the
    pump node and C3 on vtune. Any other resistor or capacitor is an error.
    """
    for port in FILTER_PORTS + ("vss",):
        if port not in ports:
            raise spice.SimulationError(f"{FILTER_CELL} has no port {port}")
    pump, vtune, ground = "in", "vtune", "vss"
    roles = {role: [] for role in ("r1", "c1", "c2", "r3", "c3")}
    resistors = [item for item in instances if item[2].startswith("sky130_fd_pr__res_")]
    capacitors = [item for item in instances if item[2].startswith("sky130_fd_pr__cap_")]
    plates = set()
    for item in resistors:
        if len(item[1]) < 2:
            raise spice.SimulationError(f"resistor {item[0]} has fewer than two nodes")
        ends = set(item[1][:2])
        if ends == {pump, vtune}:
            roles["r3"].append(item)
        elif pump in ends and len(ends) == 2 and not (ends - {pump}) & set(ports):
            roles["r1"].append(item)
            plates |= ends - {pump}
        else:
            raise spice.SimulationError(f"resistor {item[0]} between {sorted(ends)} has no place in the filter")
    for item in capacitors:
        ends = set(item[1][:2])
        if len(item[1]) != 2 or ground not in ends:
            raise spice.SimulationError(f"capacitor {item[0]} does not go to {ground}")
        (node,) = ends - {ground}
        if node == pump:
            roles["c2"].append(item)
        elif node == vtune:
            roles["c3"].append(item)
        elif node in plates:
            roles["c1"].append(item)
        else:
            raise spice.SimulationError(f"capacitor {item[0]} on {node} has no place in the filter")
    if len(plates) > 1:
        raise spice.SimulationError(f"R1 reaches more than one plate node: {sorted(plates)}")
    for role, items in roles.items():
        if not items:
            raise spice.SimulationError(f"{FILTER_CELL} has no {role}")
        if role.startswith("r") and len(items) != 1:
            raise spice.SimulationError(f"{FILTER_CELL} has {len(items)} resistors for {role}")
    return roles


# ------------------------------------------------------------------------------
# Values at the corner
# ------------------------------------------------------------------------------

def element_deck(header, instances):
    """Each part alone: a resistor under a DC voltage, a capacitor under an AC one."""
    lines = [f"* {FILTER_CELL} parts alone", f".include {header}"]
    names = []
    for index, (name, nodes, model, params) in enumerate(instances):
        tag = f"e{index}"
        names.append(tag)
        if model.startswith("sky130_fd_pr__res_"):
            extra = " 0" * (len(nodes) - 2)
            lines += [f"v{tag} a{tag} 0 dc {TEST_VOLTS} ac 0", f"x{tag} a{tag} 0{extra} {model} {params}"]
        else:
            lines += [f"v{tag} a{tag} 0 dc 0 ac 1", f"x{tag} a{tag} 0 {model} {params}"]
    control = ["set num_threads=1", "op"]
    control += [f"let r_{tag} = {TEST_VOLTS} / abs(i(v{tag}))\nprint r_{tag}"
                for tag, item in zip(names, instances) if item[2].startswith("sky130_fd_pr__res_")]
    control += [f"ac lin 1 {TEST_HZ:.0f} {TEST_HZ:.0f}"]
    control += [f"let c_{tag} = abs(imag(i(v{tag}))) / (2 * pi * {TEST_HZ:.0f})\nprint c_{tag}"
                for tag, item in zip(names, instances) if item[2].startswith("sky130_fd_pr__cap_")]
    return "\n".join(lines + [".control", cpu.with_reports("\n".join(control)), ".endc", ".end", ""]), names


def filter_network(netlist_path, header=None, workdir=None):
    """R1, C1, C2, R3 and C3 (ohm, F) of the loop filter's kit parts at the corner of the header.

    The header defaults to $SIGNOFF_HEADER and the run folder to $SIGNOFF_DIR,
    so a bench inside signoff may pass the netlist alone. C3 is the MIM part
    only; the varactor's load is added by the caller.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise spice.SimulationError(f"no model header for the filter values (got {header!r})")
    ports, lines = subcircuit(netlist_path, FILTER_CELL)
    roles = filter_roles(ports, kit_instances(lines))
    instances = [item for items in roles.values() for item in items]

    workdir = workdir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="filter_")
    text, tags = element_deck(Path(header).resolve(), instances)
    values = spice.measures(spice.run(text, workdir, "filter_parts"))
    reading = {}
    for tag, item in zip(tags, instances):
        key = ("r_" if item[2].startswith("sky130_fd_pr__res_") else "c_") + tag
        if key not in values or not np.isfinite(values[key]) or values[key] <= 0:
            raise spice.SimulationError(f"no value read for {item[0]} ({key})")
        reading[item[0]] = values[key]
    return {role: float(sum(reading[item[0]] for item in items)) for role, items in roles.items()}


# ------------------------------------------------------------------------------
# Varactor load on vtune
# ------------------------------------------------------------------------------

LOAD_RAMP     = 0.1               # V of vtune over the varactor load run
LOAD_CYCLES   = 30


def varactor_load(corner, lock_v, common_mode, amplitude, frequency_hz, workdir, name="varactor_load"):
    """Varactor load on vtune (F) under the tank's swing while vtune ramps slowly; C = Q / dV."""
    period = 1 / frequency_hz
    start, stop = 2 * period, (2 + LOAD_CYCLES) * period
    side = amplitude / 2
    low, high = lock_v - LOAD_RAMP / 2, lock_v + LOAD_RAMP / 2
    body = f"""
vp      outp 0 sin({common_mode:.4f} {side:.4f} {frequency_hz:.6g} 0 0 0)
vn      outn 0 sin({common_mode:.4f} {side:.4f} {frequency_hz:.6g} 0 0 180)
vt      vtune 0 pwl(0 {low:.4f} {start:.6g} {low:.4f} {stop:.6g} {high:.4f})
xvar    outp outn vtune 0 vco_varactor
"""
    control = (f"option method=trap\ntran {period / 100:.4g} {stop:.6g} 0 {period / 100:.4g}\n"
               f"meas tran charge integ i(vt) from={start:.6g} to={stop:.6g}\n")
    text = spice.deck(corner, f"varactor load at {lock_v:.3f} V", body, control)
    values = spice.measures(spice.run(text, workdir, name))
    if "charge" not in values:
        raise spice.SimulationError(f"{name}: the varactor load run measured no charge")
    return pump_measure.load_capacitance(-values["charge"], LOAD_RAMP)


# ------------------------------------------------------------------------------
# Oscillator: each bank code's run with centre readings between the points
# ------------------------------------------------------------------------------

# The runs keep the loop's 8 ps step, at which trap reads an LC tank 0.19% slow.
# The model wants the circuit's own frequency, so each reading is corrected.
TIME_STEP     = 8e-12
WARM          = 4e-9              # growth from the kick
READING       = 2e-9
READ_SETTLE   = 0.5e-9
RAMP          = 0.1e-9
FIT_TAUS      = np.linspace(4e-9, 60e-9, 57)
FIT_RESIDUAL  = 0.3e6             # Hz rms of the centre readings about their settling fit
LEVELS        = [spice.ROOT / "circuits" / "vco.spice"]


def sweep_points(vdd):
    """Control points of one code: the verify levels, the lock-range ends and the points between."""
    centre = vdd / 2
    return [0.3, centre - 0.45, centre - 0.225, centre, centre + 0.225, centre + 0.45, vdd - 0.3]


def trap_corrected(f_hz, step):
    """Frequency of the circuit from the one trap reads at a fixed step: tan(pi f h) / (pi h)."""
    f_hz = np.asarray(f_hz, dtype=float)
    if step <= 0 or np.any(f_hz <= 0) or np.any(np.pi * f_hz * step >= np.pi / 4):
        raise ValueError("trap correction needs positive frequencies well under the step rate")
    return np.tan(np.pi * f_hz * step) / (np.pi * step)


def oscillator_schedule(vdd):
    """Readings (vtune, is centre, start, measured from, end) of one code's run.

    The bias chain settles over tens of nanoseconds after the operating
    point, so a centre reading goes between each pair of points and tracks
    the drift, which is then taken out of the points.
    """
    centre = vdd / 2
    readings, start = [], WARM
    levels = [centre]
    for point in sweep_points(vdd):
        levels += [point, centre]
    for index, vtune in enumerate(levels):
        readings.append((vtune, index % 2 == 0, start, start + READ_SETTLE, start + READING))
        start += READING
    return readings


def _pwl(levels, times):
    points = [f"0 {levels[0]:.4f}"]
    for when, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points.append(f"{when:.5e} {before:.4f} {when + RAMP:.5e} {after:.4f}")
    return "pwl(" + " ".join(points) + ")"


def oscillator_deck(corner, codes, registers):
    """bias_gen, the vco level with the LO buffer and divider estimate, vtune through 110 Ohm with C3."""
    vdd = corner.vdd
    readings = oscillator_schedule(vdd)
    vtunes = [reading[0] for reading in readings]
    times = [reading[2] for reading in readings[1:]]
    levels = {f"vg{bit}": (registers["vg"] >> bit) & 1 for bit in range(4)}
    levels.update({f"vb{bit}": (registers["vb"] >> bit) & 1 for bit in range(3)})
    node = {name: ("reg_high" if level else "reg_low") for name, level in levels.items()}
    bank = ".param " + " ".join(f"bank_{bit}={(codes[0] >> bit) & 1}" for bit in range(5)) + "\n"
    bank += "".join(f"vbank{bit} bank_in{bit} 0 dc {{bank_{bit}*{vdd}}}\n"
                    f"xbank{bit} bank_in{bit} 0 0 vdig vdig b{bit} sky130_fd_sc_hd__buf_2\n" for bit in range(5))
    vg_nodes = " ".join(node[f"vg{bit}"] for bit in range(4))
    vb_nodes = " ".join(node[f"vb{bit}"] for bit in range(3))
    body = f"""
vsup   vdd  0 {vdd}
vdig   vdig 0 {vdd}

* static register levels
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2

* bank code through kit buffers
{bank}
* bias chain of the loop
xbias  reg_high iref_cp iref_cml iref_vco vpreset reg_low reg_low vdd 0 bias_gen
xcpin  iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9

* oscillator and its buffer
xvco   outp outn vtune b0 b1 b2 b3 b4 {vg_nodes} {vb_nodes} iref_vco vdd 0 vco
xlo    outp outn lop lon vdd 0 lo_buffer
xlop   lop 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlon   lon 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* divider input, estimated 25 fF a side
xdp    outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xdn    outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcml   iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9

* vtune through 110 Ohm of kit poly onto the filter's C3
* The filter's R3 would hold each control step for 2.5 ns, so vtune is driven at C3.
vctl   ctl 0 {_pwl(vtunes, times)}
xrctl  ctl vtune 0 sky130_fd_pr__res_xhigh_po w=20 l=1
xc3    vtune 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ic v(outp)={0.6 * vdd + 0.05:.4f} v(outn)={0.6 * vdd - 0.05:.4f} v(vtune)={vtunes[0]:.4f}
"""
    stop = readings[-1][4]
    runs = []
    # each code from a fresh operating point, as in the pump sweeps
    for code in codes:
        alters = "\n".join(f"alterparam bank_{bit}={(code >> bit) & 1}" for bit in range(5))
        runs.append(f"{alters}\nreset\ntran {TIME_STEP:.3e} {stop:.5e} 0 {TIME_STEP:.3e}\n"
                    f"wrdata oscillator_{code}.data v(outp) v(outn) v(vtune)\ndestroy all")
    control = spice.LOOP_OPTIONS + "\nsave v(outp) v(outn) v(vtune)\n" + "\n".join(runs)
    return spice.deck(corner, "oscillator codes, vtune stepped", body, control, std_cells=True,
                      includes=LEVELS)


def settled_value(times, values):
    """Final value of readings that settle as c + a exp(-t / tau), tau from a grid, and the rms residual."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("a settling fit needs four or more finite readings")
    best = None
    for tau in FIT_TAUS:
        basis = np.c_[np.ones_like(times), np.exp(-(times - times[0]) / tau)]
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ coefficients - values) ** 2)))
        if best is None or residual < best[1]:
            best = (float(coefficients[0]), residual)
    return best


def oscillator_curves(corner, codes, registers, workdir):
    """Settled f(vtune) of each code, trap-corrected, with the tank's swing and common mode at each point."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < 32 for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes must be distinct and lie in 0 to 31, not {codes}")
    workdir = Path(workdir)
    spice.run(oscillator_deck(corner, codes, registers), workdir, "oscillator")
    curves = {}
    for code in codes:
        t, (outp, outn, vtune) = spice.read_wrdata(workdir / f"oscillator_{code}.data", 3)
        try:
            curves[code] = read_curve(t, outp, outn, vtune, oscillator_schedule(corner.vdd))
        except (ValueError, spice.SimulationError) as failure:
            raise spice.SimulationError(f"code {code}: {failure}") from None
    return curves


def read_curve(t, outp, outn, vtune, readings):
    """One code's points with the centre drift taken out, as arrays sorted by vtune."""
    vd = outp - outn
    rows = []
    for target, centre, _, begin, end in readings:
        inside = (t >= begin) & (t <= end)
        if np.count_nonzero(inside) < 10:
            raise spice.SimulationError(f"too few samples between {begin:.3e} and {end:.3e} s")
        level = float(np.mean(vtune[inside]))
        if abs(level - target) > 5e-3:
            raise spice.SimulationError(f"vtune reads {level:.4f} V, not {target:.4f} V")
        rows.append((centre, 0.5 * (begin + end), level, vco_fit.frequency(t, vd, begin, end),
                     float(np.max(np.abs(vd[inside]))), float(np.mean((outp[inside] + outn[inside]) / 2))))
    centres = [row for row in rows if row[0]]
    points = [row for row in rows if not row[0]]
    centre_times = np.array([row[1] for row in centres])
    centre_f = np.array([row[3] for row in centres])
    settled, residual = settled_value(centre_times, centre_f)
    if residual > FIT_RESIDUAL:
        raise spice.SimulationError(f"the centre readings stray {residual / 1e6:.2f} MHz rms from a "
                                    "settling curve")
    drift = np.interp([row[1] for row in points], centre_times, centre_f) - settled
    curve = dict(vtune=np.array([row[2] for row in points]),
                 f_hz=trap_corrected(np.array([row[3] for row in points]) - drift, TIME_STEP),
                 amplitude=np.array([row[4] for row in points]),
                 common_mode=np.array([row[5] for row in points]))
    order = np.argsort(curve["vtune"])
    curve = {key: values[order] for key, values in curve.items()}
    if np.any(np.diff(curve["f_hz"]) <= 0):
        raise spice.SimulationError("frequency does not rise with vtune")
    curve["drift_hz"] = float(centre_f[-1] - settled)
    curve["centre_hz"] = float(trap_corrected(settled, TIME_STEP))
    return curve


def local_slope(vtune, f_hz, at):
    """Slope (Hz/V) at a control voltage from the parabola through the three nearest points."""
    vtune = np.asarray(vtune, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if vtune.size < 3 or vtune.shape != f_hz.shape or np.any(np.diff(vtune) <= 0):
        raise ValueError("a slope needs three or more points with rising vtune")
    if not vtune[0] - 1e-9 <= at <= vtune[-1] + 1e-9:
        raise ValueError(f"{at:.4f} V lies outside {vtune[0]:.3f} to {vtune[-1]:.3f} V")
    nearest = np.sort(np.argsort(np.abs(vtune - at))[:3])
    a, b, _ = np.polyfit(vtune[nearest] - at, f_hz[nearest], 2)
    return float(b)


def lock_point(vtune, f_hz, target_hz):
    """vtune at which a rising curve meets the target, between its points."""
    vtune = np.asarray(vtune, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if vtune.size < 2 or vtune.shape != f_hz.shape or np.any(np.diff(f_hz) <= 0):
        raise ValueError("a lock point needs a rising curve of two or more points")
    if not f_hz[0] <= target_hz <= f_hz[-1]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside {f_hz[0] / 1e9:.4f} to {f_hz[-1] / 1e9:.4f} GHz")
    return float(np.interp(target_hz, f_hz, vtune))


# ------------------------------------------------------------------------------
# Pump currents and PFD overlap
# ------------------------------------------------------------------------------

BIAS_BODY = """
vsup      vdd  0 {vdd}
vdig      vdig 0 {vdd}
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2
xbias     reg_high iref_cp iref_cml iref_vco vpreset reg_low reg_low vdd 0 bias_gen

* each output into a diode like the pump's ibias termination, the pump's through a meter
vmeter    iref_cp cp_in 0
xcpin     cp_in cp_in 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xcml      iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvcoin    iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
"""


def pump_bias(corner, workdir):
    """Current (A) that bias_gen gives the pump at the corner."""
    control = "op\nlet iref = i(vmeter)\nprint iref"
    deck = spice.deck(corner, "bias_gen current into the pump's diode", BIAS_BODY.format(vdd=corner.vdd), control,
                      std_cells=True)
    values = spice.measures(spice.run(deck, workdir, "pump_bias"))
    if "iref" not in values or not 10e-6 < values["iref"] < 200e-6:
        raise spice.SimulationError(f"bias_gen gave no pump bias current in range ({values.get('iref')!r} A)")
    return values["iref"]


PUMP_BODY = """
vsup      vdd  0 {vdd}
vdig      vdig 0 {vdd}

* bias fixture standing for bias_gen, at the current bias_gen gives at this corner
ifixture  fix_d 0 {ibias:.6e}
xfix_d    fix_d fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8
xfix_m    ibias fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8

* pump code and steering levels through kit buffers
{levels}
xcp       up upb dn dnb out ibias i0 i1 i2 vdd 0 cp

* output held at the lock vtune, its current read by the source
vout      out 0 dc {vout:.4f}
"""

STEERING   = ("i0", "i1", "i2", "up", "upb", "dn", "dnb")
SWEEP_STEP = 0.025                # V of the held output between DC points


def steering(code, side):
    """Levels of the code bits and steering inputs with one branch on."""
    levels = {f"i{bit}": (code >> bit) & 1 for bit in range(3)}
    if side == "up":
        levels.update(up=1, upb=0, dn=0, dnb=1)
    else:
        levels.update(up=0, upb=1, dn=1, dnb=0)
    return levels


def pump_deck(corner, codes, ibias):
    """One DC sweep of the held output a pump code and branch, each from a fresh operating point."""
    vdd = corner.vdd
    first = steering(codes[0], "up")
    params = " ".join(f"level_{name}={first[name]}" for name in STEERING)
    levels = f".param {params}\n" + "".join(
        f"vs_{name} s_{name} 0 dc {{level_{name}*{vdd}}}\n"
        f"xb_{name} s_{name} 0 0 vdig vdig {name} sky130_fd_sc_hd__buf_2\n" for name in STEERING)
    body = PUMP_BODY.format(vdd=vdd, levels=levels, vout=vdd / 2, ibias=ibias)
    control = []
    for code in codes:
        for side in ("up", "dn"):
            state = steering(code, side)
            control += [f"alterparam level_{name}={state[name]}" for name in STEERING]
            control += ["reset", f"dc vout 0.3 {vdd - 0.3:.4f} {SWEEP_STEP}",
                        f"wrdata pump_{code}_{side}.data i(vout)", "destroy all"]
    return spice.deck(corner, "pump currents over the held output", body, "\n".join(control), std_cells=True)


def pump_currents(corner, codes_and_levels, workdir):
    """Up and down current (A, both positive) at each (pump code, vtune), from DC sweeps of the output.

    bias_gen's operating point is solved alone and its current handed to a
    mirror fixture: with bias_gen in the sweeps, solves under signoff's HSPICE
    compatibility went through gmin stepping and threw its resistor
    expressions out of range.
    """
    codes = sorted({int(code) for code, _ in codes_and_levels})
    if not codes or any(not 0 <= code < 8 for code in codes):
        raise ValueError(f"pump codes lie in 0 to 7, not {codes}")
    ibias = pump_bias(corner, workdir)
    spice.run(pump_deck(corner, codes, ibias), workdir, "pump_dc")
    sweeps = {}
    for code in codes:
        for side in ("up", "dn"):
            vout, (current,) = spice.read_wrdata(Path(workdir) / f"pump_{code}_{side}.data", 1)
            # the held output's source takes the up current into its + node
            sweeps[code, side] = (vout, current if side == "up" else -current)
    result = {}
    for code, level in codes_and_levels:
        entry = {}
        for side in ("up", "dn"):
            vout, current = sweeps[int(code), side]
            if not vout[0] - 1e-6 <= level <= vout[-1] + 1e-6:
                raise ValueError(f"{level:.3f} V lies outside the pump sweep")
            entry[side] = float(np.interp(level, vout, current))
            if not entry[side] > 0:
                raise spice.SimulationError(f"pump code {code} at {level:.3f} V: the {side} current has the "
                                            f"wrong sign ({entry[side]:.3g} A out of the pump)")
        result[code, level] = entry
    return result


OVERLAP_BODY = """
vsup      vdd  0 {vdd}
vdig      vdig 0 {vdd}

* reference and divider edges together, 50 ps edges through 1 kOhm into kit buffers
vref_src  ref_s 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
vdiv_src  div_s 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
xref_r    ref_s ref_in 0    sky130_fd_pr__res_high_po w=0.35 l=1
xdiv_r    div_s div_in 0    sky130_fd_pr__res_high_po w=0.35 l=1
xref_buf  ref_in 0 0 vdig vdig ref   sky130_fd_sc_hd__buf_2
xdiv_buf  div_in 0 0 vdig vdig div   sky130_fd_sc_hd__buf_2

* the pump as the PFD's load, at code 2 from kit buffers
xreg_high vdig 0 0 vdig vdig reg_high sky130_fd_sc_hd__buf_2
xreg_low  0    0 0 vdig vdig reg_low  sky130_fd_sc_hd__buf_2
xbias     reg_high iref_cp iref_cml iref_vco vpreset reg_low reg_low vdd 0 bias_gen
xcml      iref_cml iref_cml 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xvcoin    iref_vco iref_vco 0 0 sky130_fd_pr__nfet_01v8 w=25.6 l=1 nf=8 ad=3.71 as=4.64 pd=27.9 ps=34.9
xpfd      ref div reg_high up upb dn dnb vdd 0 pfd
xcp       up upb dn dnb out iref_cp reg_low reg_high reg_low vdd 0 cp
vout      out 0 dc {vout:.4f}
"""


def pfd_overlap(corner, vout, workdir):
    """Time both pump branches stay on after coincident edges (s), mean of the up and down pulses."""
    body = OVERLAP_BODY.format(vdd=corner.vdd, vout=vout)
    control = ("option method=trap\ntran 10p 21n 0 10p\n"
               "wrdata overlap.data v(up) v(dn)\n")
    spice.run(spice.deck(corner, "PFD overlap on its pump", body, control, std_cells=True), workdir, "overlap")
    t, (up, dn) = spice.read_wrdata(Path(workdir) / "overlap.data", 2)
    widths = np.r_[pump_measure.pulse_widths(t, up, corner.vdd / 2), pump_measure.pulse_widths(t, dn, corner.vdd / 2)]
    if widths.size != 4:
        raise spice.SimulationError(f"{widths.size} PFD pulses in two cycles, expected 4")
    return float(np.mean(widths))


# ------------------------------------------------------------------------------
# DTC: lean table from the tap delays and the fine codes of the first tap
# ------------------------------------------------------------------------------

TAPS  = 16
FINES = 32


def lean_codes():
    return [tap * FINES for tap in range(TAPS)] + list(range(1, FINES))


def lean_table(codes, delays):
    """512 delays (s) as tap delay plus the first tap's fine increments.

    The lean table assumes that every tap has the fine steps of the first,
    so fine-step differences between taps are not in it.
    """
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError("one finite positive delay a code is needed")
    delay = dict(zip(codes, delays))
    missing = [code for code in lean_codes() + [0] if code not in delay]
    if missing:
        raise ValueError(f"the lean table lacks codes {missing}")
    fine = np.array([delay[code] - delay[0] for code in range(FINES)])
    taps = np.array([delay[tap * FINES] for tap in range(TAPS)])
    return (taps[:, None] + fine[None, :]).ravel()


def dtc_table(corner, name="dtc_lean"):
    codes = lean_codes()
    result = dtc_fit.sweep(corner, codes, name)
    return lean_table(codes, result.rise)
