# Output stage strength against the cell table
import argparse
import math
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

# Let a floor pass a strength that the network solve leaves a rounding error below it, such as
# three equal devices in series against a floor of 1/3.
SLACK = 1e-9

KINDS = ("pull-down", "pull-up")


class DriveError(Exception):
    pass


def units(transistor):
    """A transistor's conductance in kit _1 inverter halves of its own kind."""
    return (transistor.width / UNIT_WIDTH[transistor.kind]) * (UNIT_LENGTH / transistor.length)


def channels(netlist, levels, node, rail, fixed):
    """The channels that conduct as (one end, other end, units, gate), leaving out any on a net
    held by a source other than node and rail."""
    stops = set(fixed) - {node, rail}
    found = []
    for transistor in netlist.transistors:
        if not switches.conducts(transistor, levels.get(transistor.gate)):
            continue
        one, other = transistor.drain, transistor.source
        if one != other and not {one, other} & stops:
            found.append((one, other, units(transistor), transistor.gate))
    return found


def routes(netlist, levels, node, rail, fixed):
    """The gates of each chain of conducting channels from node to rail. Fingers and repeated
    chains of the same gates give one entry."""
    edges = channels(netlist, levels, node, rail, fixed)
    found = set()

    # walk every simple chain
    def walk(here, visited, gates):
        for one, other, _, gate in edges:
            for start, end in ((one, other), (other, one)):
                if start != here or end in visited:
                    continue
                if end == rail:
                    found.add(gates | {gate})
                else:
                    walk(end, visited | {end}, gates | {gate})

    walk(node, {node}, frozenset())
    return found


def conductance(netlist, levels, node, rail, fixed):
    """Effective conductance between node and rail of the channels that conduct, in units.

    Nets held by a source other than the rail stop the search, so only the network that
    joins node to rail counts, series and parallel and bridged alike."""
    edges = [(one, other, siemens) for one, other, siemens, _ in channels(netlist, levels, node, rail, fixed)]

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


def strengths(netlist, cell, node, condition=""):
    """The weakest pull-down and pull-up on node over every input state that drives it, in units.

    A condition keeps only the input states it selects."""
    selected = logic.parse(condition) if condition else ("const", 1)
    weakest = {0: None, 1: None}
    for state in logic.states(list(cell.inputs)):
        if not logic.evaluate(selected, state):
            continue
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

        # one path alone in each state a condition selects
        chains = routes(netlist, levels, node, rail, fixed) if condition else set()
        if len(chains) > 1:
            named = " and ".join(sorted("&".join(sorted(gates)) for gates in chains))
            raise DriveError(f"{cell.name}: {condition} selects {logic.condition(state)}, where {named} "
                             f"each join {node} to {rail}, not one path alone")
        if weakest[level] is None or found < weakest[level]:
            weakest[level] = found
    missing = [name for level, name in ((0, "pull-down"), (1, "pull-up")) if weakest[level] is None]
    if missing:
        among = f" of {condition}" if condition else ""
        raise DriveError(f"{cell.name}: no input state{among} drives {node} through its {missing[0]}")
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


def floored(strength):
    """Three decimals rounded down, so a strength just below a floor never prints as equal to it."""
    return f"{math.floor(strength * 1000 * (1 + SLACK)) / 1000:.3f}"


def check(cell, pattern, report=print):
    """Compare each output's paths, floor or drive in the cell table with its CDL; return the faults."""
    try:
        table.check_strengths(cell)
    except table.CellError as error:
        raise DriveError(str(error)) from None
    if not cell.outputs:
        report(f"drive {cell.name}: no outputs, nothing to compare")
        return []
    netlist = read(cell, pattern)
    faults = []
    for output in cell.outputs:
        # paths within the tolerance of their strengths
        for name, (condition, *recorded) in cell.paths.get(output, {}).items():
            found = strengths(netlist, cell, output, condition)
            for kind, got, expected in zip(KINDS, found, recorded):
                ok = abs(got / expected - 1) <= TOLERANCE
                report(f"drive {cell.name} {output}: {name} {kind} X{got:.3f} against X{expected:g}: "
                       f"{'ok' if ok else 'FAILED'}")
                if not ok:
                    faults.append(f"{cell.name} {output} {name} {kind} is X{got:.3f}, not X{expected:g}")

        # weakest state at or above the floor
        if output in cell.floor:
            least = cell.floor[output]
            for kind, got in zip(KINDS, strengths(netlist, cell, output)):
                ok = got >= least * (1 - SLACK)
                report(f"drive {cell.name} {output}: {kind} X{floored(got)}, at least X{least:g}: "
                       f"{'ok' if ok else 'FAILED'}")
                if not ok:
                    faults.append(f"{cell.name} {output} {kind} is X{floored(got)}, below X{least:g}")

        # the drive in the name, for an output without paths or floor
        if output in cell.paths or output in cell.floor:
            continue
        for kind, got in zip(KINDS, strengths(netlist, cell, output)):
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
            faults += check(table.CELLS[name], options.schematic)
    except (DriveError, switches.NetlistError, logic.ExpressionError) as error:
        print(f"drive: cannot run: {error}")
        return 2
    for fault in faults:
        print(f"drive: FAILED: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
