# Verilog writer
import argparse
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from dp12t import cells as table
from dp12t import logic, template

# the specify delays are the table entries at the 4th slew and the 4th load of 7
SLEW_AT = 3
LOAD_AT = 3

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class VerilogError(Exception):
    pass


def text_of(value):
    return str(value).strip().strip('"')


def read_library(path):
    """Parse a Liberty file and check every table in it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"cannot read {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        # the parser raises its own errors, lark's and ValueError; each means the file is unreadable
        raise VerilogError(f"{path}: cannot parse: {str(error).strip() or type(error).__name__}") from None
    if library.group_name != "library":
        raise VerilogError(f"{path}: the top group is {library.group_name}, not library")
    check_tables(library, str(path))
    return library


def label(group):
    """A group's name as a reader finds it: kind, argument and the pins or condition that tell it apart."""
    words = [text_of(argument) for argument in group.args]
    for key in ("related_pin", "when", "timing_type"):
        if group.get(key) is not None:
            words.append(f"{key} {text_of(group[key])}")
    return f"{group.group_name} ({', '.join(words)})" if words else group.group_name


def numbers(group, key, where):
    """The rows of a quoted list of numbers, such as values or index_1, as a 2-D array."""
    found = group.get(key)
    if found is None:
        raise VerilogError(f"{where} has no {key}")
    rows = []
    for item in found if isinstance(found, list) else [found]:
        if not isinstance(item, EscapedString):
            raise VerilogError(f"{where}: {key} holds {str(item)[:40]!r}, which is no quoted row of numbers")
        words = [word.strip() for word in item.value.split(",")]
        wrong = next((word for word in words if not NUMBER.fullmatch(word)), None)
        if wrong is not None:
            raise VerilogError(f"{where}: {key} holds {wrong[:40]!r}, which is no number")
        rows.append([float(word) for word in words])
    if not rows or len({len(row) for row in rows}) != 1:
        raise VerilogError(f"{where}: the rows of {key} differ in length")
    return np.array(rows)


def check_tables(group, where):
    """Fail on any table whose values are not numbers or do not fit its indices."""
    where = f"{where}: {label(group)}" if group.group_name != "library" else where
    if group.get("values") is not None:
        values = numbers(group, "values", where)
        first = numbers(group, "index_1", where)
        shape = (first.shape[1],)
        if group.get("index_2") is not None:
            shape = (first.shape[1], numbers(group, "index_2", where).shape[1])
        if values.shape != shape and not (len(shape) == 1 and values.shape == (1, shape[0])):
            raise VerilogError(f"{where}: values are {values.shape[0]} by {values.shape[1]}, "
                               f"the indices ask for {' by '.join(str(size) for size in shape)}")
    for child in group.groups:
        check_tables(child, where)


def library_cell(library, name):
    for group in library.get_groups("cell"):
        if text_of(group.args[0]) == name:
            return group
    raise VerilogError(f"{text_of(library.args[0])} has no cell {name}")


def entry(timing, kind):
    """A table's value at the stated point, with its indices."""
    found = timing.get_group(kind)
    if found is None:
        raise VerilogError(f"the arc from {text_of(timing['related_pin'])} has no {kind}")
    values = numbers(found, "values", kind)
    slews, loads = numbers(found, "index_1", kind)[0], numbers(found, "index_2", kind)[0]
    if values.shape != (len(slews), len(loads)) or values.shape[0] <= SLEW_AT or values.shape[1] <= LOAD_AT:
        raise VerilogError(f"{kind} of the arc from {text_of(timing['related_pin'])} is {values.shape}, too small")
    return float(values[SLEW_AT, LOAD_AT]), float(slews[SLEW_AT]), float(loads[LOAD_AT])


def unconditioned(pin, related, kind):
    found = [timing for timing in pin.get_groups("timing")
             if text_of(timing["related_pin"]) == related and text_of(timing.get("timing_type", "combinational")) == kind
             and timing.get("when") is None]
    if len(found) != 1:
        raise VerilogError(f"pin {text_of(pin.args[0])} has {len(found)} unconditioned {kind} arcs from {related}")
    return found[0]


def delays(cell, library_cell_group):
    """(input, output, delays in ns, slew, load) of every path, from the unconditioned arcs."""
    pins = {text_of(pin.args[0]): pin for pin in library_cell_group.get_groups("pin")}
    paths, point = [], None
    for output in cell.outputs:
        if output not in pins:
            raise VerilogError(f"the Liberty cell {cell.name} has no pin {output}")
        pin = pins[output]
        related = list(dict.fromkeys(text_of(timing["related_pin"]) for timing in pin.get_groups("timing")))
        for source in cell.inputs:
            if source not in related:
                continue
            kinds = {text_of(timing.get("timing_type", "combinational")) for timing in pin.get_groups("timing")
                     if text_of(timing["related_pin"]) == source}
            if "three_state_enable" in kinds:
                enable = unconditioned(pin, source, "three_state_enable")
                disable = unconditioned(pin, source, "three_state_disable")
                (rise, *point), (fall, *_) = entry(enable, "cell_rise"), entry(enable, "cell_fall")
                (off_low, *_), (off_high, *_) = entry(disable, "cell_rise"), entry(disable, "cell_fall")
                # Verilog order: 0-1, 1-0, 0-z, z-1, 1-z, z-0
                paths.append((source, output, (rise, fall, off_low, rise, off_high, fall)))
            else:
                arc = unconditioned(pin, source, "combinational")
                (rise, *point), (fall, *_) = entry(arc, "cell_rise"), entry(arc, "cell_fall")
                paths.append((source, output, (rise, fall)))
    return paths, point


def drivers(cell):
    lines = []
    for output in cell.outputs:
        function = logic.parse(cell.functions[output])
        off = cell.three_state.get(output)
        if not off:
            lines.append(f"  assign {output} = {logic.verilog(function)};")
            continue
        off_tree = logic.parse(off)
        control = off_tree[1][1] if off_tree[0] == "!" and off_tree[1][0] == "pin" else None
        if control is None:
            control = f"{output}_enable"
            lines.append(f"  wire {control} = ~{logic.verilog(off_tree)};")
        if function[0] == "!" and function[1][0] == "pin":
            lines.append(f"  notif1 ({output}, {function[1][1]}, {control});")
        elif function[0] == "pin":
            lines.append(f"  bufif1 ({output}, {function[1]}, {control});")
        else:
            lines.append(f"  wire {output}_data = {logic.verilog(function)};")
            lines.append(f"  bufif1 ({output}, {output}_data, {control});")
    return lines


def module(cell, library_name=None, library_cell_group=None):
    ports = list(cell.inputs) + list(cell.outputs)
    head = [f"// {cell.name}, generated by dp12t.verilog from the cell table"
            + (f" and {library_name}; do not edit" if library_name else "; do not edit")]
    body = []
    if not ports:
        head.append("// It has no logic and no signal pins.")
        return "\n".join(head + ["`timescale 1ns/1ps", "`celldefine", f"module {cell.name};", "endmodule", "`endcelldefine", ""])
    logic.check_cell(cell)
    paths, point = delays(cell, library_cell_group)
    if not paths:
        raise VerilogError(f"{cell.name} has no arc in {library_name}")
    head.append(f"// Each path delay is the {library_name} table entry of its arc at slew {point[0]:g} ns and load {point[1]:g} pF,")
    head.append("// the 4th index of each, from the arc that has no when.")
    if cell.three_state:
        head.append("// Enable arcs give 0-1, 1-0, z-1 and z-0, disable arcs 0-z and 1-z.")
    body.append(f"module {cell.name} ({', '.join(ports)});")
    body += [f"  input {pin};" for pin in cell.inputs] + [f"  output {pin};" for pin in cell.outputs]
    body.append("")
    body += drivers(cell)
    body += ["", "  specify"]
    for source, output, values in paths:
        body.append(f"    ({source} => {output}) = ({', '.join(f'{value:.3f}' for value in values)});")
    body += ["  endspecify", "endmodule"]
    return "\n".join(head + ["`timescale 1ns/1ps", "`celldefine"] + body + ["`endcelldefine", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write dp12t Verilog models with delays from a Liberty file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--output", default="build/verilog")
    options = parser.parse_args(argv)
    try:
        # read and model every cell before any file is written
        unknown = [name for name in options.cells if name not in table.CELLS]
        if unknown:
            raise VerilogError(f"{unknown[0]} is not in the cell table")
        library = read_library(options.lib)
        name = Path(options.lib).name
        texts = {}
        for cell_name in options.cells:
            cell = table.CELLS[cell_name]
            group = library_cell(library, cell.name) if cell.inputs or cell.outputs else None
            try:
                texts[cell.name] = module(cell, name, group)
            except VerilogError as error:
                raise VerilogError(f"{name}: cell {cell.name}: {error}") from None

        # write them
        Path(options.output).mkdir(parents=True, exist_ok=True)
        for cell_name, text in texts.items():
            path = Path(options.output) / f"{cell_name}.v"
            template.write_text(path, text)
            print(f"verilog: wrote {path}")
    except (VerilogError, logic.ExpressionError, OSError) as error:
        print(f"verilog: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
