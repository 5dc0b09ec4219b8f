# FAI_X2 mirror full adder, inverted outputs
from dp12t import draw as drawing, finish, template as t
from dp12t.draw import Gate, Junction

GENERATOR = "klayout.db"
WIDTH_SITES = 15

# transistor widths (NMOS, PMOS), nm
CARRY = (1200, 1600)
SUM = (740, 1120)

# left strip, the carry stage reversed
LEFT_GATES = [
    Gate("B", *CARRY, "N5", "P5"),
    Gate("A", *CARRY, "N4", "P4"),
    Gate("CI", *CARRY, "N1", "P1"),
    Gate("A", *CARRY, "N2", "P2"),
    Gate("B", *CARRY, "N3", "P3"),
]
LEFT_JUNCTIONS = [
    Junction("VSS", "VDD"),
    Junction("n_ab", "p_ab"),
    Junction("CON", "CON"),
    Junction("n_ci", "p_ci"),
    Junction("VSS", "VDD"),
    Junction("n_ci", "p_ci"),
]

# right strip, the sum stage
RIGHT_GATES = [
    Gate("CI", *SUM, "N9", "P9"),
    Gate("B", *SUM, "N8", "P8"),
    Gate("A", *SUM, "N7", "P7"),
    Gate("CON", *SUM, "N6", "P6"),
    Gate("A", *SUM, "N10", "P10"),
    Gate("B", *SUM, "N11", "P11"),
    Gate("CI", *SUM, "N12", "P12"),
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
]

# diffusion centred in the cell
LEFT_EDGE = 135
LEFT = drawing.Strip(LEFT_EDGE, LEFT_GATES, LEFT_JUNCTIONS)
RIGHT = drawing.Strip(drawing.next_strip_left(LEFT), RIGHT_GATES, RIGHT_JUNCTIONS)

# drawn devices as a layout netlist, for the finger check against the CDL
NETLIST = drawing.layout_netlist("FAI_X2", ["A", "B", "CI", "CON", "SN", "VDD", "VSS"], [LEFT, RIGHT])

# wiring levels (y, nm)
N_SIGNAL = 990
N_CON = 1330
P_SIGNAL = 4070
P_CON = 3150
GATE_LOW = 1500
CARRY_BUS = {"CI": 1960, "A": 2300, "B": 2640}
SUM_BUS = {"CI": 2100, "A": 2520, "B": 2940}

# Place the output straps 85 nm beyond the end junctions, the least that keeps
# M1.b to the end gates' contact pads.
OUTPUT_STRAP = 85

# pin bars: Metal1 track, first and last Metal2 track reached
PINS = {
    "A": (4, 9, 10),
    "B": (5, 11, 12),
    "CI": (3, 7, 8),
    "CON": (1, 0, 1),
    "SN": (1, 13, 14),
}


def draw(layout):
    width = WIDTH_SITES * t.SITE_WIDTH
    cell = layout.create_cell("FAI_X2")
    t.draw_frame(cell, width)
    for strip in (LEFT, RIGHT):
        drawing.draw_strip(cell, strip)
        drawing.supply_taps(cell, strip)

    g = LEFT.gate_x
    j = LEFT.junction_x
    h = RIGHT.gate_x
    k = RIGHT.junction_x

    # strap CON at the cell's left end, clear of the input buses
    con_x = j(0) - OUTPUT_STRAP
    drawing.contact(cell, j(2), N_CON)
    drawing.contact(cell, j(2), P_CON)
    drawing.hwire(cell, con_x, h(3), N_CON)
    drawing.hwire(cell, con_x, j(2), P_CON)
    drawing.vwire(cell, con_x, N_CON, P_CON)
    drawing.poly_contact(cell, h(3), GATE_LOW, along="y")
    drawing.vwire(cell, h(3), N_CON, GATE_LOW)

    # bridge n_ci, p_ci, n_con and p_con over their supply junctions
    for strip, first, last, y in ((LEFT, 3, 5, N_SIGNAL), (LEFT, 3, 5, P_SIGNAL), (RIGHT, 1, 3, N_SIGNAL), (RIGHT, 1, 3, P_SIGNAL)):
        drawing.contact(cell, strip.junction_x(first), y)
        drawing.contact(cell, strip.junction_x(last), y)
        drawing.hwire(cell, strip.junction_x(first), strip.junction_x(last), y)

    # strap SN at the cell's right end
    sn_x = k(7) + OUTPUT_STRAP
    drawing.contact(cell, k(4), N_SIGNAL)
    drawing.contact(cell, k(4), P_SIGNAL)
    drawing.hwire(cell, k(4), sn_x, N_SIGNAL)
    drawing.hwire(cell, k(4), sn_x, P_SIGNAL)
    drawing.vwire(cell, sn_x, N_SIGNAL, P_SIGNAL)

    # fill the 60 nm gap between the SN pin bar and the drain wire below it
    sn_bar = finish.pin_bar(*PINS["SN"])
    t.box(cell, t.METAL1, sn_bar.left, N_SIGNAL - drawing.WIRE // 2, sn_bar.right, sn_bar.bottom)

    # contact the input gates, the end pads turned along y clear of the straps
    drawing.poly_contact(cell, g(0), CARRY_BUS["B"], along="y")
    drawing.poly_contact(cell, g(1), CARRY_BUS["A"])
    drawing.poly_contact(cell, g(2), CARRY_BUS["CI"])
    drawing.poly_contact(cell, g(3), CARRY_BUS["A"])
    drawing.poly_contact(cell, g(4), CARRY_BUS["B"], along=None)
    drawing.poly_contact(cell, h(0), SUM_BUS["CI"])
    drawing.poly_contact(cell, h(1), SUM_BUS["B"])
    drawing.poly_contact(cell, h(2), SUM_BUS["A"])
    drawing.poly_contact(cell, h(4), SUM_BUS["A"])
    drawing.poly_contact(cell, h(5), SUM_BUS["B"])
    drawing.poly_contact(cell, h(6), SUM_BUS["CI"], along="y")

    # Step each bus over the diffusion break at least 340 nm after the bus above
    # it, so that no bus at its new level runs beside one still at its old level.
    # B steps 50 nm right of its last carry contact, which gives that contact its
    # end cap in place of a pad.
    step_b = g(4) + 50
    step_a = g(4) + drawing.GATE_PITCH
    step_ci = h(0)
    drawing.hwire(cell, g(0), step_b, CARRY_BUS["B"])
    drawing.vwire(cell, step_b, CARRY_BUS["B"], SUM_BUS["B"])
    drawing.hwire(cell, step_b, h(5), SUM_BUS["B"])
    drawing.hwire(cell, g(1), step_a, CARRY_BUS["A"])
    drawing.vwire(cell, step_a, CARRY_BUS["A"], SUM_BUS["A"])
    drawing.hwire(cell, step_a, h(4), SUM_BUS["A"])
    drawing.hwire(cell, g(2), step_ci, CARRY_BUS["CI"])
    drawing.vwire(cell, step_ci, CARRY_BUS["CI"], SUM_BUS["CI"])
    drawing.hwire(cell, step_ci, h(6), SUM_BUS["CI"])

    drawing.draw_pins(cell, PINS)
    drawing.merge_metal1(cell)
    return cell
