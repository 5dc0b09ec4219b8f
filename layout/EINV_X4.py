# EINV_X4 generator source
import os
import re
import tempfile

from dp12t import draw as drawing, finish, template as t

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
NMOS_BOTTOM = t.NMOS_BAND[0]
PMOS_TOP = t.PMOS_BAND[1]
CONTACT_REACH = t.CONT_SIZE // 2 + drawing.PAD_END
CONTACT_IN_ACTIV = t.CONT_SIZE // 2 + t.CONT_IN_ACTIV

# signal contact heights, nm; a contact moves into a narrow finger
N_CONTACT = 1040
P_CONTACT = 3360

# wiring between the rows, nm
EN_WIRE = 1710
A_PAD = 2200
A_WIRE = 2150
ENB_WIRE = 2820


def finger_widths():
    """Return the channel width in nm of every finger, by lclayout's device name."""
    widths = {}
    for line in NETLIST.splitlines():
        match = re.match(r"M(\w+) .* W=([\d.]+)u", line)
        if match:
            widths[match.group(1)] = t.um(float(match.group(2)))
    return widths


def internal_nets():
    """Return the stack nodes: nets that only join two fingers in one diffusion, so need no contact."""
    count = {}
    for left, _, right in PLACEMENT["transistor_nets"].values():
        for net in (left, right):
            count[net] = count.get(net, 0) + 1
    gates = {gate for _, gate, _ in PLACEMENT["transistor_nets"].values()}
    ports = set(NETLIST.splitlines()[0].split()[2:])
    return {net for net, times in count.items() if times == 2 and net not in gates | ports}


def column_positions():
    """Return the fingers of every column and its gate centre x."""
    nets = PLACEMENT["transistor_nets"]
    by_column = {}
    for name, (column, row) in PLACEMENT["transistor_locations"].items():
        by_column.setdefault(column, {})[row] = name
    stack_nodes = internal_nets()

    # close up across a stack node in both rows, break the diffusion at an empty column
    x = FIRST_GATE
    positions = {}
    previous = None
    for column in range(max(by_column) + 1):
        if column not in by_column:
            previous = None
            continue
        if previous is not None:
            shared = [nets[by_column[previous][row]][2] for row in (0, 1)]
            x += TIGHT_PITCH if all(net in stack_nodes for net in shared) else drawing.GATE_PITCH
        elif positions:
            x += 2 * drawing.STRIP_END + drawing.STRIP_SPACE
        positions[column] = x
        previous = column
    return by_column, positions


def finger_span(row, width):
    if row == 0:
        return NMOS_BOTTOM, NMOS_BOTTOM + width
    return PMOS_TOP - width, PMOS_TOP


def contact_height(net, row, bottom, top):
    if row == 0:
        return min(N_CONTACT, top - CONTACT_IN_ACTIV)
    return max(P_CONTACT, bottom + CONTACT_IN_ACTIV)


def draw_devices(cell):
    """Draw the diffusion and its contacts; return the gate x of every column and the contact heights."""
    widths = finger_widths()
    nets = PLACEMENT["transistor_nets"]
    by_column, positions = column_positions()
    stack_nodes = internal_nets()
    columns = sorted(positions)
    heights = {}
    for row in (0, 1):
        island = []
        for index, column in enumerate(columns):
            island.append((positions[column], by_column[column][row]))
            if index + 1 < len(columns) and columns[index + 1] == column + 1:
                continue

            # draw one diffusion island finger by finger
            for position, (x, finger) in enumerate(island):
                bottom, top = finger_span(row, widths[finger])
                left = x - drawing.STRIP_END if position == 0 else (island[position - 1][0] + x) // 2
                right = x + drawing.STRIP_END if position + 1 == len(island) else (island[position + 1][0] + x) // 2
                t.box(cell, t.ACTIV, left, bottom, right, top)

            # contact every node but the stack nodes
            nodes = [(island[0][0] - drawing.GATE_PITCH // 2, nets[island[0][1]][0], island[0][1])]
            nodes += [(x + drawing.GATE_PITCH // 2, nets[finger][2], finger) for x, finger in island]
            for x, net, finger in nodes:
                if net in stack_nodes:
                    continue
                if net == "VSS":
                    drawing.vss_tap(cell, x)
                elif net == "VDD":
                    drawing.vdd_tap(cell, x)
                else:
                    heights[(x, row)] = contact_height(net, row, *finger_span(row, widths[finger]))
                    drawing.contact(cell, x, heights[(x, row)], along="y")
            island = []
    return positions, heights


def draw_gates(cell, positions, split):
    """Draw each gate column from below the NMOS to above the PMOS, split columns in two."""
    half = drawing.GATE_LENGTH // 2
    bottom = NMOS_BOTTOM - drawing.GATE_END
    top = PMOS_TOP + drawing.GATE_END
    for column, x in positions.items():
        if column in split:
            nmos_top, pmos_bottom = split[column]
            t.box(cell, t.GATPOLY, x - half, bottom, x + half, nmos_top)
            t.box(cell, t.GATPOLY, x - half, pmos_bottom, x + half, top)
        else:
            t.box(cell, t.GATPOLY, x - half, bottom, x + half, top)


def pin_spot(cell, name, x, y):
    """Mark a pin's net for the finishing step, as lclayout does."""
    half = drawing.WIRE // 2
    t.box(cell, t.METAL1_PIN, x - half, y - half, x + half, y + half)
    t.draw_label(cell, t.METAL1_TEXT, x, y, name)


def finish_into(layout, name, raw):
    """Run the finishing step on the raw cell, for the frame, the pin bars and their checks."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, f"{name}.gds")
        t.write(raw, path)
        finished = finish.finish(path, name, PINS)

    # copy while the tuple still holds the finished layout
    cell = layout.create_cell(name)
    cell.copy_tree(finished[1])
    return cell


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
    positions, heights = draw_devices(cell)
    half = drawing.GATE_LENGTH // 2
    pad = drawing.POLY_PAD // 2
    node = drawing.GATE_PITCH // 2

    # split the enable columns: EN below, ENB above, each pair joined around its rail node
    enable = (1, 2, 5, 6, 9, 10)
    draw_gates(cell, positions, {column: (EN_WIRE + pad, ENB_WIRE - pad) for column in enable})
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
        pin_spot(cell, name, x, y)
    return finish_into(layout, "EINV_X4", raw)
