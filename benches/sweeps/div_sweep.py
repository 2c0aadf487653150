# ==============================================================================
# div_sweep.py                Divider counts over process, supply and temperature
# ==============================================================================
import argparse
import importlib.util
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from gamrel import cpu, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# passives follow the transistors
PROCESSES    = {"tt": "nom", "ss": "high", "ff": "low"}
SUPPLIES     = [1.71, 1.80, 1.89]
TEMPERATURES = [-40, 27, 45, 60, 85, 105]
FREQUENCIES  = [2.40, 2.90, 3.04, 3.60]     # GHz, the prescaler's range and the band edges


def cases(processes=None, supplies=None, temperatures=None, frequencies=None):
    """Every (process, vdd, temp, GHz) of the sweep, or of the values chosen from it."""
    chosen = []
    for values, every, name in ((processes, list(PROCESSES), "process"), (supplies, SUPPLIES, "vdd"),
                                (temperatures, TEMPERATURES, "temperature"),
                                (frequencies, FREQUENCIES, "frequency")):
        if values is None:
            chosen.append(every)
            continue
        missing = [value for value in values if value not in every]
        if missing or not values:
            raise ValueError(f"{name} must be among {every}, not {missing or values}")
        chosen.append([value for value in every if value in values])
    return [(process, vdd, temp, ghz) for process in chosen[0] for vdd in chosen[1]
            for temp in chosen[2] for ghz in chosen[3]]


def label(case):
    process, vdd, temp, ghz = case
    sign = "m" if temp < 0 else ""
    return f"{process}_{vdd:.2f}v_{sign}{abs(temp)}c_{ghz:.2f}g".replace(".", "p")


def verdict(result):
    """Why a case fails, or None; a case without a count of errors fails."""
    if result.get("error"):
        return result["error"]
    errors = result.get("figures", {}).get("count_errors")
    if isinstance(errors, bool) or not isinstance(errors, int) or errors < 0:
        return f"count_errors reads {errors!r}"
    if errors > divider.COUNT_LIMIT:
        return f"{errors} count errors"
    return None


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_case(case, workdir):
    """One case in its own folder and process: the bench's sequence with the synth drive."""
    process, vdd, temp, ghz = case
    started = cpu.seconds()
    result = dict(case=case, figures={}, error=None)
    try:
        corner = spice.dev_corner(process, divider.SYNTH_CELLS, Path(workdir) / label(case), vdd=vdd, temp=temp,
                                  passives=PROCESSES[process])
        result["figures"] = divider.measure(corner, ghz * 1e9, "divider", drive="synth")
    except (spice.SimulationError, ValueError) as failure:
        result["error"] = str(failure)
    result["cpu_seconds"] = cpu.seconds() - started
    return result


def line(result):
    process, vdd, temp, ghz = result["case"]
    head = f"{process}  {vdd:.2f} V  {temp:4d} C  {ghz:.2f} GHz"
    figures = result["figures"]
    if result["error"]:
        return f"{head}  failed: {result['error']}"
    reason = verdict(result)
    return (f"{head}  count_errors = {figures['count_errors']:2d}  counted {figures['counted_min']:2d} to "
            f"{figures['counted_max']:2d}  delay_ps = {figures['delay_ps']:6.1f}  power_mw = {figures['power_mw']:5.3f}"
            f"  cpu_minutes = {result['cpu_seconds'] / 60:.2f}" + (f"  FAIL ({reason})" if reason else ""))


def main():
    parser = argparse.ArgumentParser(description="divider counts with the synth drive over the corners")
    parser.add_argument("--jobs", type=int, default=1, help="parallel cases, one ngspice thread each")
    parser.add_argument("--process", action="append", choices=list(PROCESSES))
    parser.add_argument("--vdd", action="append", type=float)
    parser.add_argument("--temp", action="append", type=int)
    parser.add_argument("--ghz", action="append", type=float)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "div_sweep"))
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        chosen = cases(args.process, args.vdd, args.temp, args.ghz)
    except ValueError as wrong:
        parser.error(str(wrong))
    workdir = Path(args.workdir).resolve()

    started = time.monotonic()
    results = []
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=args.jobs, mp_context=context) as pool:
        futures = [pool.submit(run_case, case, workdir) for case in chosen]
        for future in as_completed(futures):
            results.append(future.result())
            print(line(results[-1]), flush=True)

    # table in case order
    results.sort(key=lambda result: chosen.index(result["case"]))
    table = "\n".join(line(result) for result in results)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "table.txt").write_text(table + "\n")
    failed = [result for result in results if verdict(result)]
    print(f"\n{table}\n")
    for result in failed:
        print(f"failed: {label(result['case'])}: {verdict(result)}")
    print(f"cases = {len(results)}")
    print(f"failed_cases = {len(failed)}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
