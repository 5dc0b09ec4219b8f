# klayout.db transistor rows and wiring
import os
import re
import tempfile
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


CONTACT_IN_ACTIV = t.CONT_SIZE // 2 + t.CONT_IN_ACTIV


class PlacedRows:
    """Fingers drawn from a layout netlist and a placement in lclayout's form.

    Gates sit a gate pitch apart across a contacted node and tight_pitch apart
    across a stack node, which needs no contact. An empty column breaks the
    diffusion.
    """

    def __init__(self, name, netlist, placement, pins, first_gate, n_contact, p_contact, tight_pitch=310):
        self.name = name
        self.netlist = netlist
        self.placement = placement
        self.pins = pins
        self.first_gate = first_gate
        self.n_contact = n_contact
        self.p_contact = p_contact
        self.tight_pitch = tight_pitch
        self.nmos_bottom = t.NMOS_BAND[0]
        self.pmos_top = t.PMOS_BAND[1]

    def finger_widths(self):
        """Return the channel width in nm of every finger, by lclayout's device name."""
        widths = {}
        for line in self.netlist.splitlines():
            match = re.match(r"M(\w+) .* W=([\d.]+)u", line)
            if match:
                widths[match.group(1)] = t.um(float(match.group(2)))
        return widths

    def internal_nets(self):
        """Return the stack nodes: nets that only join two fingers in one diffusion, so need no contact."""
        count = {}
        for left, _, right in self.placement["transistor_nets"].values():
            for net in (left, right):
                count[net] = count.get(net, 0) + 1
        gates = {gate for _, gate, _ in self.placement["transistor_nets"].values()}
        ports = set(self.netlist.splitlines()[0].split()[2:])
        return {net for net, times in count.items() if times == 2 and net not in gates | ports}

    def column_positions(self):
        """Return the fingers of every column and its gate centre x."""
        nets = self.placement["transistor_nets"]
        by_column = {}
        for name, (column, row) in self.placement["transistor_locations"].items():
            by_column.setdefault(column, {})[row] = name
        stack_nodes = self.internal_nets()

        # close up across a stack node in both rows, break the diffusion at an empty column
        x = self.first_gate
        positions = {}
        previous = None
        for column in range(max(by_column) + 1):
            if column not in by_column:
                previous = None
                continue
            if previous is not None:
                shared = [nets[by_column[previous][row]][2] for row in (0, 1)]
                x += self.tight_pitch if all(net in stack_nodes for net in shared) else GATE_PITCH
            elif positions:
                x += 2 * STRIP_END + STRIP_SPACE
            positions[column] = x
            previous = column
        return by_column, positions

    def finger_span(self, row, width):
        if row == 0:
            return self.nmos_bottom, self.nmos_bottom + width
        return self.pmos_top - width, self.pmos_top

    def contact_height(self, row, bottom, top):
        if row == 0:
            return min(self.n_contact, top - CONTACT_IN_ACTIV)
        return max(self.p_contact, bottom + CONTACT_IN_ACTIV)

    def draw_devices(self, cell):
        """Draw the diffusion and its contacts; return the gate x of every column and the contact heights."""
        widths = self.finger_widths()
        nets = self.placement["transistor_nets"]
        by_column, positions = self.column_positions()
        stack_nodes = self.internal_nets()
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
                    bottom, top = self.finger_span(row, widths[finger])
                    left = x - STRIP_END if position == 0 else (island[position - 1][0] + x) // 2
                    right = x + STRIP_END if position + 1 == len(island) else (island[position + 1][0] + x) // 2
                    t.box(cell, t.ACTIV, left, bottom, right, top)

                # contact every node but the stack nodes
                nodes = [(island[0][0] - GATE_PITCH // 2, nets[island[0][1]][0], island[0][1])]
                nodes += [(x + GATE_PITCH // 2, nets[finger][2], finger) for x, finger in island]
                for x, net, finger in nodes:
                    if net in stack_nodes:
                        continue
                    if net == "VSS":
                        vss_tap(cell, x)
                    elif net == "VDD":
                        vdd_tap(cell, x)
                    else:
                        heights[(x, row)] = self.contact_height(row, *self.finger_span(row, widths[finger]))
                        contact(cell, x, heights[(x, row)], along="y")
                island = []
        return positions, heights

    def draw_gates(self, cell, positions, split):
        """Draw each gate column from below the NMOS to above the PMOS, split columns in two."""
        half = GATE_LENGTH // 2
        bottom = self.nmos_bottom - GATE_END
        top = self.pmos_top + GATE_END
        for column, x in positions.items():
            if column in split:
                nmos_top, pmos_bottom = split[column]
                t.box(cell, t.GATPOLY, x - half, bottom, x + half, nmos_top)
                t.box(cell, t.GATPOLY, x - half, pmos_bottom, x + half, top)
            else:
                t.box(cell, t.GATPOLY, x - half, bottom, x + half, top)

    def pin_spot(self, cell, name, x, y):
        """Mark a pin's net for the finishing step, as lclayout does."""
        half = WIRE // 2
        t.box(cell, t.METAL1_PIN, x - half, y - half, x + half, y + half)
        t.draw_label(cell, t.METAL1_TEXT, x, y, name)

    def finish_into(self, layout, raw):
        """Run the finishing step on the raw cell, for the frame, the pin bars and their checks."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, f"{self.name}.gds")
            t.write(raw, path)
            finished = finish.finish(path, self.name, self.pins)

        # copy while the tuple still holds the finished layout
        cell = layout.create_cell(self.name)
        cell.copy_tree(finished[1])
        return cell
