# Own RC extraction with Magic
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from dp12t import switches, template
from dp12t.spice import CardError, Groups, element_value, logical_lines, number, split_card, subckt, transistor_sizes

KIT = "ihp-sg13g2"
CELLS = ["FA_X2", "FAI_X2", "MUX2_X4", "EINV_X4", "INV_X4"]
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
PARAMETERS = (*SIZES, "pre_layout")
PIECE = re.compile(r"(.+)\.([nt]\d+)$")
RAILS = {"pmos": "VDD", "nmos": "VSS"}
LOG_FAILURES = re.compile(r"(?i)\berror\b|couldn't|cannot open|unexpected|no such file|nothing here to extract")
MAGIC_SECONDS = 600

# Leave out capacitors under 1 aF. Magic writes them as 0, which the reader refuses, and signoff drops them too.
THRESHOLD = "ext2spice cthresh 0.001"

# Magic's resistance settings as signoff's rc extraction gives them, so that every net gets its network.
RESISTANCE = """extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice extresist on
""" + THRESHOLD

CAPACITANCE = """extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
""" + THRESHOLD

# written and Magic's capacitance totals may differ by the rounding of the written values
CAPACITANCE_TOLERANCE = 1e-6


class RcxError(Exception):
    pass


@dataclass
class Extraction:
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict

    @property
    def kind(self):
        return MOS.match(self.model)[2]

    @property
    def sizes(self):
        return (self.model, *(float(f"{number(self.parameters[key]):.6g}") for key in SIZES))


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RcxError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise RcxError(f"{path} is missing")
    return path


def script(gds, cell, commands, output):
    """Tcl that reads the GDS, extracts cell and writes output; an error of any step reaches the log."""
    return (f"crashbackups stop\nif {{[catch {{\ndrc off\ngds read {{{gds}}}\n"
            f"if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}\n"
            f"load {cell}\nselect top cell\nexpand\nextract do local\n{commands}\next2spice -o {output}\n"
            "} problem]} { puts \"Error: $problem\" } else { puts \"\\nSCRIPT FINISHED\" }\nquit -noprompt\n")


def run_magic(gds, cell, commands, folder):
    """Run one extraction in an empty folder and return Magic's netlist."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    output = folder / "extracted.spice"
    (folder / "extract.tcl").write_text(script(gds.resolve(), cell, commands, output.name))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired:
        raise RcxError(f"{cell}: Magic ran longer than {MAGIC_SECONDS} s in {folder}") from None
    except OSError as error:
        raise RcxError(f"{cell}: cannot run Magic: {error}") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise RcxError(f"{cell}: Magic: {bad[0][:160]}; see {folder / 'extract.log'}")
    if done.returncode != 0 or "SCRIPT FINISHED" not in log:
        raise RcxError(f"{cell}: Magic stopped early (exit {done.returncode}); see {folder / 'extract.log'}")
    if not output.is_file() or not (folder / f"{cell}.ext").is_file():
        raise RcxError(f"{cell}: Magic wrote no netlist; see {folder / 'extract.log'}")
    return output


def read(path, cell):
    """Devices, resistors and capacitors of the .subckt cell in a netlist that Magic or this module wrote."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RcxError(f"{cell}: cannot read {path}: {error}") from None
    # drop Magic's inline notes, such as '$ **FLOATING'
    text = "\n".join(line.split("$")[0] for line in text.splitlines())
    try:
        cards = logical_lines(text)
    except ValueError as error:
        raise RcxError(f"{cell}: {path}: {error}") from None
    try:
        ports, cards = subckt(cards, cell)
    except CardError as error:
        raise RcxError(f"{cell}: {path}:{error.line}: {error}" if error.line else f"{cell}: {path}: {error}") from None
    if ports is None:
        raise RcxError(f"{cell}: {path} has no .subckt {cell} with devices")
    found, names = Extraction(ports), set()
    for count, line in cards:
        where = f"{cell}: {path}:{count}"
        try:
            words, parameters = split_card(line)
        except ValueError as error:
            raise RcxError(f"{where}: {error}") from None
        if not words:
            raise RcxError(f"{where}: {line[:60]!r} has no element name")
        head = words[0].lower()
        if head in names:
            raise RcxError(f"{where}: {words[0]} is named twice in .subckt {cell}")
        names.add(head)
        if head[0] == "x":
            if len(words) != 6 or not MOS.match(words[5]):
                raise RcxError(f"{where}: {words[0]} is no kit transistor with drain, gate, source, body and model")
            unknown = sorted(set(parameters) - set(PARAMETERS))
            if unknown:
                raise RcxError(f"{where}: {words[0]}: unknown parameter {unknown[0]}")
            missing = [key for key in SIZES if key not in parameters]
            if missing:
                raise RcxError(f"{where}: {words[0]}: no {missing[0].upper()}")
            try:
                transistor_sizes(parameters)
            except ValueError as error:
                raise RcxError(f"{where}: {words[0]}: {error}") from None
            if parameters.get("pre_layout", "0") != "0":
                raise RcxError(f"{where}: {words[0]}: pre_layout={parameters['pre_layout']} in an extracted netlist")
            found.devices.append(Device(words[0], words[1:5], words[5], parameters))
        elif head[0] in "rc":
            kind = "resistor" if head[0] == "r" else "capacitor"
            if parameters:
                raise RcxError(f"{where}: {kind} {words[0]}: unknown parameter {next(iter(parameters))}")
            if len(words) != 4:
                raise RcxError(f"{where}: {kind} {words[0]} needs two nodes and a value")
            try:
                value = element_value(words[3])
            except ValueError as error:
                raise RcxError(f"{where}: {kind} {words[0]}: {error}") from None
            (found.resistors if kind == "resistor" else found.capacitors).append((words[1], words[2], value))
        else:
            raise RcxError(f"{where}: cannot read {line[:60]!r}")
    if not found.devices:
        raise RcxError(f"{cell}: {path} has no .subckt {cell} with devices")
    return found


def plain(node):
    """The net of a node: Magic's name without its piece suffix or trailing '#'."""
    piece = PIECE.fullmatch(node)
    return (piece[1] if piece else node).rstrip("#")


def bodies(extraction):
    """Well and substrate nets, tied to the rail of their devices' kind as the row's TAP ties them."""
    terminals = {plain(node) for device in extraction.devices for node in device.nodes[:3]}
    tied = {}
    for device in extraction.devices:
        body = plain(device.nodes[3])
        if body in extraction.ports:
            continue
        if body in terminals:
            raise RcxError(f"body net {body} also joins a drain, gate or source")
        if tied.setdefault(body, RAILS[device.kind]) != RAILS[device.kind]:
            raise RcxError(f"body net {body} holds both NMOS and PMOS")
    return tied


def main_nodes(resistance, tied):
    """{net: the node that carries its capacitance}, each to be named after its net.

    A port's main node is the one that Magic gives the plain name. An inner net has none, so its
    capacitance goes on the piece that most of its resistors meet, then most device terminals.
    Pieces equal in both go by name, the first in sort order, so the netlist's order never decides."""
    if not resistance.devices:
        raise RcxError("the resistance run has no devices")
    meeting, terminals = Counter(), Counter()
    for device in resistance.devices:
        terminals.update(device.nodes[:3])
    for one, other, _ in resistance.resistors:
        if plain(one) != plain(other):
            raise RcxError(f"a resistor joins {one} and {other}, which are pieces of two nets")
        meeting.update((one, other))
    pieces = {}
    for node in terminals.keys() | meeting.keys():
        if plain(node) not in tied:
            pieces.setdefault(plain(node), []).append(node)
    lost = [port for port in resistance.ports if port in pieces and port not in pieces[port]]
    if lost:
        raise RcxError(f"port {lost[0]} lies in pieces of the resistance run, none of them named {lost[0]}")
    return {net: net if net in nodes else min(nodes, key=lambda node: (-meeting[node], -terminals[node], node))
            for net, nodes in pieces.items()}


def tie(tied, node):
    return tied.get(plain(node), plain(node))


def build(cell, capacitance, resistance, ports):
    """The rc netlist: the resistance run's devices and resistors, the capacitance run's capacitors on each net's main node."""
    tied = bodies(capacitance)
    extra = sorted(bodies(resistance).keys() - tied.keys())
    if extra:
        raise RcxError(f"the resistance run has body nets {' '.join(extra)} that the capacitance run lacks")
    main = main_nodes(resistance, tied)
    renamed = {node: net for net, node in main.items()}

    def name(node):
        net = plain(node)
        return tied[net] if net in tied else renamed.get(node, node)

    # refuse a net that its resistors leave in pieces
    groups = Groups()
    for one, other, _ in resistance.resistors:
        groups.join(name(one), name(other))
    roots = {}
    for device in resistance.devices:
        for node in device.nodes:
            roots.setdefault(tie(tied, node), set()).add(groups.find(name(node)))
    for net, found in sorted(roots.items()):
        if len(found) > 1:
            raise RcxError(f"net {net} falls into {len(found)} pieces in Magic's resistor network")

    # place each capacitor between two nets on their main nodes
    capacitors = []
    for one, other, farads in capacitance.capacitors:
        one, other = tie(tied, one), tie(tied, other)
        if one == other:
            continue
        for net in (one, other):
            if net not in main:
                raise RcxError(f"net {net} of the capacitance run has no node in the resistance run")
        capacitors.append((name(main[one]), name(main[other]), farads))

    lines = [f"* {cell}, extracted with wire resistance by dp12t.rcx", f".subckt {cell} {' '.join(ports)}"]
    for device in resistance.devices:
        sizes = " ".join(f"{key}={device.parameters[key]}" for key in ("ad", "pd", "as", "ps", "w", "l"))
        lines.append(f"{device.name} {' '.join(name(node) for node in device.nodes)} {device.model} {sizes} pre_layout=0")
    for count, (one, other, ohms) in enumerate(resistance.resistors):
        if name(one) != name(other):
            lines.append(f"R{count} {name(one)} {name(other)} {ohms:.6g}")
    lines += [f"C{count} {one} {other} {farads:.6g}" for count, (one, other, farads) in enumerate(capacitors)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def connections(extraction, tied):
    """Each device's sizes and nets, drain and source in either order."""
    found = []
    for device in extraction.devices:
        drain, gate, source, body = (tie(tied, node) for node in device.nodes)
        found.append((device.sizes, *sorted((drain, source)), gate, body))
    return sorted(found)


def check(written, capacitance):
    """Compare the written netlist with the capacitance run; raise RcxError on the first difference."""
    if len(written.devices) != len(capacitance.devices):
        raise RcxError(f"{len(written.devices)} devices against {len(capacitance.devices)} in the capacitance-only netlist")
    if sorted(device.sizes for device in written.devices) != sorted(device.sizes for device in capacitance.devices):
        raise RcxError("device sizes differ from the capacitance-only netlist")
    tied = bodies(capacitance)
    if connections(written, {}) != connections(capacitance, tied):
        raise RcxError("device connections differ from the capacitance-only netlist")
    nodes = {node for device in written.devices for node in device.nodes}
    nodes |= {node for one, other, _ in written.resistors for node in (one, other)}
    missing = [port for port in written.ports if port not in nodes]
    if missing:
        raise RcxError(f"port {missing[0]} has no node")
    loose = [node for one, other, _ in written.capacitors for node in (one, other) if node not in nodes]
    if loose:
        raise RcxError(f"a capacitor hangs on {loose[0]}, which no device or resistor joins")
    total = sum(farads for *_, farads in written.capacitors)
    wanted = sum(farads for one, other, farads in capacitance.capacitors if tie(tied, one) != tie(tied, other))
    if abs(total - wanted) > CAPACITANCE_TOLERANCE * wanted:
        raise RcxError(f"{total * 1e15:.4f} fF of capacitance against {wanted * 1e15:.4f} fF in the capacitance run")


def ports_of(cell, gds, schematic):
    """The schematic's ports of cell, once its GDS is there too."""
    if not gds.is_file():
        raise RcxError(f"{cell}: no GDS at {gds}")
    try:
        return switches.read(schematic, cell).ports
    except switches.NetlistError as error:
        raise RcxError(f"{cell}: {error}") from None


def extract(cell, gds, schematic, output, runs):
    """Write output, the rc netlist of cell, with runs/capacitance and runs/resistance as Magic's folders."""
    ports = ports_of(cell, gds, schematic)
    capacitance = read(run_magic(gds, cell, CAPACITANCE, runs / "capacitance"), cell)
    resistance = read(run_magic(gds, cell, RESISTANCE, runs / "resistance"), cell)
    for name, found in (("capacitance", capacitance), ("resistance", resistance)):
        if set(found.ports) != set(ports):
            raise RcxError(f"{cell}: Magic's {name} run has ports {' '.join(found.ports)}, the schematic {' '.join(ports)}")
    if not resistance.resistors:
        raise RcxError(f"{cell}: Magic wrote no resistor")
    try:
        text = build(cell, capacitance, resistance, ports)
    except RcxError as error:
        raise RcxError(f"{cell}: {error}") from None

    # check what is written, then put it in place
    draft = Path(template.replaced(output))
    try:
        draft.write_text(text)
        check(read(draft, cell), capacitance)
        os.replace(draft, output)
    except RcxError as error:
        raise RcxError(f"{cell}: {error}") from None
    except OSError as error:
        raise RcxError(f"{cell}: cannot write {output}: {error.strerror}") from None
    finally:
        draft.unlink(missing_ok=True)
    return read(output, cell)


def prepare(options):
    """[(cell, GDS, schematic, output)], once Magic, the kit and every input are there and the output folder is made."""
    if not shutil.which("magic"):
        raise RcxError("magic is not on PATH")
    magicrc()
    folder = Path(options.output)
    if folder.exists() and not folder.is_dir():
        raise RcxError(f"--output {folder} is a file, not a folder")
    jobs = []
    for cell in options.cells:
        try:
            gds, schematic = (Path(pattern.format(cell=cell)) for pattern in (options.gds, options.schematic))
        except (KeyError, IndexError, ValueError) as error:
            raise RcxError(f"--gds {options.gds} and --schematic {options.schematic} take {{cell}} "
                           f"and no other field ({error!r})") from None
        ports_of(cell, gds, schematic)
        output = folder / f"{cell}.spice"
        if output.is_dir():
            raise RcxError(f"{output} is a folder, where the netlist of {cell} goes")
        jobs.append((cell, gds, schematic, output))
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise RcxError(f"cannot make --output {folder}: {error.strerror}") from None
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract dp12t cells with wire resistance in Magic")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="cells/{cell}.cdl")
    parser.add_argument("--output", default="build/rcx")
    options = parser.parse_args(argv)
    try:
        jobs = prepare(options)
    except RcxError as error:
        print(f"rcx: FAILED: {error}", file=sys.stderr)
        return 1
    for cell, gds, schematic, output in jobs:
        output.unlink(missing_ok=True)
        print(f"rcx: {cell}", flush=True)
        try:
            found = extract(cell, gds, schematic, output, output.parent / cell)
        except RcxError as error:
            print(f"rcx: FAILED: {error}", file=sys.stderr)
            return 1
        ohms = sum(value for _, _, value in found.resistors)
        farads = sum(value for *_, value in found.capacitors)
        print(f"rcx: wrote {output}: {len(found.devices)} devices, {len(found.resistors)} resistors ({ohms:.0f} ohm in all), "
              f"{len(found.capacitors)} capacitors ({farads * 1e15:.3f} fF)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
