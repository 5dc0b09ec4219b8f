# FAI_X2 mirror full adder, inverted outputs
import math

from dp12t import draw as drawing, finish, template as t
from dp12t.draw import Gate, Junction

GENERATOR = "klayout.db"

# transistor widths (NMOS, PMOS) of each group, nm, the point chosen by python -m dp12t.sweep
SIZES = {
    "ci": (1200, 1600),
    "partner": (2720, 3200),
    "generate": (1200, 1440),
    "sum_con": (500, 750),
    "sum_ci": (500, 750),
    "sum_other": (740, 1120),
}

# one finger of each band holds at most this width
BAND = (t.NMOS_BAND[1] - t.NMOS_BAND[0], t.PMOS_BAND[1] - t.PMOS_BAND[0])

# wiring levels (y, nm)
N_SIGNAL = 990
N_CON = 1330
P_SIGNAL = 4070
P_CON = 3150
P_BRIDGE = 3490
GATE_LOW = 1500
N_TAP = t.NMOS_BAND[0] + drawing.SUPPLY_CONTACT
P_TAP = t.PMOS_BAND[1] - drawing.SUPPLY_CONTACT
CARRY_BUS = {"CI": 1960, "A": 2300, "B": 2640}
SUM_BUS = {"CI": 2100, "A": 2520, "B": 2940}

# Place the output straps 85 nm beyond the end junctions, the least that keeps
# M1.b to the end gates' contact pads.
OUTPUT_STRAP = 85
CI_CONTACT_SHIFT = 10
DIFFUSION_MARGIN = t.DIFFUSION_TO_SIDE


def partner_fingers(sizes):
    return max(math.ceil(sizes["partner"][0] / BAND[0]), math.ceil(sizes["partner"][1] / BAND[1]))


def gates_and_junctions(sizes):
    """One strip: the partners, the CI device and the generate pair reversed, then the sum stage."""
    fingers = partner_fingers(sizes)
    partner = tuple(width // fingers for width in sizes["partner"])
    gates, junctions = [], [Junction("n_ci", "p_ci")]
    for finger in reversed(range(fingers)):
        suffix = "" if fingers == 1 else chr(ord("a") + finger)
        gates += [Gate("B", *partner, f"N3{suffix}", f"P3{suffix}"), Gate("A", *partner, f"N2{suffix}", f"P2{suffix}")]
        junctions += [Junction("VSS", "VDD"), Junction("n_ci", "p_ci")]
    gates += [
        Gate("CI", *sizes["ci"], "N1", "P1"),
        Gate("A", *sizes["generate"], "N4", "P4"),
        Gate("B", *sizes["generate"], "N5", "P5"),
        Gate("B", *sizes["sum_other"], "N8", "P8"),
        Gate("A", *sizes["sum_other"], "N7", "P7"),
        Gate("CI", *sizes["sum_ci"], "N9", "P9"),
        Gate("CON", *sizes["sum_con"], "N6", "P6"),
        Gate("A", *sizes["sum_other"], "N10", "P10"),
        Gate("B", *sizes["sum_other"], "N11", "P11"),
        Gate("CI", *sizes["sum_other"], "N12", "P12"),
    ]
    junctions += [
        Junction("CON", "CON"),
        Junction("n_ab", "p_ab"),
        Junction("VSS", "VDD"),
        Junction("n_con", "p_con"),
        Junction("VSS", "VDD"),
        Junction("n_con", "p_con"),
        Junction("SN", "SN"),
        Junction("n_sum_a", "p_sum_a"),
        Junction("n_sum_ab", "p_sum_ab"),
        Junction("VSS", "VDD"),
    ]
    return gates, junctions


def width_sites(sizes):
    """Sites that hold the strip with the diffusion margin on both sides."""
    gates, _ = gates_and_junctions(sizes)
    length = 2 * drawing.STRIP_END + (len(gates) - 1) * drawing.GATE_PITCH
    return -(-(length + 2 * DIFFUSION_MARGIN) // t.SITE_WIDTH)


def strip(sizes):
    gates, junctions = gates_and_junctions(sizes)
    length = 2 * drawing.STRIP_END + (len(gates) - 1) * drawing.GATE_PITCH
    left = (width_sites(sizes) * t.SITE_WIDTH - length) // 2 // 5 * 5
    return drawing.Strip(left, gates, junctions)


WIDTH_SITES = width_sites(SIZES)
STRIP = strip(SIZES)

# drawn devices as a layout netlist, for the finger check against the CDL
NETLIST = drawing.layout_netlist("FAI_X2", ["A", "B", "CI", "CON", "SN", "VDD", "VSS"], [STRIP])


def pins(sizes):
    """Pin bars: Metal1 track, first and last Metal2 track reached."""
    row = strip(sizes)
    fingers = partner_fingers(sizes)
    c = 2 * fingers
    s = c + 3

    def track(x):
        return round((x - t.M2_OFFSET) / t.M2_PITCH)

    # CON over the generate pair, the inputs over the sum stage, SN at the right end
    return {
        "CON": (1, track(row.gate_x(c + 1)), track(row.gate_x(c + 2))),
        "A": (4, track(row.gate_x(s + 1)), track(row.gate_x(s + 1)) + 1),
        "B": (5, track(row.gate_x(s + 3)), track(row.gate_x(s + 3)) + 1),
        "CI": (3, track(row.gate_x(s + 5)) - 1, track(row.gate_x(s + 5))),
        "SN": (1, track(row.junction_x(s + 7)) - 1, track(row.junction_x(s + 7))),
    }


PINS = pins(SIZES)


def drain_contact(cell, row, index, y):
    """Contact a junction at y, or as near y as the narrower gate beside it allows, wired to y."""
    gates = row.gates[max(index - 1, 0):index + 1]
    if y < t.PMOS_BAND[0]:
        reach = t.NMOS_BAND[0] + min(gate.n_width for gate in gates) - drawing.CONTACT_IN_ACTIV
        at = min(y, reach)
    else:
        reach = t.PMOS_BAND[1] - min(gate.p_width for gate in gates) + drawing.CONTACT_IN_ACTIV
        at = max(y, reach)
    drawing.contact(cell, row.junction_x(index), at)
    if at != y:
        drawing.vwire(cell, row.junction_x(index), at, y)


def draw(layout, sizes=None):
    sizes = sizes or SIZES
    row = strip(sizes)
    width = width_sites(sizes) * t.SITE_WIDTH
    cell = layout.create_cell("FAI_X2")
    t.draw_frame(cell, width)
    drawing.draw_strip(cell, row)
    drawing.supply_taps(cell, row)

    g = row.gate_x
    j = row.junction_x
    c = 2 * partner_fingers(sizes)
    s = c + 3
    last = s + 7

    # Strap CON at the cell's left end, clear of the input buses. Its contacts
    # sit at the rail ends of the junction, inside the narrower generate pair.
    con_x = j(0) - OUTPUT_STRAP
    drawing.contact(cell, j(c + 1), N_TAP)
    drawing.contact(cell, j(c + 1), P_TAP)
    drawing.vwire(cell, j(c + 1), N_TAP, N_CON)
    drawing.vwire(cell, j(c + 1), P_TAP, P_CON)
    drawing.hwire(cell, con_x, g(s + 3), N_CON)
    drawing.hwire(cell, con_x, j(c + 1), P_CON)
    drawing.vwire(cell, con_x, N_CON, P_CON)
    drawing.poly_contact(cell, g(s + 3), GATE_LOW, along="y")
    drawing.vwire(cell, g(s + 3), N_CON, GATE_LOW)

    # bridge n_ci and p_ci over the partners' supply junctions
    n_ci = list(range(0, c + 1, 2))
    for index in n_ci:
        drain_contact(cell, row, index, N_SIGNAL)
        drain_contact(cell, row, index, P_BRIDGE)
    drawing.hwire(cell, j(n_ci[0]), j(n_ci[-1]), N_SIGNAL)
    drawing.hwire(cell, j(n_ci[0]), j(n_ci[-1]), P_BRIDGE)

    # bridge n_con and p_con over their supply junction
    for y in (N_SIGNAL, P_SIGNAL):
        drain_contact(cell, row, s + 1, y)
        drain_contact(cell, row, s + 3, y)
        drawing.hwire(cell, j(s + 1), j(s + 3), y)

    # strap SN at the cell's right end
    sn_x = j(last) + OUTPUT_STRAP
    drain_contact(cell, row, s + 4, N_SIGNAL)
    drain_contact(cell, row, s + 4, P_SIGNAL)
    drawing.hwire(cell, j(s + 4), sn_x, N_SIGNAL)
    drawing.hwire(cell, j(s + 4), sn_x, P_SIGNAL)
    drawing.vwire(cell, sn_x, N_SIGNAL, P_SIGNAL)

    # join the CON strap to its pin bar, which would leave a notch
    con_bar = finish.pin_bar(*pins(sizes)["CON"])
    t.box(cell, t.METAL1, j(c + 1), con_bar.bottom, con_bar.left, con_bar.top)

    # fill the gap between the SN pin bar and the drain wire below it
    sn_bar = finish.pin_bar(*pins(sizes)["SN"])
    t.box(cell, t.METAL1, sn_bar.left, N_SIGNAL - drawing.WIRE // 2, sn_bar.right, sn_bar.bottom)

    # contact the carry gates, the end pad turned along y clear of the CON strap
    for index in range(c):
        net = row.gates[index].net
        drawing.poly_contact(cell, g(index), CARRY_BUS[net], along="y" if index == 0 else "x")
    # Shift the CI contact right, clear of the corner of a full-band partner finger (Gat.d, Cnt.e).
    drawing.poly_contact(cell, g(c) + CI_CONTACT_SHIFT, CARRY_BUS["CI"])
    drawing.poly_contact(cell, g(c + 1), CARRY_BUS["A"])
    drawing.poly_contact(cell, g(c + 2), CARRY_BUS["B"], along=None)

    # contact the sum gates, the end pad turned along y clear of the SN strap
    for index in (s, s + 1, s + 2, s + 4, s + 5, s + 6):
        net = row.gates[index].net
        drawing.poly_contact(cell, g(index), SUM_BUS[net], along="y" if index == last - 1 else "x")

    # Step each bus up from its carry level to its sum level at least 340 nm
    # after the bus above it, so that no bus at its new level runs beside one
    # still at its old level. B steps 50 nm right of its last carry contact,
    # which gives that contact its end cap in place of a pad.
    step_b = g(c + 2) + 50
    step_a = g(s)
    step_ci = g(s + 1)
    drawing.hwire(cell, g(0), step_b, CARRY_BUS["B"])
    drawing.vwire(cell, step_b, CARRY_BUS["B"], SUM_BUS["B"])
    drawing.hwire(cell, step_b, g(s + 5), SUM_BUS["B"])
    drawing.hwire(cell, g(1), step_a, CARRY_BUS["A"])
    drawing.vwire(cell, step_a, CARRY_BUS["A"], SUM_BUS["A"])
    drawing.hwire(cell, step_a, g(s + 4), SUM_BUS["A"])
    drawing.hwire(cell, g(c), step_ci, CARRY_BUS["CI"])
    drawing.vwire(cell, step_ci, CARRY_BUS["CI"], SUM_BUS["CI"])
    drawing.hwire(cell, step_ci, g(s + 6), SUM_BUS["CI"])

    drawing.draw_pins(cell, pins(sizes))
    drawing.merge_metal1(cell)
    return cell
