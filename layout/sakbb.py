#!/usr/bin/env python3
"""Place the three drawn leaves as the macro sakbb and write build/gds/sakbb.gds."""

import json

import klayout.db as db

from kit import GDS, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, Canvas, hline

# The network and the bias generator sit left of the core, each GAP from its left edge,
# where the core brings inp, out, vbn, vdd and the sinks' vss rail out to meet them.
GAP = 2000
JOG_X = -GAP // 2
VIA_X = -800
EN_X, ENB_X = -1550, -750
TAB = 3000

VIA4, MET5, MET5_LABEL = (71, 44), (72, 20), (72, 5)

# The kit's met5 fill-block, FILLOBSM5 in Magic's sky130A.tech (cmm5.waffleDrop in KLayout's
# sky130A.lyp). Its met1 to met4 fill-blocks are left out: Magic reads them as obstruction
# types that fill the gaps between wires, and the sign-off's extraction then loses the
# wires' coupling (inp 28.6 fF down to 9.0 fF).
FILL_BLOCK_MET5 = (117, 4)


class Leaf:
    """A leaf's GDS copied into the macro, placed, with its top-level labels in the macro's frame."""

    def __init__(self, canvas, name):
        source = db.Layout()
        source.read(str(GDS / f"{name}.gds"))
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(source.cell(name))
        self.canvas = canvas
        self.trans = db.Trans()

    def place(self, trans):
        self.trans = trans
        self.canvas.top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def labels(self, net):
        """Positions of the net's labels, lowest first."""
        points = []
        for index in self.cell.layout().layer_indexes():
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == net:
                    points.append(self.trans * shape.text_trans.disp.to_p())
        return sorted(points, key=lambda point: point.y)

    def shapes(self, layer):
        """The leaf's shapes on a layer, flattened, in the macro's frame."""
        index = self.cell.layout().find_layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans)


def edges():
    """Heights of the core's entries on its left edge, written beside its GDS: net -> [y], lowest first."""
    path = GDS / "sakbb_ota.edges.json"
    if not path.exists():
        raise SystemExit(f"sakbb: {path} is missing, so the core was not drawn by layout/sakbb_ota.py")
    return json.loads(path.read_text())


def jog(canvas, start, end_y):
    """met2 from a leaf's pin at start across the gap to the core's edge at end_y."""
    hline(canvas, MET2, start.x, JOG_X + 160, start.y, 320)
    canvas.rect(MET2, JOG_X - 160, min(start.y, end_y) - 160, JOG_X + 160, max(start.y, end_y) + 160)
    hline(canvas, MET2, JOG_X - 160, 200, end_y, 320)


def free_y(core, left, right, low, high, clearance):
    """Lowest y in low..high where a met2 track from left to right keeps clearance from the core's met2."""
    metal = core.shapes(MET2) & db.Region(db.Box(left, low - clearance, right, high + clearance))
    for y in range(low, high, 10):
        probe = db.Region(db.Box(left, y - clearance, right, y + clearance))
        if probe.interacting(metal).is_empty():
            return y
    raise SystemExit(f"sakbb: no free met2 lane between y {low} and {high}")


def bus_at(core, point):
    """The tallest of the core's met3 shapes under a label: the bus that it names."""
    boxes = [shape.bbox() for shape in core.shapes(MET3).each() if shape.bbox().contains(point)]
    return max(boxes, key=lambda box: box.height())


def landing(canvas, tab, edge):
    """A met5 pad over a rail's met4 tab, where a chip's met5 grid lands, with via4 down to the tab."""
    canvas.rect(MET5, tab.left, tab.bottom, tab.right, tab.top)

    # Magic's abstract LEF takes as the pin only the plain met5 rectangle around the label,
    # which stops at the vias, so the vias go at the tab's inner end, away from the edge.
    y = tab.top - 1150 if edge == tab.bottom else tab.bottom + 350
    x = tab.center().x - 2000
    for column in range(3):
        canvas.rect(VIA4, x + column * 1600, y, x + column * 1600 + 800, y + 800)


def draw():
    canvas = Canvas("sakbb")
    core = Leaf(canvas, "sakbb_ota")
    network = Leaf(canvas, "sakbb_sk")
    bias = Leaf(canvas, "sakbb_bias")
    core.place(db.Trans())
    edge = edges()

    # network: its inp track level with the core's inp entry, its right edge a gap from the core
    inp_y = edge["inp"][0]
    network_inp = network.labels("inp")[-1]
    network.place(db.Trans(db.Vector(-GAP - network.box.right, inp_y - network_inp.y)))

    # bias generator turned round, so that its pins face the core, its vss pin on the sinks' rail
    sinks_y = edge["vss"][0]
    bias.trans = db.Trans(db.Trans.R180, db.Vector(0, 0))
    pin = bias.labels("vss")[-1]
    bias.place(db.Trans(db.Trans.R180, db.Vector(-GAP - bias.box.right, sinks_y - pin.y)))
    pin = bias.labels("vss")[-1]
    if bias.box.enlarged(1000, 1000).overlaps(network.box):
        raise SystemExit("sakbb: the bias generator overlaps the network")

    # inp: the network's met3 track drops to met2 in the gap and meets the core's entry
    start = network.labels("inp")[-1]
    hline(canvas, MET3, start.x, VIA_X + 200, inp_y, 500)
    canvas.via2(VIA_X, inp_y)
    hline(canvas, MET2, VIA_X, 200, inp_y, 320)

    # vss of the network: C2's bottom plate onto the pair's vss track, the shield under inp
    pair_y = max(y for y in edge["vss"] if y < inp_y)
    hline(canvas, MET3, network.box.right - 1000, VIA_X + 200, pair_y, 400)
    canvas.via2(VIA_X, pair_y)
    hline(canvas, MET2, VIA_X, 200, pair_y, 320)

    # out: C1's bottom plates on met4 to the core's out entry
    out_y = edge["out"][0]
    hline(canvas, MET4, network.box.right - 700, 200, out_y, 800)

    # bias generator: vss straight onto the sinks' rail, vbn and vdd jogged to the core's entries
    hline(canvas, MET2, pin.x, 200, sinks_y, 320)
    for net in ("vbn", "vdd"):
        jog(canvas, bias.labels(net)[-1], edge[net][0])

    # en and enb down the gap on met3, across vbn's jog, to the core's entries below it
    for net, x in (("en", EN_X), ("enb", ENB_X)):
        start, end_y = bias.labels(net)[-1], edge[net][0]
        hline(canvas, MET2, start.x, x + 185, start.y, 320)
        canvas.via2(x, start.y)
        canvas.rect(MET3, x - 200, min(start.y, end_y) - 200, x + 200, max(start.y, end_y) + 200)
        canvas.via2(x, end_y)
        hline(canvas, MET2, x - 185, 200, end_y, 320)

    # inn to out, the follower's feedback, across the vdd bus on met2
    inn_bus = core.labels("inn")[0]
    out_bus = max(core.labels("out"), key=lambda point: point.x)
    span = bus_at(core, inn_bus)
    y = free_y(core, out_bus.x - 400, inn_bus.x + 400, span.bottom + 400, span.top - 400, 500)
    hline(canvas, MET2, out_bus.x, inn_bus.x, y, 320)
    canvas.via2(out_bus.x, y)
    canvas.via2(inn_bus.x, y)

    # pins on the macro's edges: in on the left, out, vss and vdd at the bottom and top
    box = canvas.top.bbox()
    in_pin = network.labels("in")[0]
    hline(canvas, MET2, box.left, in_pin.x + 200, in_pin.y, 320)
    canvas.label(MET2_LABEL, "in", box.left + 200, in_pin.y)

    # ena straight out to the left edge under the network, where the bias generator's
    # receiver and antenna diode meet it first
    ena_pin = bias.labels("ena")[0]
    hline(canvas, MET2, box.left, ena_pin.x + 200, ena_pin.y, 320)
    canvas.label(MET2_LABEL, "ena", box.left + 200, ena_pin.y)

    bus = bus_at(core, out_bus)
    canvas.rect(MET3, bus.left, box.bottom, bus.right, bus.bottom + 1000)
    canvas.label(MET3_LABEL, "out", bus.center().x, box.bottom + 200)

    # the rail straps, 3 um tall, and not the plates' 0.8 um lines that run as far
    straps = sorted((shape.bbox() for shape in core.shapes(MET4).each()
                     if shape.bbox().width() > 50000 and shape.bbox().height() >= 2000),
                    key=lambda strap: strap.bottom)
    for net, strap, y in (("vss", straps[0], box.bottom), ("vdd", straps[-1], box.top)):
        x = strap.center().x
        tab = db.Box(x - TAB, min(y, strap.bottom), x + TAB, max(y, strap.top))
        canvas.rect(MET4, tab.left, tab.bottom, tab.right, tab.top)
        canvas.label(MET5_LABEL, net, x, y + (200 if net == "vss" else -200))
        landing(canvas, tab, y)

    # met5 fill-block over the whole macro
    area = canvas.top.bbox()
    canvas.rect(FILL_BLOCK_MET5, area.left, area.bottom, area.right, area.top)

    canvas.write()


if __name__ == "__main__":
    draw()
