# ==============================================================================
# crossings.py                Shortest block benches at the crossing corners
# ==============================================================================
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from gamrel import extracted, spice  # noqa: E402
import dtc_ratio  # noqa: E402

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# each block's shortest bench, run as signoff would run it
COMMANDS = {
    "vco":           ["python3", "benches/vco.py"],
    "varactor":      ["python3", "benches/varactor.py"],
    "preset":        ["python3", "benches/preset.py"],
    "bias":          ["python3", "benches/bias.py"],
    "divider":       ["python3", "benches/divider.py", "--only", "3.04"],
    "pump":          ["python3", "benches/pump.py"],
    "divider_synth": ["python3", "benches/divider.py", "--drive", "synth", "--only", "3.04", "--check"],
}

# Warm silicon at high supply, where the last TSPC cell once divided by one.
# label: process, vdd, temp, passives, coil Q
HOT_HIGH = {
    "ff_hot_high": ("ff", 1.89, 105, "low", 12),
    "tt_hot_high": ("tt", 1.89, 105, "nom", 11),
}
HOT_HIGH_BENCHES = ["divider_synth"]

# benches whose count errors fail the run, with the count allowed
COUNT_LIMITS = {"divider": 0, "divider_synth": 0}


def conditions(label):
    return spice.CROSSINGS[label] if label in spice.CROSSINGS else HOT_HIGH[label]


def runs(labels, benches):
    """Each (label, bench) pair to run, in label order; the hot, high-supply labels take their own benches."""
    return [(label, bench) for label in labels for bench in benches
            if label in spice.CROSSINGS or bench in HOT_HIGH_BENCHES]


def count_failures(bench, lines, limits=COUNT_LIMITS):
    """Reasons to fail a bench's count_errors line against its limit; a missing or garbled line fails."""
    if bench not in limits:
        return []
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == "count_errors"]
    if len(found) != 1:
        return [f"{len(found)} count_errors lines, 1 expected"]
    try:
        errors = int(found[0])
    except ValueError:
        return [f"count_errors reads {found[0]!r}"]
    if errors < 0:
        return [f"count_errors reads {errors}"]
    if errors > limits[bench]:
        return [f"count_errors = {errors}, above the limit of {limits[bench]}"]
    return []


def library_cells():
    config = tomllib.loads((ROOT / "signoff" / "gamrel.toml").read_text())
    return config["library"]["cells"]


def corner_env(corner, label):
    """The variables that signoff hands a command bench, for one crossing."""
    env = dict(os.environ)
    env.update(SIGNOFF_CORNER=label, SIGNOFF_VDD=f"{corner.vdd}", SIGNOFF_TEMP=f"{corner.temp}",
               SIGNOFF_SEED="0", SIGNOFF_COIL_Q=f"{corner.coil_q}", SIGNOFF_HEADER=str(corner.header),
               SIGNOFF_NETLIST=str(corner.netlist), SIGNOFF_DIR=str(corner.workdir))
    return env


def run_bench(label, bench, workdir):
    process, vdd, temp, passives, coil_q = conditions(label)
    corner = spice.dev_corner(process, library_cells(), workdir / label / bench, vdd=vdd, temp=temp,
                              passives=passives, coil_q=coil_q)
    result = subprocess.run(COMMANDS[bench], cwd=ROOT, env=corner_env(corner, label), capture_output=True, text=True)
    (corner.workdir / "bench.log").write_text(result.stdout + result.stderr)
    lines = [line.strip() for line in result.stdout.splitlines() if " = " in line]
    return result.returncode, lines


def converter(label, workdir, netlist):
    """Tap, fine step, boundary steps and the last code's falling delay on the drawn converter's extraction."""
    values = dtc_ratio.run_point(label, netlist, workdir / label / "dtc")
    return [f"{name} = {value:.4f}" for name, value in values.items()]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="shortest block benches at the crossing corners")
    parser.add_argument("--crossing", action="append", choices=sorted(spice.CROSSINGS) + sorted(HOT_HIGH))
    parser.add_argument("--bench", action="append", choices=sorted(COMMANDS) + ["dtc"])
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()

    # The converter runs on the capacitance-only extraction that make build
    # writes, never on its schematic, whose chain is sized for the drawn wire.
    benches = args.bench or [*COMMANDS, "dtc"]

    pairs = runs(args.crossing or [*spice.CROSSINGS, *HOT_HIGH], benches)
    if not pairs:
        parser.error(f"no bench among {benches} runs at {args.crossing}")

    failed = []
    for label, bench in pairs:
        if bench == "dtc":
            try:
                code, lines = 0, converter(label, workdir, extracted.NETLIST)
            except (spice.SimulationError, ValueError) as failure:
                code, lines = 1, [f"error = {failure}"]
        else:
            code, lines = run_bench(label, bench, workdir)
        for line in lines:
            print(f"{label}.{bench}.{line}", flush=True)
        misses = count_failures(bench, lines)
        for miss in misses:
            print(f"{label}.{bench} fails: {miss}", flush=True)
        if code:
            print(f"{label}.{bench} failed (exit {code}, see {workdir / label / bench})", flush=True)
        if code or misses:
            failed.append(f"{label}.{bench}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    print(f"failed_runs = {len(failed)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
