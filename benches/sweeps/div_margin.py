# ==============================================================================
# div_margin.py               Divider margins at crossings, amplitude and frequency
# ==============================================================================
import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from gamrel import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

# header parts that set the passives, by corner of the passives
PASSIVES = {
    "low":  ("res_low__cap_low", "parameters_res_low", "parameters_cap_low"),
    "high": ("res_high__cap_high", "parameters_res_high", "parameters_cap_high"),
}

# label, corner, vdd, temp, passives (None keeps the corner's), GHz, amplitude (V single-ended)
CASES = [
    ("ss_cold",          "ss", 1.71,  -40, None,   3.04, 0.5),
    ("ff_hot_low",       "ff", 1.71,  105, None,   3.04, 0.5),
    ("ss_passives_low",  "ss", 1.71,  105, "low",  3.04, 0.5),
    ("ff_passives_high", "ff", 1.89,  -40, "high", 3.04, 0.5),
    ("ss_small_input",   "ss", 1.71,  105, None,   3.04, 0.35),
    ("ff_small_input",   "ff", 1.89,  -40, None,   2.40, 0.35),
    ("ss_4g0",           "ss", 1.71,  105, None,   4.00, 0.5),
    ("ff_2g0",           "ff", 1.89,  -40, None,   2.00, 0.5),
]


def corner_for(label, name, vdd, temp, passives):
    corner = spice.dev_corner(name, divider.CELLS, Path("/tmp/gamrel_div/margin") / label, vdd=vdd, temp=temp)
    if passives:
        header = corner.header.read_text()
        for parts in PASSIVES.values():
            for part, wanted in zip(parts, PASSIVES[passives]):
                header = header.replace(part, wanted)
        if any(part not in header for part in PASSIVES[passives]):
            raise SystemExit(f"{label}: the header does not take the {passives} passives")
        corner.header.write_text(header)
    return corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only these labels")
    args = parser.parse_args()
    cases = [case for case in CASES if not args.case or case[0] in args.case]
    if not cases:
        raise SystemExit(f"no case among {[case[0] for case in CASES]}")

    failed = False
    for label, name, vdd, temp, passives, ghz, amplitude in cases:
        corner = corner_for(label, name, vdd, temp, passives)
        try:
            result = divider.measure(corner, ghz * 1e9, f"margin_{label}", amplitude)
        except (spice.SimulationError, ValueError) as failure:
            print(f"{label}: failed: {failure}")
            failed = True
            continue
        print(f"{label:18} count_errors = {result['count_errors']}   delay_ps = {result['delay_ps']:.1f}"
              f"   power_mw = {result['power_mw']:.3f}")
        failed |= result["count_errors"] > 0
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
