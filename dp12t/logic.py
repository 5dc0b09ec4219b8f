# Liberty boolean functions
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^*+()']))")


class ExpressionError(Exception):
    pass


def tokens(text):
    found, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise ExpressionError(f"cannot read {text!r} at {text[at:]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        at = match.end()
    return found


class Parser:
    # OpenSTA's precedence: | and + lowest, then & and *, then ^, then ! and '
    def __init__(self, text):
        self.text, self.items, self.at = text, tokens(text), 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, wanted=None):
        item = self.peek()
        if item is None or (wanted and item != wanted):
            raise ExpressionError(f"{self.text!r}: expected {wanted or 'more'}, found {item or 'the end'}")
        self.at += 1
        return item

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise ExpressionError(f"{self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            tree = ("!", self.unary())
        else:
            tree = self.atom()
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree

    def atom(self):
        item = self.take()
        if item == "(":
            tree = self.either()
            self.take(")")
            return tree
        if item in ("0", "1"):
            return ("const", int(item))
        if re.fullmatch(r"[A-Za-z_]\w*", item):
            return ("pin", item)
        raise ExpressionError(f"{self.text!r}: unexpected {item!r}")


def parse(text):
    return Parser(text).parse()


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExpressionError(f"no level for pin {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    """The expression in Verilog, fully bracketed."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def output_level(cell, output, levels):
    """0, 1 or 'z' for an output of a cell-table entry at a full input state."""
    off = cell.three_state.get(output)
    if off and evaluate(parse(off), levels):
        return "z"
    return evaluate(parse(cell.functions[output]), levels)


def states(pins):
    """Every assignment of 0 and 1 to the pins, in counting order with the first pin most significant."""
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def condition(levels):
    """A Liberty when string for a state, such as !B&CI."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def check_cell(cell):
    """Fail on a function or three-state condition that names a pin the cell lacks."""
    for output in cell.outputs:
        if output not in cell.functions:
            raise ExpressionError(f"{cell.name}: output {output} has no function")
        for text in (cell.functions[output], cell.three_state.get(output, "0")):
            unknown = pins_of(parse(text)) - set(cell.inputs)
            if unknown:
                raise ExpressionError(f"{cell.name}: {text!r} names {', '.join(sorted(unknown))}, which is no input")
