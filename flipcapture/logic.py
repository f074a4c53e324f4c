"""Liberty boolean expressions: parsing, evaluation and the arcs that a function implies."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class LogicError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", constant == "1"))
        elif symbol in "!&|^()'*+":
            found.append(("op", symbol))
        elif symbol.strip():
            raise LogicError("unexpected '%s' in '%s'" % (symbol, text))
    return found


class _Parser:
    # Liberty precedence: ' and ! bind tightest, then & (or * or a space), then ^, then | (or +)
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.index += 1
        return item

    def parse(self):
        if not self.items:
            raise LogicError("empty expression")
        tree = self.either()
        if self.index != len(self.items):
            raise LogicError("cannot read '%s' past token %d" % (self.text, self.index))
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                pass
            else:
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.either()
            if self.take() != ("op", ")"):
                raise LogicError("unbalanced parenthesis in '%s'" % self.text)
        elif kind == "name":
            tree = ("name", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise LogicError("cannot read '%s'" % self.text)
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def value(tree, assignment):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in assignment:
            raise LogicError("no value for %s" % tree[1])
        return bool(assignment[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not value(tree[1], assignment)
    left, right = value(tree[1], assignment), value(tree[2], assignment)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def evaluate(text, assignment):
    return value(parse(text), assignment)


def assignments(pins):
    """Every combination of pins, in a fixed order: the first pin is the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def state_name(assignment):
    """The when-string of one full assignment, pins in the order given."""
    return "&".join(pin if level else "!" + pin for pin, level in assignment.items())


def matching(text, pins):
    """The full assignments of pins for which the expression holds."""
    tree = parse(text)
    unknown = names(tree) - set(pins)
    if unknown:
        raise LogicError("'%s' names %s, which is not an input" % (text, ", ".join(sorted(unknown))))
    return [assignment for assignment in assignments(pins) if value(tree, assignment)]


def arcs(function, inputs):
    """(input, sense, side states) for each input that the function depends on."""
    tree = parse(function)
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        sides, senses = [], set()
        for side in assignments(others):
            low = value(tree, dict(side, **{pin: 0}))
            high = value(tree, dict(side, **{pin: 1}))
            if low != high:
                sides.append(side)
                senses.add("positive_unate" if high else "negative_unate")
        if sides:
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append((pin, sense, sides))
    return found
