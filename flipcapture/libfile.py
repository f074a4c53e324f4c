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
