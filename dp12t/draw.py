# klayout.db transistor rows and wiring
from collections import namedtuple

import klayout.db as db

from dp12t import finish, template as t

# row geometry, nm
GATE_PITCH = 510
GATE_LENGTH = 130
GATE_END = 180
STRIP_END = 405
STRIP_SPACE = 210
WIRE = 160
PAD_END = 50
POLY_PAD = 300
SUPPLY_CONTACT = 150

# Where a strip changes width, the wider gate's diffusion runs 230 nm past its
# gate edge (Act.c), 40 nm beyond the shared junction.
STEP_TO_GATE = GATE_LENGTH // 2 + 230

Gate = namedtuple("Gate", "net n_width p_width n_name p_name")
Junction = namedtuple("Junction", "n_net p_net")


class Strip:
    """A row of gates sharing one NMOS and one PMOS diffusion."""

    def __init__(self, left, gates, junctions):
        if len(junctions) != len(gates) + 1:
            raise ValueError("a strip needs one junction more than it has gates")
        self.left = left
        self.gates = gates
        self.junctions = junctions

    def gate_x(self, index):
        return self.left + STRIP_END + index * GATE_PITCH

    def junction_x(self, index):
        return self.gate_x(index) - GATE_PITCH // 2

    @property
    def right(self):
        return self.gate_x(len(self.gates) - 1) + STRIP_END


def next_strip_left(strip):
    return strip.right + STRIP_SPACE


def draw_strip(cell, strip):
    """Draw a strip's diffusion and gate poly, stepping the width between gates of different sizes."""
    nmos_bottom = t.NMOS_BAND[0]
    pmos_top = t.PMOS_BAND[1]
    last = len(strip.gates) - 1
    nmos = db.Region()
    pmos = db.Region()
    for index, gate in enumerate(strip.gates):
        x = strip.gate_x(index)
        left = x - (STRIP_END if index == 0 else STEP_TO_GATE)
        right = x + (STRIP_END if index == last else STEP_TO_GATE)
        nmos.insert(db.Box(left, nmos_bottom, right, nmos_bottom + gate.n_width))
        pmos.insert(db.Box(left, pmos_top - gate.p_width, right, pmos_top))
        half = GATE_LENGTH // 2
        t.box(cell, t.GATPOLY, x - half, nmos_bottom - GATE_END, x + half, pmos_top + GATE_END)
    activ = cell.shapes(t.layer(cell.layout(), t.ACTIV))
    activ.insert((nmos + pmos).merged())


def hwire(cell, x1, x2, y):
    """Draw a horizontal Metal1 wire between two centre points, with square ends."""
    half = WIRE // 2
    t.box(cell, t.METAL1, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vwire(cell, x, y1, y2):
    """Draw a vertical Metal1 wire between two centre points, with square ends."""
    half = WIRE // 2
    t.box(cell, t.METAL1, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def contact(cell, x, y, along="x"):
    """Draw a contact with a Metal1 pad whose end caps lie along x or y, or with no pad."""
    t.draw_contact(cell, x, y)
    half = t.CONT_SIZE // 2
    if along is None:
        return
    reach = half + PAD_END
    if along == "x":
        t.box(cell, t.METAL1, x - reach, y - half, x + reach, y + half)
    else:
        t.box(cell, t.METAL1, x - half, y - reach, x + half, y + reach)


def poly_contact(cell, x, y, along="x"):
    """Draw a gate contact on its poly pad."""
    half = POLY_PAD // 2
    t.box(cell, t.GATPOLY, x - half, y - half, x + half, y + half)
    contact(cell, x, y, along)


def vss_tap(cell, x):
    """Draw a diffusion contact strapped down to the VSS rail."""
    y = t.NMOS_BAND[0] + SUPPLY_CONTACT
    t.draw_contact(cell, x, y)
    reach = t.CONT_SIZE // 2 + PAD_END
    t.box(cell, t.METAL1, x - reach, 0, x + reach, y + t.CONT_SIZE // 2)


def vdd_tap(cell, x):
    """Draw a diffusion contact strapped up to the VDD rail."""
    y = t.PMOS_BAND[1] - SUPPLY_CONTACT
    t.draw_contact(cell, x, y)
    reach = t.CONT_SIZE // 2 + PAD_END
    t.box(cell, t.METAL1, x - reach, y - t.CONT_SIZE // 2, x + reach, t.ROW_HEIGHT)


def supply_taps(cell, strip):
    """Strap every VSS and VDD junction of a strip to its rail."""
    for index, junction in enumerate(strip.junctions):
        x = strip.junction_x(index)
        if junction.n_net == "VSS":
            vss_tap(cell, x)
        if junction.p_net == "VDD":
            vdd_tap(cell, x)


def draw_pins(cell, pins):
    """Draw each pin's bar on its Metal1 track, reaching the Metal2 tracks given."""
    for name, (track, first_m2, last_m2) in pins.items():
        bar = finish.pin_bar(track, first_m2, last_m2)
        t.draw_pin(cell, name, bar.left, bar.bottom, bar.right, bar.top)


def merge_metal1(cell):
    metal1 = t.layer(cell.layout(), t.METAL1)
    merged = db.Region(cell.shapes(metal1)).merged()
    cell.shapes(metal1).clear()
    cell.shapes(metal1).insert(merged)


def layout_netlist(name, ports, strips):
    """Return the drawn transistors as a SPICE subcircuit with nmos and pmos models."""
    lines = [f".SUBCKT {name} {' '.join(ports)}"]
    for strip in strips:
        for index, gate in enumerate(strip.gates):
            left, right = strip.junctions[index], strip.junctions[index + 1]
            lines.append(
                f"M{gate.n_name} {left.n_net} {gate.net} {right.n_net} VSS nmos W={gate.n_width / 1000:g}u L=0.13u"
            )
            lines.append(
                f"M{gate.p_name} {left.p_net} {gate.net} {right.p_net} VDD pmos W={gate.p_width / 1000:g}u L=0.13u"
            )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
