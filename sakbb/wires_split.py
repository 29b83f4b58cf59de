"""Split the -3 dB corner's move under wire resistance between the network's resistor heads and its wiring."""

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import numpy as np

from sakbb.measure import f3db_hz, read_wrdata

LI = (67, 20)
NETWORK = "sakbb_sk"
CORE = "sakbb_ota"
PIECES = ("sk_r1", "sk_r2")
RESISTOR = "res_high_po_0p35"
CAPACITOR = "cap_mim_m3_1"

# Magic's res.ext gives node positions in units of 5 nm
UNIT_UM = 0.005

# A node on the edge of a head's li still belongs to the head
EDGE_UM = 0.01

CORNERS = ("tt", "ss_cold", "ff_hot")


def regions(gds, top):
    """The network's area in the top cell's frame, up to the core's edge, and the li of its active heads."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    if top == NETWORK:
        network = db.DCplxTrans()
        area = cell.dbbox()
    else:
        placed = {inst.cell.name: inst for inst in cell.each_inst()}
        network = placed[NETWORK].dcplx_trans
        area = placed[NETWORK].dbbox()
        area.right = placed[CORE].dbbox().left
    heads = []
    li = layout.find_layer(*LI)
    for inst in layout.cell(NETWORK).each_inst():
        if inst.cell.name not in PIECES:
            continue
        boxes = [shape.dbbox() for shape in inst.cell.shapes(li).each()]
        # the outer columns are the array's dummies
        columns = sorted({round(box.center().x, 3) for box in boxes})
        for box in boxes:
            if round(box.center().x, 3) in columns[1:-1]:
                heads.append(box.transformed(network * inst.dcplx_trans).enlarged(EDGE_UM, EDGE_UM))
    return area, heads


def inside(point, box):
    return point is not None and box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top


def subckt(lines, name):
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def device_nodes(fields):
    """The nodes of an X line: every field up to the model, which is the last one without '='."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[:-1], names[-1]


class Extraction:
    """Magic's full rc extraction of the top cell: its resistors, node positions and devices."""

    def __init__(self, folder):
        self.where = {}
        for line in (folder / "flat.res.ext").read_text().splitlines():
            if line.startswith("rnode"):
                fields = line.split()
                self.where[fields[1].strip('"')] = (int(fields[4]) * UNIT_UM, int(fields[5]) * UNIT_UM)
        self.resistors = defaultdict(list)
        self.devices = []
        self.ports = []
        for line in (folder / "flat.spice").read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                self.ports = fields[2:]
            if fields[0].startswith("R"):
                self.resistors[fields[1].split(".")[0]].append((fields[1], fields[2], float(fields[3])))
            elif fields[0].startswith("X"):
                self.devices.append(fields)

    def resistance(self, net, first, second, shorted):
        """Resistance between two nodes of a net, with the resistors that shorted() picks at zero."""
        edges = self.resistors[net]
        parent = {}

        def find(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        kept = []
        for a, b, value in edges:
            if shorted(a, b):
                parent[find(a)] = find(b)
            else:
                kept.append((a, b, value))
        nodes = sorted({find(node) for edge in edges for node in edge[:2]} | {find(first), find(second)})
        index = {node: i for i, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        for a, b, value in kept:
            i, j = index[find(a)], index[find(b)]
            if i != j:
                conductance[[i, j], [i, j]] += 1.0 / value
                conductance[i, j] -= 1.0 / value
                conductance[j, i] -= 1.0 / value
        source, ground = index[find(first)], index[find(second)]
        if source == ground:
            return 0.0
        keep = [i for i in range(len(nodes)) if i != ground]
        current = np.zeros(len(keep))
        current[keep.index(source)] = 1.0
        voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
        return float(voltage[keep.index(source)])


def accounting(extraction, heads):
    """(net, pieces on it, heads' ohms, wiring's ohms) for every net of the active pieces.

    The ohms are those that the signal crosses: from piece to piece, or from the one piece
    on the net to its port or its plate.
    """
    in_head = lambda node: any(inside(extraction.where.get(node), head) for head in heads)
    root = lambda node: node.split(".")[0]
    ends = defaultdict(list)
    plates = defaultdict(list)
    for fields in extraction.devices:
        nodes, model = device_nodes(fields)
        if model.endswith(RESISTOR) and root(nodes[0]) != root(nodes[1]) and any(map(in_head, nodes[:2])):
            for node in nodes[:2]:
                ends[root(node)].append(node)
        elif model.endswith(CAPACITOR):
            for node in nodes[:2]:
                plates[root(node)].append(node)

    table = []
    for net, nodes in sorted(ends.items()):
        if len(nodes) == 2:
            first, second = nodes
        elif re.fullmatch(r"label\d+x", net):
            first, second = nodes[0], net
        elif plates.get(net):
            first, second = nodes[0], plates[net][0]
        else:
            raise SystemExit(f"wires_split: net {net} has one piece and no port or plate")
        whole = extraction.resistance(net, first, second, lambda a, b: False)
        wiring = extraction.resistance(net, first, second, lambda a, b: in_head(a) and in_head(b))
        table.append((net, len(nodes), whole - wiring, wiring))
    return table


def renamed(rc_lines, top, extraction):
    """Node of Magic's extraction -> node of the simulated rc netlist, where that netlist kept it."""
    start, end = subckt(rc_lines, top)
    names = {}
    devices = {fields[0]: fields for fields in extraction.devices}
    for line in rc_lines[start + 1:end]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("X") and fields[0] in devices:
            names.update(zip(device_nodes(devices[fields[0]])[0], device_nodes(fields)[0]))
        for node in fields[1:3]:
            match = re.fullmatch(r".+?__(label\d+x|a_n?\d+_n?\d+)([tn]\d+)", node)
            if match:
                names[f"{match.group(1)}.{match.group(2)}"] = node
                # a port's own node carries the net's name alone
                if match.group(1) in extraction.ports:
                    names[match.group(1)] = node.split("__")[0]
    return names


def with_nets_replaced(rc_lines, top, extraction, nets, keep):
    """The rc netlist with the given nets' resistors taken from Magic's full extraction.

    keep(a, b) says whether a resistor stays; the others are set to 1 mOhm.
    """
    start, end = subckt(rc_lines, top)
    names = renamed(rc_lines, top, extraction)
    root_of = {name: node.split(".")[0] for node, name in names.items()}
    name = lambda node: names.get(node, "u_" + node.replace(".", "_"))

    out = rc_lines[:start + 1]
    for line in rc_lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0].startswith("R") and root_of.get(fields[1]) in nets and root_of.get(fields[2]) in nets:
            continue
        out.append(line)
    for net in sorted(nets):
        for number, (a, b, value) in enumerate(extraction.resistors[net]):
            ohms = value if keep(a, b) else 1e-3
            out.append(f"Rfull_{net}_{number} {name(a)} {name(b)} {ohms:.6g}")
    return out + rc_lines[end:]


def simulate(bench, folder, cells):
    """ngspice on the bench's deck with the given cells, single-threaded; f3db in MHz."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    deck = (bench / "run.sp").read_text().replace(".control\n", ".control\nset num_threads=1\n", 1)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"wires_split: ngspice failed in {folder}")
    return f3db(folder)


def f3db(folder):
    data = read_wrdata(folder / "filter_ac.txt", 3, "frequency, real, imaginary")
    return f3db_hz(data[:, 0], data[:, 1] + 1j * data[:, 2]) / 1e6


def network_shorted(lines, top, where, area):
    """The rc netlist with every resistor inside the network's area shorted, its nodes merged."""
    start, end = subckt(lines, top)
    ports = set(lines[start].split()[2:])

    def position(node):
        match = re.fullmatch(r"(?:.*__)?(label\d+x|a_n?\d+_n?\d+)([tn]\d+)", node)
        return where.get(f"{match.group(1)}.{match.group(2)}") if match else None

    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    shorted = set()
    for number in range(start + 1, end):
        fields = lines[number].split()
        if not fields or not fields[0].startswith("R"):
            continue
        points = [position(node) for node in fields[1:3]]
        known = [point for point in points if point is not None]
        if known and all(inside(point, area) for point in known):
            shorted.add(number)
            first, second = find(fields[1]), find(fields[2])
            if first != second:
                if first in ports:
                    first, second = second, first
                parent[first] = second

    out = list(lines)
    for number in range(start + 1, end):
        fields = out[number].split()
        if not fields or fields[0][0] not in "RCX":
            continue
        if number in shorted:
            out[number] = "* " + out[number]
            continue
        count = 2 if fields[0][0] in "RC" else len(device_nodes(fields)[0])
        fields[1:1 + count] = [find(node) for node in fields[1:1 + count]]
        if fields[0].startswith("R") and fields[1] == fields[2]:
            out[number] = "* " + out[number]
            continue
        out[number] = " ".join(fields)
    return out, len(shorted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sakbb.wires_split")
    parser.add_argument("c_run", help="signoff sim --out folder of filter_ac with capacitance only")
    parser.add_argument("rc_run", help="the same with parasitics at rc")
    parser.add_argument("--top", required=True, help="the cell whose extraction holds the network")
    parser.add_argument("--gds", required=True)
    arguments = parser.parse_args(argv)

    c_run, rc_run, top = Path(arguments.c_run), Path(arguments.rc_run), arguments.top
    extraction = Extraction(rc_run / "cells" / top / "rc")
    area, heads = regions(arguments.gds, top)
    in_head = lambda node: any(inside(extraction.where.get(node), head) for head in heads)
    table = accounting(extraction, heads)
    nets = {row[0] for row in table}
    corners = [corner for corner in CORNERS if (rc_run / "spec" / "filter_ac" / corner).is_dir()]
    rc_lines = {corner: (rc_run / "spec" / "filter_ac" / corner / "cells.spice").read_text().splitlines()
                for corner in corners}
    names = renamed(rc_lines[corners[0]], top, extraction)
    label = {node.split(".")[0]: name.split("__")[0] for node, name in names.items() if "__" in name}

    print(f"Resistance that the signal crosses on each net of R1 and R2, from Magic's rc extraction of {top} (Ohm)")
    print(f"{'net':20s} {'pieces':>6s} {'heads':>8s} {'wiring':>8s}")
    for net, pieces, head, wiring in table:
        print(f"{label.get(net, net):20s} {pieces:6d} {head:8.2f} {wiring:8.2f}")
    print(f"{'total':20s} {'':6s} {sum(row[2] for row in table):8.2f} {sum(row[3] for row in table):8.2f}")
    print()

    base = {corner: f3db(c_run / "spec" / "filter_ac" / corner) for corner in corners}
    runs = defaultdict(dict)
    for corner in corners:
        bench = rc_run / "spec" / "filter_ac" / corner
        folder = rc_run / "split" / corner
        lines = rc_lines[corner]
        runs["rc as extracted"][corner] = f3db(bench)
        runs["rc, the nets of R1 and R2 in full"][corner] = simulate(
            bench, folder / "full", with_nets_replaced(lines, top, extraction, nets, lambda a, b: True))
        runs["rc, heads at 1 mOhm"][corner] = simulate(
            bench, folder / "no_heads", with_nets_replaced(lines, top, extraction, nets,
                                                           lambda a, b: not (in_head(a) and in_head(b))))
        runs["rc, the nets' wiring at 1 mOhm"][corner] = simulate(
            bench, folder / "no_wiring", with_nets_replaced(lines, top, extraction, nets,
                                                            lambda a, b: in_head(a) and in_head(b)))
        shorted, count = network_shorted(lines, top, extraction.where, area)
        runs[f"rc, every resistor of the network shorted ({count})"][corner] = simulate(
            bench, folder / "network_shorted", shorted)

    # The simulated rc netlist is a reduced form of Magic's, close but not exact: up to 0.003 %
    # apart at ss_cold, against shares of 0.1 % and more.
    for corner in corners:
        full, extracted = runs["rc, the nets of R1 and R2 in full"][corner], runs["rc as extracted"][corner]
        if abs(full - extracted) > 1e-4 * extracted:
            raise SystemExit(f"wires_split: the nets of R1 and R2 in full give {full} MHz at {corner}, "
                             f"not the {extracted} MHz of the rc netlist, so the nets were not carried over")

    print("filter_ac f3db (MHz), and its move against capacitance only (%)")
    print(f"{'run':46s} " + " ".join(f"{corner:>18s}" for corner in corners))
    print(f"{'capacitance only':46s} " + " ".join(f"{base[corner]:10.5f} {'':7s}" for corner in corners))
    for name, values in runs.items():
        moves = [100.0 * (values[corner] - base[corner]) / base[corner] for corner in corners]
        print(f"{name:46s} " + " ".join(f"{values[corner]:10.5f} {move:+7.3f}" for corner, move in zip(corners, moves)))
    print()
    print("Share of the move (%)")
    for corner in corners:
        heads_share = 100.0 * (runs["rc, the nets of R1 and R2 in full"][corner]
                               - runs["rc, heads at 1 mOhm"][corner]) / base[corner]
        wiring_share = 100.0 * (runs["rc, heads at 1 mOhm"][corner] - base[corner]) / base[corner]
        print(f"{corner:8s} heads {heads_share:+7.3f}  wiring {wiring_share:+7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
