# ==============================================================================
# logic.py                    Logic bench: cocotb cases and reset test
# ==============================================================================
import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "model")]

from gamrel import cpu  # noqa: E402

CASES = ["integer_channel", "fractional_channel", "core_never_starts", "reference_just_outside",
         "reference_far_outside", "dead_pump", "hold_bit", "sampler_offset", "lms_from_reset", "lms_gain_high",
         "lms_gain_low", "drifting_loop", "calibration_failure", "channel_commit", "vg_top_code", "body_top_code",
         "near_integer_channel", "fraction_half_from_reset", "tap_34_steps", "tap_31_steps"]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def run_cases(runner, cases, workdir):
    """Run the cases in one simulation; returns the set of cases that passed."""
    results = workdir / "cases.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="gamrel_logic", testcase=list(cases), seed=1,
                    test_dir=ROOT / "tests" / "cocotb", build_dir=workdir, results_xml=str(results),
                    extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT / "model"), str(ROOT / "tests" / "cocotb")])},
                    log_file=workdir / "cases.log")
    except Exception as error:
        print(f"cases: run failed ({error})")
    return passed_cases(results, cases)


def passed_cases(results, cases):
    """Cases reported exactly once and without failure, error or skip in a results file."""
    if not Path(results).exists():
        return set()
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError:
        return set()
    passed = set()
    for case in cases:
        found = [item for item in tree.iter("testcase") if item.get("name") == case]
        if len(found) == 1 and not any(child.tag in ("failure", "error", "skipped") for child in found[0]):
            passed.add(case)
    return passed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append")
    parser.add_argument("--check", action="store_true", help="exit non-zero when a case fails")
    options = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cases = options.case or CASES

    failing = []
    cpu.start("cases")
    try:
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        runner.build(sources=sorted((ROOT / "rtl").glob("gamrel_*.sv")), includes=[ROOT / "rtl"],
                     hdl_toplevel="gamrel_logic", build_dir=workdir, always=True, timescale=("1ns", "1ps"))
    except Exception as error:
        print(f"build failed: {error}")
        failing = list(cases)
    else:
        passed = run_cases(runner, cases, workdir)
        for case in cases:
            print(f"case {case} = {'pass' if case in passed else 'FAIL'}")
            if case not in passed:
                failing.append(case)

    # reset test
    cpu.start("reset_test")
    unknown = None
    try:
        from gamrel.logic_reset import unknown_outputs
        unknown = int(unknown_outputs())
    except Exception as error:
        print(f"reset test failed to run: {error}")
        failing.append("reset_test")

    print(f"failing cases: {' '.join(failing) if failing else 'none'}")
    print(f"failures = {len(failing)}")
    for name, value in cpu.report().items():
        print(f"{name} = {value:.3f}")
    if unknown is None:
        return 1
    print(f"unknown_outputs = {unknown}")
    return 1 if options.check and failing else 0


if __name__ == "__main__":
    sys.exit(main())
