# ==============================================================================
# settle_models.py            Behavioural oscillator and divider of the settling run
# ==============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamrel import cosim, measure, spice
from gamrel.spice import ROOT, SimulationError

MODELS      = ROOT / "circuits" / "behavioural" / "settle_models.spice"
SOURCES     = tuple(cosim.FRAC_SOURCES) + (ROOT / "rtl" / "sim" / "settle_loop.sv",)
COUNT_BITS  = 14
COSIM_DELAY = 100e-12         # d_cosim output delay of the logic block
BRIDGE_EDGE = 50e-12          # ramp of the logic block's bench outputs
HOLD_DELAY  = 300e-12         # div held high this long after its rising edge
COUNT_DELAY = 1.5e-9          # modulus bits read this long after it
TANH_SPREAD = 2 * math.atanh(0.8)   # 10 to 90% of a tanh edge, in time constants


# ------------------------------------------------------------------------------
# Oscillator curve
# ------------------------------------------------------------------------------

@dataclass
class Curve:
    """Frequency about the lock voltage: f0 + k1 x + k2 x^2 inside [low, high], tangents beyond."""
    vlock: float
    f0: float
    k1: float
    k2: float
    low: float
    high: float

    def frequency(self, vtune):
        x = np.asarray(vtune, dtype=float) - self.vlock
        clip = np.clip(x, self.low, self.high)
        return self.f0 + self.k1 * x + self.k2 * clip * (2 * x - clip)


def curve(vtunes, frequencies_hz, target_hz):
    """The quadratic through three settled points, taken about the voltage where it meets the target."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    if vtunes.shape != (3,) or frequencies_hz.shape != (3,):
        raise ValueError("an oscillator curve needs three control voltages and three frequencies")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies_hz)) and np.isfinite(target_hz)):
        raise ValueError("an oscillator curve needs finite points")
    order = np.argsort(vtunes)
    vtunes, frequencies_hz = vtunes[order], frequencies_hz[order]
    if np.any(np.diff(vtunes) < 0.01):
        raise ValueError("the control voltages of the curve lie closer than 10 mV")
    if np.any(np.diff(frequencies_hz) <= 0):
        raise ValueError("frequency does not rise with the control voltage")
    if not frequencies_hz[0] <= target_hz <= frequencies_hz[-1]:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz lies outside {frequencies_hz[0] / 1e9:.4f} to "
                         f"{frequencies_hz[-1] / 1e9:.4f} GHz")
    a, b, c = np.polyfit(vtunes, frequencies_hz, 2)
    slopes = 2 * a * vtunes + b
    if np.any(slopes <= 0):
        raise ValueError("the fitted curve does not rise over the whole span")

    # the root inside the span, by bisection of a rising function
    low, high = vtunes[0], vtunes[-1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if a * middle ** 2 + b * middle + c < target_hz:
            low = middle
        else:
            high = middle
    vlock = 0.5 * (low + high)
    return Curve(vlock=float(vlock), f0=float(target_hz), k1=float(2 * a * vlock + b), k2=float(a),
                 low=float(vtunes[0] - vlock), high=float(vtunes[-1] - vlock))


# ------------------------------------------------------------------------------
# Divider timing from a transistor run
# ------------------------------------------------------------------------------

@dataclass
class DividerTiming:
    delay: float       # input edge to out at mid-rail
    rise: float        # out 10 to 90%
    high: float        # out high at mid-rail


def check_counts(counted, asked):
    """Refuse a divider whose counted input periods differ from the ratios asked."""
    counted = np.asarray(counted)
    asked = np.asarray(asked)
    if counted.size == 0 or counted.shape != asked.shape:
        raise ValueError(f"{counted.size} counted and {asked.size} asked periods")
    wrong = np.flatnonzero(counted != asked)
    if wrong.size:
        k = int(wrong[0])
        raise SimulationError(f"the divider counted {counted[k]} periods where {asked[k]} was asked "
                              f"({wrong.size} of {counted.size} periods)")


def rise_times(t, v, vdd):
    """10 to 90% time of each whole rising edge of v."""
    starts = measure.crossings(t, v, 0.1 * vdd, "rise")
    ends = measure.crossings(t, v, 0.9 * vdd, "rise")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise ValueError("no whole rising edge")
    return np.array(times)


def high_times(t, v, vdd):
    """Time from each rising mid-rail crossing to the falling one after it."""
    rises = measure.crossings(t, v, vdd / 2, "rise")
    falls = measure.crossings(t, v, vdd / 2, "fall")
    times = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not times:
        raise ValueError("no whole high pulse")
    return np.array(times)


def divider_timing(delay, rises, highs):
    """Mean delay, rise and high time of a transistor divider run."""
    rises = np.asarray(rises, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if not (np.isfinite(delay) and 0 < delay < 2e-9):
        raise ValueError(f"divider delay {delay} s is out of range")
    if rises.size == 0 or not np.all((rises > 1e-12) & (rises < 0.5e-9)):
        raise ValueError("divider rise times are missing or out of range")
    if highs.size == 0 or not np.all((highs > 1e-9) & (highs < 9e-9)):
        raise ValueError("divider high times are missing or out of range")
    return DividerTiming(delay=float(delay), rise=float(np.mean(rises)), high=float(np.mean(highs)))


# ------------------------------------------------------------------------------
# Logic block and model instance
# ------------------------------------------------------------------------------

def count_plusargs(timing, first_count):
    """Divider count settings of the logic model, in ps."""
    if not 0 < first_count < 2 ** COUNT_BITS:
        raise ValueError(f"first count {first_count} does not fit {COUNT_BITS} bits")

    # hold falls through the cosim delay and half the bridge ramp after it is set
    fall = timing.high - COSIM_DELAY - BRIDGE_EDGE / 2
    if fall <= COUNT_DELAY + 0.5e-9:
        raise ValueError(f"a divider high time of {timing.high * 1e9:.2f} ns ends before the count")
    return [f"+first_count={int(first_count)}", f"+hold_delay={HOLD_DELAY * 1e12:.3f}",
            f"+count_delay={COUNT_DELAY * 1e12:.3f}", f"+fall_delay={fall * 1e12:.3f}"]


def count_bits():
    """Edge count nodes, most significant first, as the logic model's output vector runs."""
    return [f"r{bit}" for bit in reversed(range(COUNT_BITS))]


def logic_block(workdir, settings, timing, first_count, sources=SOURCES):
    """Accumulator and divider count in one d_cosim block; it reads the modulus bits after their buffers."""
    return cosim.frac_block(workdir, settings, sources=list(sources), top="settle_loop_bench",
                            name="settle_loop", sense=[f"p{bit}" for bit in reversed(range(4))],
                            drive=["hold"] + count_bits(), model_args=count_plusargs(timing, first_count))


def logic_instance(workdir):
    """Instance line of the logic block, its ports named as in the deck."""
    include = Path(workdir) / "settle_loop.spice"
    if not include.exists():
        raise SimulationError(f"{include} was not built")
    ports = spice.ports(include, "settle_loop")
    nodes = ["div" if port == "clk" else "0" if port == "vss" else "vdig" if port == "vdd" else port
             for port in ports]
    return f"xlogic {' '.join(nodes)} settle_loop"


def oscillator_instance(curve_fit, timing, load, vdd):
    """The phase integrator, its frequency curve, varactor load and divider edge."""
    nodes = ["vtune", "hold"] + [f"r{bit}" for bit in range(COUNT_BITS)] + ["div", "0"]
    values = dict(vlock=curve_fit.vlock, f0=curve_fit.f0, k1=curve_fit.k1, k2=curve_fit.k2,
                  low=curve_fit.low, high=curve_fit.high, cvar=load, delay=timing.delay,
                  tau=timing.rise / TANH_SPREAD, vhigh=vdd)
    params = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return f"xosc {' '.join(nodes)} settle_oscillator\n+ {params}"


# ------------------------------------------------------------------------------
# Count check of a run
# ------------------------------------------------------------------------------

def counted_cycles(t, cycles, t_div):
    """Oscillator cycles between consecutive divider edges, from the integrator's trace."""
    at = np.interp(np.asarray(t_div, dtype=float), np.asarray(t, dtype=float), np.asarray(cycles, dtype=float))
    counted = np.diff(at)
    if counted.size == 0:
        raise ValueError("at least two divider edges are needed")
    if np.any(np.abs(counted - np.round(counted)) > 0.05):
        raise ValueError("the cycles between divider edges are not whole")
    return np.round(counted).astype(int)


def asked_ratios(t, bits, t_div, vdd, settle=COUNT_DELAY + 0.5e-9):
    """Ratio 16 + p read settle after each divider edge but the last."""
    if len(bits) != 4:
        raise ValueError(f"{len(bits)} modulus bits given, 4 needed")
    t = np.asarray(t, dtype=float)
    instants = np.asarray(t_div, dtype=float)[:-1] + settle
    if instants.size == 0 or instants[-1] > t[-1]:
        raise ValueError("the modulus bits are not traced over every divider period")
    ratio = np.full(instants.size, 16)
    for weight, trace in zip((1, 2, 4, 8), bits):
        if np.shape(trace) != t.shape:
            raise ValueError("modulus bit traces differ in length from time")
        ratio += weight * (np.interp(instants, t, trace) > vdd / 2)
    return ratio


# ------------------------------------------------------------------------------
# Model alone on a held control voltage
# ------------------------------------------------------------------------------

RESET = "vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd})"


def model_deck(corner, workdir, curve_fit, timing, load, vtune, stop, name):
    """The logic block and the phase integrator with vtune held by a source, for a count check."""
    body = f"""
vdig   vdig  0 {corner.vdd}
vtune  vtune 0 {vtune:.6f}
{RESET.format(vdd=corner.vdd)}

* ref_d held low: the count check reads the modulus alone, and the code stays at its reset
vrefd  refd  0 0
{logic_instance(workdir)}
{oscillator_instance(curve_fit, timing, load, corner.vdd)}

* divider load: a kit buffer and the top-level wire
xload  div 0 0 vdig vdig div_b sky130_fd_sc_hd__buf_2
xwdiv  div 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ic v(xosc.cycles)=0
"""
    control = f"""
option method=trap reltol=1e-4
tran 10p {stop:.6e} 0 50p
set numdgt=15
wrdata {name}.data v(div) v(xosc.cycles) v(p0) v(p1) v(p2) v(p3)
"""
    return spice.deck(corner, f"settling models at vtune {vtune:.3f} V", body, control, std_cells=True,
                      includes=[MODELS, workdir / "settle_loop.spice"])


def model_run(corner, workdir, curve_fit, timing, load, vtune, stop, name="model"):
    """Divider edges, cycles counted between them and the ratios asked, on a held vtune."""
    spice.run(model_deck(corner, workdir, curve_fit, timing, load, vtune, stop, name), workdir, name)
    t, (div, cycles, *bits) = cosim.read_trace(workdir / f"{name}.data", 6)
    t_div = measure.crossings(t, div, corner.vdd / 2, "rise")
    return t_div, counted_cycles(t, cycles, t_div), asked_ratios(t, bits, t_div, corner.vdd)
