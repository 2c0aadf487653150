# ==============================================================================
# logic_cosim.py              gamrel_logic as a d_cosim block for ngspice decks
# ==============================================================================
import re
from dataclasses import dataclass
from pathlib import Path

from gamrel.cosim import CODE_BITS, MODULUS_BITS, _model_args, compile_vvp
from gamrel.spice import ROOT, SimulationError
from gamrel_model.registers import RESET

LOGIC_SOURCES = tuple(sorted((ROOT / "rtl").glob("gamrel_*.sv"))) + (ROOT / "rtl" / "sim" / "gamrel_logic_cosim.sv",)
INPUTS        = ("ref_clk", "refd_clk", "div_clk", "rst_n", "early")
FLAGS         = ("pump_on", "preset", "lock")
LOADED        = re.compile(r"^logic loaded at (\d+) ps, state (\d+)$", re.M)
STATE_LOCK    = 6


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass
class LogicSettings:
    nint:       int   = RESET["nint"]
    frac:       float = RESET["frac"] / 2 ** 24
    fractional: bool  = bool(RESET["frac_mode"])
    gain:       float = RESET["gain"] / 8
    ratio:      float = RESET["ratio"] / 8
    bank:       int   = RESET["bank"]
    pump_code:  int   = RESET["pump_code"]
    lms_step:   int   = RESET["lms_step"]
    hold:       bool  = True

    def words(self):
        """Register words of the lock state: fraction 24 bits, gain 9.3 and ratio 6.3 fixed point."""
        words = dict(mode=int(self.fractional), nint=self.nint, frac=round(self.frac * 2 ** 24),
                     gain=round(self.gain * 8), ratio=round(self.ratio * 8), bank=self.bank, pump=self.pump_code,
                     step=self.lms_step, hold=int(self.hold))
        limits = dict(mode=(0, 1), nint=(16, 31), frac=(0, 2 ** 24 - 1), gain=(0, 2 ** 12 - 1), ratio=(192, 256),
                      bank=(0, 31), pump=(0, 7), step=(0, 15), hold=(0, 1))
        for name, value in words.items():
            low, high = limits[name]
            if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
                raise ValueError(f"{name} word {value!r} is outside {low} to {high}")
        return words

    def plusargs(self):
        return [f"+{name}={value}" for name, value in self.words().items()]


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def logic_block(workdir, settings, sources=LOGIC_SOURCES, name="gamrel_logic_block"):
    """Compile the logic with its lock-state loader and write its subcircuit; returns the include file.

    The subcircuit reads ref_clk, refd_clk (the converter's output, whose
    falling edge loads the code), div_clk, rst_n and early through a threshold
    bridge and drives p0..p3, c0..c8, pump_on, preset and lock through kit
    buf_2 cells on vdd and vss. After rst_n rises the logic loads its registers
    on its own 20 GHz clock for about 3 ns, and takes the deck's clocks at the
    first moment after that when all three are low; their edges before are lost.

    Icarus runs once in an ngspice process, so a deck holds one such block.
    Icarus also misses a reset edge at time zero, so rst_n must fall after it.
    """
    vvp = compile_vvp(sources, workdir, name, "gamrel_logic_cosim")
    # ngspice lower-cases the deck, the quoted path in sim_args too
    if str(vvp.resolve()) != str(vvp.resolve()).lower():
        raise SimulationError(f"{vvp.resolve()}: ngspice lower-cases the path, so it must hold no capitals")
    modulus = [f"p{bit}" for bit in range(MODULUS_BITS)]
    code = [f"c{bit}" for bit in range(CODE_BITS)]
    outputs = modulus + code + list(FLAGS)
    vector = list(reversed(modulus)) + list(reversed(code)) + list(FLAGS)
    lines = [
        f".subckt {name} {' '.join(INPUTS)} {' '.join(outputs)} vdd vss",
        "",
        "* input bridge",
        f"asense [{' '.join(INPUTS)}] [{' '.join(node + '_d' for node in INPUTS)}] threshold",
        ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "",
        "* logic RTL",
        f"alogic [{' '.join(node + '_d' for node in INPUTS)}] [{' '.join(node + '_q' for node in vector)}] logic",
        # The delay stands for the flops' clock-to-output time.
        f".model logic d_cosim delay=100p simulation=\"ivlng\" sim_args={_model_args(vvp, settings.plusargs())}",
        "",
        "* output drivers",
        f"adrive [{' '.join(node + '_q' for node in outputs)}] [{' '.join(node + '_a' for node in outputs)}] drive",
        ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=80p t_fall=80p",
    ]
    for node in outputs:
        lines.append(f"xbuf_{node} {node}_a vss vss vdd vdd {node} sky130_fd_sc_hd__buf_2")
    lines += [f".ends {name}", ""]
    include = Path(workdir) / f"{name}.spice"
    include.write_text("\n".join(lines))
    return include


def load_report(log):
    """(time in s, state) of the loader's report in an ngspice log; exactly one must be there."""
    failed = re.search(r"^logic load failed.*$", log, re.M)
    if failed:
        raise SimulationError(failed.group(0))
    found = LOADED.findall(log)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} load reports in the log, not 1")
    time_ps, state = found[0]
    return int(time_ps) * 1e-12, int(state)
