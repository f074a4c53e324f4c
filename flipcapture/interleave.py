"""Geometry check of the interleaved input pair of rx_dmc_sl_1."""

import argparse
import os
import sys

import klayout.db as db

from flipcapture import gdsread, netcheck
from flipcapture.gdsread import GdsError, point_text


class CheckFailed(Exception):
    pass


class Nets:
    """Flat connectivity of one cell on diffusion, GatPoly, Metal1 and Metal2."""

    def __init__(self, layout, cell):
        def region(layer):
            return gdsread.region(layout, cell, layer)

        activ = region(gdsread.ACTIV)
        poly = region(gdsread.GATPOLY)

        self.pieces = {
            "activ": gdsread.pieces(activ),
            "diffusion": gdsread.pieces(activ - poly),
            "poly": gdsread.pieces(poly),
            "gate": gdsread.pieces(activ & poly),
            "metal1": gdsread.pieces(region(gdsread.METAL1)),
            "metal2": gdsread.pieces(region(gdsread.METAL2)),
        }
        self.parent = {}

        for cut in gdsread.pieces(region(gdsread.CONT)):
            self.join(self.overlapping(cut, ("diffusion", "poly", "metal1")))
        for cut in gdsread.pieces(region(gdsread.VIA1)):
            self.join(self.overlapping(cut, ("metal1", "metal2")))

        # label names
        self.names = {}
        self.labels = {}
        for layer, conductor in ((gdsread.METAL1_TEXT, "metal1"), (gdsread.METAL2_TEXT, "metal2")):
            for name, point in gdsread.labels(layout, cell, layer):
                hits = [(conductor, i) for i, piece in enumerate(self.pieces[conductor]) if piece.inside(point)]
                if not hits:
                    raise CheckFailed("label %s at %s is on no %s shape" % (name, point_text(point), conductor.title()))
                for node in hits:
                    self.names.setdefault(self.find(node), set()).add(name)
                    self.labels.setdefault(name, set()).add(self.find(node))

    def overlapping(self, shape, layers):
        box = shape.bbox()
        nodes = []
        for layer in layers:
            for i, piece in enumerate(self.pieces[layer]):
                if piece.bbox().overlaps(box) and not (db.Region(piece) & db.Region(shape)).is_empty():
                    nodes.append((layer, i))
        return nodes

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        self.parent[node] = root
        return root

    def join(self, nodes):
        roots = [self.find(node) for node in nodes]
        for root in roots[1:]:
            self.parent[root] = roots[0]

    def net(self, layer, index):
        return self.find((layer, index))

    def net_of_label(self, name):
        nets = self.labels.get(name, set())
        if not nets:
            raise CheckFailed("no %s label" % name)
        if len(nets) > 1:
            raise CheckFailed("label %s is on %d separate nets" % (name, len(nets)))
        return nets.pop()

    def name(self, net):
        if net in self.names:
            return ",".join(sorted(self.names[net]))
        layer, index = net
        return "unnamed net at %s" % point_text(self.pieces[layer][index].bbox().p1)

    def diffusion_at(self, point):
        for i, piece in enumerate(self.pieces["diffusion"]):
            if piece.inside(point):
                return i
        return None


def expected_order(fingers):
    return ["Q1" if (i // 2) % 2 == 0 else "Q2" for i in range(2 * fingers)]


def check(path, cell_name, fingers):
    layout, cell = gdsread.read_cell(path, cell_name)
    nets = Nets(layout, cell)

    vref = nets.net_of_label("VREF")
    signal = nets.net_of_label("A")
    if vref == signal:
        raise CheckFailed("VREF and A are one net")

    # gate fingers of the pair
    devices = {vref: "Q1", signal: "Q2"}
    found = []
    for gate in nets.pieces["gate"]:
        poly = nets.overlapping(gate, ("poly",))[0]
        device = devices.get(nets.find(poly))
        if device:
            found.append((gate.bbox().center().x, device, gate))
    found.sort(key=lambda item: item[0])
    order = [device for _, device, _ in found]

    if not found:
        raise CheckFailed("no gate fingers on VREF or A")
    counts = (order.count("Q1"), order.count("Q2"))
    if counts != (fingers, fingers):
        raise CheckFailed("%d fingers of Q1 (VREF) and %d of Q2 (A), expected %d each" % (counts + (fingers,)))

    strips = {nets.overlapping(gate, ("activ",))[0] for _, _, gate in found}
    if len(strips) > 1:
        raise CheckFailed("the fingers lie on %d separate Activ strips" % len(strips))

    if order != expected_order(fingers):
        raise CheckFailed("finger order %s, expected %s" % (" ".join(order), " ".join(expected_order(fingers))))

    # diffusion on each side of every finger
    sides = []
    for number, (_, device, gate) in enumerate(found, 1):
        box = gate.bbox()
        if not gate.is_box():
            raise CheckFailed("finger %d (%s) at %s is not a rectangle" % (number, device, point_text(box.p1)))
        middle = box.center().y
        left = nets.diffusion_at(db.Point(box.left - 1, middle))
        right = nets.diffusion_at(db.Point(box.right + 1, middle))
        if left is None or right is None or left == right:
            raise CheckFailed("finger %d (%s) at %s does not split the strip into two diffusions" % (number, device, point_text(box.p1)))
        sides.append((left, right))

    for number in range(1, len(sides)):
        if sides[number - 1][1] != sides[number][0]:
            raise CheckFailed("fingers %d and %d do not share one diffusion" % (number, number + 1))

    # drains inside each pair, sources between pairs and at both ends
    roles = {"Q1 drain": set(), "Q2 drain": set(), "source": set()}
    for pair in range(0, len(found), 2):
        drain = sides[pair][1]
        roles[order[pair] + " drain"].add(nets.net("diffusion", drain))
        roles["source"].add(nets.net("diffusion", sides[pair][0]))
        roles["source"].add(nets.net("diffusion", sides[pair + 1][1]))

    for role, members in roles.items():
        if len(members) > 1:
            names = ", ".join(sorted(nets.name(net) for net in members))
            raise CheckFailed("%s diffusions are on %d nets (%s)" % (role, len(members), names))
    first, second, source = (roles[role].pop() for role in ("Q1 drain", "Q2 drain", "source"))

    for (a_role, a_net), (b_role, b_net) in (
        (("Q1 drains", first), ("Q2 drains", second)),
        (("sources", source), ("Q1 drains", first)),
        (("sources", source), ("Q2 drains", second)),
    ):
        if a_net == b_net:
            raise CheckFailed("%s and %s are one net (%s)" % (a_role, b_role, nets.name(a_net)))

    return "%d fingers each of Q1 (VREF) and Q2 (A) in drain-sharing pairs, drains on %s and %s, sources on %s" % (
        fingers, nets.name(first), nets.name(second), nets.name(source))


def schematic_fingers(path, cell):
    """Finger count of the pair in the schematic: the ng of the devices gated by VREF and by A."""
    try:
        _, body = netcheck.subcircuit(path, cell)
    except netcheck.NetlistError as error:
        raise CheckFailed("schematic %s: %s" % (path, error))
    counts = {}
    for words in body:
        if words[0][0].lower() not in "xm":
            continue
        try:
            nodes = netcheck.element_nodes(words)
        except netcheck.NetlistError as error:
            raise CheckFailed("schematic %s: %s" % (path, error))
        if len(nodes) < 4:
            continue
        gate = nodes[1].upper()
        if gate in ("VREF", "A"):
            ng = 1
            for word in words:
                key, _, value = word.partition("=")
                if key.lower() == "ng":
                    try:
                        ng = int(value)
                    except ValueError:
                        raise CheckFailed("schematic %s: %s has ng=%s, which is no whole number" % (path, words[0], value))
            if gate in counts:
                raise CheckFailed("schematic %s: more than one device is gated by %s" % (path, gate))
            counts[gate] = ng
    for gate in ("VREF", "A"):
        if gate not in counts:
            raise CheckFailed("schematic %s: no device is gated by %s" % (path, gate))
    if counts["VREF"] != counts["A"]:
        raise CheckFailed("schematic %s: Q1 (VREF) has %d fingers and Q2 (A) %d" % (path, counts["VREF"], counts["A"]))
    fingers = counts["VREF"]
    if fingers <= 0 or fingers % 2:
        raise CheckFailed("schematic %s: %d fingers a device, which do not come in pairs" % (path, fingers))
    return fingers


def finger_count(text):
    value = int(text)
    if value <= 0 or value % 2:
        raise argparse.ArgumentTypeError("must be an even number above zero, because fingers come in pairs")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flipcapture.interleave", description="Check the interleaved input pair of a receiver.")
    parser.add_argument("gds", help="GDS file, for example build/gds/rx_dmc_sl_1.gds")
    parser.add_argument("--cell", default="rx_dmc_sl_1", help="top cell (default rx_dmc_sl_1)")
    parser.add_argument("--fingers", type=finger_count, help="fingers per device (default: the ng of the schematic's pair)")
    parser.add_argument("--schematic", help="schematic that gives the finger count (default cells/CELL/CELL.spice)")
    args = parser.parse_args(argv)

    try:
        fingers = args.fingers
        if fingers is None:
            schematic = args.schematic or os.path.join("cells", args.cell, args.cell + ".spice")
            fingers = schematic_fingers(schematic, args.cell)
        summary = check(args.gds, args.cell, fingers)
    except (GdsError, CheckFailed) as error:
        print("interleave: FAIL %s in %s: %s" % (args.cell, args.gds, error))
        return 1

    print("interleave: ok %s in %s: %s" % (args.cell, args.gds, summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
