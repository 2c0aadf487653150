# ==============================================================================
# dtc.py                      DTC layout drawn with gdstk
# ==============================================================================
"""Draws circuits/dtc.spice as build/gds/dtc.gds; --png also draws a small plot."""
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype pairs of the kit (klayout sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via":   (68, 44),
    "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Device rules in um
L_GATE    = 0.15
CUT       = 0.17
END       = 0.31      # end region: 0.06 diffusion, contact, 0.08 to the gate
SHARED    = 0.33      # contacted region between two gates
OPEN      = 0.25      # uncontacted region between two gates
ENDCAP    = 0.13
IMPLANT   = 0.125
RAIL      = 0.48
TAP_HALF  = 0.17
DIFF_GAP  = 0.45      # rail centre to the diffusion edge
TRACK     = 0.34      # met3 track width
PAD       = 0.33
M1_PAD    = 0.32
M2_PAD    = 0.37
WIRE      = 0.2


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Drawing functions
# ------------------------------------------------------------------------------

class Sheet:
    """One gdstk cell with the drawing functions of this block."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=datatype))

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """Straight wire from (x0, y0) to (x1, y1), horizontal or vertical."""
        half = width / 2
        if abs(x0 - x1) < 1e-9:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        elif abs(y0 - y1) < 1e-9:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            raise ValueError("wires are horizontal or vertical")

    def contacts(self, x, y0, y1):
        """Column of diffusion contacts with li1 over them, in diffusion from y0 to y1."""
        count = max(1, int((y1 - y0 - 0.12 - CUT) / 0.34 + 1e-6) + 1)
        first = (y0 + y1) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square("licon", x, first + 0.34 * k, CUT)
        self.box("li", x - CUT / 2, first - CUT / 2 - 0.08, x + CUT / 2, first + 0.34 * (count - 1) + CUT / 2 + 0.08)

    def island(self, x, y0, width, pattern):
        """Diffusion from x with gates and regions in pattern (c contacted, u or o not, g gate).

        Returns the x of every gate and of every contacted region.
        """
        at, gates, regions = x, [], []
        for k, kind in enumerate(pattern):
            if kind == "g":
                gates.append(at + L_GATE / 2)
                at += L_GATE
                continue
            if kind == "o":
                at += OPEN
                continue
            if kind == "u":
                at += SHARED
                continue
            if k == 0:
                centre, length = at + 0.145, END
            elif k == len(pattern) - 1:
                centre, length = at + 0.165, END
            else:
                centre, length = at + SHARED / 2, SHARED
            self.contacts(centre, y0, y0 + width)
            regions.append(centre)
            at += length
        self.box("diff", x, y0, at, y0 + width)
        return gates, regions, at

    def gate_pad(self, x, y, gate=None):
        """Poly contact with li1 over it, joined to the gate line at x = gate."""
        self.square("poly", x, y, PAD)
        if gate is not None:
            self.box("poly", x, y - PAD / 2, gate + (L_GATE / 2 if gate > x else -L_GATE / 2), y + PAD / 2)
        self.square("licon", x, y, CUT)
        self.square("npc", x, y, CUT + 0.2)
        self.square("li", x, y, PAD)

    def via(self, x, y, top):
        """Stack from li1 up to top (met1, met2 or met3) at one point."""
        self.square("mcon", x, y, CUT)
        self.square("met1", x, y, M1_PAD)
        if top in ("met2", "met3"):
            self.square("via", x, y, 0.15)
            self.square("met2", x, y, M1_PAD)
        if top == "met3":
            self.square("via2", x, y, 0.2)
            self.square("met2", x, y, M2_PAD)
            self.square("met3", x, y, TRACK)

    def via12(self, x, y):
        self.square("met1", x, y, M1_PAD)
        self.square("via", x, y, 0.15)
        self.square("met2", x, y, M1_PAD)

    def via23(self, x, y):
        self.square("met2", x, y, M2_PAD)
        self.square("via2", x, y, 0.2)
        self.square("met3", x, y, TRACK)


class Row:
    """A row of devices between a vss rail and a vdd rail; flipped rows have vdd below.

    Devices sit against their rail, or against the middle when inside is set, so
    that every gate is reached from the middle through the same short poly.
    """

    def __init__(self, sheet, x0, x1, y, wn, middle, wp, flip=False, gap=DIFF_GAP, inside=False):
        self.sheet, self.x0, self.x1, self.flip, self.gap = sheet, x0, x1, flip, gap
        self.wn, self.wp, self.inside = wn, wp, inside
        self.bottom = y
        self.top = y + 2 * gap + wn + middle + wp
        low = wp if flip else wn
        self.centre = y + gap + low + middle / 2
        self.vss, self.vdd = (self.top, self.bottom) if flip else (self.bottom, self.top)

    # device placement
    def y0(self, kind, width):
        zone = self.wn if kind == "n" else self.wp
        shift = zone - width if self.inside else 0.0
        if (kind == "n") != self.flip:
            return self.bottom + self.gap + shift
        return self.top - self.gap - width - shift

    def edges(self, kind, width):
        y0 = self.y0(kind, width)
        return y0, y0 + width

    def inner(self, kind, width):
        """Edge of a device that faces the middle of the row."""
        y0, y1 = self.edges(kind, width)
        return y1 if (kind == "n") != self.flip else y0

    def outer(self, kind, width):
        y0, y1 = self.edges(kind, width)
        return y0 if (kind == "n") != self.flip else y1

    def rail(self, kind):
        return self.vss if kind == "n" else self.vdd

    def pad_out(self, kind):
        """Height of a gate contact between a device and its rail."""
        zone = self.outer(kind, self.wn if kind == "n" else self.wp)
        return snap(zone + (-0.32 if (kind == "n") != self.flip else 0.32))

    def inverter(self, x, wn, wp, at=0.5):
        """Inverter with its gate contact in the middle, left of the gate; returns pad and drain."""
        n_gates, n_regions, right = self.device(x, "n", wn, "cgc")
        self.device(x, "p", wp, "cgc")
        gate = n_gates[0]
        self.through(gate, wn, wp)
        self.to_rail(n_regions[0], "n", wn)
        self.to_rail(n_regions[0], "p", wp)
        self.strap(n_regions[1], wn, wp)
        pad = (gate - 0.25, self.mid(at))
        self.sheet.gate_pad(*pad, gate=gate)
        return pad, n_regions[1], right

    def nand(self, x, wn, wp, inputs, vdd_first=True):
        """NAND: series n devices with the output at the left end, parallel p devices.

        The n island's right end goes to vss; every other p region goes to vdd,
        from the first one when vdd_first. Returns gates, n regions and p regions.
        """
        gates, n_regions, _ = self.device(x, "n", wn, "c" + "gu" * (inputs - 1) + "gc")
        _, p_regions, _ = self.device(x, "p", wp, "c" + "gc" * inputs)
        for gate in gates:
            self.through(gate, wn, wp)
        self.to_rail(n_regions[-1], "n", wn)
        for region in p_regions[0 if vdd_first else 1::2]:
            self.to_rail(region, "p", wp)
        return gates, n_regions, p_regions

    def device(self, x, kind, width, pattern):
        return self.sheet.island(x, self.y0(kind, width), width, pattern)

    def gate(self, x, kind, width, to):
        """Poly of one gate across its device, from the far endcap to y = to."""
        y0, y1 = self.edges(kind, width)
        far = y0 - ENDCAP if to > y1 else y1 + ENDCAP
        self.sheet.box("poly", x - L_GATE / 2, far, x + L_GATE / 2, to)

    def through(self, x, wn, wp):
        """Poly of a gate shared by an n and a p device."""
        ends = (self.outer("n", wn), self.outer("p", wp))
        self.sheet.box("poly", x - L_GATE / 2, min(ends) - ENDCAP, x + L_GATE / 2, max(ends) + ENDCAP)

    def to_rail(self, x, kind, width):
        """li1 from a contacted region to its rail."""
        y0, y1 = self.edges(kind, width)
        self.sheet.wire("li", x, (y0 + y1) / 2, x, self.rail(kind), width=CUT)

    def strap(self, x, wn, wp):
        """li1 from an n region across the middle to a p region."""
        n0, n1 = self.edges("n", wn)
        p0, p1 = self.edges("p", wp)
        self.sheet.wire("li", x, (n0 + n1) / 2, x, (p0 + p1) / 2, width=CUT)

    def mid(self, fraction):
        """A height in the middle of the row: 0 at the n devices' zone, 1 at the p devices'."""
        n_edge = self.inner("n", self.wn)
        p_edge = self.inner("p", self.wp)
        return snap(n_edge + (p_edge - n_edge) * fraction)

    # rails, taps, implants and well
    def frame(self):
        s, x0, x1 = self.sheet, self.x0, self.x1
        for kind in ("n", "p"):
            y = self.rail(kind)
            s.box("met1", x0, y - RAIL / 2, x1, y + RAIL / 2)
            s.box("li", x0, y - TAP_HALF, x1, y + TAP_HALF)
            s.box("tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
            s.box("psdm" if kind == "n" else "nsdm", x0 - IMPLANT, y - TAP_HALF - IMPLANT,
                  x1 + IMPLANT, y + TAP_HALF + IMPLANT)
            count = int((x1 - x0 - 0.24 - CUT) / 0.5) + 1
            first = (x0 + x1) / 2 - (count - 1) * 0.25
            for k in range(count):
                s.square("licon", first + 0.5 * k, y, CUT)
                s.square("mcon", first + 0.5 * k, y, CUT)
        edge = TAP_HALF + IMPLANT
        n_span = sorted((self.vss + (edge if not self.flip else -edge), self.centre))
        p_span = sorted((self.vdd + (-edge if not self.flip else edge), self.centre))
        s.box("nsdm", x0 - IMPLANT, n_span[0], x1 + IMPLANT, n_span[1])
        s.box("psdm", x0 - IMPLANT, p_span[0], x1 + IMPLANT, p_span[1])
        well = self.vdd + (0.4 if not self.flip else -0.4)
        s.box("nwell", x0 - 0.4, self.centre, x1 + 0.4, well)


class Channel:
    """Horizontal met3 tracks, one a net, reached by met2 stubs."""

    def __init__(self, sheet, y, names):
        """names bottom to top; a tuple of nets shares one track in pieces."""
        self.sheet, self.y, self.taps = sheet, {}, {}
        for k, entry in enumerate(names):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                self.y[net] = y + TRACKS * k
                self.taps[net] = []
        self.top = y + TRACKS * (len(names) - 1)

    def stub(self, net, x, y):
        """met2 from a via at (x, y) to the net's track."""
        s = self.sheet
        s.via12(x, y)
        s.wire("met2", x, y, x, self.y[net])
        s.via23(x, self.y[net])
        self.taps[net].append(x)

    def finish(self, labels=()):
        for net, xs in self.taps.items():
            if not xs:
                raise ValueError(f"track {net} has no stub")
            low, high = min(xs), max(xs)
            if high - low < 1.0:
                low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
            self.sheet.wire("met3", low, self.y[net], high, self.y[net], width=TRACK)
            if net in labels:
                self.sheet.label("met3", net, min(xs), self.y[net])


# ------------------------------------------------------------------------------
# Entry chain
# ------------------------------------------------------------------------------

PITCH  = 2.9          # one cell: chain NAND2 and inverter below, entry NAND3 above
TAPS   = 16
TRACKS = 0.7          # met3 track pitch

# device widths of circuits/dtc.spice
CHAIN_N, CHAIN_P = 1.68, 2.52
INV_N, INV_P     = 3.36, 1.68
ENTRY_N, ENTRY_P = 0.84, 0.84
NAND2_PADS = (0.135, 1.115)      # gate pads left of gate 0 and right of gate 1
ENTRY_AT   = 0.49                # NAND3 offset, so that its x node sits above the NAND2's x pad


def nand_inverter(s, row, x, n_regions, p_regions, wn, wp, inv_n, inv_p, level):
    """NAND2 output joined on met1 at row.mid(level) and on to an inverter at x + 1.6; returns its pad and drain.

    met1, since li1 in the middle carries the gate contacts.
    """
    join = row.mid(level)
    n_centre = sum(row.edges("n", wn)) / 2
    p_centre = sum(row.edges("p", wp)) / 2
    s.via(n_regions[0], n_centre, "met1")
    s.via(p_regions[1], p_centre, "met1")
    s.wire("met1", n_regions[0], n_centre, n_regions[0], join)
    s.wire("met1", n_regions[0], join, p_regions[1], join)
    s.wire("met1", p_regions[1], join, p_regions[1], p_centre)
    pad, drain, _ = row.inverter(x + 1.6, inv_n, inv_p, at=level)
    s.wire("met1", p_regions[1], join, pad[0], join)
    s.via(pad[0], join, "met1")
    return pad, drain


def chain(s, x0, y0):
    """Entry cells, cell 15 at the left and cell 0 at the right; returns rows, stubs and the output.

    Every cell is the same drawing shifted by PITCH: its entry wire (the NAND3
    output down to the chain NAND2) and its chain wire (the inverter output to
    the next cell's NAND2) have the same wiring in every cell. A chain cell
    without entry at each end (16 at the left, o at the right, x held at vdd)
    gives cells 15 and 0 the neighbours that the others have.
    """
    x1 = x0 + 0.6 + (TAPS + 2) * PITCH + 1.0
    low = Row(s, x0, x1, y0, INV_N, 1.6, CHAIN_P, inside=True)
    high = Row(s, x0, x1, low.top, ENTRY_N, 1.4, ENTRY_P, flip=True, gap=0.9)
    stubs, ind_pads = [], []
    pad_y = low.mid(0.65)

    for position in range(TAPS + 2):
        k = TAPS - position
        at = x0 + 0.6 + position * PITCH
        dummy = k in (TAPS, -1)

        # chain NAND2: gate 0 (the w node of cell k + 1) next to the output, gate 1 (x) next to vss
        gates, n_regions, p_regions = low.nand(at, CHAIN_N, CHAIN_P, 2)
        w_pad, x_pad = (at + offset for offset in NAND2_PADS)
        s.gate_pad(w_pad, pad_y, gate=gates[0])
        s.gate_pad(x_pad, pad_y, gate=gates[1])
        if position == 0:
            # cell 16: nothing above it, its w input held at vdd
            s.wire("li", w_pad, pad_y, w_pad, low.vdd, width=CUT)
        else:
            s.wire("li", previous, pad_y, w_pad, pad_y, width=CUT)
        if dummy:
            # no entry: x held at vdd through the p region beside the pad
            s.wire("li", x_pad, pad_y, x_pad, low.vdd, width=CUT)

        # y joined on met1 below the pads, on to the inverter
        _, previous = nand_inverter(s, low, at, n_regions, p_regions, CHAIN_N, CHAIN_P, INV_N, INV_P, 0.3)
        if dummy:
            continue

        # entry NAND3 above: ind next to the output, then e1 and e2
        entry = at + ENTRY_AT
        e_gates, en_regions, ep_regions = high.nand(entry, ENTRY_N, ENTRY_P, 3, vdd_first=False)
        high.strap(en_regions[0], ENTRY_N, ENTRY_P)
        ep_centre = sum(high.edges("p", ENTRY_P)) / 2
        s.via(en_regions[0], ep_centre, "met1")
        s.via(ep_regions[2], ep_centre, "met1")
        s.wire("met1", en_regions[0], ep_centre, ep_regions[2], ep_centre)

        # entry wire: x down to the NAND2's x pad
        s.via12(x_pad, ep_centre)
        s.wire("met2", x_pad, ep_centre, x_pad, pad_y)
        s.via(x_pad, pad_y, "met2")

        # entry gate pads: ind beyond the n device, since the x strap runs through
        # the middle beside it, on a met1 line between the devices and the vss
        # rail, away from the enable tracks; e1 on its gate and e2 right of it,
        # each hopped to its track
        group, index = divmod(k, 4)
        outer = high.pad_out("n")
        high.gate(e_gates[0], "n", ENTRY_N, outer)
        middle = high.mid(0.5)
        s.gate_pad(e_gates[0], outer)
        s.via(e_gates[0], outer, "met1")
        ind_pads.append(e_gates[0])
        for gate, pad_x, net in ((e_gates[1], e_gates[1], f"e1{index}"), (e_gates[2], entry + 1.595, f"e2{group}")):
            s.gate_pad(pad_x, middle, gate=None if pad_x == gate else gate)
            s.via(pad_x, middle, "met1")
            stubs.append((net, pad_x, middle))

    # the last cell's w node, on to the fine driver's pad above at the next cell's place
    w0 = at + PITCH + NAND2_PADS[0]
    s.wire("li", previous, pad_y, w0, pad_y, width=CUT)
    s.square("li", w0, pad_y, PAD)
    s.via(w0, pad_y, "met2")

    # ind line through every entry pad, from the left end where the input buffer joins it
    s.wire("met1", x0 + 1.0, outer, max(ind_pads), outer)

    low.frame()
    high.frame()
    return low, high, stubs, (w0, pad_y), outer


# ------------------------------------------------------------------------------
# Second level, enables, fine field and output
# ------------------------------------------------------------------------------

SWITCH = ((1, 0.42, 0.84), (1, 0.84, 1.68), (1, 1.68, 3.36), (2, 1.68, 3.36), (4, 1.68, 3.36))
UNIT   = 1.37
DRIVER = (1.26, 3.36)
OB     = (1.68, 1.26)
OUT    = (0.84, 1.68)
STRAP  = 0.35          # unit gate strap centre below the units' diffusion


def enable(s, row, x, a, b, out, channel, up):
    """NAND of two code bits and its inverter: the enable out."""
    gates, n_regions, p_regions = row.nand(x, 0.84, 0.84, 2)
    high = row.mid(0.6)
    for gate, pad, net in ((gates[0], x + 0.135, a), (gates[1], x + 1.115, b)):
        s.gate_pad(pad, high, gate=gate)
        s.via(pad, high, "met1")
        up.stub(net, pad, high)
    _, drain = nand_inverter(s, row, x, n_regions, p_regions, 0.84, 0.84, 0.42, 0.84, 0.25)
    s.via(drain, row.mid(0.5), "met1")
    channel.stub(out, drain, row.mid(0.5))


def strap(s, gates, y):
    """Poly bar just below the unit gates, contacted up to met1 at every second gate.

    Each unit gate then sees about one square of poly to its contact, where a
    bar contacted at one end put the far units of c4 behind 1 to 2 kOhm.
    """
    half = PAD / 2
    s.box("poly", gates[0] - half, y - half, gates[-1] + half, y + half)
    s.box("li", gates[0] - half, y - half, gates[-1] + half, y + half)
    s.box("met1", gates[0] - M1_PAD / 2, y - M1_PAD / 2, gates[-1] + M1_PAD / 2, y + M1_PAD / 2)
    contacted = gates[::2]
    s.box("npc", contacted[0] - CUT / 2 - 0.1, y - CUT / 2 - 0.1, contacted[-1] + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    for gate in contacted:
        s.square("licon", gate, y, CUT)
        s.square("mcon", gate, y, CUT)


def fine_bit(s, row, x, bit, up):
    """Minimum inverter, switch inverter and the bit's PMOS units on the fine node."""
    pad, drain, right = row.inverter(x, 0.42, 0.84)
    s.via(*pad, "met1")
    up.stub(f"c{bit}", *pad)

    # switch inverter, one gate a finger, fingers joined by poly in the middle
    fingers, wn, wp = SWITCH[bit]
    x = right + 0.3
    gates, regions, right = row.device(x, "n", wn, "c" + "gc" * fingers)
    row.device(x, "p", wp, "c" + "gc" * fingers)
    for gate in gates:
        row.through(gate, wn, wp)
    s.gate_pad(gates[0] - 0.25, pad[1], gate=gates[-1])
    s.wire("li", drain, pad[1], gates[0] - 0.25, pad[1], width=CUT)
    # x bar inside both the switch's and the units' contacts
    bar = sum(row.edges("p", SWITCH[0][2])) / 2
    for k, region in enumerate(regions):
        if k % 2:
            row.strap(region, wn, wp)
            s.via(region, bar, "met1")
        else:
            row.to_rail(region, "n", wn)
            row.to_rail(region, "p", wp)
    first = regions[1]

    # units: one island, every region on x, every gate on the fine node
    units = 2 ** bit
    x = right + 0.3
    gates, regions, right = row.device(x, "p", UNIT, "c" + "gc" * units)
    y = row.inner("p", UNIT) - STRAP
    for gate in gates:
        row.gate(gate, "p", UNIT, y)
    strap(s, gates, y)
    up.stub("fine", gates[0], y)
    for region in regions:
        s.via(region, bar, "met1")
    s.wire("met1", first, bar, regions[-1], bar)
    return right


def dtc():
    s = Sheet("dtc")
    x0 = 0.0
    low, high, stubs, w0, ind_y = chain(s, x0, 0.0)
    x1 = low.x1

    down = Channel(s, high.top + 0.9, [f"e1{k}" for k in range(4)] + [f"e2{k}" for k in range(4)])
    for net, x, y in stubs:
        down.stub(net, x, y)

    x3 = x1 + 80.0
    row = Row(s, x0, x3, down.top + 0.9, 1.68, 1.6, DRIVER[1], gap=0.9, inside=True)
    up = Channel(s, row.top + 0.9, ["fine"] + [f"c{k}b" for k in range(5, 9)] + [f"c{k}" for k in range(9)])

    # input buffer at the left end, down onto the ind line
    in_pad, in_drain, right = row.inverter(x0 + 1.4, 0.42, 0.84)
    s.via(*in_pad, "met1")
    pad, drain, right = row.inverter(right + 0.4, 1.26, 2.52)
    s.wire("li", in_drain, pad[1], pad[0], pad[1], width=CUT)
    s.via(drain, row.mid(0.5), "met2")
    s.wire("met2", drain, row.mid(0.5), drain, ind_y)
    s.via12(drain, ind_y)

    # fine-node driver straight above cell 0's w node, fine bits and output stage
    pad, drain, right = row.inverter(w0[0] - 0.135, *DRIVER)
    s.wire("met2", w0[0], w0[1], pad[0], pad[1])
    s.via(*pad, "met2")
    s.via(drain, row.mid(0.3), "met1")
    up.stub("fine", drain, row.mid(0.3))
    for bit in (4, 3, 2, 1, 0):
        right = fine_bit(s, row, right + 0.6, bit, up)
    pad, drain, right = row.inverter(right + 0.6, *OB)
    s.via(*pad, "met1")
    up.stub("fine", *pad)
    out_pad, out_drain, right = row.inverter(right + 0.3, *OUT)
    s.wire("li", drain, pad[1], out_pad[0], pad[1], width=CUT)
    s.via(out_drain, row.mid(0.8), "met1")
    s.label("met1", "out", out_drain, row.mid(0.8))

    # code complements and enables
    x = right + 0.8
    for bit in range(5, 9):
        pad, drain, right = row.inverter(x, 0.42, 0.84)
        s.via(*pad, "met1")
        up.stub(f"c{bit}", *pad)
        s.via(drain, row.mid(0.5), "met1")
        up.stub(f"c{bit}b", drain, row.mid(0.5))
        x = right + 0.7
    for level, (first, second) in ((1, (5, 6)), (2, (7, 8))):
        for j in range(4):
            a = f"c{first}" if j & 1 else f"c{first}b"
            b = f"c{second}" if j & 2 else f"c{second}b"
            enable(s, row, x, a, b, f"e{level}{j}", down, up)
            x += 2.9
    row.x1 = x + 0.5

    row.frame()
    down.finish()
    up.finish(labels=[f"c{k}" for k in range(9)])

    # rails joined at the left end and between the lower rows at the right
    for x, ys in ((x0 + 0.25, (low.vss, high.vss, row.vss)), (x0 + 0.75, (low.vdd, row.vdd)),
                  (x1 - 0.25, (low.vss, high.vss, row.vss))):
        for y in ys:
            s.via12(x, y)
        s.wire("met2", x, ys[0], x, ys[-1])
    s.label("met1", "in", *in_pad)
    s.label("met1", "vdd", x0 + 1.0, low.vdd)
    s.label("met1", "vss", x0 + 1.0, low.vss)
    return s.cell


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {LAYERS["nwell"]: "#dddddd", LAYERS["diff"]: "#4caf50", LAYERS["poly"]: "#e53935",
               LAYERS["li"]: "#8e24aa", LAYERS["met1"]: "#1e88e5", LAYERS["met2"]: "#fb8c00",
               LAYERS["met3"]: "#00897b"}
    figure, axes = plt.subplots(figsize=(8, 3.2))
    for polygon in cell.polygons:
        colour = colours.get((polygon.layer, polygon.datatype))
        if colour:
            axes.fill(*polygon.points.T, color=colour, alpha=0.45, lw=0)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("dtc layout (layout/dtc.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="Draw the DTC")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "dtc.gds"))
    parser.add_argument("--png", help="also draw the layout into this PNG")
    args = parser.parse_args()
    cell = dtc()
    library = gdstk.Library("dtc")
    library.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    if args.png:
        plot(cell, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
