#!/usr/bin/env python3
"""Draw the sakbb_sk network and write build/gds/sakbb_sk.gds."""

from kit import (LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, PSDM, TAP,
                 Canvas, centre_x, snap)

# Device cells from the kit's Magic generators: name, generator, parameters.
# ccov 5 narrows each top plate's met4 to a strip, because Magic counts met4 over the
# plate as extra capacitance (55 fF on one unit at full coverage, 6 fF at 5).
# Each resistor's array has a dummy piece at either end, tied to vss, so that its four
# active pieces all etch with a neighbour at the same spacing on both sides.
GENERATED = {
    "sk_r1": ("res_high_po_0p35", dict(l=9.20, nx=6)),
    "sk_r2": ("res_high_po_0p35", dict(l=9.47, nx=6)),
    "sk_plate": ("cap_mim_m3_1", dict(w=25, l=25, ccov=5)),
}

# Units of sk_plate in each capacitor. The top plates take mid, inp and pole, the nodes
# that can bear the least substrate capacitance, so the bottom plates carry out (C1),
# which the op-amp drives, and vss (C2 and the pole).
C1_UNITS = 2
C2_UNITS = 1
POLE_UNITS = 1

GAP = 2000
TRACK = 500
TRACK_PITCH = 1500
TAP_WIDTH = 340
DUMMY_STRAP = 600


class Drawing(Canvas):
    def __init__(self):
        super().__init__("sakbb_sk")

    def place_at(self, name, left, top):
        """A device with its box's top-left corner at (left, top)."""
        device = self.device(name)
        return self.place(name, left - device.box.left, top - device.box.top)

    def stack(self, x, y, metal):
        """Vias from met1 up to the given metal."""
        self.via1(x, y)
        if metal >= 3:
            self.via2(x, y)
        if metal >= 4:
            # met3 that only passes through needs its minimum area
            self.square(MET3, x, y, 500)
            self.via3(x, y)

    def bar(self, first, second):
        """Join two resistor pads on met1."""
        self.rect(MET1, first.left, max(first.bottom, second.bottom), second.right, min(first.top, second.top))

    def strap(self, unit, y):
        """Run a plate's met4 strip out of its unit to a track at y."""
        strip = unit.plate
        if y > strip.top:
            self.rect(MET4, strip.left, strip.top - 400, strip.right, y + TRACK // 2)
        else:
            self.rect(MET4, strip.left, y - TRACK // 2, strip.right, strip.bottom + 400)

    def tap_strip(self, left, right, y):
        """p tap on vss, the body of the resistors and of the substrate under every plate."""
        bottom, top = y - TAP_WIDTH // 2, y + TAP_WIDTH // 2
        self.rect(TAP, left, bottom, right, top)
        self.rect(LI, left, bottom, right, top)
        self.rect(PSDM, left - 125, bottom - 125, right + 125, top + 125)
        self.rect(MET1, left, bottom, right, top)
        for x in range(left + 300, right - 200, 510):
            self.square(LICON, x, y, 170)
            self.square(MCON, x, y, 170)


def row(drawing, names, left, top):
    """Devices left to right with their tops level."""
    placed = []
    for name in names:
        placed.append(drawing.place_at(name, left, top))
        left = placed[-1].box.right + GAP
    return placed


def pad_y(pad):
    return snap((pad.bottom + pad.top) / 2)


def draw():
    drawing = Drawing()
    drawing.generate(GENERATED)
    plate = drawing.device("sk_plate")

    # Bottom row, tops level: the pole's plate, R1 and R2 side by side, then C2.
    # inp leaves on met3 at the right edge, to abut the core's met3 inp bus on the core's
    # left side in the macro.
    bottom = row(drawing, ["sk_plate"] * POLE_UNITS + ["sk_r1", "sk_r2"] + ["sk_plate"] * C2_UNITS, 0, 0)
    poles, (r1, r2), c2 = bottom[:POLE_UNITS], bottom[POLE_UNITS:POLE_UNITS + 2], bottom[POLE_UNITS + 2:]
    left = bottom[0].box.left
    right = bottom[-1].box.right

    # C1's units above a channel of tracks, flush with the right edge
    channel_low = TRACK_PITCH
    channel_high = channel_low + TRACK_PITCH
    width = C1_UNITS * plate.box.width() + (C1_UNITS - 1) * GAP
    c1 = row(drawing, ["sk_plate"] * C1_UNITS, right - width, channel_high + TRACK_PITCH + plate.box.height())

    # Serpentines over the active pieces 1 to 4. R1: in at piece 1's top, pole at the first
    # bottom pair, mid at piece 4's top. R2: mid at piece 1's top, inp at piece 4's top.
    for resistor in (r1, r2):
        tops, bottoms = resistor.top_pads, resistor.bottom_pads
        drawing.bar(bottoms[1], bottoms[2])
        drawing.bar(tops[2], tops[3])
        drawing.bar(bottoms[3], bottoms[4])

    # in on met2, up to the channel and left to the cell's edge
    pad = r1.top_pads[1]
    x = centre_x(pad)
    drawing.stack(x, pad_y(pad), 2)
    drawing.rect(MET2, x - 160, pad_y(pad), x + 160, channel_low + TRACK // 2)
    drawing.rect(MET2, left, channel_low - TRACK // 2, x + 160, channel_low + TRACK // 2)
    drawing.label(MET2_LABEL, "in", left + 300, channel_low)

    # inp on met3, up to the channel and right over C2's straps to the cell's edge
    pad = r2.top_pads[4]
    x = centre_x(pad)
    drawing.stack(x, pad_y(pad), 3)
    drawing.rect(MET3, x - 200, pad_y(pad), x + 200, channel_low + TRACK // 2)
    drawing.rect(MET3, x - 200, channel_low - TRACK // 2, right, channel_low + TRACK // 2)
    drawing.label(MET3_LABEL, "inp", right - 300, channel_low)
    for unit in c2:
        drawing.strap(unit, channel_low)
        drawing.via3(centre_x(unit.plate), channel_low)

    # mid on met2 over the inner dummies' pads, then met4 up between the arrays and along
    # the channel to C1's straps
    first, last = r1.top_pads[4], r2.top_pads[1]
    x = snap((r1.box.right + r2.box.left) / 2)
    y = pad_y(first)
    for pad in (first, last):
        drawing.via1(centre_x(pad), y)
    drawing.rect(MET2, centre_x(first), y - 160, centre_x(last), y + 160)
    drawing.via2(x, y)
    drawing.square(MET3, x, y, 500)
    drawing.via3(x, y)
    drawing.rect(MET4, x - TRACK // 2, y, x + TRACK // 2, channel_high + TRACK // 2)
    ends = [x]
    for unit in c1:
        drawing.strap(unit, channel_high)
        ends.append(centre_x(unit.plate))
    drawing.rect(MET4, min(ends) - TRACK // 2, channel_high - TRACK // 2, max(ends) + TRACK // 2, channel_high + TRACK // 2)

    # out: C1's bottom plates bridged on met3
    middle = snap((c1[0].box.bottom + c1[0].box.top) / 2)
    for first, second in zip(c1, c1[1:]):
        drawing.rect(MET3, first.box.right - 1000, middle - 2000, second.box.left + 1000, middle + 2000)
    drawing.label(MET3_LABEL, "out", c1[-1].box.right - 300, middle)

    # pole: met1 down from R1 below the bottom row, met4 across to the pole's straps
    y = min(unit.box.bottom for unit in bottom) - TRACK_PITCH
    pad = r1.bottom_pads[1]
    x = centre_x(pad)
    drawing.rect(MET1, x - 160, y - 160, x + 160, pad.top)
    drawing.stack(x, y, 4)
    for unit in poles:
        drawing.strap(unit, y)
    drawing.rect(MET4, centre_x(poles[0].plate) - TRACK // 2, y - TRACK // 2, x + 200, y + TRACK // 2)

    # vss: a tap strip along the bottom, with the bottom plates of C2 and the pole dropped to it on met3
    y -= TRACK_PITCH
    drawing.tap_strip(left, right, y)
    for unit in poles + c2:
        x = unit.box.left + 1000
        drawing.rect(MET3, x - 200, y, x + 200, unit.box.bottom + 400)
        drawing.via2(x, y)
        drawing.via1(x, y)
    drawing.label(MET1_LABEL, "vss", left + 300, y)

    # Dummies: both heads of each on met1 to a strap just outside its array and down to the
    # tap strip. The two inner dummies share one strap in the gap between the arrays.
    shared = snap((r1.box.right + r2.box.left) / 2)
    for resistor, index, strap_x in ((r1, 0, None), (r1, -1, shared), (r2, 0, shared), (r2, -1, None)):
        heads = (resistor.top_pads[index], resistor.bottom_pads[index])
        centre = centre_x(heads[0])
        if strap_x is None:
            strap_x = centre + (DUMMY_STRAP if index == -1 else -DUMMY_STRAP)
        for head in heads:
            drawing.rect(MET1, min(centre, strap_x) - 125, pad_y(head) - 125, max(centre, strap_x) + 125,
                         pad_y(head) + 125)
        drawing.rect(MET1, strap_x - 125, y, strap_x + 125, pad_y(heads[0]) + 125)

    drawing.write()


if __name__ == "__main__":
    draw()
