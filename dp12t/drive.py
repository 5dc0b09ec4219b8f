# Output stage strength against the cell table
import argparse
import sys

import numpy as np

from dp12t import cells as table
from dp12t import logic, switches

# the kit's _1 inverter, the unit of a drive Xn
UNIT_WIDTH = {"nmos": 0.74e-6, "pmos": 1.12e-6}
UNIT_LENGTH = 0.13e-6
SUPPLIES = {"VDD": 1, "VSS": 0}

# an output stage must lie within this share of the strength its drive names
TOLERANCE = 0.05


class DriveError(Exception):
    pass


def units(transistor):
    """A transistor's conductance in kit _1 inverter halves of its own kind."""
    return (transistor.width / UNIT_WIDTH[transistor.kind]) * (UNIT_LENGTH / transistor.length)


def conductance(netlist, levels, node, rail, fixed):
    """Effective conductance between node and rail of the channels that conduct, in units.

    Nets held by a source other than the rail stop the search, so only the network that
    joins node to rail counts, series and parallel and bridged alike."""
    stops = set(fixed) - {node, rail}
    edges = []
    for transistor in netlist.transistors:
        if not switches.conducts(transistor, levels.get(transistor.gate)):
            continue
        one, other = transistor.drain, transistor.source
        if one != other and not {one, other} & stops:
            edges.append((one, other, units(transistor)))

    # nets reached from node without passing the rail
    reached, frontier = {node}, [node]
    while frontier:
        here = frontier.pop()
        for one, other, _ in edges:
            for start, end in ((one, other), (other, one)):
                if start == here and end not in reached:
                    reached.add(end)
                    if end != rail:
                        frontier.append(end)
    if rail not in reached:
        return 0.0

    # node at 1, rail at 0, inner nets solved by Kirchhoff's current law
    inner = sorted(reached - {node, rail})
    index = {net: at for at, net in enumerate(inner)}
    matrix, given = np.zeros((len(inner), len(inner))), np.zeros(len(inner))
    for one, other, siemens in edges:
        if one not in reached or other not in reached:
            continue
        for here, there in ((one, other), (other, one)):
            if here in index:
                matrix[index[here], index[here]] += siemens
                if there in index:
                    matrix[index[here], index[there]] -= siemens
                elif there == node:
                    given[index[here]] += siemens
    volts = dict(zip(inner, np.linalg.solve(matrix, given))) if inner else {}
    volts |= {node: 1.0, rail: 0.0}
    return float(sum(siemens * (volts[one] - volts[other]) * (1 if one == node else -1)
                     for one, other, siemens in edges if node in (one, other) and one in reached and other in reached))


def strengths(netlist, cell, node):
    """The weakest pull-down and pull-up on node over every input state that drives it, in units."""
    weakest = {0: None, 1: None}
    for state in logic.states(list(cell.inputs)):
        fixed = SUPPLIES | state
        levels = switches.levels(netlist, fixed)
        level = levels.get(node)
        if level not in (0, 1):
            if node in cell.outputs and logic.output_level(cell, node, state) == "z" and level == "z":
                continue
            raise DriveError(f"{cell.name}: {node} is {level} at {logic.condition(state) or 'no input'}")
        if node in cell.outputs and logic.output_level(cell, node, state) != level:
            raise DriveError(f"{cell.name}: {node} is {level} at {logic.condition(state)}, "
                             f"the cell table says {logic.output_level(cell, node, state)}")
        rail = "VSS" if level == 0 else "VDD"
        found = conductance(netlist, levels, node, rail, fixed)
        if found <= 0:
            raise DriveError(f"{cell.name}: nothing joins {node} to {rail} at {logic.condition(state)}")
        if weakest[level] is None or found < weakest[level]:
            weakest[level] = found
    missing = [name for level, name in ((0, "pull-down"), (1, "pull-up")) if weakest[level] is None]
    if missing:
        raise DriveError(f"{cell.name}: no input state drives {node} through its {missing[0]}")
    return weakest[0], weakest[1]


def read(cell, pattern):
    """The netlist of cell, whose .SUBCKT line must hold exactly the pins of the cell table and the rails."""
    try:
        path = pattern.format(cell=cell.name)
    except (KeyError, IndexError, ValueError) as error:
        raise DriveError(f"--schematic {pattern}: takes {{cell}} and no other field ({error!r})") from None
    try:
        netlist = switches.read(path, cell.name)
    except switches.NetlistError as error:
        raise DriveError(str(error)) from None
    pins = [(pin, "input") for pin in cell.inputs] + [(pin, "output") for pin in cell.outputs]
    pins += [(rail, "supply") for rail in SUPPLIES]
    for pin, kind in pins:
        if pin not in netlist.ports:
            raise DriveError(f"{path}: .SUBCKT {cell.name} lacks {kind} {pin}")
    known = {pin for pin, _ in pins}
    unknown = [port for port in netlist.ports if port not in known]
    if unknown:
        raise DriveError(f"{path}: .SUBCKT {cell.name} has port {unknown[0]}, which the cell table does not know")
    return netlist


def check(cell, pattern, report=print):
    """Compare each output's weakest pull-down and pull-up with the cell's drive; return the faults."""
    netlist = read(cell, pattern)
    faults = []
    if cell.stages_of:
        # the outputs are the inner stages of another cell, so they must match those
        other = table.CELLS[cell.stages_of]
        reference = read(other, pattern)
        for output in cell.outputs:
            inner = output
            have, want = strengths(netlist, cell, output), strengths(reference, other, inner)
            for kind, got, expected in zip(("pull-down", "pull-up"), have, want):
                ok = abs(got / expected - 1) <= TOLERANCE
                report(f"drive {cell.name} {output}: {kind} {got:.3f} against {other.name} {inner} {expected:.3f}: "
                       f"{'ok' if ok else 'FAILED'}")
                if not ok:
                    faults.append(f"{cell.name} {output} {kind} is {got:.3f}, {other.name} {inner} {expected:.3f}")
        return faults
    if cell.drive <= 0:
        raise DriveError(f"{cell.name} has no drive in the cell table")
    for output in cell.outputs:
        for kind, got in zip(("pull-down", "pull-up"), strengths(netlist, cell, output)):
            ok = abs(got / cell.drive - 1) <= TOLERANCE
            report(f"drive {cell.name} {output}: {kind} X{got:.3f} against X{cell.drive}: {'ok' if ok else 'FAILED'}")
            if not ok:
                faults.append(f"{cell.name} {output} {kind} is X{got:.3f}, not X{cell.drive}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dp12t.drive",
                                     description="Compare each cell's output stage with the drive in its name.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematic", default="cells/{cell}.cdl", help="netlist of each cell")
    options = parser.parse_args(argv)
    faults = []
    try:
        for name in options.cells:
            if name not in table.CELLS:
                raise DriveError(f"{name} is not in the cell table")
            cell = table.CELLS[name]
            if not cell.outputs:
                print(f"drive {name}: no outputs, nothing to compare")
                continue
            faults += check(cell, options.schematic)
    except (DriveError, switches.NetlistError, logic.ExpressionError) as error:
        print(f"drive: cannot run: {error}")
        return 2
    for fault in faults:
        print(f"drive: FAILED: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
