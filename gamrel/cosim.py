# ==============================================================================
# cosim.py                    d_cosim blocks of the logic for ngspice decks
# ==============================================================================
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamrel.spice import ROOT, SimulationError, read_wrdata

FRAC_SOURCES = (ROOT / "rtl" / "gamrel_frac.sv", ROOT / "rtl" / "sim" / "gamrel_frac_cosim.sv")
CODE_BITS = 9
MODULUS_BITS = 4


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass
class FracSettings:
    nint: int = 29
    frac: float = 0.5
    fractional: bool = True
    gain: float = 452.0
    ratio: float = 32.0

    def words(self):
        """Register words: fraction 24 bits, gain 9.3 and ratio 6.3 fixed point."""
        words = dict(mode=int(self.fractional), nint=self.nint, frac=round(self.frac * 2 ** 24),
                     gain=round(self.gain * 8), ratio=round(self.ratio * 8))
        limits = dict(mode=1, nint=31, frac=2 ** 24 - 1, gain=2 ** 12 - 1, ratio=2 ** 9 - 1)
        for name, value in words.items():
            if not 0 <= value <= limits[name]:
                raise ValueError(f"{name} word {value} is outside 0 to {limits[name]}")
        return words

    def plusargs(self):
        return [f"+{name}={value}" for name, value in self.words().items()]


# ------------------------------------------------------------------------------
# Icarus build
# ------------------------------------------------------------------------------

def compile_vvp(sources, workdir, name, top=None):
    """Compile SystemVerilog sources with iverilog into workdir/name.vvp."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not installed")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{name}.vvp"
    missing = [str(path) for path in sources if not Path(path).exists()]
    if missing:
        raise SimulationError(f"missing source {', '.join(missing)}")
    select = ["-s", top] if top else []
    # the RTL's include folder, for gamrel_reset.svh
    includes = ["-I", str(ROOT / "rtl")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + includes + select +
                            [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise SimulationError(f"iverilog failed on {name}: {result.stderr.strip()}")
    return output


def _model_args(vvp, plusargs):
    return "[" + " ".join(f'"{item}"' for item in [str(vvp)] + list(plusargs)) + "]"


# ------------------------------------------------------------------------------
# Logic block
# ------------------------------------------------------------------------------

def frac_block(workdir, settings, sources=FRAC_SOURCES, top="gamrel_frac_cosim", name="gamrel_frac",
               clocks=("clk", "refd"), sense=(), digital=(), drive=(), model_args=()):
    """Compile the accumulator and write its subcircuit; returns the include file.

    The subcircuit reads its clocks (the divider clk and the converter's
    output refd, whose falling edge loads the code) and rst_n through a
    threshold bridge, runs the RTL in Icarus and drives p0..p3 and c0..c8
    through kit buf_2 cells on vdd and vss. A bench top whose ref_d is a model
    inside it takes clk alone. A bench top built around the RTL may read more
    nodes (sense, in its port order after rst_n), take digital nodes (digital,
    after those) and drive more (drive, after the code) directly.

    Icarus runs once in an ngspice process, so a deck holds one such block.
    Icarus also misses a reset edge at time zero, so rst_n must fall after it.
    """
    vvp = compile_vvp(sources, workdir, name, top)
    # ngspice lower-cases the deck, the quoted path in sim_args too
    if str(vvp.resolve()) != str(vvp.resolve()).lower():
        raise SimulationError(f"{vvp.resolve()}: ngspice lower-cases the path, so it must hold no capitals")
    modulus = [f"p{bit}" for bit in range(MODULUS_BITS)]
    code = [f"c{bit}" for bit in range(CODE_BITS)]
    outputs = modulus + code
    vector = list(reversed(modulus)) + list(reversed(code))
    extra = list(sense) + list(digital) + list(drive)
    inputs = list(clocks) + ["rst_n"] + list(sense)
    ports = list(clocks) + ["rst_n"] + outputs + [node for node in extra if node not in outputs]
    logic_inputs = [node + "_d" for node in inputs] + list(digital)
    lines = [
        f".subckt {name} {' '.join(ports)} vdd vss",
        "",
        "* input bridge",
        f"asense [{' '.join(inputs)}] [{' '.join(node + '_d' for node in inputs)}] threshold",
        ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* accumulator RTL",
        f"alogic [{' '.join(logic_inputs)}] "
        f"[{' '.join(node + '_q' for node in vector + list(drive))}] logic",
        # The delay stands for the flops' clock-to-output time.
        f".model logic d_cosim delay=100p simulation=\"ivlng\" "
        f"sim_args={_model_args(vvp, settings.plusargs() + list(model_args))}",
        "",
        "* output drivers",
        f"adrive [{' '.join(bit + '_q' for bit in outputs)}] [{' '.join(bit + '_a' for bit in outputs)}] drive",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=80p t_fall=80p",
    ]
    for bit in outputs:
        lines.append(f"xbuf_{bit} {bit}_a vss vss vdd vdd {bit} sky130_fd_sc_hd__buf_2")
    if drive:
        lines += ["", "* bench outputs",
                  f"abench [{' '.join(node + '_q' for node in drive)}] [{' '.join(drive)}] bench",
                  ".model bench dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 "
                  "t_rise=50p t_fall=50p"]
    lines += [f".ends {name}", ""]
    include = Path(workdir) / f"{name}.spice"
    include.write_text("\n".join(lines))
    return include


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

def read_trace(path, columns):
    """A wrdata file of a mixed run, keeping only samples at which time advances.

    Event-driven steps can repeat a time point (at the end of the run), which
    the edge measurements refuse.
    """
    t, values = read_wrdata(path, columns)
    keep = np.concatenate([np.diff(t) > 0, [True]])
    if np.any(np.diff(t[keep]) <= 0):
        raise SimulationError(f"{path}: time runs backwards")
    return t[keep], [value[keep] for value in values]


def printed_events(log):
    """Edge times (s) that the bench models print: ref_d and div edges, hazards, overflows.

    A line that starts like an event but does not parse is an error.
    """
    events = {"ref_d": [], "div": [], "hazard": [], "charge_overflow": []}
    pattern = re.compile(r"^(?:edge (ref_d|div)|(hazard|charge_overflow)) (-?\d+\.\d+)$")
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(("edge ", "hazard", "charge_overflow")):
            continue
        match = pattern.match(line)
        if not match:
            raise SimulationError(f"unreadable event line: {line!r}")
        events[match.group(1) or match.group(2)].append(float(match.group(3)) * 1e-12)
    return {name: np.array(times) for name, times in events.items()}
