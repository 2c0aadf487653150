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
    "vco":      ["python3", "benches/vco.py"],
    "varactor": ["python3", "benches/varactor.py"],
    "preset":   ["python3", "benches/preset.py"],
    "bias":     ["python3", "benches/bias.py"],
    "divider":  ["python3", "benches/divider.py", "--only", "3.04"],
    "pump":     ["python3", "benches/pump.py"],
}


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
    process, vdd, temp, passives, coil_q = spice.CROSSINGS[label]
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
    parser.add_argument("--crossing", action="append", choices=sorted(spice.CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted(COMMANDS) + ["dtc"])
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()

    # The converter runs on the capacitance-only extraction that make build
    # writes, never on its schematic, whose chain is sized for the drawn wire.
    benches = args.bench or [*COMMANDS, "dtc"]

    failed = []
    for label in args.crossing or list(spice.CROSSINGS):
        for bench in benches:
            if bench == "dtc":
                try:
                    code, lines = 0, converter(label, workdir, extracted.NETLIST)
                except (spice.SimulationError, ValueError) as failure:
                    code, lines = 1, [f"error = {failure}"]
            else:
                code, lines = run_bench(label, bench, workdir)
            for line in lines:
                print(f"{label}.{bench}.{line}", flush=True)
            if code:
                print(f"{label}.{bench} failed (exit {code}, see {workdir / label / bench})", flush=True)
                failed.append(f"{label}.{bench}")
    print(f"failed_runs = {len(failed)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
