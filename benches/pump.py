# ==============================================================================
# pump.py                  PFD and charge pump bench with mismatch
# ==============================================================================
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamrel import block_fits, cpu, measure, pump_measure, spice, vco_fit  # noqa: E402
from gamrel_model.registers import RESET  # noqa: E402

CELLS = ["pfd", "cp", "vco_core", "coil_pi", "vco_bank", "vco_varactor", "vco_bias", "lo_buffer",
         "loop_filter", "bias_gen"]

# ------------------------------------------------------------------------------
# Pump run settings
# ------------------------------------------------------------------------------

PERIOD       = 10e-9
FIRST_EDGE   = 3e-9
EDGE         = 50e-12
LEAD         = 3e-9                 # a cycle's window opens this long before its reference edge
PUMP_STEP    = 10e-12               # 0.5% of the net charge from a 2 ps run
SETTLE_CYCLE = 0.0
FINE_OFFSETS = (-50e-12, 0.0, 50e-12, 150e-12)
WIDE_OFFSET  = 2.0e-9               # the down current settles over about 1.5 ns

# ------------------------------------------------------------------------------
# Oscillator run settings
# ------------------------------------------------------------------------------

CHANNEL_HZ   = 2.95e9               # the loop bench's channel, N 29.5
REGISTERS    = dict(vg=RESET["vg"], vb=RESET["vb"])
TIME_STEP    = 8e-12                # the loop's step, so the fit's trap error is the loop's
SCAN_CODES   = (8, 30)              # bracket the channel at every corner
SCAN_FROM    = 1.5e-9
SCAN_STOP    = 3.0e-9
COMMON_GUESS = 0.53                 # of vdd, the scan's starting tank common mode
KICK         = 0.05                 # V a side
OFFSETS      = (-0.15, 0.0, 0.15)   # control voltages about the centre, in steps of one
SETTLE       = 16e-9
HOLD         = 12e-9
WINDOW       = 6e-9
RAMP         = 2e-9
DRIFT_LIMIT  = 0.3e6                # Hz between the halves of the first window
LAG_LIMIT    = 25e-3                # V from a window's mean vtune to its source
TRIES        = 3

# ------------------------------------------------------------------------------
# Varactor load and filter
# ------------------------------------------------------------------------------

C3_MIM       = 0.2e-12
FILTER       = dict(r1=12e3, c1=40e-12, c2=1.0e-12, r3=4e3)


# ------------------------------------------------------------------------------
# Pump deck: one transient, one divider offset a reference cycle
# ------------------------------------------------------------------------------

def sequence():
    """Divider offset of each reference cycle.

    A settling cycle comes first, since the operating point may leave a flop
    set. Up alone and down alone follow, then the fine grid. A cycle moves the
    next one's zero-charge offset by under 0.4 ps.
    """
    return [SETTLE_CYCLE, WIDE_OFFSET, -WIDE_OFFSET, *FINE_OFFSETS]


def divider_wave(offsets):
    """PWL points of the divider clock, its rising edge each period moved by that cycle's offset."""
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        rise = FIRST_EDGE + index * PERIOD + offset
        fall = rise + PERIOD / 2
        points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0")
    return " ".join(points)


def cycle_start(index):
    return FIRST_EDGE + index * PERIOD - LEAD


BODY = """
vsupply   vdd 0 {{vdd}}
vground   vss 0 0

* bias fixture standing for bias_gen, 50 uA from a PMOS mirror
ifixture  fix_d 0 50u
xfix_d    fix_d fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8
xfix_m    ibias fix_d vdd vdd     sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.9 ps=15.8

* reference and divider clocks, 50 ps edges through 1 kOhm into kit buffers
vref_src  ref_s 0 pulse(0 {{vdd}} {first} {edge} {edge} {high} {period})
vdiv_src  div_s 0 pwl({divider})
xref_r    ref_s ref_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xdiv_r    div_s div_in vss    sky130_fd_pr__res_high_po w=0.35 l=1
xref_buf  ref_in vss vss vdd vdd ref   sky130_fd_sc_hd__buf_2
xdiv_buf  div_in vss vss vdd vdd div   sky130_fd_sc_hd__buf_2

* pump code 2 (500 uA) from kit buffers
xcode0    vss vss vss vdd vdd i0  sky130_fd_sc_hd__buf_2
xcode1    vdd vss vss vdd vdd i1  sky130_fd_sc_hd__buf_2
xcode2    vss vss vss vdd vdd i2  sky130_fd_sc_hd__buf_2

* device under test
xpfd      ref div pump_on up upb dn dnb vdd vss  pfd
xcp       up upb dn dnb out ibias i0 i1 i2 vdd vss cp

* output held near {vout} V by 20 pF and a 150 Ohm kit resistor
vmeter    out out_h 0
xhold_c   out_h vss               sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xhold_r   hold out_h vss          sky130_fd_pr__res_high_po w=5.73 l=2
vhold     hold 0 {vout}

* pump enable high, as the logic holds it in lock. It comes after the devices
* under test so that each sample's mismatch draws for the PFD and pump stay
* those of the bench without it (draws follow the deck's order).
xpumpon   vdd vss vss vdd vdd pump_on  sky130_fd_sc_hd__buf_2
"""


def pump_deck(corner, vout, offsets, name):
    body = BODY.format(first=FIRST_EDGE, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
                       divider=divider_wave(offsets), vout=f"{vout:.4f}")
    control = (f"option method=trap\n"
               f"tran {PUMP_STEP:.3g} {cycle_start(len(offsets)):.6e} 0 {PUMP_STEP:.3g}\n"
               f"wrdata {name}.data v(ref) v(div) v(up) v(dn) i(vmeter)\n")
    return spice.deck(corner, f"pump at out {vout:.3f} V", body, control, std_cells=True)


def read_pump(workdir, name):
    t, (ref, div, up, dn, current) = spice.read_wrdata(Path(workdir) / f"{name}.data", 5)
    return t, ref, div, up, dn, current


# ------------------------------------------------------------------------------
# Pump figures from one sequence
# ------------------------------------------------------------------------------

def cycle(t, traces, index):
    """The samples of one cycle's window, ends included by interpolation."""
    begin, end = cycle_start(index), cycle_start(index + 1)
    if begin < t[0] or end > t[-1] * (1 + 1e-12):
        raise ValueError(f"cycle {index} lies outside the trace")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    return times, [np.interp(times, t, trace) for trace in traces]


def alone_current(t, up, dn, current, level, leading):
    """Mean current while only the leading branch is on: from its rise to the other's rise."""
    first, second = (up, dn) if leading == "up" else (dn, up)
    start = measure.crossings(t, first, level, "rise")
    stop = measure.crossings(t, second, level, "rise")
    if start.size != 1 or stop.size != 1:
        raise ValueError(f"the {leading} cycle holds {start.size} and {stop.size} rising edges, not one each")
    return pump_measure.window_current(t, current, start, stop)


def input_offset(t, ref, div, level):
    """Divider edge minus reference edge at the PFD inputs, one rising edge each."""
    ref_rise = measure.crossings(t, ref, level, "rise")
    div_rise = measure.crossings(t, div, level, "rise")
    if ref_rise.size != 1 or div_rise.size != 1:
        raise ValueError(f"a cycle holds {ref_rise.size} reference and {div_rise.size} divider edges, not one each")
    return float(div_rise[0] - ref_rise[0])


def pump_figures(t, ref, div, up, dn, current, offsets, level):
    """Up and down currents, zero-charge offset, fundamental there, and pulse widths.

    The offset of each fine cycle is taken at the PFD inputs, so the skew of the
    bench's own clock buffers stays out of the static error.
    """
    offsets = list(offsets)
    if offsets != sequence():
        raise ValueError("the trace was not made with this bench's offset sequence")
    fine = range(3, 3 + len(FINE_OFFSETS))
    arrivals, charges, phasors, widths = [], [], [], []
    for index in fine:
        times, (ref_k, div_k, up_k, dn_k, current_k) = cycle(t, (ref, div, up, dn, current), index)
        arrivals.append(input_offset(times, ref_k, div_k, level))
        charges.append(pump_measure.charge_per_cycle(times, current_k, PERIOD, times[0], 1))
        phasors.append(pump_measure.phasor(times, current_k, PERIOD, times[0], 1))
        widths += [pump_measure.pulse_widths(times, up_k, level), pump_measure.pulse_widths(times, dn_k, level)]
    static_offset, fundamental = pump_measure.zero_charge(arrivals, charges, phasors)

    times, (up_k, dn_k, current_k) = cycle(t, (up, dn, current), 1)
    icp_up = alone_current(times, up_k, dn_k, current_k, level, "up")
    times, (up_k, dn_k, current_k) = cycle(t, (up, dn, current), 2)
    icp_dn = -alone_current(times, up_k, dn_k, current_k, level, "dn")
    widths = np.concatenate(widths)
    return dict(icp_up=icp_up, icp_dn=icp_dn, static_offset=static_offset, fundamental=abs(fundamental),
                charges=charges, min_pulse=widths.min(), max_pulse=widths.max())


def measure_level(corner, vout, name):
    offsets = sequence()
    spice.run(pump_deck(corner, vout, offsets, name), corner.workdir, name)
    return pump_figures(*read_pump(corner.workdir, name), offsets, corner.vdd / 2)


def mismatch(result):
    return 100 * (result["icp_up"] - result["icp_dn"]) / (0.5 * (result["icp_up"] + result["icp_dn"]))


# ------------------------------------------------------------------------------
# Corner without the mismatch sample
# ------------------------------------------------------------------------------

def nominal_header(text):
    """A model header with its mismatch switch off; a header without exactly one switch fails."""
    found = re.findall(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", text)
    if len(found) != 1:
        raise spice.SimulationError(f"the model header sets MC_MM_SWITCH {len(found)} times, not once")
    return re.sub(r"(?im)^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+(\s*)$", r"\g<1>0\g<2>", text)


def nominal(corner):
    """The corner on its nominal models, in a folder of its own.

    The lock point, Kvco and varactor load are the oscillator's figures at the
    corner, so they take the nominal models while the pump keeps the sample.
    Under a drawn sample the fixture's core at register codes may not sustain
    its swing (pump_vco_fit_mismatch), and where it did the sample moved Kvco by
    under 5%, about 0.4 dB of spur.
    """
    workdir = Path(corner.workdir).resolve() / "nominal"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(nominal_header(Path(corner.header).read_text()))
    return spice.Corner(corner.name, corner.vdd, corner.temp, corner.coil_q, header,
                        Path(corner.netlist).resolve(), workdir)


# ------------------------------------------------------------------------------
# Oscillator: lock code, lock vtune, Kvco and varactor load
# ------------------------------------------------------------------------------

@dataclass
class Lock:
    code: int
    lock_v: float
    kvco: float
    amplitude: float
    common_mode: float


def kick(body, common_mode):
    """The fixture with its tank kicked about the given common mode instead of its own.

    Kicked about 0.6 vdd, the tank common mode falls about 0.12 V as the core
    starts, the NMOS gates follow through their blocking capacitors, and the
    frequency then takes about 100 ns to settle behind the 15 ns gate bias. Kicked
    about its running common mode, it settles within 0.3 MHz in 10 ns.
    """
    line = (f".ic v(outp)={common_mode + KICK:.4f} v(outn)={common_mode - KICK:.4f}")
    replaced, count = re.subn(r"(?im)^\.ic[ \t]+v\(outp\)=\S+[ \t]+v\(outn\)=\S+[ \t]*$", line, body)
    if count != 1:
        raise spice.SimulationError(f"the oscillator fixture kicks the tank {count} times, not once")
    return replaced


def scan(corner, workdir):
    """Frequency and tank common mode of each scan code at vdd/2, shortly after the kick."""
    centre = corner.vdd / 2
    levels = vco_fit.register_bits(SCAN_CODES[0], REGISTERS["vg"], REGISTERS["vb"])
    body = kick(vco_fit.fixture(corner, levels, f"dc {centre:.4f}", bank_sources=True), COMMON_GUESS * corner.vdd)
    body += f".ic v(vtune)={centre:.4f} v(cpout)={centre:.4f} v(xlf.plate)={centre:.4f}\n"
    runs = []
    for code in SCAN_CODES:
        alters = "\n".join(f"alter vbank{bit} dc = {((code >> bit) & 1) * corner.vdd}" for bit in range(5))
        runs.append(f"{alters}\ntran {TIME_STEP:.3e} {SCAN_STOP:.3e} 0 {TIME_STEP:.3e}\n"
                    f"wrdata scan_{code}.data v(outp) v(outn)\ndestroy all")
    control = spice.LOOP_OPTIONS + "\nsave v(outp) v(outn)\n" + "\n".join(runs)
    spice.run(spice.deck(corner, "oscillator scan near the channel", body, control, std_cells=True,
                         includes=vco_fit.LEVELS), workdir, "lock_scan")
    frequencies, common = [], []
    for code in SCAN_CODES:
        t, (outp, outn) = spice.read_wrdata(Path(workdir) / f"scan_{code}.data", 2)
        frequencies.append(vco_fit.frequency(t, outp - outn, SCAN_FROM, SCAN_STOP))
        common.append(measure.window_mean(t, (outp + outn) / 2, SCAN_FROM, SCAN_STOP))
    return np.array(frequencies), float(np.mean(common))


def windows():
    """Start, measured window start and end of each control voltage's hold."""
    found, start = [], 0.0
    for index in range(len(OFFSETS)):
        end = start + (SETTLE if index == 0 else HOLD)
        found.append((start, end - WINDOW, end))
        start = end
    return found


def curve(corner, code, centre, common_mode, workdir):
    """Settled frequency, amplitude and common mode at three control voltages of one code."""
    vtunes = [round(centre + offset, 4) for offset in OFFSETS]
    spans = windows()
    points = [f"0 {vtunes[0]}"]
    for (start, _, _), before, after in zip(spans[1:], vtunes, vtunes[1:]):
        points.append(f"{start:.4e} {before} {start + RAMP:.4e} {after}")
    levels = vco_fit.register_bits(code, REGISTERS["vg"], REGISTERS["vb"])
    body = kick(vco_fit.fixture(corner, levels, f"pwl({' '.join(points)})"), common_mode)
    body += f".ic v(vtune)={vtunes[0]:.4f} v(cpout)={vtunes[0]:.4f} v(xlf.plate)={vtunes[0]:.4f}\n"
    control = (spice.LOOP_OPTIONS + "\nsave v(vtune) v(outp) v(outn)\n"
               f"tran {TIME_STEP:.3e} {spans[-1][2]:.4e} 0 {TIME_STEP:.3e}\n"
               "wrdata lock_curve.data v(vtune) v(outp) v(outn)\n")
    spice.run(spice.deck(corner, f"oscillator at code {code}", body, control, std_cells=True,
                         includes=vco_fit.LEVELS), workdir, "lock_curve")
    t, (vtune, outp, outn) = spice.read_wrdata(Path(workdir) / "lock_curve.data", 3)
    vd = outp - outn

    # vtune still follows each step through R3 in the window, by about 3 ns, so the
    # curve pairs each window's frequency with its measured mean vtune.
    measured, found, amplitude, common = [], [], [], []
    for (_, begin, end), target in zip(spans, vtunes):
        measured.append(measure.window_mean(t, vtune, begin, end))
        if abs(measured[-1] - target) > LAG_LIMIT:
            raise spice.SimulationError(f"code {code}: vtune reads {measured[-1]:.4f} V, not {target} V")
        found.append(vco_fit.frequency(t, vd, begin, end))
        inside = (t >= begin) & (t <= end)
        amplitude.append(float(np.max(np.abs(vd[inside]))))
        common.append(measure.window_mean(t, (outp + outn) / 2, begin, end))
    _, begin, end = spans[0]
    middle = (begin + end) / 2
    drift = vco_fit.frequency(t, vd, middle, end) - vco_fit.frequency(t, vd, begin, middle)
    if abs(drift) > DRIFT_LIMIT:
        raise spice.SimulationError(f"code {code}: the frequency still moves by {drift / 1e6:.2f} MHz "
                                    f"over {WINDOW * 1e9 / 2:.0f} ns after {SETTLE * 1e9:.0f} ns")
    return np.array(measured), np.array(found), np.array(amplitude), np.array(common)


def lock_point(corner, workdir):
    """Bank code, lock vtune and Kvco of the channel, from a scan and one settled curve."""
    workdir = Path(workdir)
    scanned, common_mode = scan(corner, workdir)
    code = vco_fit.nearest_code(SCAN_CODES, scanned, CHANNEL_HZ)
    centre = vco_fit.first_centre(corner.vdd, SCAN_CODES, scanned, code, CHANNEL_HZ)
    tried = []
    while True:
        vtunes, found, amplitude, common = curve(corner, code, centre, common_mode, workdir)
        if found.min() <= CHANNEL_HZ <= found.max():
            break
        tried.append((code, centre))
        gain = vco_fit.local_gain(vtunes, found, vtunes[0])
        centre = vtunes[0] + (CHANNEL_HZ - found[0]) / gain
        common_mode = float(common[0])
        if not 0.3 <= centre <= corner.vdd - 0.3:
            code += 1 if centre < 0.3 else -1
            centre = corner.vdd / 2
        if len(tried) == TRIES or not 0 <= code <= 31:
            raise spice.SimulationError(f"no settled curve brackets {CHANNEL_HZ / 1e9:.4f} GHz after {tried}")
    lock = vco_fit.lock_voltage(vtunes, found, CHANNEL_HZ)
    nearest = int(np.argmin(np.abs(vtunes - lock)))
    return Lock(code=code, lock_v=lock, kvco=vco_fit.local_gain(vtunes, found, lock),
                amplitude=float(amplitude[nearest]), common_mode=float(common[nearest]))


def oscillator(corner):
    """Lock point and varactor load on vtune for the channel, on the corner's nominal models."""
    corner = nominal(corner)
    lock = lock_point(corner, Path(corner.workdir) / "lock")
    return lock, block_fits.varactor_load(corner, lock.lock_v, lock.common_mode, lock.amplitude, CHANNEL_HZ,
                                          corner.workdir)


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

    cpu.start("fits")
    lock, varactor = oscillator(corner)
    levels = {"lock": lock.lock_v}
    if args.ends:
        levels.update(low=0.3, high=corner.vdd - 0.3)
    cpu.start("main")
    results = {key: measure_level(corner, vout, f"pump_{key}") for key, vout in levels.items()}
    cpu_figures = cpu.report()

    for key, result in results.items():
        if key == "lock":
            continue
        print(f"icp_up_ua_{key} = {1e6 * result['icp_up']:.2f}")
        print(f"icp_dn_ua_{key} = {1e6 * result['icp_dn']:.2f}")
        print(f"mismatch_pct_{key} = {mismatch(result):.3f}")
        print(f"static_offset_ps_{key} = {1e12 * result['static_offset']:.2f}")

    result = results["lock"]
    network = dict(FILTER, c3=C3_MIM + varactor)
    ripple = result["fundamental"] * pump_measure.filter_transimpedance(1 / PERIOD, **network)
    print(f"lock_code = {lock.code}")
    print(f"lock_vtune_v = {lock.lock_v:.4f}")
    print(f"kvco_mhz_v = {lock.kvco / 1e6:.2f}")
    print(f"varactor_load_pf = {1e12 * varactor:.4f}")
    print(f"icp_up_ua = {1e6 * result['icp_up']:.2f}")
    print(f"icp_dn_ua = {1e6 * result['icp_dn']:.2f}")
    print(f"mismatch_pct = {mismatch(result):.3f}")
    print(f"min_pulse_ns = {1e9 * result['min_pulse']:.3f}")
    print(f"max_pulse_ns = {1e9 * result['max_pulse']:.3f}")
    print(f"static_offset_ps = {1e12 * result['static_offset']:.2f}")
    print(f"static_error_ps = {1e12 * abs(result['static_offset']):.2f}")
    print(f"ripple_uv = {1e6 * ripple:.3f}")
    print(f"ref_spur_dbc = {pump_measure.spur_dbc(ripple, 1 / PERIOD, lock.kvco):.2f}")
    for name, value in cpu_figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
