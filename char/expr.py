# ==========================================================================
#  expr.py : Liberty boolean expressions, parsed and evaluated
# ==========================================================================
import re


class ExprError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def tokens(text):
    out = []
    position = 0
    text = text.strip().strip('"')
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise ExprError(f"'{symbol}' is no Liberty operator in {text!r}")
            out.append(("op", symbol))
    return out


class Parser:
    """Precedence: ! and ' first, then ^, then & * or juxtaposition, then | +."""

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
            raise ExprError(f"empty expression {self.text!r}")
        tree = self.either()
        if self.index != len(self.items):
            raise ExprError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.factor()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.factor())
        return tree

    def factor(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.factor())
        elif (kind, value) == ("op", "("):
            tree = self.either()
            if self.take() != ("op", ")"):
                raise ExprError(f"unbalanced parenthesis in {self.text!r}")
        elif kind == "name":
            tree = ("pin", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise ExprError(f"unexpected {value!r} in {self.text!r}")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise ExprError(f"no value for pin {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def value(text, values):
    return evaluate(parse(text), values)


def minterm(pins, values):
    """A state as a Liberty condition: !A&B."""
    return "&".join(pin if values[pin] else "!" + pin for pin in pins)
