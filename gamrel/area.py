# ==============================================================================
# area.py                     Device area of the hand-written blocks
# ==============================================================================
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gamrel.spice import STD_CELLS

ROOT     = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TOP      = "synth"

# The coil is a pi model of L, R and C kept outside every cell, with no kit
# device behind it, so it adds no device area and is only counted as a coil.
COIL_CELLS = ("coil_pi",)

KINDS = ("mos", "mim", "resistor", "junction")
KIND_TITLES = {
    "mos":      "MOS gate",
    "mim":      "MIM plate",
    "resistor": "Resistor body",
    "junction": "Diode and bipolar",
}

# Kit devices, and the terminals each takes
MOS       = re.compile(r"^sky130_fd_pr__(special_)?(nfet|pfet)_\w+$")
MIM       = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
VARACTOR  = re.compile(r"^sky130_fd_pr__cap_var_(lvt|hvt)$")
RESISTOR  = re.compile(r"^sky130_fd_pr__res_(high|xhigh)_po(_[0-9p]+)?$")
DIODE     = re.compile(r"^sky130_fd_pr__(diode_\w+|model__parasitic__diode_\w+)$")
BIPOLAR   = re.compile(r"^sky130_fd_pr__(?:npn|pnp)_05v5_w(\d+p\d+)l(\d+p\d+)$")
STD_CELL  = re.compile(r"^sky130_fd_sc_hd__\w+$")
TERMINALS = ((MOS, 4), (MIM, 2), (VARACTOR, 3), (RESISTOR, 3), (DIODE, 2), (BIPOLAR, 3))

NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class AreaError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    where: str = ""


def number(text, where):
    """A SPICE number in the kit's scale units (microns under .option scale=1.0u)."""
    match = NUMBER.match(text)
    if not match:
        raise AreaError(f"{where}: unparsed value {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text, source):
    """(where, line) with comments taken off and continuations joined."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$\s", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{line_number}: continuation with nothing to continue")
            where, previous = lines[-1]
            lines[-1] = (where, previous + " " + line[1:].strip())
            continue
        lines.append((f"{source}:{line_number}", line.strip()))
    return lines


def parse_netlist(text, source="netlist"):
    """{name: Subcircuit} of a file of subcircuits; any other card fails."""
    cells = {}
    current = None
    for where, line in logical_lines(text, source):
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        card = tokens[0].lower()

        if card == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            name = tokens[1].lower()
            if name in cells:
                raise AreaError(f"{where}: {name} defined twice")
            current = Subcircuit(name, [token for token in tokens[2:] if "=" not in token], where=where)
            continue

        if card == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise AreaError(f"{where}: .ends {tokens[1]} closes {current.name}")
            cells[current.name] = current
            current = None
            continue

        if current is None:
            raise AreaError(f"{where}: card outside a subcircuit: {line!r}")
        if card.startswith("."):
            raise AreaError(f"{where}: unexpected card {tokens[0]} in {current.name}")

        if card.startswith("x"):
            params = {}
            positional = []
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    if not key or not value:
                        raise AreaError(f"{where}: garbled parameter {token!r}")
                    params[key.lower()] = value
                elif params:
                    raise AreaError(f"{where}: node or cell after the parameters: {token!r}")
                else:
                    positional.append(token)
            if len(positional) < 2:
                raise AreaError(f"{where}: instance {tokens[0]} has no cell")
            current.instances.append(Instance(tokens[0], positional[:-1], positional[-1].lower(), params, where))
        elif card[0] in "rcl":
            current.elements.append((where, line))
        else:
            raise AreaError(f"{where}: element {tokens[0]} is not a kit device or subcircuit")

    if current is not None:
        raise AreaError(f"{source}: {current.name} has no .ends")
    return cells


def read_circuits(paths):
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"missing netlist {path}")
        for name, cell in parse_netlist(path.read_text(), path.name).items():
            if name in cells:
                raise AreaError(f"{path.name}: {name} defined twice")
            cells[name] = cell
    return cells


def read_std_cells(names, library=STD_CELLS):
    """The kit's standard cells that are named, from its cell netlist."""
    names = set(names)
    if not names:
        return {}
    library = Path(library)
    if not library.is_file():
        raise AreaError(f"missing standard cell netlist {library}")
    wanted = []
    keep = False
    for line in library.read_text().splitlines():
        tokens = line.split()
        if tokens[:1] == [".subckt"] and len(tokens) > 1 and tokens[1].lower() in names:
            keep = True
        if keep:
            wanted.append(line)
            if tokens[:1] == [".ends"]:
                keep = False
    cells = parse_netlist("\n".join(wanted), library.name)
    missing = sorted(names - set(cells))
    if missing:
        raise AreaError(f"standard cells not in the kit: {', '.join(missing)}")
    return cells


# ------------------------------------------------------------------------------
# Device area
# ------------------------------------------------------------------------------

def size(instance, key):
    if key not in instance.params:
        raise AreaError(f"{instance.where}: {instance.name} has no {key}")
    value = number(instance.params[key], instance.where)
    if value <= 0:
        raise AreaError(f"{instance.where}: {instance.name} has {key} {value}")
    return value


def device_area(instance):
    """(kind, um2) of one kit device, or None when the cell is not a kit device."""
    cell = instance.cell
    for key in ("m", "mult"):
        if key in instance.params:
            raise AreaError(f"{instance.where}: {instance.name} carries {key}=, repeat the instance instead")
    for pattern, count in TERMINALS:
        if pattern.match(cell) and len(instance.nodes) != count:
            raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, {cell} takes {count}")

    if MOS.match(cell):
        # w is the total width over all fingers, so nf moves no area
        if "nf" in instance.params:
            fingers = number(instance.params["nf"], instance.where)
            if fingers < 1 or fingers != int(fingers):
                raise AreaError(f"{instance.where}: {instance.name} has nf {instance.params['nf']}")
        return "mos", size(instance, "w") * size(instance, "l")
    if MIM.match(cell):
        return "mim", size(instance, "w") * size(instance, "l")
    if VARACTOR.match(cell):
        return "mos", size(instance, "w") * size(instance, "l")
    if RESISTOR.match(cell):
        return "resistor", size(instance, "w") * size(instance, "l")
    if DIODE.match(cell):
        return "junction", size(instance, "area")
    match = BIPOLAR.match(cell)
    if match:
        width, length = (float(text.replace("p", ".")) for text in match.groups())
        return "junction", width * length
    if cell.startswith("sky130_fd_pr__"):
        raise AreaError(f"{instance.where}: kit device {cell} has no area rule")
    return None


@dataclass
class Area:
    kinds: dict = field(default_factory=lambda: dict.fromkeys(KINDS, 0.0))
    devices: int = 0
    coils: int = 0

    @property
    def total(self):
        return sum(self.kinds.values())

    def add(self, other, times=1):
        for kind in KINDS:
            self.kinds[kind] += times * other.kinds[kind]
        self.devices += times * other.devices
        self.coils += times * other.coils


class Design:
    """Subcircuits of the project and the kit's standard cells, counted through the hierarchy."""

    def __init__(self, cells, library=STD_CELLS):
        self.cells = dict(cells)
        named = {instance.cell for cell in self.cells.values() for instance in cell.instances}
        self.std_cells = read_std_cells({name for name in named if STD_CELL.match(name)}, library)
        self.memo = {}

    def area(self, name, stack=()):
        if name in self.memo:
            return self.memo[name]
        if name in stack:
            raise AreaError(f"{name} instantiates itself through {' > '.join(stack)}")
        cell = self.cells.get(name) or self.std_cells.get(name)
        if cell is None:
            raise AreaError(f"no subcircuit {name}")

        total = Area()
        if name in COIL_CELLS:
            total.coils = 1
            self.memo[name] = total
            return total
        if cell.elements:
            where, line = cell.elements[0]
            raise AreaError(f"{where}: element {line.split()[0]} in {name} is not a kit device")

        for instance in cell.instances:
            device = device_area(instance)
            if device is not None:
                kind, value = device
                total.kinds[kind] += value
                total.devices += 1
                continue
            child = self.cells.get(instance.cell) or self.std_cells.get(instance.cell)
            if child is None:
                raise AreaError(f"{instance.where}: {instance.name} names unknown cell {instance.cell}")
            if len(instance.nodes) != len(child.ports):
                raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                f"{instance.cell} takes {len(child.ports)}")
            total.add(self.area(instance.cell, stack + (name,)))
        self.memo[name] = total
        return total

    def instances_below(self, name, counts=None, order=None):
        """{cell: instances under one of name} and the cells in depth-first order."""
        counts = {} if counts is None else counts
        order = [] if order is None else order
        for instance in self.cells[name].instances:
            if instance.cell not in self.cells:
                continue
            if instance.cell not in counts:
                counts[instance.cell] = 0
                order.append(instance.cell)
            counts[instance.cell] += 1
            if instance.cell not in COIL_CELLS:
                self.instances_below(instance.cell, counts, order)
        return counts, order


def block_rows(design, top=TOP):
    """(cell, instances in top, Area of one instance) for the top and every cell below it."""
    counts, order = design.instances_below(top)
    rows = [(top, 1, design.area(top))]
    rows += [(name, counts[name], design.area(name)) for name in order]
    return rows


def circuit_design(directory=CIRCUITS, library=STD_CELLS):
    return Design(read_circuits(sorted(Path(directory).glob("*.spice"))), library)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def depth_names(design, top=TOP):
    """Cell names indented by their level under top."""
    names = {top: top}

    def walk(name, depth):
        for instance in design.cells[name].instances:
            if instance.cell in design.cells and instance.cell not in names:
                names[instance.cell] = "  " * depth + instance.cell
                if instance.cell not in COIL_CELLS:
                    walk(instance.cell, depth + 1)

    walk(top, 1)
    return names


def report(design, top=TOP):
    names = depth_names(design, top)
    rows = block_rows(design, top)
    width = max(len(item) for item in names.values())
    head = f"{'Cell':<{width}}  {'Count':>5}  " + "  ".join(f"{KIND_TITLES[kind]:>17}" for kind in KINDS)
    lines = ["Device area in um2 of one instance (no layout factor); Count is the instances in the top", "",
             head + f"  {'Total':>10}  {'Devices':>7}", "-" * (len(head) + 21)]
    for name, count, area in rows:
        values = "  ".join(f"{area.kinds[kind]:>17.2f}" for kind in KINDS)
        note = "  coil pi model, not counted" if name in COIL_CELLS else ""
        lines.append(f"{names[name]:<{width}}  {count:>5}  {values}  {area.total:>10.2f}  {area.devices:>7}{note}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="device area of the hand-written blocks")
    parser.add_argument("--circuits", default=str(CIRCUITS))
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args()
    try:
        design = circuit_design(args.circuits)
        if args.top not in design.cells:
            raise AreaError(f"no top {args.top} in {args.circuits}")
        print(report(design, args.top), end="")
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
