# ==============================================================================
# dtc.py                      DTC bench: all 512 codes, one run each
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gamrel import cpu, dtc_fit, measure, spice


def figures(rise):
    """Bench figures in ps from the rising delay of every code in binary order."""
    rise = np.asarray(rise, dtype=float)
    if rise.shape != (dtc_fit.CODES,):
        raise ValueError(f"{rise.size} delays, expected {dtc_fit.CODES}")
    span, step = measure.dtc_range_step(rise)
    steps = np.diff(rise)
    boundary = np.arange(dtc_fit.FINE - 1, dtc_fit.CODES - 1, dtc_fit.FINE)
    fine = np.delete(steps, boundary)
    taps = np.diff(rise[::dtc_fit.FINE])
    return {
        "range_ps":             span * 1e12,
        "step_ps":              step * 1e12,
        "lsb_ps":               np.mean(fine) * 1e12,
        "tap_ps":               np.mean(taps) * 1e12,
        "tap_spread_ps":        (np.max(taps) - np.min(taps)) * 1e12,
        "boundary_step_max_ps": np.max(np.abs(steps[boundary])) * 1e12,
        "delay0_ps":            rise[0] * 1e12,
    }


def range_figures(rise):
    """Range figures in ps from the delays at the first and the last code."""
    rise = np.asarray(rise, dtype=float)
    if rise.shape != (2,):
        raise ValueError(f"{rise.size} delays, expected 2")
    span, _ = measure.dtc_range_step(rise)
    return {"range_ps": span * 1e12, "delay0_ps": rise[0] * 1e12}


def write_table(path, codes, rise):
    rows = ["code,rise_ps"] + [f"{code},{r * 1e12:.4f}" for code, r in zip(codes, rise)]
    Path(path).write_text("\n".join(rows) + "\n")


def plot(path, codes, rise, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(codes, (rise - rise[0]) * 1e12, lw=1)
    top.set_ylabel("delay - delay(0) (ps)")
    bottom.plot(codes[1:], np.diff(rise) * 1e12, lw=0.8)
    bottom.axhline(3, color="r", lw=0.8, ls="--")
    bottom.axhline(-3, color="r", lw=0.8, ls="--")
    bottom.set_ylabel("step (ps)")
    bottom.set_xlabel("code")
    top.set_title(f"DTC rising-edge delay, benches/dtc.py, corner {corner_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="DTC code-to-delay bench")
    parser.add_argument("--corner", choices=sorted(spice.DEV_CORNERS), help="design run outside signoff")
    parser.add_argument("--workdir", help="run folder for a design run (default build/dtc/CORNER)")
    parser.add_argument("--plot", help="PNG of delay and step against code")
    parser.add_argument("--range-only", action="store_true",
                        help="codes 0 and 511 alone, for the drawn configuration's range row")
    args = parser.parse_args()

    if args.corner:
        workdir = Path(args.workdir) if args.workdir else spice.ROOT / "build" / "dtc" / args.corner
        corner = spice.dev_corner(args.corner, ["dtc"], workdir)
    else:
        corner = spice.corner_from_env()

    if args.range_only:
        codes = np.array([0, dtc_fit.CODES - 1])
        run = dict(name="dtc_range")
        measure_figures, table = range_figures, "dtc_range.csv"
    else:
        codes = np.arange(dtc_fit.CODES)
        run = dict(with_power=True)
        measure_figures, table = figures, "dtc_table.csv"
    cpu.start("table")
    try:
        result = dtc_fit.sweep(corner, codes, **run)
        values = measure_figures(result.rise)
    except (spice.SimulationError, ValueError) as failure:
        print(f"dtc bench failed: {failure}", file=sys.stderr)
        return 1

    write_table(corner.workdir / table, codes, result.rise)
    if result.power is not None:
        values["power_uw"] = result.power * 1e6
    if args.plot:
        plot(args.plot, codes, result.rise, corner.name)
    values.update(cpu.report())
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
