# ==============================================================================
# extracted.py                Design corners with the DTC's extraction
# ==============================================================================
from gamrel import spice

NETLIST = spice.ROOT / "build" / "extracted" / "dtc.spice"


def corner(name, cells, workdir, crossing=None, netlist=None):
    """A design corner (or crossing) with the named schematic cells and the DTC as make build extracts it.

    A missing extraction fails the run. The Makefile extracts the drawing
    again whenever it is redrawn; file times are not compared here, since a
    copy of the project and its build need not keep them.
    """
    netlist = NETLIST if netlist is None else netlist
    if "dtc" in cells:
        raise spice.SimulationError("the DTC comes from its extraction, not from the cell list")
    if not netlist.exists():
        raise spice.SimulationError(f"{netlist} is missing; make build writes it")
    if crossing is None:
        design = spice.dev_corner(name, cells, workdir)
    else:
        process, vdd, temp, passives, coil_q = spice.CROSSINGS[crossing]
        design = spice.dev_corner(process, cells, workdir, vdd=vdd, temp=temp, passives=passives, coil_q=coil_q)
        design.name = crossing
    with open(design.netlist, "a") as cells_file:
        cells_file.write("\n" + netlist.read_text())
    return design
