#!/usr/bin/env python3
"""Draw the bias generator sakbb_bias and write build/gds/sakbb_bias.gds."""

import klayout.db as db

from kit import MET1, MET2, MET2_LABEL, RING_WIDTH, Canvas, centre_x, snap

# Device cells from the kit's Magic generators, widths per finger.
# The reference is straight pieces in series, listed piece by piece in the schematic too.
# Each piece brings its own contact heads, so eleven pieces of 9 um (not 10 um) keep the
# current of the single 110 um resistor that they replace.
PIECES = 11
GENERATED = {
    "diode": ("nfet_01v8", dict(w=5, l=2, nf=6, topc=1, botc=0)),
    "dummy": ("nfet_01v8", dict(w=5, l=2, nf=1, topc=1, botc=0)),
    "reference": ("res_high_po_0p69", dict(l=9.0, nx=PIECES)),
}

UNIT_GAP = 400
RING_MARGIN = 600
RAIL_WIDTH = 500
STRAP = 600


def via_column(canvas, x, bottom, top):
    """Two or more via1 on a met1 pad from bottom to top, at 500 nm pitch."""
    count = max(2, (top - bottom - 320) // 500 + 1)
    start = snap((bottom + top) / 2 - (count - 1) * 250)
    for index in range(count):
        canvas.via1(x, start + index * 500)


def draw():
    canvas = Canvas("sakbb_bias")
    canvas.generate(GENERATED)

    # diode with a dummy at each end, diffusion tops level at y = 0
    row = []
    x = 0
    for name in ("dummy", "diode", "dummy"):
        device = canvas.device(name)
        placed = canvas.place(name, x - device.box.left, -device.diff.top)
        row.append(placed)
        x = placed.box.right + UNIT_GAP
    left_dummy, diode, right_dummy = row
    row_box = db.Box()
    for placed in row:
        row_box += placed.box

    # gate line, widened upwards to take the vbn vias clear of the strips below
    bars = diode.top_bars
    line = db.Box(bars[0].left, bars[0].bottom, bars[-1].right, max(bar.top for bar in bars) + 300)
    canvas.rect(MET1, line.left, line.bottom, line.right, line.top)

    # source rail under the row, met1, open at the right and joined to the ring at the left
    rail_top = row_box.bottom - 200
    inner = db.Box(row_box.left - RING_MARGIN, rail_top - RAIL_WIDTH - RING_MARGIN,
                   row_box.right + RING_MARGIN, max(row_box.top, line.top) + RING_MARGIN)
    outer = canvas.tap_ring(inner)
    rail = db.Box(outer.left, rail_top - RAIL_WIDTH, right_dummy.strips[-1].right, rail_top)
    canvas.rect(MET1, rail.left, rail.bottom, rail.right, rail.top)

    # drains up into the gate line, sources down onto the rail
    for index, strip in enumerate(diode.strips):
        if index % 2:
            canvas.rect(MET1, strip.left, strip.top, strip.right, line.bottom)
        else:
            canvas.rect(MET1, strip.left, rail.top, strip.right, strip.bottom)

    # dummies: every terminal on the rail
    for dummy in (left_dummy, right_dummy):
        strips = dummy.strips
        canvas.rect(MET1, strips[0].left, strips[0].top - 300, strips[-1].right, max(b.top for b in dummy.top_bars))
        for strip in strips:
            canvas.rect(MET1, strip.left, rail.top, strip.right, strip.bottom)

    # reference above the ring, centred on the diode
    device = canvas.device("reference")
    shift_x = centre_x(diode.box) - centre_x(device.box)
    reference = canvas.place("reference", shift_x, outer.top + 1000 - device.box.bottom)
    tops, bottoms = reference.top_pads, reference.bottom_pads
    for index in range(PIECES - 1):
        if index % 2 == 0:
            first, second = tops[index], tops[index + 1]
            canvas.rect(MET1, first.left, first.top - STRAP, second.right, first.top)
        else:
            first, second = bottoms[index], bottoms[index + 1]
            canvas.rect(MET1, first.left, first.bottom, second.right, first.bottom + STRAP)
    vdd_pad = tops[-1] if PIECES % 2 else bottoms[-1]
    vbn_pad = bottoms[0]

    # vbn: the first piece's lower pad down to the gate line on met2, and out to the left edge
    pad_x = centre_x(vbn_pad)
    line_y = snap((line.bottom + line.top) / 2)
    gate_x = min(max(pad_x, line.left + 660), line.right - 160)
    canvas.via1(gate_x, line_y)
    canvas.via1(gate_x - 500, line_y)
    via_column(canvas, pad_x, vbn_pad.bottom, vbn_pad.top)
    canvas.rect(MET2, pad_x - 160, line_y - 160, pad_x + 160, vbn_pad.top)
    canvas.rect(MET2, outer.left, line_y - 160, max(pad_x, gate_x) + 160, line_y + 160)
    canvas.label(MET2_LABEL, "vbn", outer.left + 170, line_y)

    # vss pin on the ring's left side, where the rail joins it.
    # The cell is placed with this (left) edge towards the core's sinks, so that the
    # macro can tie the diode's source to their source rail at this one point.
    rail_y = snap((rail.bottom + rail.top) / 2)
    canvas.via1(outer.left + RING_WIDTH // 2, rail_y)
    canvas.via1(outer.left + RING_WIDTH // 2 + 500, rail_y)
    canvas.rect(MET2, outer.left, rail_y - 160, outer.left + RING_WIDTH // 2 + 660, rail_y + 160)
    canvas.label(MET2_LABEL, "vss", outer.left + 170, rail_y)

    # vdd from the last piece's free pad over the top to the left edge, beside vbn and vss
    vdd_x = centre_x(vdd_pad)
    vdd_y = max(pad.top for pad in tops) + 500
    via_column(canvas, vdd_x, vdd_pad.bottom, vdd_pad.top)
    canvas.rect(MET2, vdd_x - 160, vdd_pad.bottom, vdd_x + 160, vdd_y + 160)
    canvas.rect(MET2, outer.left, vdd_y - 160, vdd_x + 160, vdd_y + 160)
    canvas.label(MET2_LABEL, "vdd", outer.left + 170, vdd_y)

    canvas.write()


if __name__ == "__main__":
    draw()
