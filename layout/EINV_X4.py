# EINV_X4 generator source

from dp12t import draw as drawing, template as t

GENERATOR = "klayout.db"

# Layout netlist, the same fingers as the CDL. It is kept in lclayout's form
# (nmos and pmos models) so the finger test reads it as lclayout would.
NETLIST = """\
.SUBCKT EINV_X4 A EN ZN VDD VSS
MN0 ENB EN VSS VSS nmos W=0.74u L=0.13u
MP0 ENB EN VDD VDD pmos W=1.12u L=0.13u
MN1 NS1 EN VSS VSS nmos W=0.99u L=0.13u
MN2 ZN A NS1 VSS nmos W=0.99u L=0.13u
MN3 NS2 EN VSS VSS nmos W=0.99u L=0.13u
MN4 ZN A NS2 VSS nmos W=0.99u L=0.13u
MN5 NS3 EN VSS VSS nmos W=0.99u L=0.13u
MN6 ZN A NS3 VSS nmos W=0.99u L=0.13u
MN7 NS4 EN VSS VSS nmos W=0.99u L=0.13u
MN8 ZN A NS4 VSS nmos W=0.99u L=0.13u
MN9 NS5 EN VSS VSS nmos W=0.99u L=0.13u
MN10 ZN A NS5 VSS nmos W=0.99u L=0.13u
MN11 NS6 EN VSS VSS nmos W=0.99u L=0.13u
MN12 ZN A NS6 VSS nmos W=0.99u L=0.13u
MP1 PS1 ENB VDD VDD pmos W=1.50u L=0.13u
MP2 ZN A PS1 VDD pmos W=1.50u L=0.13u
MP3 PS2 ENB VDD VDD pmos W=1.50u L=0.13u
MP4 ZN A PS2 VDD pmos W=1.50u L=0.13u
MP5 PS3 ENB VDD VDD pmos W=1.50u L=0.13u
MP6 ZN A PS3 VDD pmos W=1.50u L=0.13u
MP7 PS4 ENB VDD VDD pmos W=1.50u L=0.13u
MP8 ZN A PS4 VDD pmos W=1.50u L=0.13u
MP9 PS5 ENB VDD VDD pmos W=1.50u L=0.13u
MP10 ZN A PS5 VDD pmos W=1.50u L=0.13u
MP11 PS6 ENB VDD VDD pmos W=1.50u L=0.13u
MP12 ZN A PS6 VDD pmos W=1.50u L=0.13u
.ENDS
"""

# Finger order in lclayout's placement form. Six stacks a row share their
# ZN and rail diffusion, ZN at both ends, then a break and the enable
# inverter.
PLACEMENT = {
    "transistor_locations": {
        "N2": [0, 0], "N1": [1, 0], "N3": [2, 0], "N4": [3, 0],
        "N6": [4, 0], "N5": [5, 0], "N7": [6, 0], "N8": [7, 0],
        "N10": [8, 0], "N9": [9, 0], "N11": [10, 0], "N12": [11, 0],
        "N0": [13, 0],
        "P2": [0, 1], "P1": [1, 1], "P3": [2, 1], "P4": [3, 1],
        "P6": [4, 1], "P5": [5, 1], "P7": [6, 1], "P8": [7, 1],
        "P10": [8, 1], "P9": [9, 1], "P11": [10, 1], "P12": [11, 1],
        "P0": [13, 1],
    },
    "transistor_nets": {
        "N2": ["ZN", "A", "NS1"], "N1": ["NS1", "EN", "VSS"],
        "N3": ["VSS", "EN", "NS2"], "N4": ["NS2", "A", "ZN"],
        "N6": ["ZN", "A", "NS3"], "N5": ["NS3", "EN", "VSS"],
        "N7": ["VSS", "EN", "NS4"], "N8": ["NS4", "A", "ZN"],
        "N10": ["ZN", "A", "NS5"], "N9": ["NS5", "EN", "VSS"],
        "N11": ["VSS", "EN", "NS6"], "N12": ["NS6", "A", "ZN"],
        "N0": ["VSS", "EN", "ENB"],
        "P2": ["ZN", "A", "PS1"], "P1": ["PS1", "ENB", "VDD"],
        "P3": ["VDD", "ENB", "PS2"], "P4": ["PS2", "A", "ZN"],
        "P6": ["ZN", "A", "PS3"], "P5": ["PS3", "ENB", "VDD"],
        "P7": ["VDD", "ENB", "PS4"], "P8": ["PS4", "A", "ZN"],
        "P10": ["ZN", "A", "PS5"], "P9": ["PS5", "ENB", "VDD"],
        "P11": ["VDD", "ENB", "PS6"], "P12": ["PS6", "A", "ZN"],
        "P0": ["VDD", "EN", "ENB"],
    },
}

# pin bars: Metal1 track, first and last Metal2 track reached
PINS = {
    "A": (3, 2, 4),
    "EN": (2, 9, 11),
    "ZN": (6, 5, 7),
}

# cell width, and the first gate's centre in nm, which sets where the pins meet Metal2
WIDTH_SITES = 14
FIRST_GATE = 640

# row geometry, nm
TIGHT_PITCH = 310
CONTACT_REACH = t.CONT_SIZE // 2 + drawing.PAD_END

# signal contact heights, nm; a contact moves into a narrow finger
N_CONTACT = 1040
P_CONTACT = 3360

# wiring between the rows, nm
EN_WIRE = 1710
A_PAD = 2200
A_WIRE = 2150
ENB_WIRE = 2820


ROWS = drawing.PlacedRows(name="EINV_X4", netlist=NETLIST, placement=PLACEMENT, pins=PINS, first_gate=FIRST_GATE,
                          n_contact=N_CONTACT, p_contact=P_CONTACT, tight_pitch=TIGHT_PITCH)


def bridge(cell, left, right, y):
    """Join two gates around a node with poly, and contact it on the node."""
    half = drawing.GATE_LENGTH // 2
    pad = drawing.POLY_PAD // 2
    t.box(cell, t.GATPOLY, left - half, y - pad, right + half, y + pad)
    drawing.poly_contact(cell, (left + right) // 2, y)


def draw(layout):
    raw = t.new_layout()
    cell = raw.create_cell("EINV_X4")
    t.draw_outline(cell, WIDTH_SITES * t.SITE_WIDTH)
    positions, heights = ROWS.draw_devices(cell)
    half = drawing.GATE_LENGTH // 2
    pad = drawing.POLY_PAD // 2
    node = drawing.GATE_PITCH // 2

    # split the enable columns: EN below, ENB above, each pair joined around its rail node
    enable = (1, 2, 5, 6, 9, 10)
    ROWS.draw_gates(cell, positions, {column: (EN_WIRE + pad, ENB_WIRE - pad) for column in enable})
    rails = []
    for left, right in ((1, 2), (5, 6), (9, 10)):
        bridge(cell, positions[left], positions[right], EN_WIRE)
        bridge(cell, positions[left], positions[right], ENB_WIRE)
        rails.append((positions[left] + positions[right]) // 2)

    # join the A pairs around ZN, and take each end finger's pad onto a free column
    zn_left = positions[0] - node
    zn_right = positions[11] + node
    for left, right in ((3, 4), (7, 8)):
        bridge(cell, positions[left], positions[right], A_PAD)
    first_a = positions[1]
    t.box(cell, t.GATPOLY, positions[0] - half, A_PAD - pad, first_a + pad, A_PAD + pad)
    drawing.poly_contact(cell, first_a, A_PAD)
    t.box(cell, t.GATPOLY, positions[11] - half, A_PAD - pad, zn_right + pad, A_PAD + pad)
    drawing.poly_contact(cell, zn_right, A_PAD)

    # Keep the A wire within the pin bar's height: Metal1 of 0.3 um or more
    # beside the EN wire would need 0.22 um to it (M1.e).
    drawing.hwire(cell, first_a, zn_right, A_WIRE)

    # set the enable inverter's gate pad away from the ENB riser
    inverter = positions[13]
    enb = inverter + node
    en_pad = inverter - 100
    t.box(cell, t.GATPOLY, en_pad - pad, EN_WIRE - pad, inverter + half, EN_WIRE + pad)
    drawing.poly_contact(cell, en_pad, EN_WIRE, along="y")
    drawing.vwire(cell, enb, heights[(enb, 0)], heights[(enb, 1)])

    # run EN and ENB from the first rail node to the inverter
    drawing.hwire(cell, rails[0], en_pad, EN_WIRE)
    drawing.hwire(cell, rails[0], enb, ENB_WIRE)

    # Strap ZN along both rows and join them across the gap at the left end.
    # The PMOS strap is as tall as the pin bar, which would otherwise leave a notch.
    drawing.hwire(cell, zn_left, zn_right, N_CONTACT)
    t.box(cell, t.METAL1, zn_left - drawing.WIRE // 2, P_CONTACT - CONTACT_REACH,
          zn_right + drawing.WIRE // 2, P_CONTACT + CONTACT_REACH)
    drawing.vwire(cell, zn_left, N_CONTACT, P_CONTACT)

    # mark the pins for the finishing step
    for name, x, y in (("A", first_a, A_PAD), ("EN", rails[0], EN_WIRE), ("ZN", zn_left, P_CONTACT)):
        ROWS.pin_spot(cell, name, x, y)
    return ROWS.finish_into(layout, raw)
