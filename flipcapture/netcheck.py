"""Check that an extracted netlist keeps the internal nets of the cell's schematic by name.

The benches probe internal nodes (xdut.n1, xdut.n2, ...), so a layout whose extraction renames or
merges one of them would leave a bench measuring nothing. SPICE names are compared without case.
"""

import argparse
import os
import sys

from flipcapture import spice


class NetlistError(Exception):
    pass


def subcircuit(path, cell):
    """Ports and body lines, split into words, of subcircuit cell in the file at path."""
    if not os.path.isfile(path):
        raise NetlistError("file not found")
    with open(path, errors="replace") as handle:
        text = handle.read()
    try:
        ports, body = spice.subcircuit(text, cell)
    except spice.SpiceError as error:
        raise NetlistError(str(error))
    return ports, [line.split() for line in body]


def element_nodes(words):
    """Nodes of one element line: X (up to the model or subcircuit name), M, C, R, D."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        if len(nodes) < 2:
            raise NetlistError("element %s has no nodes" % words[0])
        return nodes[:-1]
    counts = {"m": 4, "c": 2, "r": 2, "d": 2}
    if kind not in counts:
        raise NetlistError("element %s of an unknown kind" % words[0])
    if len(words) < counts[kind] + 2:
        raise NetlistError("element %s has too few fields" % words[0])
    return words[1:1 + counts[kind]]


def nets(path, cell):
    ports, body = subcircuit(path, cell)
    found = set()
    for words in body:
        if words[0].startswith("."):
            raise NetlistError("unexpected %s inside subcircuit %s" % (words[0], cell))
        found.update(node.lower() for node in element_nodes(words))
    if not found:
        raise NetlistError("subcircuit %s has no elements" % cell)
    return [port.lower() for port in ports], found


def internal_nets(path, cell):
    ports, found = nets(path, cell)
    return sorted(found - set(ports))


def check(extracted, schematic, cell):
    try:
        expected = internal_nets(schematic, cell)
    except NetlistError as error:
        raise NetlistError("schematic %s: %s" % (schematic, error))
    try:
        _, found = nets(extracted, cell)
    except NetlistError as error:
        raise NetlistError("extracted netlist %s: %s" % (extracted, error))
    missing = [net.upper() for net in expected if net not in found]
    if missing:
        raise NetlistError("extracted netlist %s has no net %s of the schematic" % (extracted, ", ".join(missing)))
    return [net.upper() for net in expected]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flipcapture.netcheck", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", help="extracted netlist, for example build/extracted/rx_dmc_sl_1.spice")
    parser.add_argument("--schematic", help="schematic (default cells/CELL/CELL.spice)")
    parser.add_argument("--cell", default="rx_dmc_sl_1")
    args = parser.parse_args(argv)
    schematic = args.schematic or os.path.join("cells", args.cell, args.cell + ".spice")
    try:
        kept = check(args.extracted, schematic, args.cell)
    except NetlistError as error:
        print("netcheck: FAIL %s: %s" % (args.cell, error))
        return 1
    print("netcheck: ok %s: %s keeps %s" % (args.cell, args.extracted, " ".join(kept)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
