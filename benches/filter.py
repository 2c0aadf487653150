# ==============================================================================
# filter.py                   Loop filter network from its transimpedance
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gamrel import spice  # noqa: E402

CELLS = ["loop_filter"]

# ------------------------------------------------------------------------------
# Sized network and judgement
# ------------------------------------------------------------------------------

SIZED = dict(r1=12e3, c1=60e-12, c2=1.0e-12, r3=4e3, c3=0.2e-12)
VARACTOR_LOAD = 0.434e-12     # F on vtune at the lock vtune, tt (pump bench)

# square load MIM, read alone at tt as 0.434 pF
LOAD_SIDE = 14.58

# The kit's parts at tt read within 0.5% of the sized values, the preset
# switches' junctions add under 1% to C3 with its load, and the fit holds the
# sized network to 0.1%. A tolerance of 5% keeps the zero, the poles and the
# integrating capacitance of the schematic at tt, where any part at half or
# twice its size moves one of them by 10% (C3 beside its load) to 100%.
TOLERANCE = 0.05

START_HZ       = 1e3
STOP_HZ        = 1e9
POINTS_DECADE  = 10
FIT_PASSES     = 6
FIT_RESIDUAL   = 0.02         # rms relative misfit allowed of the measured Z
MIN_POINTS     = 8

FIGURES = ("zero_hz", "pole2_hz", "pole3_hz", "c_int")


# ------------------------------------------------------------------------------
# Network and fit
# ------------------------------------------------------------------------------

def transimpedance(frequency, r1, c1, c2, r3, c3):
    """v(vtune) / i(in) of the exact third-order network (Ohm)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    t1, t3 = r1 * c1, r3 * c3
    return (1 + s * t1) / (s * (c2 * (1 + s * t1) * (1 + s * t3) + c1 * (1 + s * t3) + c3 * (1 + s * t1)))


def network_figures(r1, c1, c2, r3, c3):
    """Zero, upper poles (Hz) and integrating capacitance (F) of the network from its parts."""
    t1, t3 = r1 * c1, r3 * c3
    total = c1 + c2 + c3
    first = c2 * (t1 + t3) + c1 * t3 + c3 * t1
    second = c2 * t1 * t3
    return dict(zip(FIGURES, (1 / (2 * math.pi * t1), *_poles(second, first, total), total)))


def _poles(second, first, total):
    """Both real poles (Hz, lower first) of total + first s + second s^2."""
    discriminant = first * first - 4 * second * total
    if not (second > 0 and first > 0 and discriminant > 0):
        raise ValueError("the fitted network has no pair of real poles in the left half-plane")
    root = math.sqrt(discriminant)
    slow = 2 * total / (first + root)
    fast = (first + root) / (2 * second)
    return slow / (2 * math.pi), fast / (2 * math.pi)


def fit_network(frequency, z):
    """Zero, upper poles and integrating capacitance fitted to a measured transimpedance.

    Z = (1 + s tz) / (s (C + b1 s + b2 s^2)) is linear in C, b1, b2 and tz once
    multiplied out, and each pass weights the points by the last pass's
    denominator, so the misfit is relative at every frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z.shape or frequency.size < MIN_POINTS:
        raise ValueError(f"fit_network needs {MIN_POINTS} or more matching points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(z.real)) or not np.all(np.isfinite(z.imag)):
        raise ValueError("fit_network got a point that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("fit_network needs rising positive frequencies")
    if np.any(np.abs(z) == 0):
        raise ValueError("fit_network got a zero transimpedance")
    s = 2j * np.pi * frequency
    y = 1 / z
    zero_tau = 0.0
    for _ in range(FIT_PASSES):
        weight = 1 / np.abs(y * (1 + s * zero_tau))
        columns = np.stack([s, s ** 2, s ** 3, -s * y], axis=1) * weight[:, None]
        target = y * weight
        matrix = np.vstack([columns.real, columns.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)
        total, first, second, zero_tau = solution / scale
    if not (total > 0 and zero_tau > 0):
        raise ValueError("the fitted network has no positive integrating capacitance and zero")
    fitted = (1 + s * zero_tau) / (s * (total + first * s + second * s ** 2))
    misfit = float(np.sqrt(np.mean(np.abs(fitted / z - 1) ** 2)))
    if misfit > FIT_RESIDUAL:
        raise ValueError(f"the transimpedance misses the third-order network by {100 * misfit:.1f}% rms")
    return dict(zip(FIGURES, (1 / (2 * math.pi * zero_tau), *_poles(second, first, total), total)))


def worst_error(measured, sized):
    """The figure furthest from its sized value and its error as a share of it."""
    errors = {}
    for key in FIGURES:
        if key not in measured or key not in sized:
            raise ValueError(f"no figure {key} to judge")
        if not (math.isfinite(measured[key]) and math.isfinite(sized[key]) and sized[key] > 0):
            raise ValueError(f"figure {key} is not a finite positive value")
        errors[key] = measured[key] / sized[key] - 1
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def read_transimpedance(path):
    """Frequency (Hz) and Z (Ohm) from the run's wrdata file of real and imaginary parts."""
    frequency, (real, imag) = spice.read_wrdata(path, 2)
    return frequency, real + 1j * imag


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def filter_deck(corner, name):
    body = f"""
vdd      vdd 0 {{vdd}}

* pump: the lock level through 100 kOhm of kit poly, the AC current into in
vlevel   level 0 dc {{vdd/2}}
xrout    level drive 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
ipump    0 drive dc 0 ac 1
vsense   drive in dc 0

* preset off, through kit buffers
vpreset_in   preset_in 0 dc 0
xbuf_preset  preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
vpresetb_in  presetb_in 0 dc {{vdd}}
xbuf_presetb presetb_in 0 0 vdd vdd preset_b sky130_fd_sc_hd__buf_2

* preset level through 1 kOhm, stands for bias_gen's buffer
vlevel_pre   level_pre 0 dc {{vdd/2}}
xrpre        level_pre vpreset 0 sky130_fd_pr__res_xhigh_po w=1.41 l=0.7

xdut     in vtune vpreset preset preset_b vdd 0 loop_filter

* varactor load on vtune
xload    vtune 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_SIDE} l={LOAD_SIDE}
"""
    control = f"""
option reltol=1e-4
ac dec {POINTS_DECADE} {START_HZ:.6g} {STOP_HZ:.6g}
let z_real = real(v(vtune) / i(vsense))
let z_imag = imag(v(vtune) / i(vsense))
wrdata {name} z_real z_imag
"""
    return spice.deck(corner, "loop filter transimpedance", body, control, std_cells=True)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def sized_figures():
    return network_figures(SIZED["r1"], SIZED["c1"], SIZED["c2"], SIZED["r3"], SIZED["c3"] + VARACTOR_LOAD)


def measure_corner(corner):
    name = "filter_z"
    spice.run(filter_deck(corner, name), corner.workdir, name)
    measured = fit_network(*read_transimpedance(Path(corner.workdir) / name))
    sized = sized_figures()
    worst, error = worst_error(measured, sized)
    figures = {"filter_zero_khz": measured["zero_hz"] / 1e3,
               "filter_pole2_mhz": measured["pole2_hz"] / 1e6,
               "filter_pole3_mhz": measured["pole3_hz"] / 1e6,
               "filter_c_int_pf": measured["c_int"] * 1e12,
               "filter_sized_zero_khz": sized["zero_hz"] / 1e3,
               "filter_sized_pole2_mhz": sized["pole2_hz"] / 1e6,
               "filter_sized_pole3_mhz": sized["pole3_hz"] / 1e6,
               "filter_sized_c_int_pf": sized["c_int"] * 1e12}
    figures.update({f"filter_{key}_error_pct": 100 * (measured[key] / sized[key] - 1) for key in FIGURES})
    figures["filter_worst"] = worst
    figures["filter_worst_error_pct"] = 100 * error
    figures["filter_network"] = "pass" if abs(error) <= TOLERANCE else "FAIL"
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="loop filter network")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), default="tt", help="design corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "filter"))
    parser.add_argument("--check", action="store_true", help="exit non-zero when the network fails")
    args = parser.parse_args()
    if args.check and args.corner != "tt":
        parser.error("the network is judged at tt, where it was sized")
    corner = spice.dev_corner(args.corner, CELLS, Path(args.workdir).resolve() / args.corner)
    figures = measure_corner(corner)
    if args.corner != "tt":
        # sized at tt, so other corners print their figures unjudged
        figures.pop("filter_network")
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 1 if args.check and figures["filter_network"] != "pass" else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"filter bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
