# SPICE netlist pieces shared by the readers
import math
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"['{]?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*['}]?")

# Resistors above this are the leakage paths that Magic adds to floating metal, never wires.
OPEN_OHMS = 1e6

# transistor parameters the readers understand
SIZES = ("w", "l")
GEOMETRY = ("ad", "as", "pd", "ps")
COUNTS = ("m", "ng")
FLAGS = ("pre_layout",)

# A size over 1 mm is a lost scale, such as W=0.7 meant as 0.7 um.
LARGEST_SIZE = 1e-3


def number(word):
    """Return the value of a SPICE number with its scale, or raise ValueError."""
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is no number")
    value = float(match[1]) * SCALES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{word!r} is no finite number")
    return value


def element_value(word):
    """Return the value of a resistor or capacitor, or raise ValueError unless it is above zero."""
    value = number(word)
    if value <= 0:
        raise ValueError(f"{word} is not above zero")
    return value


def split_card(line):
    """Return the positional words of a card and its name=value parameters, names in lower case."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    if any("=" not in word for word in words[len(positional):]):
        raise ValueError("parameter before a node or model")
    parameters = {}
    for word in words[len(positional):]:
        name, _, value = word.partition("=")
        if not name:
            raise ValueError(f"'{word}' has no parameter name")
        if name.lower() in parameters:
            raise ValueError(f"parameter {name} is given twice")
        parameters[name.lower()] = value
    return positional, parameters


def transistor_sizes(parameters):
    """Return w and l in metres and the multiplier m of a transistor's parameters.

    Raise ValueError on a parameter that is unknown, has no value or holds what it cannot."""
    unknown = sorted(set(parameters) - set(SIZES + GEOMETRY + COUNTS + FLAGS))
    if unknown:
        raise ValueError(f"unknown parameter {unknown[0]}")
    values = {"m": 1, "ng": 1}
    for name, text in parameters.items():
        if not text or "=" in text:
            raise ValueError(f"{name.upper()} has no value")
        if name in COUNTS:
            if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
                raise ValueError(f"{name}={text} is not a positive whole number")
            values[name] = int(text)
        elif name in FLAGS:
            if text not in ("0", "1"):
                raise ValueError(f"{name}={text} is neither 0 nor 1")
        else:
            try:
                value = number(text)
            except ValueError:
                raise ValueError(f"{name.upper()}={text} is not a number with a unit") from None
            if name in SIZES and not 0 < value <= LARGEST_SIZE:
                raise ValueError(f"{name.upper()}={text} is not a size between 0 and {LARGEST_SIZE * 1e6:g} um")
            if value < 0:
                raise ValueError(f"{name.upper()}={text} is negative")
            values[name] = value
    missing = [name for name in SIZES if name not in values]
    if missing:
        raise ValueError(f"no {missing[0].upper()}")
    return values


def logical_lines(text):
    """Return (line number, card) for every card, continuation lines joined, comments dropped."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {count}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


class CardError(ValueError):
    """A fault of a netlist, at a card's line number or, where line is None, of the whole file."""

    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


def subckt(cards, cell):
    """Return the ports of cell's .subckt, or None where it has none, and its cards as (line number, card).

    Every .subckt must close with its own .ends before the next opens, and a card outside any .subckt is refused."""
    ports, found, current = None, [], None
    for count, line in cards:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            words = re.sub(r"\s*=\s*", "=", line).split()
            if current is not None:
                raise CardError(count, f".subckt inside .subckt {current}")
            if len(words) < 2:
                raise CardError(count, ".subckt without a name")
            current = words[1]
            seen = set()
            for port in words[2:]:
                if "=" in port:
                    raise CardError(count, f".subckt {current} has parameter {port}, which the reader does not take")
                if port in seen:
                    raise CardError(count, f".subckt {current} names port {port} twice")
                seen.add(port)
            if current == cell:
                if ports is not None:
                    raise CardError(count, f"a second .subckt {cell}")
                ports = words[2:]
        elif head == ".ends":
            if current is None:
                raise CardError(count, ".ends without .subckt")
            if len(words) > 1 and words[1] != current:
                raise CardError(count, f".ends {words[1]} closes .subckt {current}")
            current = None
        elif head == ".end":
            break
        elif current is None:
            raise CardError(count, f"{line[:60]!r} outside a .subckt")
        elif current == cell:
            found.append((count, line))
    if current is not None:
        raise CardError(None, f".subckt {current} has no .ends")
    return ports, found


class Groups:
    """Union-find over node names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)
