"""Rail table of a drawn cell: each rail solved as a resistor network at its branch currents."""

import numpy

# Electromigration ratings at 90 C (A a cut, A/um) and resistances (ohm a cut, ohm/sq)
RATING = {"mcon": 0.36e-3, "via": 0.29e-3, "via2": 0.48e-3, "via3": 0.48e-3,
          "met1": 2.8e-3, "met2": 2.8e-3, "met3": 6.8e-3, "met4": 6.8e-3}
OHMS = {"mcon": 9.3, "via": 9.0, "via2": 3.41, "via3": 3.41,
        "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}


class Network:
    """Resistor network of one rail, solved for its currents and drops."""

    def __init__(self):
        self.nodes = {}
        self.wires = []       # (a, b, ohms, element)
        self.sources = {}

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def wire(self, a, b, ohms, element):
        self.wires.append((self.node(a), self.node(b), ohms, element))

    def inject(self, key, amps):
        index = self.node(key)
        self.sources[index] = self.sources.get(index, 0.0) + amps

    def solve(self, reference):
        count = len(self.nodes)
        matrix = numpy.zeros((count, count))
        for a, b, ohms, _ in self.wires:
            g = 1.0 / ohms
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        rhs = numpy.zeros(count)
        for index, amps in self.sources.items():
            rhs[index] = amps
        ground = self.node(reference)
        keep = [i for i in range(count) if i != ground]
        voltage = numpy.zeros(count)
        voltage[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], rhs[keep])
        currents = [(element, abs(voltage[a] - voltage[b]) / ohms) for a, b, ohms, element in self.wires]
        return voltage, currents


class Element:
    """One rail or via array of the rail table."""

    def __init__(self, net, name, layer, size, count=1):
        self.net, self.name, self.layer, self.size, self.count = net, name, layer, size, count

    def share(self, amps):
        if self.layer in ("met1", "met2", "met3", "met4"):
            return amps / (self.size / 1000 * RATING[self.layer])
        return amps / self.count / RATING[self.layer]


def rail_table(drawing, bus_x, bus_width, right_x, port_y, straps, strap_cuts, strap_width):
    """Currents, shares of the rating and drops at ff_hot, solved on the drawn rails."""
    nets = ("vss", "vdd", "out", "x1_tail", "out1", "x1_d2", "x1_s3", "x1_s4", "x2_x")
    rows = []
    worst = {}
    tied = []
    for net in nets:
        network = Network()
        elements = {}

        def element(key, *args, **kwargs):
            return elements.setdefault(key, Element(net, *args, **kwargs))

        bus_nodes = []
        ties = []
        for index, entry in enumerate(t for t in drawing.tracks if t["net"] == net and t["taps"]):
            name = f"{entry['row']} track"
            track = element(("track", entry["row"]), f"{name}, met2", "met2", entry["width"])
            tie = entry.get("tie")
            points = sorted({t["x"] for t in entry["taps"]} | {x for x, _ in entry["feeds"].values()}
                            | ({tie["x"]} if tie else set()))
            for a, b in zip(points, points[1:]):
                network.wire((index, a), (index, b), OHMS["met2"] * (b - a) / entry["width"], track)
            if tie:
                network.inject((index, tie["x"]), tie["amps"])
                ties.append((index, entry))
            for tap in entry["taps"]:
                device = tap["device"]
                if tap["amps"] == 0:
                    continue
                key = (index, "device", tap["x"])
                via = element(("via", device), f"{device} to its {entry['row']} track, via", "via", 0, tap["vias"])
                if tap["strip"] is not None:
                    strip = tap["strip"]
                    metal = element(("strip", device), f"{device} strips, met1", "met1", strip.width())
                    mcon = element(("mcon", device), f"{device} strips, mcon", "mcon", 0, tap["mcons"])
                    mid = (index, "strip", tap["x"])
                    network.wire(key, mid, OHMS["mcon"] / tap["mcons"], mcon)
                    network.wire(mid, (index, "top", tap["x"]), OHMS["met1"] * strip.height() / 2 / strip.width(), metal)
                    network.wire((index, "top", tap["x"]), (index, tap["x"]), OHMS["via"] / tap["vias"], via)
                else:
                    mcon = element(("mcon", device), f"{device} end pads, mcon", "mcon", 0, tap["mcons"])
                    mid = (index, "pad", tap["x"])
                    network.wire(key, mid, OHMS["mcon"] / tap["mcons"], mcon)
                    network.wire(mid, (index, tap["x"]), OHMS["via"] / tap["vias"], via)
                network.inject(key, tap["amps"])
            for side, (x, cuts) in entry["feeds"].items():
                via2 = element(("via2", entry["row"], side), f"{entry['row']} track to {side} bus, via2", "via2", 0, cuts)
                bus_node = (side, entry["y"])
                network.wire((index, x), bus_node, OHMS["via2"] / cuts, via2)
                bus_nodes.append((side, entry["y"]))

        # buses between their junctions, and the met4 straps joining the rail buses
        for side in ("left", "right"):
            ys = sorted({y for s, y in bus_nodes if s == side} | ({port_y[net]} if side == "left" and bus_nodes else set()))
            if net in straps:
                ys = sorted(set(ys) | {straps[net]})
            if len(ys) < 2:
                continue
            width = bus_width[net] if side == "left" else 2000
            bus = element(("bus", side), f"{side} bus, met3", "met3", width)
            for a, b in zip(ys, ys[1:]):
                network.wire((side, a), (side, b), OHMS["met3"] * (b - a) / width, bus)
        if net in straps:
            sy = straps[net]
            cuts = strap_cuts[net]
            strap = element(("strap",), "strap between the buses, met4", "met4", strap_width)
            left_via = element(("via3", "left"), "strap to left bus, via3", "via3", 0, cuts[0])
            right_via = element(("via3", "right"), "strap to right bus, via3", "via3", 0, cuts[1])
            network.wire(("left", sy), ("strap", "left"), OHMS["via3"] / cuts[0], left_via)
            length = right_x[net] - bus_x[net]
            network.wire(("strap", "left"), ("strap", "right"), OHMS["met4"] * length / strap_width, strap)
            network.wire(("strap", "right"), ("right", sy), OHMS["via3"] / cuts[1], right_via)

        if bus_nodes:
            port = ("left", port_y[net])
            network.inject(port, -sum(network.sources.values()))
        else:
            port = next(iter(network.nodes))
        voltage, currents = network.solve(port)
        peak = {}
        for item, amps in currents:
            peak[id(item)] = max(peak.get(id(item), 0.0), amps)
        total = sum(abs(a) for k, a in network.sources.items() if a > 0)
        for index, entry in ties:
            tie = voltage[network.node((index, entry["tie"]["x"]))]
            sources = [voltage[network.node((index, "device", tap["x"]))] for tap in entry["taps"] if tap["amps"]]
            tied.append((net, entry, 1000 * max(abs(v - tie) for v in sources)))
        drop = 1000 * (voltage.max() - voltage.min())
        worst[net] = (total, drop)
        for item in elements.values():
            amps = peak.get(id(item), 0.0)
            if item.name.endswith(("track, met2", "bus, met3")):
                touched = [v for a, b, _, e in network.wires if e is item for v in (voltage[a], voltage[b])]
                item_drop = 1000 * (max(touched) - min(touched))
            else:
                item_drop = 1000 * max(abs(voltage[a] - voltage[b]) for a, b, _, e in network.wires if e is item)
            size = f"{item.size / 1000:.2f} um" if item.layer.startswith("met") else f"{item.count} cuts"
            rows.append((net, item.name, f"{amps * 1e6:.1f}", size, f"{100 * item.share(amps):.0f}",
                         f"{item_drop:.3f}"))
    lines = [
        ".. Generated by 'make rails' (layout/sakbb_ota.py --rails) from the drawn shapes.",
        "",
        "Branch currents at ff_hot (1.98 V, 85 C) are from the bench opamp_currents on the schematic",
        "(runs/currents.txt). Each rail is solved as a resistor network from the drawn shapes. The",
        "share is the peak current of the element against the kit's rating at 90 C (per cut for a",
        "via array, per um of width for a rail), and the limit is 50%.",
        "",
    ]
    header = ("Net", "Rail or via array", "Peak current (uA)", "Width or cuts", "Share of rating (%)",
              "Drop (mV)")
    body = [header] + rows
    widths = [max(len(str(r[i])) for r in body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines.append(rule)
    lines.append("  ".join(str(h).ljust(w) for h, w in zip(header, widths)))
    lines.append(rule)
    for r in rows:
        lines.append("  ".join(str(v).ljust(w) for v, w in zip(r, widths)))
    lines.append(rule)
    lines += ["", "The drop is the largest difference of potential on the net, from its port or between",
              "its devices, with the mcon, the device strips, the vias, the tracks and the buses in series.", ""]
    header = ("Net", "Current (uA)", "Drop end to end (mV)")
    widths = [7, 12, 20]
    rule = "  ".join("=" * w for w in widths)
    lines += [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    for net, (total, drop) in worst.items():
        lines.append("  ".join(v.ljust(w) for v, w in zip((net, f"{total * 1e6:.1f}", f"{drop:.2f}"), widths)))
    lines += [rule, ""]
    for net, entry, drop in tied:
        lines += [f"The bias generator's diode returns its {entry['tie']['amps'] * 1e6:.1f} uA onto the {entry['row']} "
                  f"track on {net} at the core's left edge,",
                  f"where the macro ties it. Every source on that track lies within {drop:.3f} mV of the tie.", ""]
    return "\n".join(lines)
