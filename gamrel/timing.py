# ==============================================================================
# timing.py                   Quick synthesis timing of gamrel_logic
# ==============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
SDC      = FLOW / "gamrel_logic.sdc"
TOP      = "gamrel_logic"
SOURCES  = ("gamrel_frac.sv", "gamrel_lms.sv", "gamrel_sync.sv", "gamrel_reset_sync.sv", "gamrel_mirror.sv",
            "gamrel_regs.sv", "gamrel_count.sv", "gamrel_verify.sv", "gamrel_sequencer.sv",
            "gamrel_div_domain.sv", "gamrel_logic.sv")
LIBERTY  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
GROUPS   = ("div_clk", "refd_clk", "ref_clk")
WORD     = ("div_clk", "refd_clk")
SECTIONS = ("clocks", "word")
END      = "timing report end"

# The stock flow's dont-use list on sky130hd is every probe and lpflow cell
DONT_USE = re.compile(r'cell \("?(sky130_fd_sc_hd__(?:probe|lpflow_)\w*)')


class TimingError(RuntimeError):
    """The synthesis or the timing run failed, or its report could not be read."""


@dataclass
class TimingPath:
    group:      str
    startpoint: str
    endpoint:   str
    launch:     float
    arrival:    float
    required:   float
    slack:      float

    @property
    def delay(self):
        """Data path delay from the launching clock edge (ns)."""
        return self.arrival - self.launch


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

FIELDS = {
    "startpoint": re.compile(r"^Startpoint: (\S+)", re.M),
    "endpoint":   re.compile(r"^Endpoint: (\S+)", re.M),
    "group":      re.compile(r"^Path Group: (\S+)$", re.M),
    "launch":     re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock \S+ \((?:rise|fall) edge\)$", re.M),
    "arrival":    re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$", re.M),
    "required":   re.compile(r"^\s*(-?\d+\.\d+)\s+data required time$", re.M),
    "slack":      re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", re.M),
}
COPIES = {"launch": 2, "arrival": 2, "required": 2}


def read_paths(text):
    """Every path of one report_checks listing (full format), in report order.

    The clock line stands twice in a path (launch, then capture), and so do
    the arrival (negated in the sum) and the required time, whose copies must
    agree.
    """
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    paths = []
    for block in blocks:
        title = block.splitlines()[0]
        found = {}
        for name, pattern in FIELDS.items():
            values = pattern.findall(block)
            if len(values) != COPIES.get(name, 1):
                raise TimingError(f"a path in the timing report has no {name}: {title}")
            found[name] = values
        arrival, summed = (float(value) for value in found["arrival"])
        required, again = (float(value) for value in found["required"])
        if summed != -arrival or again != required:
            raise TimingError(f"the sum of a path in the timing report disagrees with its times: {title}")
        slack = float(found["slack"][0])
        if abs(required - arrival - slack) > 0.0015:
            raise TimingError(f"slack {slack} of {found['endpoint'][0]} is not required less arrival")
        paths.append(TimingPath(found["group"][0], found["startpoint"][0], found["endpoint"][0],
                                float(found["launch"][0]), arrival, required, slack))
    return paths


def read_report(text, sections=SECTIONS):
    """The paths of each section of the report; every section must be there and hold a path."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip() != END:
        raise TimingError("the timing report is cut short: its end marker is missing")
    parts = re.split(r"^section (\w+)$", text.rsplit(END, 1)[0], flags=re.M)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise TimingError(f"the timing report holds section {name} twice")
        found[name] = read_paths(body)
    for name in sections:
        if name not in found:
            raise TimingError(f"the timing report has no section {name}")
        if not found[name]:
            raise TimingError(f"section {name} of the timing report holds no path")
    return found


def worst_by_group(paths, groups=GROUPS):
    """The path of least slack in each group; every group named must be there."""
    worst = {}
    for path in paths:
        if path.group not in worst or path.slack < worst[path.group].slack:
            worst[path.group] = path
    missing = [group for group in groups if group not in worst]
    if missing:
        raise TimingError(f"the timing report has no path in {', '.join(missing)}")
    return worst


def table(worst):
    rows = [f"{'group':<14}{'delay (ns)':>11}{'required (ns)':>15}{'slack (ns)':>12}   startpoint -> endpoint"]
    for group, path in sorted(worst.items(), key=lambda item: item[1].slack):
        rows.append(f"{group:<14}{path.delay:>11.3f}{path.required - path.launch:>15.3f}{path.slack:>12.3f}   "
                    f"{path.startpoint} -> {path.endpoint}")
    return "\n".join(rows)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sdc_period(sdc):
    """The first clock period in the SDC, as the stock flow hands it to ABC."""
    match = re.search(r"-period\s+(\S+)", Path(sdc).read_text())
    if match is None:
        raise TimingError(f"{sdc} defines no clock period")
    return match.group(1)


def settings(out, sdc=SDC):
    pdk = os.environ.get("PDK_ROOT")
    flow = os.environ.get("FLOW_HOME")
    if not pdk or not flow:
        raise TimingError("PDK_ROOT and FLOW_HOME must be set")
    liberty = Path(pdk) / LIBERTY
    platform = Path(flow) / "platforms" / "sky130hd"
    needed = [liberty, platform / "cells_adders_hd.v", platform / "cells_latch_hd.v",
              Path(flow) / "platforms" / "common" / "lcu_kogge_stone.v", Path(flow) / "scripts" / "abc_speed.script",
              Path(sdc)] + [ROOT / "rtl" / name for name in SOURCES]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise TimingError(f"missing file {', '.join(missing)}")
    dont_use = sorted(set(DONT_USE.findall(liberty.read_text())))
    if not dont_use:
        raise TimingError(f"{liberty} lists no probe or lpflow cell to keep out")
    return {
        "TIMING_LIBERTY":    str(liberty),
        "TIMING_PLATFORM":   str(platform),
        "TIMING_COMMON":     str(Path(flow) / "platforms" / "common"),
        "TIMING_ABC_SCRIPT": str(Path(flow) / "scripts" / "abc_speed.script"),
        "TIMING_TOP":        TOP,
        "TIMING_SOURCES":    " ".join(str(ROOT / "rtl" / name) for name in SOURCES),
        "TIMING_INCLUDES":   str(ROOT / "rtl"),
        # The stock flow gives ABC the SDC's period as written (ns here) as its
        # delay target in ps, so ABC maps for speed alone. The same is done here.
        "TIMING_PERIOD_PS":  sdc_period(sdc),
        "TIMING_DONT_USE":   " ".join(dont_use),
        "TIMING_OUT":        str(out),
        "TIMING_SDC":        str(sdc),
    }


def run_tool(command, log, env):
    if shutil.which(command[0]) is None:
        raise TimingError(f"{command[0]} is not installed")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise TimingError(f"{command[0]} failed (exit {result.returncode}); see {log}")


def run(out, sdc=SDC):
    """Synthesise onto the slow Liberty, run OpenSTA and return the worst paths of each section."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, **settings(out, sdc))
    run_tool(["yosys", "-q", "-l", str(out / "synth.log"), "-c", str(FLOW / "timing_synth.tcl")],
             out / "yosys.out", env)
    run_tool(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing_sta.tcl")], out / "report.txt", env)
    report = read_report((out / "report.txt").read_text())
    return worst_by_group(report["clocks"]), worst_by_group(report["word"], WORD)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst paths of gamrel_logic at the slow corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "timing"))
    args = parser.parse_args(argv)
    try:
        clocks, word = run(args.out)
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print("Slow corner (ss, 100 C, 1.60 V), 8 ns clocks, 5% late derate, no placement or buffering")
    print("\nWorst path of each clock group")
    print(table(clocks))
    print("\nWorst path into the accumulator and DTC word")
    print(table(word))
    return 0


if __name__ == "__main__":
    sys.exit(main())
