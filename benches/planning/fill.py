#!/usr/bin/env python3
# Fill the @KEY@ fields of a deck template: fill.py TEMPLATE OUT KEY=VALUE ...
import re
import sys


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: fill.py TEMPLATE OUT KEY=VALUE ...")
    template, out = argv[1], argv[2]
    with open(template) as handle:
        text = handle.read()

    for pair in argv[3:]:
        key, separator, value = pair.partition("=")
        if not separator:
            sys.exit("fill.py: %s is not KEY=VALUE" % pair)
        text = text.replace("@%s@" % key, value)

    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        sys.exit("fill.py: unfilled fields in %s: %s" % (out, " ".join(left)))
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
