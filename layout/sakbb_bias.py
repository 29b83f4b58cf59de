#!/usr/bin/env python3
"""Draw the bias generator sakbb_bias and write build/gds/sakbb_bias.gds."""

import klayout.db as db

from kit import MCON, MET1, MET2, MET2_LABEL, MET3, RING_WIDTH, Canvas, boxes, centre_x, hline, snap, vline

# Device cells from the kit's Magic generators, widths per finger.
# The reference is straight pieces in series, listed piece by piece in the schematic too.
# Each piece brings its own contact heads, so eleven pieces of 9 um (not 10 um) keep the
# current of the single 110 um resistor that they replace.
# The receiver's nfets have their gate contacts above the diffusion and its pfets below,
# so that the gate lines of the two rows face each other across the rings.
PIECES = 11
GENERATED = {
    "diode": ("nfet_01v8", dict(w=5, l=2, nf=6, topc=1, botc=0)),             # m1, w 30 in six fingers
    "dummy": ("nfet_01v8", dict(w=5, l=2, nf=1, topc=1, botc=0)),
    "reference": ("res_high_po_0p69", dict(l=9.0, nx=PIECES)),
    "switch": ("pfet_01v8", dict(w=10, l=0.26, nf=4, topc=0, botc=1)),        # mr, w 40 in four fingers
    "stack_p": ("pfet_01v8", dict(w=2, l=0.26, nf=1, topc=0, botc=1)),        # mp1, mp2
    "feedback_p": ("pfet_01v8", dict(w=0.42, l=1.5, nf=1, topc=0, botc=1)),   # mp3
    "inverter_p": ("pfet_01v8", dict(w=1, l=0.26, nf=1, topc=0, botc=1)),     # mp4
    "stack_n": ("nfet_01v8", dict(w=1, l=0.26, nf=1, topc=1, botc=0)),        # mn1, mn2
    "feedback_n": ("nfet_01v8", dict(w=0.42, l=1, nf=1, topc=1, botc=0)),     # mn3
    "pull_down": ("nfet_01v8", dict(w=0.42, l=0.5, nf=1, topc=1, botc=0)),    # md
    "inverter_n": ("nfet_01v8", dict(w=0.42, l=0.26, nf=1, topc=1, botc=0)),  # mn4
    "weak_top": ("nfet_01v8", dict(w=0.42, l=8, nf=1, topc=1, botc=0)),       # mw1, mw3
    "weak_bottom": ("nfet_01v8", dict(w=0.42, l=8, nf=1, topc=0, botc=1)),    # mw2, mw4
    "antenna": ("diode_pw2nd_05v5", dict()),                                   # d1, the default 0.45 x 0.45
}

UNIT_GAP = 400
RING_MARGIN = 600
RAIL_WIDTH = 500
STRAP = 600

# Receiver rows, in nm from the diode's diffusion top.
# Strip nets of the nfet row drop to met2 tracks below it, those of the pfet row rise to
# tracks above it, and met3 joins the two where a net has strips in both.
N_DIFF_TOP = -1200
N_TRACKS = ["vdd", "en", "sn", "enb"]
P_TRACKS = ["vss", "sp", "enb", "en"]
TRACK_PITCH = 550
NWELL_SPACE = 600
RESISTOR_SPACE = 1000

# Series pull-down rows: a facing pair, then a pair whose gate contacts face.
# Both gaps are set by the implant and nitride spacing of the generator's cells.
FACING = 1480
BACK_TO_BACK = 1200


def via_column(canvas, x, bottom, top):
    """Two or more via1 on a met1 pad from bottom to top, at 500 nm pitch; their met2 span."""
    count = max(2, (top - bottom - 320) // 500 + 1)
    start = snap((bottom + top) / 2 - (count - 1) * 250)
    for index in range(count):
        canvas.via1(x, start + index * 500)
    return start - 160, start + (count - 1) * 500 + 160


def row(canvas, left, devices, diff_top=None, diff_bottom=None):
    """Devices side by side from left, diffusion tops (or bottoms) level: [(placed, strip nets, gate)]."""
    placed = []
    x = left
    for name, nets, gate in devices:
        device = canvas.device(name)
        y = diff_top - device.diff.top if diff_top is not None else diff_bottom - device.diff.bottom
        unit = canvas.place(name, x - device.box.left, y)
        placed.append((unit, nets, gate))
        x = unit.box.right + UNIT_GAP
    return placed


def extend(canvas, strip, y):
    """Run a strip on met1 up or down to y."""
    if y < strip.bottom:
        canvas.rect(MET1, strip.left, y, strip.right, strip.bottom)
    else:
        canvas.rect(MET1, strip.left, strip.top, strip.right, y)


def gate_lines(canvas, placed, top):
    """One met1 line per gate net across its bars, 320 nm tall for the vias; net -> line."""
    lines = {}
    for unit, _, gate in placed:
        for bar in unit.top_bars if top else unit.bottom_bars:
            lines[gate] = lines.get(gate, db.Box()) + bar
    for gate, line in lines.items():
        if top:
            line = db.Box(line.left, line.bottom, line.right, line.bottom + 320)
        else:
            line = db.Box(line.left, line.top - 320, line.right, line.top)
        lines[gate] = line
        canvas.rect(MET1, line.left, line.bottom, line.right, line.top)
    return lines


def draw():
    canvas = Canvas("sakbb_bias")
    canvas.generate(GENERATED)

    # diode with a dummy at each end, diffusion tops level at y = 0
    diode_row = []
    x = 0
    for name in ("dummy", "diode", "dummy"):
        device = canvas.device(name)
        placed = canvas.place(name, x - device.box.left, -device.diff.top)
        diode_row.append(placed)
        x = placed.box.right + UNIT_GAP
    left_dummy, diode, right_dummy = diode_row
    row_box = db.Box()
    for placed in diode_row:
        row_box += placed.box

    # gate line, widened upwards to take the vbn vias clear of the strips below
    bars = diode.top_bars
    line = db.Box(bars[0].left, bars[0].bottom, bars[-1].right, max(bar.top for bar in bars) + 300)
    canvas.rect(MET1, line.left, line.bottom, line.right, line.top)
    rail_top = row_box.bottom - 200
    line_y = snap((line.bottom + line.top) / 2)

    # receiver nfets right of the diode row, gate contacts up
    n_row = row(canvas, right_dummy.box.right + 860, [
        ("pull_down", ["vbn", "vss"], "enb"),       # md
        ("inverter_n", ["vss", "en"], "enb"),       # mn4
        ("feedback_n", ["vdd", "sn"], "enb"),       # mn3
        ("stack_n", ["enb", "sn"], "ena"),          # mn2
        ("stack_n", ["sn", "vss"], "ena"),          # mn1
    ], diff_top=N_DIFF_TOP)
    n_box = db.Box()
    for unit, _, _ in n_row:
        n_box += unit.box
    n_track = {net: N_DIFF_TOP - 1600 - index * TRACK_PITCH for index, net in enumerate(N_TRACKS)}
    assert n_track[N_TRACKS[-1]] - 160 > rail_top + 300

    # weak pull-down right of them: four rows, mw1 at the top, bent round at alternate ends
    inner_bottom = rail_top - RAIL_WIDTH - RING_MARGIN
    weak_left = n_box.right + 870
    e4 = inner_bottom + 630
    d3 = e4 + FACING
    e2 = d3 + BACK_TO_BACK
    d1 = e2 + FACING
    weak = [row(canvas, weak_left, [(name, [], "vdd")], **edge)[0][0] for name, edge in (
        ("weak_top", dict(diff_top=d1)), ("weak_bottom", dict(diff_bottom=e2)),
        ("weak_top", dict(diff_top=d3)), ("weak_bottom", dict(diff_bottom=e4)))]
    weak_box = db.Box()
    for unit in weak:
        weak_box += unit.box

    # antenna diode at the ena end of the pull-down, with the pin beyond it
    antenna_device = canvas.device("antenna")
    antenna_x = weak_box.right + 1070
    antenna_y = d1 + 360
    antenna = canvas.place("antenna", antenna_x - centre_x(antenna_device.diff),
                           antenna_y - snap((antenna_device.diff.bottom + antenna_device.diff.top) / 2))

    # one p-tap ring round the diode row, the receiver's nfets and the pull-down
    inner = db.Box(row_box.left - RING_MARGIN, inner_bottom,
                   antenna.box.right + 510, max(row_box.top, line.top) + RING_MARGIN)
    outer = canvas.tap_ring(inner)

    # source rail under the diode row and the receiver's nfets, joined to the ring at the left
    vss_strips = [unit.strips[index] for unit, nets, _ in n_row for index, net in enumerate(nets) if net == "vss"]
    rail = db.Box(outer.left, rail_top - RAIL_WIDTH, max(strip.right for strip in vss_strips), rail_top)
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
    rtop_pad = tops[-1] if PIECES % 2 else bottoms[-1]
    vbn_pad = bottoms[0]

    # n-well ring right of the reference, over the receiver's nfets
    p_inner_left = reference.box.right + RESISTOR_SPACE + 300 + RING_WIDTH
    p_inner_bottom = outer.top + NWELL_SPACE + 300 + RING_WIDTH
    p_diff_bottom = p_inner_bottom + 930
    p_row = row(canvas, p_inner_left + RING_MARGIN, [
        ("switch", ["vdd", "rtop", "vdd", "rtop", "vdd"], "enb"),   # mr
        ("inverter_p", ["vdd", "en"], "enb"),                      # mp4
        ("feedback_p", ["vss", "sp"], "enb"),                      # mp3
        ("stack_p", ["enb", "sp"], "ena"),                         # mp2
        ("stack_p", ["sp", "vdd"], "ena"),                         # mp1
    ], diff_bottom=p_diff_bottom)
    switch = p_row[0][0]
    p_box = db.Box()
    for unit, _, _ in p_row:
        p_box += unit.box
    p_track = {net: p_diff_bottom + 2600 + index * TRACK_PITCH for index, net in enumerate(P_TRACKS)}
    rtop_y = switch.diff.top + 600
    p_inner = db.Box(p_inner_left, p_inner_bottom, p_box.right + RING_MARGIN, rtop_y + 600)
    p_outer = canvas.tap_ring(p_inner, well=True)

    # receiver strips: nfets down to their tracks or the rail, pfets up to theirs or the ring
    spans = {}

    def tap(side, net, x, y):
        spans.setdefault((side, net), []).append((x, y))

    for unit, nets, _ in n_row:
        for strip, net in zip(unit.strips, nets):
            if net == "vss":
                extend(canvas, strip, rail.top)
            elif net in n_track:
                extend(canvas, strip, n_track[net] - 160)
                canvas.via1(centre_x(strip), n_track[net])
                tap("n", net, centre_x(strip), n_track[net])
    for unit, nets, _ in p_row:
        for strip, net in zip(unit.strips, nets):
            y = rtop_y if net == "rtop" else p_track.get(net)
            if net == "vdd":
                extend(canvas, strip, p_inner.top + 100)
            else:
                extend(canvas, strip, y + 160)
                canvas.via1(centre_x(strip), y)
                tap("p", net, centre_x(strip), y)

    # gate lines, and met2 between the rows' lines of each gate net
    n_lines = gate_lines(canvas, n_row, top=True)
    p_lines = gate_lines(canvas, p_row, top=False)
    n_gate_y = snap((n_lines["ena"].bottom + n_lines["ena"].top) / 2)
    p_gate_y = snap((p_lines["ena"].bottom + p_lines["ena"].top) / 2)
    for gate in ("enb", "ena"):
        x = centre_x(next(unit.top_bars[0] for unit, _, net in n_row if net == gate))
        assert p_lines[gate].left + 160 <= x <= p_lines[gate].right - 160
        canvas.via1(x, n_gate_y)
        canvas.via1(x, p_gate_y)
        vline(canvas, MET2, x, n_gate_y, p_gate_y)

    # vbn: the first piece's lower pad down to the gate line on met2, and out to the left edge
    pad_x = centre_x(vbn_pad)
    gate_x = min(max(pad_x, line.left + 660), line.right - 160)
    canvas.via1(gate_x, line_y)
    canvas.via1(gate_x - 500, line_y)
    via_column(canvas, pad_x, vbn_pad.bottom, vbn_pad.top)
    canvas.rect(MET2, pad_x - 160, line_y - 160, pad_x + 160, vbn_pad.top)

    # and on along the gate line to md's drain, which turns left below its gate bar
    md, md_strip = n_row[0][0], n_row[0][0].strips[0]
    md_x = md.box.left - 185
    canvas.rect(MET1, md_x - 115, md_strip.bottom, md_strip.right, md_strip.top)
    canvas.rect(MET1, md_x - 115, md_strip.bottom, md_x + 115, line_y + 160)
    canvas.via1(md_x, line_y)
    canvas.rect(MET2, outer.left, line_y - 160, md_x + 160, line_y + 160)
    canvas.label(MET2_LABEL, "vbn", outer.left + 170, line_y)

    # vss pin on the ring's left side, where the rail joins it.
    # The cell is placed with this (left) edge towards the core's sinks, so that the
    # macro can tie the diode's source to their source rail at this one point.
    rail_y = snap((rail.bottom + rail.top) / 2)
    canvas.via1(outer.left + RING_WIDTH // 2, rail_y)
    canvas.via1(outer.left + RING_WIDTH // 2 + 500, rail_y)
    canvas.rect(MET2, outer.left, rail_y - 160, outer.left + RING_WIDTH // 2 + 660, rail_y + 160)
    canvas.label(MET2_LABEL, "vss", outer.left + 170, rail_y)

    # mp3's drain: its track runs left over mr and drops onto the p-tap ring
    well_x = p_inner.left + 300
    hline(canvas, MET2, well_x - 160, max(x for x, _ in spans["p", "vss"]), p_track["vss"])
    ring_y = outer.top - RING_WIDTH // 2
    vline(canvas, MET2, well_x, ring_y, p_track["vss"])
    canvas.via1(well_x, ring_y)

    # vdd down the n-well ring's right side to mn3's track and the pull-down's gates
    drop_x = p_outer.right - RING_WIDTH // 2
    canvas.via1(drop_x, p_outer.bottom + RING_WIDTH // 2)
    vline(canvas, MET2, drop_x, n_track["vdd"], p_outer.bottom + RING_WIDTH // 2)
    tap("n", "vdd", drop_x, n_track["vdd"])

    # pull-down gates joined on met1 at the left end, clear of the links between strips
    connector = weak_box.left - 240
    for unit in weak:
        bar = (unit.top_bars or unit.bottom_bars)[0]
        canvas.rect(MET1, connector - 115, bar.bottom, bar.left, bar.top)
    top_bar, bottom_bar = weak[0].top_bars[0], weak[3].bottom_bars[0]
    canvas.rect(MET1, connector - 115, bottom_bar.bottom, connector + 115, top_bar.top)
    canvas.via1(connector - 45, n_track["vdd"])
    tap("n", "vdd", connector - 45, n_track["vdd"])

    # pull-down links: w1 and w3 between facing strips at the left, w2 past the bars at the right
    for upper, lower in ((weak[0], weak[1]), (weak[2], weak[3])):
        a, b = upper.strips[0], lower.strips[0]
        canvas.rect(MET1, a.left, b.bottom, a.right, a.top)
    a, b = weak[1].strips[-1], weak[2].strips[-1]
    canvas.rect(MET1, a.left + 110, b.bottom, a.right + 110, a.top)

    # mw4's source out to the right and down into the ring; mw1's drain up to the ena line
    side = weak[0].strips[-1].right + 310
    low = weak[3].strips[-1]
    canvas.rect(MET1, low.left, low.bottom, side, low.top)
    canvas.rect(MET1, side - 230, inner.bottom - 100, side, low.top)
    high = weak[0].strips[-1]
    canvas.rect(MET1, high.left, high.bottom, side, high.top)
    canvas.rect(MET1, side - 230, high.bottom, side, n_lines["ena"].top)
    ena_line = n_lines["ena"]
    canvas.rect(MET1, ena_line.left, ena_line.bottom, side, ena_line.top)

    # antenna diode: cathode to the ena line, its tap ring strapped to the ring's right side
    cathode = boxes(canvas.layout, antenna.device.cell, MET1)[0].moved(antenna.shift)
    canvas.rect(MET1, side - 230, cathode.bottom, cathode.right, ena_line.top)
    anode_x = antenna_x + 650
    canvas.square(MCON, anode_x, antenna_y, 170)
    canvas.rect(MET1, anode_x - 145, antenna_y - 145, inner.right + 100, antenna_y + 145)

    # ena pin on the right edge, over the diode
    ena_x = side - 115
    canvas.via1(ena_x, n_gate_y)
    hline(canvas, MET2, ena_x - 160, outer.right, n_gate_y)
    canvas.label(MET2_LABEL, "ena", outer.right - 170, n_gate_y)

    # en and enb from the pfet row's tracks to the nfet row's on met3.
    # enb's met3 passes over the nfets' enb gate line and drops onto it there.
    jumpers = {"en": max(x for x, _ in spans["p", "en"]) + 500,
               "enb": min(min(x for x, _ in spans["p", "enb"]) - 600, n_lines["enb"].right - 200)}
    for net, x in jumpers.items():
        tap("p", net, x, p_track[net])
        tap("n", net, x, n_track[net])
        canvas.via2(x, p_track[net])
        canvas.via2(x, n_track[net])
        vline(canvas, MET3, x, n_track[net], p_track[net], 400)
    x = jumpers["enb"]
    assert n_lines["enb"].left + 160 <= x <= n_lines["enb"].right - 160
    canvas.via1(x, n_gate_y)
    canvas.via2(x, n_gate_y)

    # receiver tracks; en and enb run on to the left edge, where the macro takes them to the core
    for net, y in n_track.items():
        xs = [x for x, _ in spans["n", net]]
        if net in ("en", "enb"):
            xs.append(outer.left + 160)
        hline(canvas, MET2, min(xs) - 160, max(xs) + 160, y)
    for net in ("sp", "enb", "en"):
        xs = [x for x, _ in spans["p", net]]
        hline(canvas, MET2, min(xs) - 160, max(xs) + 160, p_track[net])
    canvas.label(MET2_LABEL, "en", outer.left + 170, n_track["en"])
    canvas.label(MET2_LABEL, "enb", outer.left + 170, n_track["enb"])

    # rtop: the last piece's free pad across to mr's drains
    rtop_x = centre_x(rtop_pad)
    low_via, high_via = via_column(canvas, rtop_x, rtop_pad.bottom, rtop_pad.top)
    canvas.rect(MET2, rtop_x - 160, low_via, rtop_x + 160, high_via)
    hline(canvas, MET2, rtop_x - 160, max(x for x, _ in spans["p", "rtop"]) + 160, rtop_y)
    assert low_via + 160 <= rtop_y <= high_via - 160

    # vdd from the n-well ring's top side over the reference to the left edge, beside vbn and vss.
    # The reference's 28.8 uA at ff_hot is a tenth of one via1's rating, so one via and
    # minimum met2 carry it (about 0.2 mV along the 19 um of met2).
    vdd_y = max(pad.top for pad in tops) + 500
    canvas.via1(well_x, p_outer.top - RING_WIDTH // 2)
    vline(canvas, MET2, well_x, p_outer.top - RING_WIDTH // 2, vdd_y + 160)
    canvas.rect(MET2, outer.left, vdd_y - 160, well_x + 160, vdd_y + 160)
    canvas.label(MET2_LABEL, "vdd", outer.left + 170, vdd_y)

    canvas.write()


if __name__ == "__main__":
    draw()
