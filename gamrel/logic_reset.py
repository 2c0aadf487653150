# ==============================================================================
# logic_reset.py              Icarus reset test of the whole logic
# ==============================================================================
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "tests" / "cases" / "gamrel_logic_reset_tb.sv"
OUTPUTS = ("rdata", "bias_en", "preset", "preset_level", "pump_on", "pump_code", "bank", "vg", "vb",
           "trim", "p", "dtc_code", "lock")
LINE    = re.compile(r"^output (\w+) ([01xzXZ]+)$")


class ResetTestError(RuntimeError):
    pass


def sources():
    return sorted((ROOT / "rtl").glob("gamrel_*.sv"))


def count_unknown(log, expected=OUTPUTS):
    """Outputs with any bit still x or z in the bench's log; every output must be reported once."""
    values = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise ResetTestError(f"output {match.group(1)} reported twice")
            values[match.group(1)] = match.group(2).lower()
        elif line.startswith("output "):
            raise ResetTestError(f"unparsed line: {line!r}")
    missing = [name for name in expected if name not in values]
    if missing:
        raise ResetTestError(f"outputs not reported: {' '.join(missing)}")
    if "reset test done" not in log:
        raise ResetTestError("the reset test did not finish")
    return sum(1 for name in expected if re.search("[xz]", values[name]))


def unknown_outputs(top="gamrel_logic", files=None, bench=BENCH, expected=OUTPUTS):
    """Compile the logic with the reset bench in Icarus, run it and count unknown outputs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"missing tool: {tool}")
    files = list(files) if files is not None else sources()
    if not files:
        raise ResetTestError("no logic sources")
    with tempfile.TemporaryDirectory(prefix="gamrel_reset_") as work:
        vvp = Path(work) / "reset.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), f"-DGAMREL_DUT={top}",
                                   "-s", "gamrel_logic_reset_tb", "-o", str(vvp), str(bench), *map(str, files)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ResetTestError(f"iverilog failed: {compiled.stderr.strip()}")
        ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
        if ran.returncode != 0:
            raise ResetTestError(f"vvp failed: {ran.stderr.strip()}")
        return count_unknown(ran.stdout, expected)
