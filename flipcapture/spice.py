"""Reading one subcircuit from SPICE text, shared by the netlist checks and the offset budget."""


class SpiceError(Exception):
    pass


def logical_lines(text):
    """Statements of SPICE text: continuations joined, comment lines and inline $ or ; comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and body statements of subcircuit cell, its name compared without case."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SpiceError(".subckt line with no name")
            # a definition inside the cell's own would be read as part of its body, and its .ends as the cell's
            if inside:
                raise SpiceError("subcircuit %s holds a nested .subckt %s" % (cell, words[1]))
            if words[1].lower() == cell.lower():
                if ports is not None:
                    raise SpiceError("subcircuit %s is defined twice" % cell)
                ports, inside = words[2:], True
                continue
        if inside:
            if keyword == ".ends":
                inside = False
            else:
                body.append(line)
    if ports is None:
        raise SpiceError("no subcircuit %s" % cell)
    if inside:
        raise SpiceError("subcircuit %s has no .ends" % cell)
    return ports, body
