"""SKY130 layers, the kit's Magic device generators and placed device cells."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)
BOUNDARY = (235, 4)
RING_WIDTH = 340


def generate(cell, devices):
    """Write each device with the kit's Magic generators, one GDS each, into a folder of the cell's own.

    devices maps a name to (generator, parameters), for example
    "sink": ("nfet_01v8", dict(w=15, l=2, nf=24)). Widths are per finger.
    Guard rings are left to the calling script.
    """
    folder = GDS / f"{cell}_devices"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [
        "proc device {name kind params} {",
        "  load $name",
        "  box 0 0 0 0",
        "  set p [sky130::${kind}_defaults]",
        "  foreach {key value} $params { dict set p $key $value }",
        "  if {[dict exists $p guard]} { dict set p guard 0 }",
        "  magic::gencell sky130::$kind ${name}_device {*}$p",
        "  gds write $name.gds",
        "}",
    ]
    for name, (kind, params) in devices.items():
        (folder / f"{name}.gds").unlink(missing_ok=True)
        flat = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"device {name} sky130_fd_pr__{kind} {{{flat}}}")
    lines.append("quit -noprompt")
    script = folder / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
        cwd=folder, capture_output=True, text=True, timeout=600,
    )
    missing = [name for name in devices if not (folder / f"{name}.gds").exists()]
    if result.returncode != 0 or missing:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"magic did not write {missing or 'its cells'}")
    return folder


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]



def hline(canvas, layer, left, right, y, width=320):
    """A horizontal wire from left to right at y, either way round."""
    canvas.rect(layer, min(left, right), y - width // 2, max(left, right), y + width // 2)


def vline(canvas, layer, x, bottom, top, width=320):
    """A vertical wire from bottom to top at x, either way round."""
    canvas.rect(layer, x - width // 2, min(bottom, top), x + width // 2, max(bottom, top))

class Device:
    """A generated cell copied into the layout, with its pins in its own frame.

    A transistor has its diffusion, its vertical met1 strips (source and drain, left to
    right) and its gate bars above and below the diffusion. A resistor has its met1 end
    pads above and below. A MIM has its top plate and bottom-plate strip on met4.
    """

    def __init__(self, layout, folder, name):
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        child = next(source.cell(name).each_inst()).cell
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(child)
        self.box = self.cell.bbox()

        diff = boxes(layout, self.cell, DIFF)
        self.diff = diff[0] if diff else None
        metal1 = boxes(layout, self.cell, MET1)
        if self.diff:
            self.strips = sorted((b for b in metal1 if b.height() > b.width()), key=lambda b: b.left)
            self.top_bars = sorted((b for b in metal1 if b.bottom >= self.diff.top), key=lambda b: b.left)
            self.bottom_bars = sorted((b for b in metal1 if b.top <= self.diff.bottom), key=lambda b: b.left)
        else:
            self.top_pads = sorted((b for b in metal1 if b.bottom > 0), key=lambda b: b.left)
            self.bottom_pads = sorted((b for b in metal1 if b.top < 0), key=lambda b: b.left)
        metal4 = sorted(boxes(layout, self.cell, MET4), key=lambda b: b.area(), reverse=True)
        if metal4:
            self.plate, self.bottom_strip = metal4[0], metal4[1]


class Placed:
    """A device instance; its boxes read in the top cell's frame."""

    def __init__(self, top, device, x, y):
        self.device = device
        self.shift = db.Vector(x, y)
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(self.shift)))

    def __getattr__(self, name):
        value = getattr(self.device, name)
        if isinstance(value, db.Box):
            return value.moved(self.shift)
        if isinstance(value, list):
            return [box.moved(self.shift) for box in value]
        return value


class Canvas:
    """A top cell to draw in, with the via stacks the scripts share."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.folder = None
        self.devices = {}

    def generate(self, devices):
        self.folder = generate(self.name, devices)

    def device(self, name):
        if name not in self.devices:
            self.devices[name] = Device(self.layout, self.folder, name)
        return self.devices[name]

    def place(self, name, x, y):
        return Placed(self.top, self.device(name), x, y)

    def rect(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(net, db.Trans(db.Vector(int(x), int(y)))))

    def via1(self, x, y):
        self.square(MET1, x, y, 320)
        self.square(VIA1, x, y, 150)
        self.square(MET2, x, y, 320)

    def via2(self, x, y):
        self.square(MET2, x, y, 370)
        self.square(VIA2, x, y, 200)
        self.square(MET3, x, y, 400)

    def via3(self, x, y):
        self.square(MET3, x, y, 400)
        self.square(VIA3, x, y, 200)
        self.square(MET4, x, y, 400)

    def tap_ring(self, inner, well=False):
        """Tap ring around inner, strapped on met1 all round: p taps, or n taps in an n-well."""
        width = RING_WIDTH
        outer = inner.enlarged(width, width)
        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, outer.bottom, inner.left, outer.top),
            db.Box(inner.right, outer.bottom, outer.right, outer.top),
        ]
        implant = NSDM if well else PSDM
        for side in sides:
            for layer in (TAP, LI, MET1):
                self.rect(layer, side.left, side.bottom, side.right, side.top)
            grown = side.enlarged(125, 125)
            self.rect(implant, grown.left, grown.bottom, grown.right, grown.top)
        if well:
            grown = outer.enlarged(300, 300)
            self.rect(NWELL, grown.left, grown.bottom, grown.right, grown.top)

        middle = width // 2
        points = []
        for x in range(outer.left + 600, outer.right - 500, 510):
            points += [(x, outer.bottom + middle), (x, outer.top - middle)]
        for y in range(outer.bottom + 600, outer.top - 500, 510):
            points += [(outer.left + middle, y), (outer.right - middle, y)]
        for x, y in points:
            self.square(LICON, x, y, 170)
            self.square(MCON, x, y, 170)
        return outer

    def write(self):
        self.top.shapes(self.layout.layer(*BOUNDARY)).insert(self.top.bbox())
        GDS.mkdir(parents=True, exist_ok=True)
        path = GDS / f"{self.name}.gds"
        self.layout.write(str(path))
        box = self.top.bbox()
        print(f"{path.name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
              f"{box.width() * box.height() / 1e6:.0f} um2")
        return path


def snap(value):
    return int(round(value / 5.0)) * 5


def centre_x(box):
    return snap((box.left + box.right) / 2)
