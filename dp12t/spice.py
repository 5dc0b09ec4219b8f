# SPICE netlist pieces shared by the readers
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"['{]?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*['}]?")

# Resistors above this are the leakage paths that Magic adds to floating metal, never wires.
OPEN_OHMS = 1e6


def number(word):
    """Return the value of a SPICE number with its scale, or raise ValueError."""
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is no number")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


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
