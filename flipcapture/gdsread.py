"""Reading helpers shared by the GDS checks and writers."""

import os

import klayout.db as db

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PR_BOUNDARY = (189, 4)


class GdsError(Exception):
    pass


def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise GdsError("file not found")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GdsError("not a readable GDS (%s)" % str(error).split(" in Layout.read")[0])

    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise GdsError("no cell %s (top cells: %s)" % (cell_name, names))
    return layout, cell


def region(layout, cell, layer, own=False):
    """Shapes on layer flattened through cell, or only cell's own shapes if own is set."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if own:
        return db.Region(cell.shapes(index))
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer):
    """Return (string, Point) for every text on layer, flattened through cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return [(text.string, text.position()) for text in texts.each()]


def pieces(region_):
    return list(region_.merged().each())


def um(value):
    return "%.3f" % (value * DBU)


def point_text(point):
    return "(%s, %s)" % (um(point.x), um(point.y))
