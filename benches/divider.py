# ==============================================================================
# divider.py                  Divider bench: counts, power and delay
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamrel import spice                                     # noqa: E402
from gamrel.measure import crossings, mean_power             # noqa: E402

CELLS       = ["div_cml23", "cml2cmos", "div_tspc23"]
SYNTH_CELLS = CELLS + ["bbpd"]

# Ratio sequence: every step among 29, 30 and 31 in both directions, and a repeat.
SEQUENCE = [29, 31, 30, 29, 30, 31, 31, 29]

# Band edges, then the ends of the prescaler's input range, in GHz
FREQUENCIES = [2.90, 3.04, 2.40, 3.60]

AMPLITUDE   = 0.5           # V single-ended at the source, 1.0 V peak differential
SOURCE      = "w=1 l=0.6"   # kit high_po on each side, about 0.6 kOhm
P_LAG       = 1.8e-9        # ring flops switch the buf_2 inputs this late
P_SETTLE    = 2.5e-9        # asked ratio read this long after each out edge
STEPS       = 25            # time steps per input period
SKIP        = 3             # out edges dropped while the chain leaves its start state

# Drive as in synth: each tank side through its route of kit poly
TANK_SWING       = 0.9          # V a side
TANK_COMMON_MODE = 0.6          # of vdd
ROUTE            = "w=2 l=4"    # kit generic poly, 99 Ohm at tt
HELD             = [29, 31]     # ratios held through a whole run
HELD_PERIODS     = 8            # out periods read at each held ratio
COUNT_LIMIT      = 0            # count errors allowed in the held row

TRACES = ["v(inp)-v(inn)", "v(xdut.c0p)-v(xdut.c0n)", "v(xdut.clk1)", "v(xdut.clk2)", "v(xdut.clk3)",
          "v(out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "i(vdiv)", "v(inp)", "i(vsenp)"]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def causes(stages):
    """Index of the input edge that causes each output edge, traced back stage by stage.

    Each stage is the rising edges of one clock in the chain, from the input
    to the output. Every edge is taken to come from the latest edge of the
    stage before, which holds because each stage is faster than its own clock.
    An output edge can then sit at any phase of the input without being counted
    against the wrong input edge.
    """
    if len(stages) < 2:
        raise ValueError("a chain needs at least two stages")
    stages = [np.asarray(edges, dtype=float) for edges in stages]
    for edges in stages:
        if edges.size < 2:
            raise ValueError(f"a stage of the chain has {edges.size} edges")
        if np.any(np.diff(edges) <= 0):
            raise ValueError("edge times are not increasing")
    times = stages[-1]
    for before in reversed(stages[:-1]):
        index = np.searchsorted(before, times) - 1
        if np.any(index < 0):
            raise ValueError("an edge has no edge before it in the stage before")
        times = before[index]
    return index


def periods_counted(stages):
    """Input periods between the causes of each pair of output edges."""
    return np.diff(causes(stages))


def chain_delay(stages):
    """Mean delay from each output edge's input edge to the output edge."""
    return float(np.mean(np.asarray(stages[-1], dtype=float) - np.asarray(stages[0], dtype=float)[causes(stages)]))


def ratios_asked(out_edges, t, bits, level, settle):
    """Ratio 16 + p0 + 2 p1 + 4 p2 + 8 p3 read settle after each out edge but the last."""
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} code bits given, 4 needed")
    t = np.asarray(t, dtype=float)
    if any(np.shape(trace) != t.shape for trace in bits):
        raise ValueError("code bit traces differ in length from time")
    instants = np.asarray(out_edges, dtype=float)[:-1] + settle
    if instants.size == 0 or instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("code bits are not traced over every out period")
    ratio = np.full(instants.size, 16)
    for weight, trace in zip((1, 2, 4, 8), bits):
        ratio += weight * (np.interp(instants, t, trace) > level)
    return ratio


def count_errors(counted, asked):
    """Periods whose count of input periods differs from the ratio asked."""
    counted = np.asarray(counted)
    asked = np.asarray(asked)
    if counted.size == 0 or counted.shape != asked.shape:
        raise ValueError(f"{counted.size} counted and {asked.size} asked periods")
    return int(np.sum(counted != asked))


def largest_lag(out_edges, steps):
    """Longest time from an out edge to a code step that follows it."""
    out_edges = np.asarray(out_edges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if out_edges.size < 2:
        raise ValueError("at least two out edges are needed")
    steps = steps[(steps > out_edges[0]) & (steps < out_edges[-1])]
    if steps.size == 0:
        raise ValueError("no code step falls between the out edges")
    return float(np.max(steps - out_edges[np.searchsorted(out_edges, steps) - 1]))


def input_admittance(t, v, i, frequency, t0):
    """Admittance i/v at frequency, from whole periods of the traces after t0."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t.shape == v.shape == i.shape) or t.size < 2:
        raise ValueError("time, voltage and current traces differ in length")
    periods = int(np.floor((t[-1] - t0) * frequency))
    if periods < 1:
        raise ValueError("less than one period after t0")

    # Uniform resampling, since ngspice steps are not evenly spaced.
    grid = t0 + np.arange(periods * 200) / (200 * frequency)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    voltage = np.mean(np.interp(grid, t, v) * phasor)
    current = np.mean(np.interp(grid, t, i) * phasor)
    if abs(voltage) == 0:
        raise ValueError("no voltage at the frequency")
    return complex(current / voltage)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sequence_flops(name, bits):
    """A ring of XSPICE flip-flops holding one code bit of the sequence."""
    lines = []
    size = len(bits)
    for k, bit in enumerate(bits):
        lines.append(f"A{name}{k} {name}{(k + 1) % size} dclk NULL NULL {name}{k} NULL ff{bit}")
    lines.append(f"Adac{name} [{name}0] [{name}_a] dac")
    return lines


def drive_lines(drive, vdd, frequency, amplitude):
    """Input sources and their kit poly, either the bench's or as the tank drives it in synth."""
    if drive == "bench":
        return f"""
* oscillator stand-in, sine through kit poly on each side
Vinp     srcp   0      sin({vdd / 2} {amplitude} {frequency} 0 0 0)
Vinn     srcn   0      sin({vdd / 2} {amplitude} {frequency} 0 0 180)
Xsrcp    srcp   senp   0      sky130_fd_pr__res_high_po {SOURCE}
Xsrcn    srcn   senn   0      sky130_fd_pr__res_high_po {SOURCE}
"""
    if drive == "synth":
        return f"""
* tank sides at their swing and common mode, through the route's kit poly
Vinp     srcp   0      sin({TANK_COMMON_MODE * vdd:.4f} {TANK_SWING} {frequency} 0 0 0)
Vinn     srcn   0      sin({TANK_COMMON_MODE * vdd:.4f} {TANK_SWING} {frequency} 0 0 180)
Xsrcp    srcp   senp   sky130_fd_pr__res_generic_po {ROUTE}
Xsrcn    srcn   senn   sky130_fd_pr__res_generic_po {ROUTE}
"""
    raise ValueError(f"drive must be 'bench' or 'synth', not {drive!r}")


def load_lines(drive):
    """The next stage on out; in synth out also carries the route and the sampler."""
    lines = """
* next stage: PFD flop clock and the logic's clock buffer
Xpfd     out    vdd    vdd    0      0      vdd    vdd    pfdq   sky130_fd_sc_hd__dfrtp_1
Xclk     out    0      0      vdd    vdd    clkbuf sky130_fd_sc_hd__buf_2
"""
    if drive == "synth":
        lines += """
* div's route and the sampler, reference and trim held low
Xwdiv    out    0      sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xbbpd    0      out    early  0      0      0      0      0      vdd    0      bbpd
"""
    return lines


def build(corner, frequency, name, amplitude=AMPLITUDE, drive="bench", sequence=SEQUENCE):
    period = 1 / frequency
    stop = (sum(sequence) + SKIP * 31 + 50) * period
    vdd = corner.vdd
    rings = []
    for j in range(2):
        rings += sequence_flops(f"s{j}", [(ratio - 16) >> j & 1 for ratio in sequence])
    rings = "\n".join(rings)

    body = f"""
.include {spice.ROOT / 'circuits' / 'divider.spice'}
.option method=trap

* supplies ramp from zero, since the operating point of the latches and the
* dynamic TSPC nodes does not converge; the divider's own supply gives its power
Vdd      vdd    0      pwl(0 0 1n {vdd})
Vdiv     vdiv   0      pwl(0 0 1n {vdd})
{drive_lines(drive, vdd, frequency, amplitude)}
Vsenp    senp   inp    0
Vsenn    senn   inn    0

* bias_gen stand-in: 50 uA through a PMOS mirror
Iref     pref   0      50u
Xpref    pref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpout    iref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut     inp    inn    out    p0     p1     p2     p3     iref   vdiv   0      divider
{load_lines(drive)}
* logic stand-in: two rings step p0 and p1 after each out edge
.model adc  adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model dac  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
.model ff0  d_dff(clk_delay={P_LAG} set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model ff1  d_dff(clk_delay={P_LAG} set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
Aclk     [out]  [dclk] adc
{rings}

* code bits through kit buffers; p2 and p3 stay high for 29 to 31
Xb0      s0_a   0      0      vdd    vdd    p0     sky130_fd_sc_hd__buf_2
Xb1      s1_a   0      0      vdd    vdd    p1     sky130_fd_sc_hd__buf_2
Xb2      vdd    0      0      vdd    vdd    p2     sky130_fd_sc_hd__buf_2
Xb3      vdd    0      0      vdd    vdd    p3     sky130_fd_sc_hd__buf_2

.tran {period / STEPS:.4g} {stop:.4g} 0 {period / STEPS:.4g} uic
"""
    control = f"""
run
wrdata {name}.txt {" ".join(TRACES)}
"""
    return spice.deck(corner, f"divider at {frequency / 1e9:.2f} GHz", body, control, std_cells=True)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(corner, frequency, name, amplitude=AMPLITUDE, drive="bench", sequence=SEQUENCE):
    spice.run(build(corner, frequency, name, amplitude, drive, sequence), corner.workdir, name)
    t, traces = spice.read_wrdata(corner.workdir / f"{name}.txt", len(TRACES))
    vin, v0, v1, v2, v3, vout, *bits, idd, vinp, iinp = traces
    half = corner.vdd / 2

    # counts against the ratio asked
    in_edges = crossings(t, vin, 0.0)
    out_edges = crossings(t, vout, half)[SKIP:]
    if out_edges.size < len(sequence):
        raise spice.SimulationError(f"{name}: {out_edges.size} out edges after the start, "
                                    f"{len(sequence)} expected")
    stages = [in_edges, crossings(t, v0, 0.0), crossings(t, v1, half), crossings(t, v2, half),
              crossings(t, v3, half), out_edges]
    counted = periods_counted(stages)
    asked = ratios_asked(out_edges, t, bits, half, P_SETTLE)
    if set(asked) != set(sequence):
        raise spice.SimulationError(f"{name}: ratios asked {sorted(set(asked))}, not the sequence's")

    # timing and load
    admittance = input_admittance(t, vinp, iinp, frequency, out_edges[0])
    figures = dict(
        count_errors=count_errors(counted, asked),
        periods=counted.size,
        power_mw=1e3 * mean_power(t, idd, corner.vdd, out_edges[0], out_edges[-1]),
        delay_ps=1e12 * chain_delay(stages),
    )
    if len(set(sequence)) > 1:
        lag = max(largest_lag(out_edges, crossings(t, trace, half, "both")) for trace in bits[:2])
        figures["p_lag_ns"] = 1e9 * lag
    figures.update(cin_ff=1e15 * admittance.imag / (2 * np.pi * frequency),
                   rin_kohm=1e-3 / admittance.real)
    if drive == "synth":
        figures.update(counted_min=int(np.min(counted)), counted_max=int(np.max(counted)),
                       input_swing_v=0.5 * float(np.ptp(vinp[t >= out_edges[0]])))
    return figures


def held_row(corner, frequencies):
    """Counts at each held ratio with the synth drive, by input frequency in GHz."""
    figures = {}
    for ghz in frequencies:
        tag = f"{ghz:.2f}".replace(".", "g")
        for ratio in HELD:
            result = measure(corner, ghz * 1e9, f"divider_synth_{ratio}_{tag}", drive="synth",
                             sequence=[ratio] * HELD_PERIODS)
            figures.update({f"{key}_{ratio}_{tag}": value for key, value in result.items()})
    return figures


def row_total(figures):
    """Count errors summed over the held row's runs; a row with no count read fails."""
    counts = [value for key, value in figures.items() if key.startswith("count_errors_")]
    if not counts:
        raise ValueError("the row holds no count")
    for value in counts:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"a count of errors reads {value!r}")
    return int(sum(counts))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS))
    parser.add_argument("--only", type=float, action="append", help="input frequency in GHz, repeatable")
    parser.add_argument("--drive", choices=["bench", "synth"], default="bench",
                        help="synth: the tank drive and sampler load, ratio held at 29 and at 31")
    parser.add_argument("--check", action="store_true", help="exit non-zero on any count error")
    args = parser.parse_args()
    wanted = [ghz for ghz in FREQUENCIES if not args.only or any(abs(only - ghz) < 1e-6 for only in args.only)]
    if args.only and len(wanted) != len(set(args.only)):
        parser.error(f"--only must be among {FREQUENCIES}")
    cells = SYNTH_CELLS if args.drive == "synth" else CELLS
    if args.corner:
        workdir = Path("/tmp/gamrel_div") / ("synth" if args.drive == "synth" else "") / args.corner
        corner = spice.dev_corner(args.corner, cells, workdir)
    else:
        corner = spice.corner_from_env()

    if args.drive == "synth":
        figures = held_row(corner, wanted)
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        total = row_total(figures)
        print(f"count_errors = {total}")
        print(f"count_errors_limit = {COUNT_LIMIT}")
        print(f"divider_synth = {'pass' if total <= COUNT_LIMIT else 'FAIL'}")
        print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
        return 1 if args.check and total > COUNT_LIMIT else 0

    results = {}
    for ghz in wanted:
        tag = f"{ghz:.2f}".replace(".", "g")
        results[tag] = measure(corner, ghz * 1e9, f"divider_{tag}")
        for key, value in results[tag].items():
            print(f"{key}_{tag} = {value:.6g}")

    total = sum(r["count_errors"] for r in results.values())
    print(f"count_errors = {total}")
    nominal = results.get("3g04") or next(iter(results.values()))
    print(f"power_mw = {nominal['power_mw']:.4g}")
    print(f"delay_ps = {nominal['delay_ps']:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 1 if args.check and total > 0 else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"divider bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
