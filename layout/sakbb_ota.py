#!/usr/bin/env python3
"""Draw the sakbb_ota core and write build/gds/sakbb_ota.gds."""

import klayout.db as db

from kit import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET3_LABEL, MET4, NSDM, NWELL, PSDM, TAP,
                 Canvas, Placed, centre_x, snap)

# Device cells from the kit's Magic generators: name, generator, parameters.
# Widths are per finger. Guard rings are drawn here around each row instead.
GENERATED = {
    "pair_top": ("nfet_01v8_lvt", dict(w=10, l=1, nf=2, topc=1, botc=0)),
    "pair_bottom": ("nfet_01v8_lvt", dict(w=10, l=1, nf=2, topc=0, botc=1)),
    "tail": ("nfet_01v8", dict(w=10, l=2, nf=18, topc=1, botc=0)),
    "sink": ("nfet_01v8", dict(w=15, l=2, nf=24, topc=1, botc=0)),
    "sink_replica": ("nfet_01v8", dict(w=15, l=2, nf=2, topc=1, botc=0)),
    "load": ("pfet_01v8", dict(w=15, l=0.3, nf=2, topc=1, botc=0)),
    "driver": ("pfet_01v8", dict(w=15, l=0.26, nf=24, topc=1, botc=0)),
    "null": ("pfet_01v8", dict(w=15, l=0.26, nf=1, topc=1, botc=0)),
    "replica": ("pfet_01v8", dict(w=15, l=0.26, nf=1, topc=0, botc=1)),
    "degeneration": ("res_high_po_1p41", dict(l=2, nx=2)),
    "hold": ("res_high_po_0p35", dict(l=23, nx=2)),
    "filter": ("res_high_po_0p35", dict(l=50, nx=20)),
    "miller_a": ("cap_mim_m3_1", dict(w=26.65, l=26.65)),
    "miller_b": ("cap_mim_m3_1", dict(w=18.7, l=18.7)),
    "gate_hold": ("cap_mim_m3_1", dict(w=27, l=27)),
}

# Buses on met3, left to right, each labelled with the extracted netlist's flat name
# Ca's nets come first, since its straps arrive from the left and the others' from the right.
BUSES = ["out1", "x2_a", "vss", "vdd", "vbn", "inp", "inn", "x1_tail", "x1_d2", "x1_s3", "x1_s4",
         "x2_x", "x2_g", "out", "x2_b"]
BUS_PITCH = 1200
BUS_WIDTH = 400

TRACK_PITCH = 1000
UNIT_GAP = 400
RING_MARGIN = 600
RING_WIDTH = 340
STUB_PITCH = 700
ROW_GAP = 3000


class Drawing(Canvas):
    def __init__(self):
        super().__init__("sakbb_ota")
        self.tracks = []        # (net, y, x_right) on met2, run to the net's bus
        self.straps = []        # (net, y, x_end) on met4, run to the net's bus
        self.rings = []

    def track(self, net, y, x_right):
        self.tracks.append((net, y, x_right))

    def ring(self, box, well):
        """Tap ring around box: p taps on vss, or n taps on vdd in an n-well over the box."""
        inner = box.enlarged(RING_MARGIN, RING_MARGIN + STUB_PITCH)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top),
        ]
        implant = NSDM if well else PSDM
        for side in sides:
            self.rect(TAP, side.left, side.bottom, side.right, side.top)
            self.rect(LI, side.left, side.bottom, side.right, side.top)
            grown = side.enlarged(125, 125)
            self.rect(implant, grown.left, grown.bottom, grown.right, grown.top)
        if well:
            grown = outer.enlarged(300, 300)
            self.rect(NWELL, grown.left, grown.bottom, grown.right, grown.top)

        # contacts along every side, and met1 down the two vertical sides
        middle = RING_WIDTH // 2
        for x in range(outer.left + 600, outer.right - 500, 510):
            self.square(LICON, x, outer.bottom + middle, 170)
            self.square(LICON, x, outer.top - middle, 170)
        for y in range(outer.bottom + 600, outer.top - 500, 510):
            for x in (outer.left + middle, outer.right - middle):
                self.square(LICON, x, y, 170)
                self.square(MCON, x, y, 170)
        for side in sides[2:]:
            self.rect(MET1, side.left, side.bottom + 400, side.right, side.top - 400)
        self.rings.append(outer)
        return outer


class Row:
    """Devices side by side with their diffusion tops level, one gate line a side per net."""

    def __init__(self, drawing, x, diff_top):
        self.drawing = drawing
        self.x = x
        self.diff_top = diff_top
        self.placed = []      # (placed, strip nets, gate net, gate side)

    def add(self, name, strips, gate, side="top", gap=UNIT_GAP):
        device = self.drawing.device(name)
        x = self.x - device.box.left
        y = self.diff_top - device.diff.top
        placed = Placed(self.drawing.top, device, x, y)
        self.placed.append((placed, strips, gate, side))
        self.x = x + device.box.right + gap
        return placed

    def box(self):
        box = db.Box()
        for placed, *_ in self.placed:
            box += placed.box
        return box

    def finish(self, tracks, well, ring=None):
        """Tracks of the listed nets across the diffusion, vias on the strips, gate lines and ring."""
        drawing = self.drawing
        track_y = {net: self.diff_top - 700 - index * TRACK_PITCH for index, net in enumerate(tracks)}
        if ring is None:
            ring = drawing.ring(self.box(), well)
        body = "vdd" if well else "vss"
        reach = {body: ring.right}
        for placed, strips, gate, side in self.placed:
            for strip, net in zip(placed.strips, strips):
                drawing.via1(centre_x(strip), track_y[net])
                reach[net] = max(reach.get(net, 0), centre_x(strip) + 160)
        for net, y in track_y.items():
            drawing.track(net, y, reach.get(net, 0))
        for x in (ring.left + RING_WIDTH // 2, ring.right - RING_WIDTH // 2):
            drawing.via1(x, track_y[body])

        # gate lines, one per net and side, with a via on a stub beyond the first bar
        lines = {}
        for placed, strips, gate, side in self.placed:
            bars = placed.top_bars if side == "top" else placed.bottom_bars
            if gate is None or not bars:
                continue
            for bar in bars:
                lines[gate, side] = lines.get((gate, side), db.Box()) + bar
        stubs = {"top": 0, "bottom": 0}
        for (gate, side), line in lines.items():
            drawing.rect(MET1, line.left, line.bottom, line.right, line.top)
            x = centre_x(db.Box(line.left, 0, line.left + 320, 0))
            offset = 250 + STUB_PITCH * stubs[side]
            stubs[side] += 1
            if side == "top":
                stub_y = line.top + offset
                drawing.rect(MET1, line.left, line.bottom, line.left + 320, stub_y + 160)
            else:
                stub_y = line.bottom - offset
                drawing.rect(MET1, line.left, stub_y - 160, line.left + 320, line.top)
            drawing.via1(x, stub_y)
            drawing.track(gate, stub_y, x + 160)
        return ring


def diff_top_above(level, device):
    """Diffusion top of a row whose ring starts a row gap above level."""
    box_bottom = level + ROW_GAP + RING_WIDTH + RING_MARGIN + STUB_PITCH
    return box_bottom + device.diff.top - device.box.bottom


def short_dummy(drawing, placed):
    """Tie a dummy's gate bars to its strips on met1, so all its terminals are one net."""
    strips, bars = placed.strips, placed.top_bars
    drawing.rect(MET1, strips[0].left, strips[0].top - 300, strips[-1].right, max(b.top for b in bars))


def draw():
    drawing = Drawing()
    drawing.generate(GENERATED)
    layout, top = drawing.layout, drawing.top
    bus_x = {net: index * BUS_PITCH + BUS_WIDTH // 2 for index, net in enumerate(BUSES)}
    rows_left = len(BUSES) * BUS_PITCH + 3000

    def place(name, left, bottom):
        device = drawing.device(name)
        return drawing.place(name, left - device.box.left, bottom - device.box.bottom)

    # resistors: degeneration pair, Rb, Rg, with no ring (the substrate ties are the rows').
    # The degeneration pair sits higher, so its tracks clear those of Rb and Rg.
    degeneration = place("degeneration", rows_left, 12000)
    hold = place("hold", degeneration.box.right + 3000, 0)
    rg = place("filter", hold.box.right + 3000, 0)

    def pad_via(pad, net, offset):
        cy = snap((pad.bottom + pad.top) / 2) + offset
        drawing.via1(centre_x(pad), cy)
        drawing.track(net, cy, centre_x(pad) + 160)

    # R3 and R4 from vdd to s3 and s4
    pad_via(degeneration.top_pads[0], "vdd", 0)
    pad_via(degeneration.top_pads[1], "vdd", 0)
    pad_via(degeneration.bottom_pads[0], "x1_s3", -500)
    pad_via(degeneration.bottom_pads[1], "x1_s4", 500)

    # Rb from vdd to a, two pieces joined at the bottom
    pads = hold.bottom_pads
    drawing.rect(MET1, pads[0].left, pads[0].bottom, pads[1].right, pads[0].bottom + 600)
    pad_via(hold.top_pads[0], "vdd", -500)
    pad_via(hold.top_pads[1], "x2_a", 500)

    # Rg from x to g, twenty pieces in series
    tops, bottoms = rg.top_pads, rg.bottom_pads
    for index in range(0, len(tops) - 1, 2):
        drawing.rect(MET1, tops[index].left, tops[index].top - 600, tops[index + 1].right, tops[index].top)
    for index in range(1, len(bottoms) - 1, 2):
        drawing.rect(MET1, bottoms[index].left, bottoms[index].bottom, bottoms[index + 1].right, bottoms[index].bottom + 600)
    pad_via(bottoms[0], "x2_x", 500)
    pad_via(bottoms[-1], "x2_g", -300)
    resistor_top = max(degeneration.box.top, hold.box.top, rg.box.top)

    # M5, M7 and M8 in one row on vbn
    row = Row(drawing, rows_left, diff_top_above(resistor_top, drawing.device("sink")))
    row.add("tail", ["vss" if i % 2 == 0 else "x1_tail" for i in range(19)], "vbn")
    row.add("sink", ["vss" if i % 2 == 0 else "out" for i in range(25)], "vbn")
    row.add("sink_replica", ["vss", "x2_x", "vss"], "vbn")
    ring = row.finish(["vss", "x1_tail", "out", "x2_x"], well=False)

    # input pair, two units a side cross-coupled, dummies at the ends
    pair = drawing.device("pair_top")
    lower = Row(drawing, rows_left, diff_top_above(ring.top, pair))
    upper = Row(drawing, rows_left, lower.diff_top + pair.box.height() + 2 * STUB_PITCH + 1000)
    for row, order in ((upper, ("inp", "inn")), (lower, ("inn", "inp"))):
        short_dummy(drawing, row.add("pair_top", ["vss", "vss", "vss"], None))
        for gate in order:
            if gate == "inp":
                row.add("pair_top", ["x1_tail", "out1", "x1_tail"], "inp", "top")
            else:
                row.add("pair_bottom", ["x1_tail", "x1_d2", "x1_tail"], "inn", "bottom")
        short_dummy(drawing, row.add("pair_top", ["vss", "vss", "vss"], None))
    ring = drawing.ring(upper.box() + lower.box(), well=False)
    for row in (upper, lower):
        row.finish(["vss", "x1_tail", "out1", "x1_d2"], well=False, ring=ring)

    # M3 and M4 interdigitated, twelve units each
    row = Row(drawing, rows_left, diff_top_above(ring.top, drawing.device("load")))
    for unit in range(24):
        if unit % 2 == 0:
            row.add("load", ["x1_s3", "x1_d2", "x1_s3"], "x1_d2")
        else:
            row.add("load", ["x1_s4", "out1", "x1_s4"], "x1_d2")
    ring = row.finish(["vdd", "x1_s3", "x1_d2", "out1", "x1_s4"], well=True)

    # M6, then Mz with M9 between its fingers
    row = Row(drawing, rows_left, diff_top_above(ring.top, drawing.device("driver")))
    row.add("driver", ["vdd" if i % 2 == 0 else "out" for i in range(25)], "out1", gap=1500)
    for name in ("null", "null", "replica", "null", "replica", "null", "null"):
        if name == "null":
            row.add("null", ["x2_a", "x2_b"], "x2_g", "top")
        else:
            row.add("replica", ["vdd", "x2_x"], "x2_x", "bottom")
    row.finish(["vdd", "out", "x2_a", "x2_b", "x2_x"], well=True)
    rows_right = max(ring.right for ring in drawing.rings)

    # Miller capacitors: Ca left of the buses, Cb and the gate capacitor right of the rows.
    # Top plates on out1, b and g, so the bottom plates' substrate capacitance lands on
    # a (held by Rb), out (driven by M6) and vss, never on the first stage's output.
    capacitors(drawing, "miller_a", 4, "out1", "x2_a", left_of=-3000, bottom=0)
    stack_top = capacitors(drawing, "miller_b", 4, "x2_b", "out", right_of=rows_right + 4000, bottom=0)
    capacitors(drawing, "gate_hold", 1, "x2_g", "vss", right_of=rows_right + 4000, bottom=stack_top + 3000)

    # buses and their taps
    lowest = min([y for _, y, _ in drawing.tracks] + [y for _, y, _ in drawing.straps]) - 1000
    highest = max([y for _, y, _ in drawing.tracks] + [y for _, y, _ in drawing.straps]) + 1000
    for net, x in bus_x.items():
        drawing.rect(MET3, x - BUS_WIDTH // 2, lowest, x + BUS_WIDTH // 2, highest)
        label = db.Text(net, db.Trans(db.Vector(x, (lowest + highest) // 2)))
        top.shapes(layout.layer(*MET3_LABEL)).insert(label)
    for net, y, x_right in drawing.tracks:
        x = bus_x[net]
        drawing.rect(MET2, x - 185, y - 160, x_right, y + 160)
        drawing.via2(x, y)
    for net, y, x_end in drawing.straps:
        x = bus_x[net]
        drawing.rect(MET4, min(x, x_end) - 200, y - 400, max(x, x_end) + 200, y + 400)
        drawing.via3(x, y)

    drawing.write()


def capacitors(drawing, name, count, top_net, bottom_net, bottom, left_of=None, right_of=None):
    """A column of MIM units; the top plates and bottom plates are strapped on met4 to their buses."""
    device = drawing.device(name)
    height = device.box.height()
    y = bottom
    for _ in range(count):
        if left_of is not None:
            x = left_of - device.box.right
        else:
            x = right_of - device.box.left
        unit = Placed(drawing.top, device, x, y - device.box.bottom)
        plate, strip = unit.plate, unit.bottom_strip
        above = unit.box.top + 1500
        if left_of is not None:
            # bottom strip on the right faces the buses, the plate goes over the unit's top
            drawing.straps.append((bottom_net, snap((strip.bottom + strip.top) / 2), strip.left))
            drawing.rect(MET4, plate.left, plate.top - 400, plate.left + 800, above + 400)
            drawing.straps.append((top_net, above, plate.left))
        else:
            drawing.straps.append((top_net, snap((plate.bottom + plate.top) / 2), plate.right))
            drawing.rect(MET4, strip.left, strip.top - 400, strip.right, above + 400)
            drawing.straps.append((bottom_net, above, strip.right))
        y = unit.box.top + 3000
    return y


if __name__ == "__main__":
    draw()
