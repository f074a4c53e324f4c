"""Reading a Liberty file with liberty-parser."""


class LibertyFileError(Exception):
    pass


def parse(path):
    from liberty.parser import parse_liberty
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise LibertyFileError("cannot read %s (%s)" % (path, error.strerror))
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyFileError("liberty-parser cannot read %s: %s" % (path, error))


def table_arrays(table):
    """(index_1, index_2, values) of a two-index table, as floats; values must be index_1 by index_2."""
    try:
        slews = [float(value) for value in table.get_array("index_1")[0]]
        loads = [float(value) for value in table.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in table.get_array("values")]
    except Exception as error:
        raise LibertyFileError("cannot read the table (%s)" % error)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyFileError("the values are not %d by %d" % (len(slews), len(loads)))
    return slews, loads, values
