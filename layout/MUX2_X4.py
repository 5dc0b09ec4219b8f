# MUX2_X4 generator source

from dp12t import draw as drawing, template as t

GENERATOR = "klayout.db"

# Layout netlist, the same fingers as the CDL. It is kept in lclayout's form
# (nmos and pmos models) so the finger test reads it as lclayout would.
NETLIST = """\
.SUBCKT MUX2_X4 D0 D1 S X VDD VSS
MN0 SN S VSS VSS nmos W=0.74u L=0.13u
MP0 SN S VDD VDD pmos W=1.12u L=0.13u
MN1 NS0 SN VSS VSS nmos W=0.74u L=0.13u
MN2 XN D0 NS0 VSS nmos W=0.74u L=0.13u
MN3 XN D1 NS1 VSS nmos W=0.74u L=0.13u
MN4 NS1 S VSS VSS nmos W=0.74u L=0.13u
MP1 PS0 S VDD VDD pmos W=1.12u L=0.13u
MP2 XN D0 PS0 VDD pmos W=1.12u L=0.13u
MP3 XN D1 PS1 VDD pmos W=1.12u L=0.13u
MP4 PS1 SN VDD VDD pmos W=1.12u L=0.13u
MN5 X XN VSS VSS nmos W=0.74u L=0.13u
MN6 X XN VSS VSS nmos W=0.74u L=0.13u
MN7 X XN VSS VSS nmos W=0.74u L=0.13u
MN8 X XN VSS VSS nmos W=0.74u L=0.13u
MP5 X XN VDD VDD pmos W=1.12u L=0.13u
MP6 X XN VDD VDD pmos W=1.12u L=0.13u
MP7 X XN VDD VDD pmos W=1.12u L=0.13u
MP8 X XN VDD VDD pmos W=1.12u L=0.13u
.ENDS
"""

# Finger order in lclayout's placement form. Empty columns are diffusion
# breaks: select inverter, break, mux stage with XN at both ends, break,
# output fingers.
PLACEMENT = {
    "transistor_locations": {
        "N0": [0, 0], "P0": [0, 1],
        "N2": [2, 0], "N1": [3, 0], "N4": [4, 0], "N3": [5, 0],
        "P2": [2, 1], "P1": [3, 1], "P4": [4, 1], "P3": [5, 1],
        "N5": [7, 0], "N6": [8, 0], "N7": [9, 0], "N8": [10, 0],
        "P5": [7, 1], "P6": [8, 1], "P7": [9, 1], "P8": [10, 1],
    },
    "transistor_nets": {
        "N0": ["SN", "S", "VSS"], "P0": ["SN", "S", "VDD"],
        "N2": ["XN", "D0", "NS0"], "N1": ["NS0", "SN", "VSS"],
        "N4": ["VSS", "S", "NS1"], "N3": ["NS1", "D1", "XN"],
        "P2": ["XN", "D0", "PS0"], "P1": ["PS0", "S", "VDD"],
        "P4": ["VDD", "SN", "PS1"], "P3": ["PS1", "D1", "XN"],
        "N5": ["VSS", "XN", "X"], "N6": ["X", "XN", "VSS"],
        "N7": ["VSS", "XN", "X"], "N8": ["X", "XN", "VSS"],
        "P5": ["VDD", "XN", "X"], "P6": ["X", "XN", "VDD"],
        "P7": ["VDD", "XN", "X"], "P8": ["X", "XN", "VDD"],
    },
}

# pin bars: Metal1 track, first and last Metal2 track reached
PINS = {
    "D0": (3, 1, 2),
    "S": (5, 2, 3),
    "D1": (5, 5, 6),
    "X": (4, 8, 10),
}

# cell width, and the first gate's centre in nm, which sets where the pins meet Metal2
WIDTH_SITES = 12
FIRST_GATE = 530

# row geometry, nm
TIGHT_PITCH = 310
CONTACT_REACH = t.CONT_SIZE // 2 + drawing.PAD_END

# signal contact heights, nm; a contact moves into a narrow finger
N_CONTACT = 1040
P_CONTACT = 3600

# wiring between the rows, nm
SN_LOW = 1460
JOG = 1870
SN_HIGH = 2280
S_HIGH = 2940
D0_PAD = 2100
XN_BRIDGE = 1680
X_STRAP = 2520


ROWS = drawing.PlacedRows(name="MUX2_X4", netlist=NETLIST, placement=PLACEMENT, pins=PINS, first_gate=FIRST_GATE,
                          n_contact=N_CONTACT, p_contact=P_CONTACT, tight_pitch=TIGHT_PITCH)


def draw(layout):
    raw = t.new_layout()
    cell = raw.create_cell("MUX2_X4")
    t.draw_outline(cell, WIDTH_SITES * t.SITE_WIDTH)
    positions, heights = ROWS.draw_devices(cell)
    half = drawing.GATE_LENGTH // 2
    node = drawing.GATE_PITCH // 2
    inverter, d0, g1, g2, d1 = (positions[column] for column in (0, 2, 3, 4, 5))

    # Cross the selects between columns g1 (SN under S) and g2 (S under SN):
    # S in poly, SN in Metal1 through the middle column.
    ROWS.draw_gates(cell, positions, {3: (SN_LOW, JOG - half), 4: (JOG + half, SN_HIGH)})
    t.box(cell, t.GATPOLY, g1 - half, JOG - drawing.WIRE // 2, g2 + half, JOG + drawing.WIRE // 2)

    # set the select pads off their columns, clear of the neighbouring gates
    g1_pad = g1 + 100
    g2_pad = g2 - 100
    drawing.poly_contact(cell, g1_pad, SN_LOW, along="y")
    drawing.poly_contact(cell, g1_pad, S_HIGH, along="y")
    drawing.poly_contact(cell, g2_pad, SN_HIGH, along="y")

    # join SN from the inverter output to the g1 and g2 pads
    inverter_sn = inverter - node
    middle = (g1 + g2) // 2
    drawing.vwire(cell, inverter_sn, heights[(inverter_sn, 0)], heights[(inverter_sn, 1)])
    drawing.hwire(cell, inverter_sn, middle, SN_LOW)
    drawing.vwire(cell, middle, SN_LOW, SN_HIGH)
    drawing.hwire(cell, middle, g2_pad, SN_HIGH)

    # Join S from the inverter gate to the g1 pad, as tall as the pin bar,
    # which would otherwise leave a notch against the g1 pad.
    s_pad = inverter + 120
    drawing.poly_contact(cell, s_pad, S_HIGH, along="y")
    t.box(cell, t.METAL1, s_pad - drawing.WIRE // 2, S_HIGH - CONTACT_REACH,
          g1_pad + drawing.WIRE // 2, S_HIGH + CONTACT_REACH)

    # set the D0 and D1 pads off their columns, clear of the select poly
    d0_pad = d0 - 150
    d1_pad = d1 + 110
    drawing.poly_contact(cell, d0_pad, D0_PAD, along="y")
    drawing.poly_contact(cell, d1_pad, S_HIGH, along="y")

    # Strap XN from both ends of the mux stage over the rows to a riser beside
    # the output. The riser sits 80 nm past the output's first rail node, 0.18 um
    # clear of the D1 pin bar.
    xn_left = d0 - node
    xn_riser = positions[7] - node + 80
    drawing.hwire(cell, xn_left, xn_riser, N_CONTACT)
    drawing.hwire(cell, xn_left, xn_riser, P_CONTACT)
    drawing.vwire(cell, xn_riser, N_CONTACT, P_CONTACT)
    t.box(cell, t.GATPOLY, xn_riser - drawing.POLY_PAD // 2, XN_BRIDGE - drawing.WIRE // 2,
          positions[10] + half, XN_BRIDGE + drawing.WIRE // 2)
    drawing.poly_contact(cell, xn_riser, XN_BRIDGE, along="y")

    # join both X nodes across the gap and under the pin bar
    x_nodes = [positions[column] + node for column in (7, 9)]
    for x in x_nodes:
        drawing.vwire(cell, x, N_CONTACT, P_CONTACT)
    drawing.hwire(cell, x_nodes[0], x_nodes[1], X_STRAP)

    # mark the pins for the finishing step
    spots = (("D0", d0_pad, D0_PAD), ("D1", d1_pad, S_HIGH), ("S", s_pad, S_HIGH), ("X", x_nodes[0], X_STRAP))
    for name, x, y in spots:
        ROWS.pin_spot(cell, name, x, y)
    return ROWS.finish_into(layout, raw)
