# ==============================================================================
# spice.py                    ngspice decks for corner benches
# ==============================================================================
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gamrel import cpu

ROOT = Path(__file__).resolve().parent.parent
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# Transient options of the loop and of the fits that serve it. Trap's frequency
# error follows the step, so a fit and its run share these and the step.
LOOP_OPTIONS = "option method=trap reltol=2e-3 abstol=1e-9 vntol=1e-4 klu"

# Design runs read the kit's models with the same front-end settings as a
# signoff run; without ngbehavior=hsa the kit's devices carry 6 to 12% other
# currents, and a design run no longer predicts the bench's figure.
DESIGN_INIT = ("set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    coil_q: float
    header: Path
    netlist: Path
    workdir: Path


def corner_from_env():
    """The corner that signoff hands a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            coil_q=float(os.environ["SIGNOFF_COIL_Q"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"corner variable {missing} is not set") from None


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def ports(path, name):
    """Port list of subcircuit name in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise SimulationError(f"no subcircuit {name} in {path}")
    return [word for word in found.group(1).split() if "=" not in word]


def deck(corner, title, body, control, std_cells=False, includes=()):
    """A whole deck: title, models, cells, the body and a control block on one thread.

    The control block reports ngspice's analysis times, which run() books
    in the bench's CPU ledger.
    """
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if std_cells:
        lines.append(f".include {STD_CELLS}")
    lines += [f".include {path}" for path in includes]
    lines += [body.strip(), ".control", "set num_threads=1", cpu.with_reports(control), ".endc", ".end", ""]
    return "\n".join(lines)


def failure(output):
    """The first line of an ngspice log that voids the run, or None.

    Source stepping can warn of a singular matrix on its way to an operating
    point that the transient op then finds, so only that warning is spared.
    """
    fatal = re.search(r"(?im)^.*(error|could not find|(?<!warning: )singular matrix|timestep too small|"
                      r"simulation interrupted|aborted|no such vector|unable to open|mismatched).*$",
                      output)
    return fatal.group(0).strip() if fatal else None


_design_run = False


def run(text, workdir, name, stops=False):
    """Run one deck in batch mode and return its log; any ngspice error raises.

    A deck whose runs end on stop conditions (stops) has each end reported as
    an interrupt, which is then no failure.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    path.write_text(text)
    if _design_run:
        (workdir / ".spiceinit").write_text("\n".join(DESIGN_INIT) + "\n")
    started, spent = time.monotonic(), cpu.child_seconds()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    spent, wall = cpu.child_seconds() - spent, time.monotonic() - started
    output = result.stdout + result.stderr
    log.write_text(output)
    fatal = failure(re.sub(r"(?im)^.*simulation interrupted.*$", "", output) if stops else output)
    if result.returncode != 0 or fatal:
        reason = fatal or f"exit {result.returncode}"
        raise SimulationError(f"{name}: {reason} (see {log})")
    try:
        cpu.LEDGER.run(output, spent, wall)
    except ValueError as garbled:
        raise SimulationError(f"{name}: {garbled} (see {log})") from None
    return output


def cpu_minutes():
    """CPU time of this process and of its finished child processes (ngspice), in minutes."""
    return cpu.seconds() / 60


def measures(output):
    """Values of .meas and print lines ('name = number') in an ngspice log."""
    found = {}
    for key, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", output):
        found[key.lower()] = float(value)
    return found


def transient_counts(output):
    """Accepted time points, Newton iterations and seconds of the last transient in an rusage log."""
    patterns = dict(points=r"Transient timepoints\s*=\s*([0-9.eE+]+)",
                    iterations=r"Transient iterations\s*=\s*([0-9.eE+]+)",
                    seconds=r"Transient analysis time\s*=\s*([0-9.eE+]+)")
    counts = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, output)
        if not found:
            raise SimulationError(f"the log holds no '{pattern.split(chr(92))[0]}' line")
        counts[key] = float(found[-1])
    return counts


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time and value pairs) as arrays: time, then each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# ------------------------------------------------------------------------------
# Corners outside signoff, for design work
# ------------------------------------------------------------------------------

DEV_CORNERS = {
    "tt": dict(process="tt", vdd=1.80, temp=27, rescap="res_typical__cap_typical", fet="tt", res="nom", cap="nom", coil_q=11),
    "ss": dict(process="ss", vdd=1.71, temp=105, rescap="res_high__cap_high", fet="ss", res="high", cap="high", coil_q=10),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="res_low__cap_low", fet="ff", res="low", cap="low", coil_q=12),
}


PASSIVES = {
    "nom":  dict(res="nom", cap="nom", rescap="res_typical__cap_typical"),
    "low":  dict(res="low", cap="low", rescap="res_low__cap_low"),
    "high": dict(res="high", cap="high", rescap="res_high__cap_high"),
}

# label: process, vdd, temp, passives, coil Q (Q moves with the passives)
CROSSINGS = {
    "ss_cold":          ("ss", 1.71, -40, "high", 10),
    "ff_hot":           ("ff", 1.71, 105, "low",  12),
    "ss_passives_low":  ("ss", 1.71, 105, "low",  12),
    "ff_passives_high": ("ff", 1.89, -40, "high", 10),
}


def dev_corner(name, cells, workdir, vdd=None, temp=None, passives=None, coil_q=None):
    """A corner like signoff's, with the named leaf cells from circuits/, for design runs.

    passives ("nom", "low" or "high") and coil_q replace the corner's own, for crossings.
    """
    spec = dict(DEV_CORNERS[name])
    if passives is not None:
        if passives not in PASSIVES:
            raise SimulationError(f"passives must be one of {sorted(PASSIVES)}, got {passives!r}")
        spec.update(PASSIVES[passives])
    if coil_q is not None:
        spec["coil_q"] = coil_q
    global _design_run
    _design_run = True
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    vdd = spec["vdd"] if vdd is None else vdd
    temp = spec["temp"] if temp is None else temp
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {combined}/continuous/{part}.spice" for part in (
        f"parameters_fet_{spec['fet']}", f"parameters_res_{spec['res']}", f"parameters_cap_{spec['cap']}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    header += [f".include {combined}/corners/{spec['fet']}.spice",
               f".include {combined}/corners/{spec['fet']}/specialized_cells.spice",
               f".include {combined}/rescap/{spec['rescap']}.spice",
               f".include {combined}/rescap/{spec['rescap']}__lin.spice",
               ".option seed=1", f".temp {temp}", f".param vdd={vdd}", f".param coil_q={spec['coil_q']}"]
    (workdir / "header.spice").write_text("\n".join(header) + "\n")
    (workdir / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in cells))
    return Corner(name, vdd, temp, spec["coil_q"], workdir / "header.spice", workdir / "cells.spice", workdir)
