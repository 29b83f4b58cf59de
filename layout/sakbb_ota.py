#!/usr/bin/env python3
"""Draw the sakbb_ota core and write build/gds/sakbb_ota.gds."""

import argparse
import json

import klayout.db as db

from kit import (GDS, LI, LICON, MCON, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, NSDM, NWELL, RING_WIDTH, TAP,
                 VIA1, VIA2, VIA3, Canvas, Placed, boxes, centre_x, snap)
from rails import rail_table

CAPM = (89, 44)

# Device cells from the kit's Magic generators: name, generator, parameters.
# Widths are per finger. Guard rings are drawn here around each row instead.
# The degeneration cell holds a dummy, R3, R4 and a dummy, left to right.
# M7 is drawn as two halves with M8 between them, and LVS merges the halves.
# Mz is one device, so that its inner strips are shared, with a finger of M9 on either side.
# M6's gate is contacted at both ends of its fingers.
# ccov +5 leaves each MIM's top-plate contact as a narrow strip on the plate's left edge,
# because Magic counts met4 over the plate as extra capacitance.
# The power-down and wake devices are at the schematic's sizes. The standby gate and the pullup
# have their gate contacts below, where en and enb come up.
GENERATED = {
    "pair_top": ("nfet_01v8_lvt", dict(w=10, l=1, nf=2, topc=1, botc=0)),
    "pair_bottom": ("nfet_01v8_lvt", dict(w=10, l=1, nf=2, topc=0, botc=1)),
    "tail": ("nfet_01v8", dict(w=10, l=2, nf=18, topc=1, botc=0)),
    "sink": ("nfet_01v8", dict(w=15, l=2, nf=12, topc=1, botc=0)),
    "sink_replica": ("nfet_01v8", dict(w=15, l=2, nf=2, topc=1, botc=0)),
    "load": ("pfet_01v8", dict(w=15, l=0.3, nf=2, topc=1, botc=0)),
    "driver": ("pfet_01v8", dict(w=15, l=0.26, nf=24, topc=1, botc=1)),
    "null": ("pfet_01v8", dict(w=15, l=0.26, nf=5, topc=1, botc=0)),
    "replica": ("pfet_01v8", dict(w=15, l=0.26, nf=1, topc=0, botc=1)),
    "degeneration": ("res_high_po_1p41", dict(l=2, nx=4)),
    "hold": ("res_high_po_0p35", dict(l=23, nx=2)),
    "filter": ("res_high_po_0p35", dict(l=50, nx=20)),
    "miller_a": ("cap_mim_m3_1", dict(w=26.65, l=26.65, ccov="+5")),
    "miller_b": ("cap_mim_m3_1", dict(w=18.7, l=18.7, ccov="+5")),
    "gate_hold": ("cap_mim_m3_1", dict(w=27, l=27, ccov="+5")),
    "standby_n": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1, topc=0, botc=1)),
    "antenna": ("diode_pw2nd_05v5", dict()),
    "standby_p": ("pfet_01v8", dict(w=0.42, l=0.15, nf=1, topc=0, botc=1)),
    "pullup": ("pfet_01v8", dict(w=0.42, l=0.26, nf=1, topc=0, botc=1)),
    "charge": ("pfet_01v8", dict(w=0.42, l=0.26, nf=1, topc=1, botc=0)),
    "switch_n": ("nfet_01v8", dict(w=1, l=0.26, nf=1, topc=1, botc=0)),
    "switch_p": ("pfet_01v8", dict(w=1, l=0.26, nf=1, topc=1, botc=0)),
    "inverter_n": ("nfet_01v8", dict(w=0.42, l=0.26, nf=1, topc=1, botc=0)),
    "gate_pulldown": ("nfet_01v8", dict(w=0.42, l=0.5, nf=1, topc=1, botc=0)),
    "clamp": ("pfet_01v8", dict(w=0.42, l=1, nf=1, topc=1, botc=0)),
    "ramp_sink_a": ("nfet_01v8", dict(w=1.5, l=2, nf=1, topc=1, botc=0)),
    "ramp_sink_b": ("nfet_01v8", dict(w=1, l=2, nf=1, topc=1, botc=0)),
    "ramp_cap": ("nfet_01v8", dict(w=6, l=10, nf=1, topc=1, botc=0)),
}

# Units a side of M3 and M4 (w 360 in the schematic)
MIRROR_UNITS = 12

# Branch currents at ff_hot in A, from opamp_currents on the schematic (make rails, runs/currents.txt)
BRANCH = {"M5": 176.85e-6, "M7": 371.8e-6, "M8": 31.449e-6, "M6": 371.8e-6,
          "M3": 88.559e-6, "M4": 88.293e-6, "M9": 31.449e-6, "bias": 28.814e-6}

# Buses on met3 left of the rows, left to right, with their widths.
# inp sits between vss and the rows, away from vbn and out.
LEFT_BUSES = [("out1", 1000), ("x2_a", 400), ("x2_b", 400), ("x2_g", 400), ("x2_x", 800), ("x1_d2", 1000),
              ("x1_tail", 1200), ("vbn", 400), ("out", 3000), ("vdd", 2000), ("inn", 400), ("vss", 2000),
              ("inp", 400)]
RIGHT_BUSES = [("vdd", 2000), ("vss", 2000)]
BUS_SPACE = 800
RAILS = ("vdd", "vss")

TRACK_SPACE = 500
UNIT_GAP = 400
RING_MARGIN = 600
STUB_PITCH = 700
ROW_GAP = 2000
CAP_GAP = 1000
CAP_SPACING = 1500
LINE_WIDTH = 800
LINE_PITCH = 1300
STRAP_WIDTH = 3000
SHIELD_SPACE = 1000

# Wake and power-down devices of stage 2 below Rg and Rb: nfets left, pfets right, each row in its
# own tap ring. Each device: cell, nets of its strips left to right, gate net.
WAKE_ROWS = [
    (False, "vss", [
        ("ramp_cap", ("vss", "vss"), "x2_dlya"),
        ("ramp_sink_a", ("x2_dlya", "vss"), "vbn"),
        ("inverter_n", ("vss", "x2_holdb"), "x2_dlya"),
        ("inverter_n", ("vss", "x2_hold"), "x2_holdb"),
        ("ramp_cap", ("vss", "vss"), "x2_dlyb"),
        ("ramp_sink_b", ("x2_dlyb", "vss"), "vbn"),
        ("inverter_n", ("vss", "x2_bypb"), "x2_dlyb"),
        ("inverter_n", ("vss", "x2_byp"), "x2_bypb"),
        ("gate_pulldown", ("vss", "x2_g"), "x2_hold"),
        ("switch_n", ("x2_x", "x2_xs"), "x2_holdb"),
        ("switch_n", ("x2_xs", "x2_g"), "x2_byp"),
    ]),
    (True, "vdd", [
        ("charge", ("vdd", "x2_dlya"), "en"),
        ("switch_p", ("vdd", "x2_holdb"), "x2_dlya"),
        ("switch_p", ("vdd", "x2_hold"), "x2_holdb"),
        ("charge", ("vdd", "x2_dlyb"), "en"),
        ("switch_p", ("vdd", "x2_bypb"), "x2_dlyb"),
        ("switch_p", ("vdd", "x2_byp"), "x2_bypb"),
        ("switch_p", ("x2_x", "x2_xs"), "x2_hold"),
        ("switch_p", ("x2_xs", "x2_g"), "x2_bypb"),
        ("clamp", ("vdd", "x2_a"), "x2_bypb"),
    ]),
]
WAKE_LABELS = ("x2_xs", "x2_hold", "x2_holdb", "x2_byp", "x2_bypb", "x2_dlya", "x2_dlyb")
WAKE_GAP = 600
WAKE_PITCH = 600
WAKE_RING_GAP = 1500
WAKE_TOP = -3800
DROP_Y = -3000

# en and enb enter between the resistor tracks and the sinks, below the network, and rise on
# met1 under the vdd bus, which shields them from the buses beside it
EN_X, ENB_X = 16300, 17000
EN_Y, ENB_Y = 4500, 6500
ENB_DIODE_X, ENB_DIODE_Y = 18700, 7500


class WakeBlock:
    """Small devices in tap rings side by side, with sources and drains wired down to met2 tracks
    below them and gates up to tracks above; a net on both sides is joined on met3."""

    def __init__(self, drawing, rows, right):
        self.drawing = drawing
        self.parts, self.rings = [], []
        x = 0
        for well, rail, devices in rows:
            x += RING_WIDTH + RING_MARGIN
            left = x
            for cell, strips, gate in devices:
                device = drawing.device(cell)
                self.parts.append(dict(device=device, strips=strips, gate=gate, rail=rail,
                                       x=x - device.box.left, y=-device.diff.bottom))
                x += device.box.width() + WAKE_GAP
            self.rings.append(dict(well=well, rail=rail, left=left, right=x - WAKE_GAP))
            x += RING_MARGIN + RING_WIDTH + WAKE_RING_GAP
        shift = right - (x - WAKE_RING_GAP)
        for part in self.parts:
            part["x"] += shift
        for ring in self.rings:
            ring["left"] += shift
            ring["right"] += shift

        # taps in the cell's x and in y from the diffusion's bottom
        self.below, self.above, self.floor = {}, {}, {}
        for part in self.parts:
            move = db.Vector(part["x"], part["y"])
            device = part["device"]
            part["strip_boxes"] = [strip.moved(move) for strip in device.strips]
            part["bar"] = device.top_bars[0].moved(move)
            part["top"] = device.box.moved(move).top
            for strip, net in zip(part["strip_boxes"], part["strips"]):
                if net != part["rail"]:
                    self.below.setdefault(net, []).append(centre_x(strip))
            gate = part["gate"]
            self.above.setdefault(gate, []).append(centre_x(part["bar"]))
            self.floor[gate] = max(self.floor.get(gate, 0), part["bar"].top + 400)

    def risers(self):
        """A met3 column for each net on both sides, in the gaps between devices."""
        boxes = sorted((db.Box(p["x"] + p["device"].box.left, 0, p["x"] + p["device"].box.right, 1)
                        for p in self.parts), key=lambda box: box.left)
        gaps = [snap((a.right + b.left) / 2) for a, b in zip(boxes, boxes[1:])]
        taken = [x for _, x in self.drops]
        columns = {}
        for net in sorted(set(self.below) & set(self.above)):
            middle = sum(self.below[net] + self.above[net]) / len(self.below[net] + self.above[net])
            free = [x for x in gaps if all(abs(x - t) >= 800 for t in taken)]
            columns[net] = min(free, key=lambda x: abs(x - middle))
            taken.append(columns[net])
        return columns

    @staticmethod
    def pack(spans, slot, floor):
        """Tracks onto the fewest levels, tracks that don't overlap sharing a level."""
        levels, ys = {}, {}
        for net in sorted(spans, key=lambda net: spans[net][1] - spans[net][0], reverse=True):
            low, high = spans[net]
            k = 0
            while slot(k) < floor.get(net, slot(k)) or not all(
                    high + WAKE_PITCH < other_low or low > other_high + WAKE_PITCH
                    for other_low, other_high in levels.get(k, [])):
                k += 1
            levels.setdefault(k, []).append((low, high))
            ys[net] = slot(k)
        return ys

    def draw(self, drops, entries, top=WAKE_TOP):
        """drops: (net, x) of met3 columns down from DROP_Y; entries: net -> (x, kind) at a track's
        left end, kind "via1" for a met1 line from above or "bus" for a left bus."""
        drawing = self.drawing
        self.drops = drops
        columns = self.risers()

        below, above = {}, {}
        for net, xs in self.below.items():
            xs = xs + [x for name, x in drops if name == net] + ([columns[net]] if net in columns else [])
            below[net] = (min(xs), max(xs))
        for net, xs in self.above.items():
            xs = xs + ([columns[net]] if net in columns else []) + ([entries[net][0]] if net in entries else [])
            above[net] = (min(xs), max(xs))
        below_y = self.pack(below, lambda k: -700 - k * WAKE_PITCH, {})
        start = min(self.floor.values())
        above_y = self.pack(above, lambda k: start + k * WAKE_PITCH, self.floor)

        # rings share their height; the block hangs from top
        low = min(below_y.values()) - 160 - RING_MARGIN
        high = max(max(above_y.values()) + 160, max(p["top"] for p in self.parts)) + RING_MARGIN
        base = top - RING_WIDTH - high
        outers = []
        for ring in self.rings:
            inner = db.Box(ring["left"] - RING_MARGIN, base + low, ring["right"] + RING_MARGIN, base + high)
            outers.append(drawing.tap_ring(inner, ring["well"]))
            drawing.rings.append(outers[-1])
        self.outers = outers

        # devices, strips down and gate columns up
        for part in self.parts:
            device = part["device"]
            Placed(drawing.top, device, part["x"], base + part["y"])
            ring = outers[[r["rail"] for r in self.rings].index(part["rail"])]
            for strip, net in zip(part["strip_boxes"], part["strips"]):
                x = centre_x(strip)
                if net == part["rail"]:
                    drawing.rect(MET1, strip.left, ring.bottom + 100, strip.right, base + strip.bottom + 10)
                    continue
                y = base + below_y[net]
                drawing.rect(MET1, strip.left, y, strip.right, base + strip.bottom + 10)
                drawing.via1(x, y)
            bar = part["bar"]
            x = centre_x(bar)
            y = base + above_y[part["gate"]]
            drawing.rect(MET1, x - 145, base + bar.top - 10, x + 145, y)
            drawing.via1(x, y)

        # tracks, met3 joins and drops
        self.y = {}
        for band, ys, spans in (("below", below_y, below), ("above", above_y, above)):
            for net, y in ys.items():
                left, right = spans[net]
                drawing.rect(MET2, left - 185, base + y - 160, right + 185, base + y + 160)
                self.y[net, band] = base + y
        for net, x in columns.items():
            y0, y1 = self.y[net, "below"], self.y[net, "above"]
            drawing.via2(x, y0)
            drawing.via2(x, y1)
            drawing.rect(MET3, x - 200, y0, x + 200, y1)
        for net, x in drops:
            y = self.y[net, "below"]
            drawing.via2(x, y)
            drawing.rect(MET3, x - 200, y, x + 200, DROP_Y)
            drawing.via2(x, DROP_Y)
        for net, (x, kind) in entries.items():
            if kind == "via1":
                drawing.via1(x, self.y[net, "above"])

        for net in WAKE_LABELS:
            band = "below" if (net, "below") in self.y else "above"
            spans = below if band == "below" else above
            drawing.label(MET2_LABEL, net, spans[net][0], self.y[net, band])
        return outers


class Drawing(Canvas):
    def __init__(self):
        super().__init__("sakbb_ota")
        self.tracks = []        # dicts: net, y, width, low, high, taps, row
        self.lines = []         # (net, y, x_end) on met4, run to the net's left bus
        self.rings = []

    def track(self, net, y, width, low, high, row, taps=()):
        entry = dict(net=net, y=y, width=width, low=low, high=high, row=row, taps=list(taps))
        self.tracks.append(entry)
        return entry

    def via_array(self, cut_layer, lower, upper, box, cut, pitch, margin):
        """Fill box with cuts at pitch, margin in from its edges, and cover it on both metals."""
        for layer in (lower, upper):
            self.rect(layer, box.left, box.bottom, box.right, box.top)
        across = max(1, (box.width() - 2 * margin - cut) // pitch + 1)
        up = max(1, (box.height() - 2 * margin - cut) // pitch + 1)
        x0 = snap(box.center().x - (across - 1) * pitch / 2)
        y0 = snap(box.center().y - (up - 1) * pitch / 2)
        for i in range(across):
            for j in range(up):
                self.square(cut_layer, x0 + i * pitch, y0 + j * pitch, cut)
        return across * up

    def ring(self, box, well, top_stubs=1, bottom_stubs=1):
        """Tap ring around box, strapped on met1 all round: p taps on vss, or n taps on vdd in an n-well."""
        inner = db.Box(box.left - RING_MARGIN, box.bottom - RING_MARGIN - STUB_PITCH * max(1, bottom_stubs),
                       box.right + RING_MARGIN, box.top + RING_MARGIN + STUB_PITCH * max(1, top_stubs))
        outer = self.tap_ring(inner, well)
        self.rings.append(outer)
        return outer


def alternating(name, even, odd):
    """Nets of a generated device's strips, left to right, from its finger count."""
    fingers = GENERATED[name][1]["nf"]
    return [even if index % 2 == 0 else odd for index in range(fingers + 1)]


def strip_weights(count):
    """Fingers beside each of count strips: the outer strips serve one, the inner ones two."""
    return [(index > 0) + (index < count - 1) for index in range(count)]


def mcons_on(placed, strip):
    count = 0
    for box in placed.device.cell.shapes(placed.device.cell.layout().layer(*MCON)).each():
        if strip.contains(box.bbox().moved(placed.shift).center()):
            count += 1
    return max(count, 1)


class Row:
    """Devices side by side with their diffusion tops level, one gate line a side per net."""

    def __init__(self, drawing, name, x, diff_top):
        self.drawing = drawing
        self.name = name
        self.x = x
        self.diff_top = diff_top
        self.placed = []      # (placed, strip nets, gate net, gate side, currents, label)

    def add(self, name, strips, gate, side="top", gap=UNIT_GAP, currents=None, label=None):
        """Place a device; currents maps a net to the current that the device puts into it."""
        device = self.drawing.device(name)
        x = self.x - device.box.left
        y = self.diff_top - device.diff.top
        placed = Placed(self.drawing.top, device, x, y)
        self.placed.append((placed, strips, gate, side, currents or {}, label or name))
        self.x = x + device.box.right + gap
        return placed

    def box(self):
        box = db.Box()
        for placed, *_ in self.placed:
            box += placed.box
        return box

    def gate_lines(self):
        lines = {}
        for placed, strips, gate, side, *_ in self.placed:
            if gate is None:
                continue
            for bar_side in ("top", "bottom") if side == "both" else (side,):
                for bar in placed.top_bars if bar_side == "top" else placed.bottom_bars:
                    lines[gate, bar_side] = lines.get((gate, bar_side), db.Box()) + bar
        return lines

    def stubs(self, side):
        return sum(1 for _, line_side in self.gate_lines() if line_side == side)

    def finish(self, tracks, well, ring=None):
        """Tracks of the listed nets (net, width) across the diffusion, vias on the strips, gate lines and ring."""
        drawing = self.drawing
        if ring is None:
            ring = drawing.ring(self.box(), well, self.stubs("top"), self.stubs("bottom"))
        track_y, y = {}, self.diff_top - 700
        for net, width in tracks:
            track_y[net] = (snap(y - width / 2), width)
            y -= width + TRACK_SPACE
        body = "vdd" if well else "vss"
        entries = {net: drawing.track(net, ty, width, None, None, self.name)
                   for net, (ty, width) in track_y.items()}

        for placed, strips, gate, side, currents, label in self.placed:
            weights = strip_weights(len(placed.strips))
            for net in set(strips):
                total = sum(w for w, n in zip(weights, strips) if n == net)
                for strip, strip_net, weight in zip(placed.strips, strips, weights):
                    if strip_net != net:
                        continue
                    ty, width = track_y[net]
                    x = centre_x(strip)
                    if width < 600:
                        drawing.via1(x, ty)
                        cuts = 1
                    else:
                        column = db.Box(x - 160, ty - width // 2, x + 160, ty + width // 2)
                        cuts = drawing.via_array(VIA1, MET1, MET2, column, 150, 320, 55)
                    entries[net]["taps"].append(dict(
                        x=x, amps=currents.get(net, 0.0) * weight / total, vias=cuts,
                        mcons=mcons_on(placed, strip), strip=strip, device=label))
        for x in (ring.left + RING_WIDTH // 2, ring.right - RING_WIDTH // 2):
            drawing.via1(x, track_y[body][0])

        # gate lines, one per net and side, with a via on a stub beyond the first bar
        stubs = {"top": 0, "bottom": 0}
        for (gate, side), line in self.gate_lines().items():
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
            drawing.track(gate, stub_y, 320, x - 160, x + 160, self.name)
        return ring


def diff_top_over(level, device, bottom_stubs=1):
    """Diffusion top of a row whose ring starts a row gap above level."""
    box_bottom = level + ROW_GAP + RING_WIDTH + RING_MARGIN + STUB_PITCH * max(1, bottom_stubs)
    return box_bottom + device.diff.top - device.box.bottom


def short_dummy(drawing, placed):
    """Tie a dummy's gate bars to its strips on met1, so all its terminals are one net."""
    strips, bars = placed.strips, placed.top_bars
    drawing.rect(MET1, strips[0].left, strips[0].top - 300, strips[-1].right, max(b.top for b in bars))


def draw(rails_rst=None):
    drawing = Drawing()
    drawing.generate(GENERATED)
    layout, top = drawing.layout, drawing.top

    bus_x, bus_width, x = {}, {}, 0
    for net, width in LEFT_BUSES:
        bus_x[net], bus_width[net] = x + width // 2, width
        x += width + BUS_SPACE
    rows_left = x + 2200

    def place(name, left, bottom):
        device = drawing.device(name)
        return drawing.place(name, left - device.box.left, bottom - device.box.bottom)

    # M7 in two halves with M8 between them, on vbn
    sinks = Row(drawing, "sinks", rows_left, diff_top_over(3000 - ROW_GAP, drawing.device("sink")))
    half = BRANCH["M7"] / 2
    for name in ("sink", "sink_replica", "sink"):
        if name == "sink":
            sinks.add("sink", alternating("sink", "vss", "out"), "vbn",
                      currents={"vss": half, "out": -half}, label="M7")
        else:
            sinks.add("sink_replica", alternating("sink_replica", "vss", "x2_x"), "vbn",
                      currents={"vss": BRANCH["M8"], "x2_x": -BRANCH["M8"]}, label="M8")
    ring = sinks.finish([("vss", 5000), ("out", 3000), ("x2_x", 600)], well=False)

    # input pair, two units a side cross-coupled, dummies at the ends, and the tail beside it
    pair = drawing.device("pair_top")
    pair_unit = BRANCH["M3"] / 2, BRANCH["M4"] / 2
    lower = Row(drawing, "pair", rows_left, diff_top_over(ring.top, pair))
    upper = Row(drawing, "pair", rows_left, 0)
    for row, order in ((upper, ("inp", "inn")), (lower, ("inn", "inp"))):
        if row is upper:
            row.diff_top = lower.diff_top + pair.box.height() + STUB_PITCH * 3 + 1000
        short_dummy(drawing, row.add("pair_top", alternating("pair_top", "vss", "vss"), None, label="pair dummy"))
        for gate in order:
            if gate == "inp":
                row.add("pair_top", alternating("pair_top", "x1_tail", "out1"), "inp", "top",
                        currents={"out1": -pair_unit[1], "x1_tail": pair_unit[1]}, label="M1")
            else:
                row.add("pair_bottom", alternating("pair_bottom", "x1_tail", "x1_d2"), "inn", "bottom",
                        currents={"x1_d2": -pair_unit[0], "x1_tail": pair_unit[0]}, label="M2")
        short_dummy(drawing, row.add("pair_top", alternating("pair_top", "vss", "vss"), None, gap=1500,
                                     label="pair dummy"))
    lower.add("tail", alternating("tail", "vss", "x1_tail"), "vbn",
              currents={"vss": BRANCH["M5"], "x1_tail": -BRANCH["M5"]}, label="M5")
    ring = drawing.ring(upper.box() + lower.box(), False, upper.stubs("top"), lower.stubs("bottom"))
    for row in (upper, lower):
        row.finish([("vss", 2600), ("x1_tail", 1500), ("out1", 800), ("x1_d2", 800)], well=False, ring=ring)
    pair_top = ring.top

    # Rb and Rg right of the sinks and the pair, wired at their bottom ends below the rows
    resistors_left = max(r.right for r in drawing.rings) + 2500
    hold = place("hold", resistors_left, -3000)
    rg = place("filter", hold.box.right + 2500, 0)

    def pad_via(pad, net, offset):
        cy = snap((pad.bottom + pad.top) / 2) + offset
        drawing.via1(centre_x(pad), cy)
        drawing.track(net, cy, 320, centre_x(pad) - 160, centre_x(pad) + 160, "resistors")

    pads = hold.top_pads
    drawing.rect(MET1, pads[0].left, pads[0].top - 600, pads[1].right, pads[0].top)
    pad_via(hold.bottom_pads[0], "vdd", -500)
    pad_via(hold.bottom_pads[1], "x2_a", 500)

    tops, bottoms = rg.top_pads, rg.bottom_pads
    for index in range(0, len(tops) - 1, 2):
        drawing.rect(MET1, tops[index].left, tops[index].top - 600, tops[index + 1].right, tops[index].top)
    for index in range(1, len(bottoms) - 1, 2):
        drawing.rect(MET1, bottoms[index].left, bottoms[index].bottom, bottoms[index + 1].right, bottoms[index].bottom + 600)
    pad_via(bottoms[-1], "x2_g", -500)

    # x stops between Rb and Rg and drops to the wake block
    x_column = snap((hold.box.right + rg.box.left) / 2)
    x_y = snap((bottoms[0].bottom + bottoms[0].top) / 2) + 500
    drawing.via1(x_column, x_y)
    drawing.track("x2_x", x_y, 320, x_column - 160, x_column + 160, "resistors")

    # M6, Mz between the two fingers of M9, then M3 and M4 interdigitated with end dummies
    level = max(pair_top, hold.box.top, rg.box.top)
    driver = drawing.device("driver")
    upper_row = Row(drawing, "loads", rows_left, diff_top_over(level, driver))
    upper_row.add("driver", alternating("driver", "vdd", "out"), "out1", "both", gap=1500,
                  currents={"vdd": -BRANCH["M6"], "out": BRANCH["M6"]}, label="M6")
    for name in ("replica", "null", "replica"):
        if name == "null":
            upper_row.add("null", alternating("null", "x2_a", "x2_b"), "x2_g", "top", label="Mz")
        else:
            upper_row.add("replica", alternating("replica", "vdd", "x2_x"), "x2_x", "bottom",
                          currents={"vdd": -BRANCH["M9"] / 2, "x2_x": BRANCH["M9"] / 2}, label="M9")
    upper_row.x += 1100
    short_dummy(drawing, upper_row.add("load", alternating("load", "vdd", "vdd"), None, label="load dummy"))
    for index in range(2 * MIRROR_UNITS):
        if index % 2 == 0:
            unit = BRANCH["M3"] / MIRROR_UNITS
            upper_row.add("load", alternating("load", "x1_s3", "x1_d2"), "x1_d2",
                          currents={"x1_s3": -unit, "x1_d2": unit}, label="M3")
        else:
            unit = BRANCH["M4"] / MIRROR_UNITS
            upper_row.add("load", alternating("load", "x1_s4", "out1"), "x1_d2",
                          currents={"x1_s4": -unit, "out1": unit}, label="M4")
    short_dummy(drawing, upper_row.add("load", alternating("load", "vdd", "vdd"), None, label="load dummy"))
    ring = upper_row.finish([("vdd", 1500), ("out", 2500), ("out1", 1000), ("x1_d2", 1000), ("x2_a", 320),
                             ("x2_b", 320), ("x2_x", 600), ("x1_s3", 600), ("x1_s4", 600)], well=True)

    # R3 and R4 between two dummies beside the mirror, strapped up to vdd and down to s3 and s4
    by_net = {t["net"]: t for t in drawing.tracks if t["row"] == "loads" and t["net"] in ("vdd", "x1_s3", "x1_s4")}
    degeneration = drawing.device("degeneration")
    vdd_low = by_net["vdd"]["y"] - by_net["vdd"]["width"] // 2
    s3_high = by_net["x1_s3"]["y"] + by_net["x1_s3"]["width"] // 2
    middle = snap((vdd_low + s3_high) / 2 - (degeneration.box.top + degeneration.box.bottom) / 2)
    block = drawing.place("degeneration", ring.right + 2500 - degeneration.box.left, middle)
    for index, (top_pad, bottom_pad) in enumerate(zip(block.top_pads, block.bottom_pads)):
        strap = db.Box(top_pad.left, top_pad.bottom, top_pad.right, by_net["vdd"]["y"] + 300)
        drawing.rect(MET1, strap.left, strap.bottom, strap.right, strap.top)
        cuts = drawing.via_array(VIA1, MET1, MET2, db.Box(strap.left, by_net["vdd"]["y"] - 300, strap.right,
                                                          by_net["vdd"]["y"] + 300), 150, 360, 85)
        if index in (0, len(block.top_pads) - 1):
            # dummies: both ends on vdd
            drawing.rect(MET1, bottom_pad.left, bottom_pad.bottom, bottom_pad.right, top_pad.top)
            continue
        net = "x1_s3" if index == 1 else "x1_s4"
        current = BRANCH["M3"] if index == 1 else BRANCH["M4"]
        entry = by_net[net]
        strap_low = entry["y"] - entry["width"] // 2
        drawing.rect(MET1, bottom_pad.left, strap_low, bottom_pad.right, bottom_pad.top)
        low_cuts = drawing.via_array(VIA1, MET1, MET2, db.Box(bottom_pad.left, strap_low, bottom_pad.right,
                                                              entry["y"] + entry["width"] // 2), 150, 360, 85)
        name = "R3" if index == 1 else "R4"
        by_net["vdd"]["taps"].append(dict(x=centre_x(strap), amps=-current, vias=cuts,
                                          mcons=mcons_on(block, top_pad), strip=None, device=name))
        entry["taps"].append(dict(x=centre_x(strap), amps=current, vias=low_cuts,
                                  mcons=mcons_on(block, bottom_pad), strip=None, device=name))
    rows_right = max([block.box.right, rg.box.right] + [r.right for r in drawing.rings])

    # wake block below Rb and Rg, with Rg's ends, x and a brought down to it on met3
    def drop(x, top):
        drawing.rect(MET1, x - 125, DROP_Y - 160, x + 125, top)
        drawing.via1(x, DROP_Y)
        drawing.rect(MET2, x - 160, DROP_Y - 160, x + 600, DROP_Y + 160)
        return x + 600

    a_pad = hold.bottom_pads[1]
    drops = [("x2_a", drop(centre_x(a_pad), a_pad.bottom + 10)),
             ("x2_x", drop(x_column, x_y)),
             ("x2_xs", drop(centre_x(bottoms[0]), bottoms[0].bottom + 10)),
             ("x2_g", drop(centre_x(bottoms[-1]), bottoms[-1].bottom + 10))]
    wake = WakeBlock(drawing, WAKE_ROWS, rows_right)
    wake.draw(drops, {"en": (EN_X, "via1"), "vbn": (bus_x["vbn"], "bus")})
    drawing.track("vbn", wake.y["vbn", "above"], 320, None, bus_x["vbn"] + 160, "wake")
    drawing.rect(MET1, EN_X - 150, wake.y["en", "above"], EN_X + 150, EN_Y)

    # Miller plates and Cg over the rows, in three bands, straps to the buses on met4.
    # Top plates on out1, b and g, so the bottom plates' substrate capacitance lands on
    # a (held by Rb), out (driven by M6) and vss, never on the first stage's output.
    y = min(hold.box.bottom, rg.box.bottom)
    y = capacitor_band(drawing, rows_left, y, [("miller_b", 4, "x2_b", "out")])
    y = capacitor_band(drawing, rows_left, y, [("gate_hold", 1, "x2_g", "vss"), ("miller_a", 2, "out1", "x2_a")])
    y = capacitor_band(drawing, rows_left, y, [("miller_a", 2, "out1", "x2_a")])
    caps_right = max(b.right for b in drawing.cap_boxes)

    # Entries on the left edge, where the macro abuts the network (inp, out) and the bias
    # generator (vbn, vdd, and vss on the sinks' source rail). inp enters on its upper gate
    # track between the pair's vss track below and a vss shield above.
    def bus_right(net):
        return bus_x[net] + bus_width[net] // 2

    entries = {}
    entries["inp"] = max((t for t in drawing.tracks if t["net"] == "inp"), key=lambda t: t["y"])
    entries["vss"] = next(t for t in drawing.tracks if t["net"] == "vss" and t["row"] == "sinks")
    entries["vss"]["tie"] = dict(x=0, amps=BRANCH["bias"])
    pair_vss = max((t for t in drawing.tracks if t["net"] == "vss" and t["row"] == "pair"), key=lambda t: t["y"])
    shield_y = entries["inp"]["y"] + entries["inp"]["width"] // 2 + SHIELD_SPACE + 300
    shield = drawing.track("vss", shield_y, 600, None, bus_right("vss"), "shield")

    # out to inp in standby and the pullup of out1, above the shield where inp enters
    out1_y = min(t["y"] for t in drawing.tracks if t["net"] == "out1" and t["row"] == "loads")
    x_low = min(t["y"] for t in drawing.tracks if t["net"] == "x2_x" and t["row"] == "loads")
    standby_gate(drawing, rows_left - RING_MARGIN - RING_WIDTH, bus_x["out"], bus_x["vdd"], entries["inp"]["y"],
                 shield_y + 300, out1_y, x_low - 160)

    sinks_low = entries["vss"]["y"] - entries["vss"]["width"] // 2
    entries["vbn"] = drawing.track("vbn", sinks_low - 1160, 320, None, bus_right("vbn"), "entry")
    lowest_track = min(t["y"] - t["width"] // 2 for t in drawing.tracks if t["row"] != "wake")
    entries["vdd"] = drawing.track("vdd", lowest_track - 1300, 600, None, bus_right("vdd"), "entry")

    # right buses for the rails, so that every rail track is fed from both ends
    x = max(rows_right, caps_right) + 2500
    right_x = {}
    for net, width in RIGHT_BUSES:
        right_x[net] = x + width // 2
        x += width + BUS_SPACE

    lowest = min([t["y"] - t["width"] for t in drawing.tracks] + [y for _, y, _ in drawing.lines]
                 + [r.bottom for r in drawing.rings]) - 1500
    highest = max([t["y"] + t["width"] for t in drawing.tracks] + [y for _, y, _ in drawing.lines]
                  + [r.top for r in drawing.rings] + [b.top for b in drawing.cap_boxes]) + 1500
    straps = {"vss": lowest - STRAP_WIDTH // 2, "vdd": highest + STRAP_WIDTH // 2}

    # tracks on met2 from the left bus, and the rails on to the right bus
    for entry in drawing.tracks:
        net, ty, width = entry["net"], entry["y"], entry["width"]
        xs = [t["x"] for t in entry["taps"]]
        both = net in RAILS and entry["taps"]
        left = bus_x[net] - bus_width[net] // 2 if net in bus_x else min(xs) - 160
        if both:
            right = right_x[net] + dict(RIGHT_BUSES)[net] // 2
        else:
            right = max([x + 160 for x in xs] + ([entry["high"]] if entry["high"] is not None else []))
        entry["left"], entry["right"] = left, right
        drawing.rect(MET2, left, ty - width // 2, right, ty + width // 2)
        entry["feeds"] = {}
        for side, buses in (("left", bus_x), ("right", right_x if both else {})):
            if net not in buses:
                continue
            bw = bus_width[net] if side == "left" else dict(RIGHT_BUSES)[net]
            if width < 800 or bw < 800:
                drawing.via2(buses[net], ty)
                cuts = 1
            else:
                box = db.Box(buses[net] - bw // 2, ty - width // 2, buses[net] + bw // 2, ty + width // 2)
                cuts = drawing.via_array(VIA2, MET2, MET3, box, 200, 450, 100)
            entry["feeds"][side] = (buses[net], cuts)

    # entries and shields run on to the left edge. Their heights go to the macro beside the
    # GDS, not as labels, because a second label of vdd or vss there would move the port of
    # an extraction with wire resistance to the end of a thin entry.
    edges = {}
    for entry in list(entries.values()) + [pair_vss, shield]:
        drawing.rect(MET2, 0, entry["y"] - entry["width"] // 2, entry["left"], entry["y"] + entry["width"] // 2)
        edges.setdefault(entry["net"], []).append(entry["y"])

    # en and enb on met2 to their met1 lines under the vdd bus
    for net, x, y in (("en", EN_X, EN_Y), ("enb", ENB_X, ENB_Y)):
        drawing.rect(MET2, 0, y - 160, x + 160, y + 160)
        drawing.via1(x, y)
        drawing.label(MET2_LABEL, net, 400, y)
        edges[net] = [y]

    # enb reaches only the standby gate's nfet, so its long met1 line gets a diode of its own
    diode = drawing.device("antenna")
    centre = diode.diff.center()
    drawing.place("antenna", ENB_DIODE_X - centre.x, ENB_DIODE_Y - centre.y)
    drawing.rect(MET1, ENB_X - 150, ENB_DIODE_Y - 150, ENB_DIODE_X, ENB_DIODE_Y + 150)

    # wake block rails to the right buses, its own current being small and brief
    n_ring, p_ring = wake.outers
    ties = {"vss": n_ring.bottom + RING_WIDTH // 2, "vdd": p_ring.top - RING_WIDTH // 2}
    for net, ring in (("vss", n_ring), ("vdd", p_ring)):
        y = ties[net]
        for x in range(ring.left + 1000, ring.right - 500, 3000):
            drawing.via1(x, y)
        drawing.rect(MET2, ring.left + 840, y - 160, right_x[net], y + 160)
        drawing.via2(right_x[net], y)

    # buses, rail straps and labels
    spans = {}
    for entry in drawing.tracks:
        if entry["net"] in bus_x:
            low, high = spans.get(entry["net"], (entry["y"], entry["y"]))
            spans[entry["net"]] = (min(low, entry["y"] - 1000), max(high, entry["y"] + 1000))
    for net, ly, _ in drawing.lines:
        low, high = spans.get(net, (ly, ly))
        spans[net] = (min(low, ly - 1000), max(high, ly + 1000))
    for net in RAILS:
        low, high = spans[net]
        spans[net] = (min(low, straps[net] - STRAP_WIDTH // 2), max(high, straps[net] + STRAP_WIDTH // 2))
    # out runs down to the bottom edge, where the macro's out pin is
    spans["out"] = (straps["vss"] - STRAP_WIDTH // 2, spans["out"][1])
    for net, (low, high) in spans.items():
        drawing.rect(MET3, bus_x[net] - bus_width[net] // 2, low, bus_x[net] + bus_width[net] // 2, high)

    # out enters on met4 from the left edge, at its loads track, where the network's C1 lies
    out_y = next(t["y"] for t in drawing.tracks if t["net"] == "out" and t["row"] == "loads")
    drawing.rect(MET4, 0, out_y - LINE_WIDTH // 2, bus_x["out"], out_y + LINE_WIDTH // 2)
    drawing.via_array(VIA3, MET3, MET4, db.Box(bus_x["out"] - bus_width["out"] // 2, out_y - LINE_WIDTH // 2,
                                               bus_x["out"] + bus_width["out"] // 2, out_y + LINE_WIDTH // 2),
                      200, 450, 100)
    edges["out"] = [out_y]
    rail_span = {}
    for net, width in RIGHT_BUSES:
        ys = [t["y"] for t in drawing.tracks if t["net"] == net] + [straps[net], ties[net]]
        rail_span[net] = (min(ys) - STRAP_WIDTH, max(ys) + STRAP_WIDTH)
        drawing.rect(MET3, right_x[net] - width // 2, rail_span[net][0], right_x[net] + width // 2, rail_span[net][1])
    strap_cuts = {}
    for net in RAILS:
        sy = straps[net]
        left, right = bus_x[net] - bus_width[net] // 2, right_x[net] + dict(RIGHT_BUSES)[net] // 2
        drawing.rect(MET4, left, sy - STRAP_WIDTH // 2, right, sy + STRAP_WIDTH // 2)
        cuts = []
        for cx, width in ((bus_x[net], bus_width[net]), (right_x[net], dict(RIGHT_BUSES)[net])):
            box = db.Box(cx - width // 2, sy - STRAP_WIDTH // 2, cx + width // 2, sy + STRAP_WIDTH // 2)
            cuts.append(drawing.via_array(VIA3, MET3, MET4, box, 200, 450, 100))
        strap_cuts[net] = cuts
    for net, ly, x_end in drawing.lines:
        drawing.rect(MET4, bus_x[net] - 200, ly - LINE_WIDTH // 2, x_end, ly + LINE_WIDTH // 2)
        drawing.via3(bus_x[net], ly)

    # labels: ports where their current enters, inner nets on their buses or tracks
    port_y = {}
    for net in bus_x:
        rows = {"vss": "sinks", "vdd": "loads", "out": "loads"}
        candidates = [t["y"] for t in drawing.tracks if t["net"] == net and t["row"] == rows.get(net)]
        port_y[net] = candidates[0] if candidates else (spans[net][0] + spans[net][1]) // 2
        top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(net, db.Trans(db.Vector(bus_x[net], port_y[net]))))
    for entry in drawing.tracks:
        if entry["net"] not in bus_x and entry["row"] == "loads":
            drawing.label(MET2_LABEL, entry["net"], entry["left"] + 200, entry["y"])

    drawing.write()
    (GDS / "sakbb_ota.edges.json").write_text(json.dumps({net: sorted(ys) for net, ys in edges.items()}, indent=1))

    if rails_rst:
        table = rail_table(drawing, bus_x, bus_width, right_x, port_y, straps, strap_cuts, STRAP_WIDTH)
        with open(rails_rst, "w") as handle:
            handle.write(table)


def standby_gate(drawing, rings_left, out_x, vdd_x, inp_y, floor, out1_y, ceiling):
    """The gate from out to inp and the pullup of out1, above the inp shield and left of the rows.

    inp gets only the gate's two strips, a met1 bridge and a short met2 line down to its track.
    The nfet's body is the substrate, tapped by the pair's ring beside it.
    """
    bottom = floor + 1100

    def put(name, right=None, left=None):
        device = drawing.device(name)
        x = left - device.box.left if left is not None else right - device.box.right
        return drawing.place(name, x, bottom - device.diff.bottom)

    gate_n = put("standby_n", right=rings_left - 880)
    gate_p = put("standby_p", right=gate_n.box.left - 300)
    pullup = put("pullup", right=gate_p.box.left - 400)

    # n tap of the well, strapped to the pullup's source and up to the vdd bus
    tap = db.Box(pullup.box.left - 850, bottom, pullup.box.left - 350, bottom + 500)
    drawing.rect(TAP, tap.left, tap.bottom, tap.right, tap.top)
    grown = tap.enlarged(125, 125)
    drawing.rect(NSDM, grown.left, grown.bottom, grown.right, grown.top)
    tap_x, tap_y = centre_x(tap), snap(tap.center().y)
    drawing.square(LICON, tap_x, tap_y, 170)
    drawing.rect(LI, tap_x - 85, tap.bottom + 80, tap_x + 85, tap.top - 80)
    drawing.square(MCON, tap_x, tap_y, 170)
    well = tap.enlarged(180, 180)
    for placed in (pullup, gate_p):
        for box in boxes(drawing.layout, placed.device.cell, NWELL):
            well += box.moved(placed.shift)
    drawing.rect(NWELL, well.left, well.bottom, well.right, well.top)
    join_y = bottom + 800
    source = pullup.strips[0]
    drawing.rect(MET1, tap_x - 160, tap_y - 160, tap_x + 160, join_y + 115)
    drawing.rect(MET1, source.left, source.bottom, source.right, join_y + 115)
    drawing.rect(MET1, tap_x - 160, join_y - 115, source.right, join_y + 115)
    drawing.via1(tap_x, tap_y)
    drawing.rect(MET2, vdd_x, tap_y - 160, tap_x, tap_y + 160)
    drawing.via2(vdd_x, tap_y)

    # out1 straight up to M6's lower gate track
    drain = pullup.strips[1]
    drawing.rect(MET1, drain.left, drain.bottom, drain.right, out1_y)
    drawing.via1(centre_x(drain), out1_y)

    # out on the outer strips, to the out bus
    out_y = ceiling - 460
    for strip in (gate_p.strips[0], gate_n.strips[1]):
        drawing.rect(MET1, strip.left, strip.bottom, strip.right, out_y)
        drawing.via1(centre_x(strip), out_y)
    drawing.rect(MET2, out_x, out_y - 160, centre_x(gate_n.strips[1]), out_y + 160)
    drawing.via2(out_x, out_y)

    # inp on the inner strips, bridged and taken down to its track
    inner = (gate_p.strips[1], gate_n.strips[0])
    bridge_y = bottom + 770
    for strip in inner:
        drawing.rect(MET1, strip.left, strip.bottom, strip.right, bridge_y + 115)
    drawing.rect(MET1, inner[0].left, bridge_y - 115, inner[1].right, bridge_y + 115)
    inp_x = snap((inner[0].right + inner[1].left) / 2)
    drawing.via1(inp_x, bridge_y)
    drawing.rect(MET2, inp_x - 160, inp_y, inp_x + 160, bridge_y)

    # en on both pfet gates, enb on the nfet's
    bars = pullup.bottom_bars + gate_p.bottom_bars
    low, high = min(b.bottom for b in bars), max(b.top for b in bars)
    drawing.rect(MET1, EN_X - 150, EN_Y, EN_X + 150, high)
    drawing.rect(MET1, EN_X - 150, low, max(b.right for b in bars), high)
    enb_y = low - 350
    bar = gate_n.bottom_bars[0]
    drawing.rect(MET1, ENB_X - 150, ENB_Y, ENB_X + 150, enb_y + 115)
    drawing.rect(MET1, ENB_X - 150, enb_y - 115, centre_x(bar) + 145, enb_y + 115)
    drawing.rect(MET1, centre_x(bar) - 145, enb_y - 115, centre_x(bar) + 145, bar.top)


def capacitor_band(drawing, left, bottom, groups):
    """MIM units side by side over the rows; group k's straps run on met4 at level k above and below."""
    if not hasattr(drawing, "cap_boxes"):
        drawing.cap_boxes = []
    levels = len(groups)
    units_bottom = bottom + CAP_GAP + levels * LINE_PITCH
    x, tops = left, []
    placed_groups = []
    for name, count, top_net, bottom_net in groups:
        device = drawing.device(name)
        units = []
        for _ in range(count):
            unit = Placed(drawing.top, device, x - device.box.left, units_bottom - device.box.bottom)
            units.append(unit)
            drawing.cap_boxes.append(unit.box)
            x = unit.box.right + CAP_SPACING
        placed_groups.append((units, top_net, bottom_net))
        tops.append(units[0].box.top)
    units_top = max(tops)
    for level, (units, top_net, bottom_net) in enumerate(placed_groups):
        top_y = units_top + LINE_PITCH // 2 + level * LINE_PITCH
        bottom_y = units_bottom - LINE_PITCH // 2 - level * LINE_PITCH
        far = 0
        for unit in units:
            plate, strip = plate_strips(drawing, unit)
            drawing.rect(MET4, plate.left, plate.top - 400, plate.right, top_y + LINE_WIDTH // 2)
            drawing.rect(MET4, strip.left, bottom_y - LINE_WIDTH // 2, strip.right, strip.bottom + 400)
            far = max(far, strip.right, plate.right)
        drawing.lines.append((top_net, top_y, far))
        drawing.lines.append((bottom_net, bottom_y, far))
    return units_top + levels * LINE_PITCH + CAP_GAP


def plate_strips(drawing, unit):
    """The unit's top-plate contact (met4 over its capm) and bottom-plate strip (met4 beside it)."""
    cell = unit.device.cell
    layout = drawing.layout
    capm = [s.bbox() for s in cell.shapes(layout.layer(*CAPM)).each()]
    metal4 = [s.bbox() for s in cell.shapes(layout.layer(*MET4)).each()]
    plate = next(b for b in metal4 if any(b.overlaps(c) for c in capm))
    strip = next(b for b in metal4 if not any(b.overlaps(c) for c in capm))
    return plate.moved(unit.shift), strip.moved(unit.shift)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--rails", help="write the rail table as reStructuredText to this file")
    draw(parser.parse_args().rails)
