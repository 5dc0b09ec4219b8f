# FA_X2 mirror full adder
from dp12t import draw as drawing, finish, template as t
from dp12t.draw import Gate, Junction

GENERATOR = "klayout.db"
WIDTH_SITES = 20

# transistor widths (NMOS, PMOS), nm
CARRY = (1200, 1600)
SUM = (740, 1120)

# left strip, the CO inverter and the carry stage reversed
LEFT_GATES = [
    Gate("CON", *SUM, "N13", "P13"),
    Gate("CON", *SUM, "N14", "P14"),
    Gate("B", *CARRY, "N5", "P5"),
    Gate("A", *CARRY, "N4", "P4"),
    Gate("CI", *CARRY, "N1", "P1"),
    Gate("A", *CARRY, "N2", "P2"),
    Gate("B", *CARRY, "N3", "P3"),
]
LEFT_JUNCTIONS = [
    Junction("VSS", "VDD"),
    Junction("CO", "CO"),
    Junction("VSS", "VDD"),
    Junction("n_ab", "p_ab"),
    Junction("CON", "CON"),
    Junction("n_ci", "p_ci"),
    Junction("VSS", "VDD"),
    Junction("n_ci", "p_ci"),
]

# right strip, the sum stage and the S inverter
RIGHT_GATES = [
    Gate("CI", *SUM, "N9", "P9"),
    Gate("B", *SUM, "N8", "P8"),
    Gate("A", *SUM, "N7", "P7"),
    Gate("CON", *SUM, "N6", "P6"),
    Gate("A", *SUM, "N10", "P10"),
    Gate("B", *SUM, "N11", "P11"),
    Gate("CI", *SUM, "N12", "P12"),
    Gate("SN", *SUM, "N15", "P15"),
    Gate("SN", *SUM, "N16", "P16"),
]
RIGHT_JUNCTIONS = [
    Junction("VSS", "VDD"),
    Junction("n_con", "p_con"),
    Junction("VSS", "VDD"),
    Junction("n_con", "p_con"),
    Junction("SN", "SN"),
    Junction("n_sum_a", "p_sum_a"),
    Junction("n_sum_ab", "p_sum_ab"),
    Junction("VSS", "VDD"),
    Junction("S", "S"),
    Junction("VSS", "VDD"),
]

# diffusion centred in the cell
LEFT_EDGE = 315
LEFT = drawing.Strip(LEFT_EDGE, LEFT_GATES, LEFT_JUNCTIONS)
RIGHT = drawing.Strip(drawing.next_strip_left(LEFT), RIGHT_GATES, RIGHT_JUNCTIONS)

# drawn devices as a layout netlist, for the finger check against the CDL
NETLIST = drawing.layout_netlist("FA_X2", ["A", "B", "CI", "CO", "S", "VDD", "VSS"], [LEFT, RIGHT])

# wiring levels (y, nm)
N_SIGNAL = 990
N_CON = 1330
P_SIGNAL = 4070
P_OUTPUT = 3730
P_CON = 3150
GATE_LOW = 1500
GATE_HIGH = 3150
CARRY_BUS = {"CI": 1960, "A": 2300, "B": 2640}
SUM_BUS = {"CI": 2100, "A": 2520, "B": 2940}
BRIDGE = 2300

# pin bars: Metal1 track, first and last Metal2 track reached
PINS = {
    "A": (4, 12, 13),
    "B": (5, 14, 15),
    "CI": (3, 10, 11),
    "CO": (4, 0, 1),
    "S": (4, 18, 19),
}


def widen_gate(cell, x, bottom, top, left=150, right=150):
    """Widen a gate's poly between its two contacts, which join the drains of the gate's own net."""
    t.box(cell, t.GATPOLY, x - left, bottom, x + right, top)


def draw(layout):
    width = WIDTH_SITES * t.SITE_WIDTH
    cell = layout.create_cell("FA_X2")
    t.draw_frame(cell, width)
    for strip in (LEFT, RIGHT):
        drawing.draw_strip(cell, strip)
        drawing.supply_taps(cell, strip)

    g = LEFT.gate_x
    j = LEFT.junction_x
    h = RIGHT.gate_x
    k = RIGHT.junction_x

    # join CO at the cell's left end
    drawing.contact(cell, j(1), N_SIGNAL)
    drawing.contact(cell, j(1), P_OUTPUT)
    drawing.hwire(cell, j(0), j(1), N_SIGNAL)
    drawing.hwire(cell, j(0), j(1), P_OUTPUT)
    drawing.vwire(cell, j(0), N_SIGNAL, P_OUTPUT)
    t.box(cell, t.GATPOLY, g(0), BRIDGE - 80, g(1), BRIDGE + 80)

    # Join the CON drains through the CO inverter's gate poly, because the input
    # buses leave no room for a Metal1 strap across the carry stage. The contacts
    # sit 20 nm left of the gate, which keeps Gat.d to the wider carry diffusion.
    con_x = g(1) - 20
    drawing.poly_contact(cell, con_x, GATE_LOW, along="y")
    drawing.poly_contact(cell, con_x, GATE_HIGH)
    widen_gate(cell, g(1), GATE_LOW, GATE_HIGH, left=170, right=110)
    drawing.contact(cell, j(4), N_CON)
    drawing.contact(cell, j(4), P_CON)
    drawing.hwire(cell, con_x, h(3), N_CON)
    drawing.vwire(cell, con_x, N_CON, GATE_LOW)
    drawing.hwire(cell, con_x, j(4), P_CON)
    drawing.poly_contact(cell, h(3), GATE_LOW, along="y")
    drawing.vwire(cell, h(3), N_CON, GATE_LOW)

    # bridge n_ci, p_ci, n_con and p_con over their supply junctions
    for strip, first, last, y in ((LEFT, 5, 7, N_SIGNAL), (LEFT, 5, 7, P_SIGNAL), (RIGHT, 1, 3, N_SIGNAL), (RIGHT, 1, 3, P_SIGNAL)):
        drawing.contact(cell, strip.junction_x(first), y)
        drawing.contact(cell, strip.junction_x(last), y)
        drawing.hwire(cell, strip.junction_x(first), strip.junction_x(last), y)

    # join the SN drains through the S inverter's gate poly
    drawing.contact(cell, k(4), N_SIGNAL)
    drawing.contact(cell, k(4), P_SIGNAL)
    drawing.hwire(cell, k(4), k(7), N_SIGNAL)
    drawing.hwire(cell, k(4), k(7), P_SIGNAL)
    drawing.vwire(cell, k(7), N_SIGNAL, GATE_LOW)
    drawing.vwire(cell, k(7), P_SIGNAL, GATE_HIGH)
    drawing.hwire(cell, k(7), h(7), GATE_LOW)
    drawing.hwire(cell, k(7), h(7), GATE_HIGH)
    drawing.poly_contact(cell, h(7), GATE_LOW)
    drawing.poly_contact(cell, h(7), GATE_HIGH)
    widen_gate(cell, h(7), GATE_LOW, GATE_HIGH)
    t.box(cell, t.GATPOLY, h(7), BRIDGE - 80, h(8), BRIDGE + 80)

    # join S at the cell's right end
    drawing.contact(cell, k(8), N_SIGNAL)
    drawing.contact(cell, k(8), P_OUTPUT)
    drawing.hwire(cell, k(8), k(9), N_SIGNAL)
    drawing.hwire(cell, k(8), k(9), P_OUTPUT)
    drawing.vwire(cell, k(9), N_SIGNAL, P_OUTPUT)

