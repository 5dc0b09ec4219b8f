# Mirror adder proofs
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import z3

from dp12t import spice

MODELS = {
    "SG13_LV_NMOS": "n",
    "SG13_LV_PMOS": "p",
    "RFNMOS": "n",
    "RFPMOS": "p",
}

# z3 resource units, a count rather than a time, so a run repeats on any machine
SOLVER_RESOURCE_LIMIT = 50_000_000


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    channel: str
    drain: str
    gate: str
    source: str
    width: float = 0.0
    length: float = 0.0


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    nets: dict


@dataclass(frozen=True)
class Network:
    output: str
    rail: str
    paths: tuple

    @property
    def devices(self):
        return {device for path in self.paths for device in path}


@dataclass(frozen=True)
class Result:
    claim: str
    passed: bool
    detail: str


def read_netlist(text, cell, source="netlist"):
    """The flat transistor circuit of one subcircuit, with resistors merged and capacitors dropped."""
    wanted = cell.upper()
    circuits = {}
    current = None
    try:
        cards = spice.logical_lines(text)
    except ValueError as error:
        raise ProofError(f"{source}: {error}") from None
    for count, line in cards:
        where = f"{source}:{count}"
        try:
            words, parameters = spice.split_card(line)
        except ValueError as error:
            raise ProofError(f"{where}: cannot parse '{line}': {error}") from None
        card = words[0].upper()

        # read dot cards
        if card.startswith("."):
            if card == ".SUBCKT":
                if current is not None:
                    raise ProofError(f"{where}: .SUBCKT inside .SUBCKT {current['name']}")
                if len(words) < 2:
                    raise ProofError(f"{where}: .SUBCKT without a name")
                current = {"name": words[1], "ports": words[2:], "elements": []}
            elif card == ".ENDS":
                if current is None:
                    raise ProofError(f"{where}: .ENDS without .SUBCKT")
                circuits[current["name"].upper()] = current
                current = None
            elif card not in (".GLOBAL", ".END"):
                raise ProofError(f"{where}: cannot parse '{line}': unsupported card {card}")
            continue

        if current is None:
            raise ProofError(f"{where}: element outside a .SUBCKT: '{line}'")
        current["elements"].append((where, line, words, parameters))

    if current is not None:
        raise ProofError(f"{source}: .SUBCKT {current['name']} has no .ENDS")
    if wanted not in circuits:
        raise ProofError(f"{source}: no subcircuit {cell}")
    found = circuits[wanted]

    # sort elements
    nets, spelling, raw_devices = spice.Groups(), {}, []

    def node(word):
        spelling.setdefault(word.upper(), word)
        nets.find(word.upper())
        return word.upper()

    for where, line, words, parameters in found["elements"]:
        letter = words[0][0].upper()
        if letter in "MX":
            model = words[-1].upper()
            if letter == "X" and model in circuits:
                raise ProofError(f"{where}: instance of subcircuit {words[-1]}; "
                                 "the proof reads flat netlists only")
            if len(words) != 6:
                raise ProofError(f"{where}: cannot parse '{line}': "
                                 "a transistor needs drain, gate, source, bulk and model")
            if model not in MODELS:
                raise ProofError(f"{where}: unknown device model {words[-1]} in '{line}'")
            try:
                sizes = spice.transistor_sizes(parameters)
            except ValueError as error:
                raise ProofError(f"{where}: {words[0]}: {error}") from None
            raw_devices.append((words[0], MODELS[model], *(node(word) for word in words[1:4]),
                                sizes["w"] * sizes["m"], sizes["l"]))
        elif parameters:
            raise ProofError(f"{where}: {words[0]}: unknown parameter {next(iter(parameters))}")
        elif letter == "C":
            if len(words) < 3:
                raise ProofError(f"{where}: cannot parse '{line}': a capacitor needs two nodes")
        elif letter == "R":
            # Join a wire resistor's two nodes, because signoff's extraction splits one
            # net into pieces (CON, CON__1). A resistor of OPEN_OHMS or more is a leakage
            # path, so it joins nothing.
            try:
                ohms = spice.number(words[3]) if len(words) >= 4 else None
            except ValueError:
                ohms = None
            if ohms is None:
                raise ProofError(f"{where}: cannot parse '{line}': a resistor needs two nodes and a value")
            first, second = node(words[1]), node(words[2])
            if ohms < spice.OPEN_OHMS:
                nets.join(first, second)
        else:
            raise ProofError(f"{where}: unsupported element '{line}'")

    # name each merged net
    ports = [node(port) for port in found["ports"]]
    members = {}
    for net in list(nets.parent):
        members.setdefault(nets.find(net), []).append(net)
    names = {}
    for group in members.values():
        chosen = min(group, key=lambda net: (net not in ports, len(net), net))
        for net in group:
            names[net] = spelling[chosen]

    devices = [Device(name, channel, names[drain], names[gate], names[source], width, length)
               for name, channel, drain, gate, source, width, length in raw_devices]
    return Circuit(found["name"], ports, devices, names)


def network(circuit, output, rail, rails, stops):
    """Every simple path of channels from output to rail through internal nets only."""
    paths = []

    def walk(net, trail, seen):
        for device in circuit.devices:
            if device.drain == device.source or net not in (device.drain, device.source):
                continue
            other = device.source if device.drain == net else device.drain
            if other == rail:
                paths.append((*trail, device))
            elif other in rails:
                continue
            elif other in stops:
                if other != output:
                    raise ProofError(f"{device.name} joins the network of {output} to {other}; "
                                     "only networks between an output and the rails can be proved")
            elif other not in seen:
                walk(other, (*trail, device), seen | {other})

    walk(output, (), {output})
    return Network(output, rail, tuple(paths))


def conduction(net_work, signals, high, low):
    terms = []
    for path in net_work.paths:
        switches = []
        for device in path:
            if device.gate == high:
                level = z3.BoolVal(True)
            elif device.gate == low:
                level = z3.BoolVal(False)
            elif device.gate in signals:
                level = signals[device.gate]
            else:
                raise ProofError(f"the gate of {device.name} is on {device.gate}, "
                                 f"which is not one of {', '.join(signals)} "
                                 f"of the network on {net_work.output}")
            switches.append(level if device.channel == "n" else z3.Not(level))
        terms.append(z3.And(*switches))
    return z3.Or(*terms)


def default_solver():
    solver = z3.Solver()
    solver.set("rlimit", SOLVER_RESOURCE_LIMIT)
    return solver


def check(claim, domain, wrong, variables, solver_factory):
    """Prove that no state in domain makes wrong true."""
    solver = solver_factory()
    solver.add(domain, wrong)
    answer = solver.check()
    if answer == z3.unsat:
        return Result(claim, True, "proved")
    if answer == z3.sat:
        model = solver.model()
        state = " ".join(f"{name}={int(z3.is_true(model.eval(value, model_completion=True)))}"
                         for name, value in variables.items())
        return Result(claim, False, f"FAILED at {state}")
    return Result(claim, False, f"UNDECIDED ({solver.reason_unknown()}), counted as failed")


def structure(claim, networks, signal, node):
    misplaced, missing = [], []
    for kind, net_work in networks.items():
        gated = sorted((device for device in net_work.devices if device.gate == signal),
                       key=lambda device: device.name)
        if not gated:
            missing.append(kind)
        misplaced += [f"{kind} {device.name} between {device.drain} and {device.source}"
                      for device in gated if node not in (device.drain, device.source)]
    if missing or misplaced:
        faults = [f"no {signal} device in the {kind}" for kind in missing] + misplaced
        return Result(claim, False, "FAILED: " + ", ".join(faults))
    return Result(claim, True, "holds")


def prove(path, cell, con="CON", sn="SN", *, report=print, solver_factory=default_solver):
    """The claims on the netlist at path, each reported as it is settled.

    Raises ProofError when the claims cannot be checked at all.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"cannot read {path}: {error}") from None
    circuit = read_netlist(text, cell, str(path))
    say = lambda line: report(f"proof {circuit.name}: {line}")
    say(f"read {path}, {len(circuit.devices)} devices")

    # find the two stages
    wanted = ("A", "B", "CI", con.upper(), sn.upper(), "VDD", "VSS")
    for net in wanted:
        if net not in circuit.nets:
            raise ProofError(f"{circuit.name} has no net {net}")
    a, b, ci, con, sn, vdd, vss = (circuit.nets[net] for net in wanted)
    if len({a, b, ci, con, sn, vdd, vss}) < len(wanted):
        raise ProofError(f"{circuit.name} joins two of {', '.join(wanted)} into one net")
    stops = {circuit.nets[port] for port in circuit.ports} | {con, sn}
    networks = {}
    for stage, output in (("carry", con), ("sum", sn)):
        for kind, rail in (("pull-down", vss), ("pull-up", vdd)):
            found = network(circuit, output, rail, {vdd, vss}, stops - {vdd, vss})
            if not found.paths:
                raise ProofError(f"no {stage} {kind} network between {output} and {rail}")
            networks[stage, kind] = found
        sizes = [f"{kind} {len(part.devices)} devices in {len(part.paths)} path{'s' * (len(part.paths) != 1)}"
                 for (part_stage, kind), part in networks.items() if part_stage == stage]
        say(f"{stage} network on {output}: {', '.join(sizes)}")

    # build conduction functions
    bits = {name: z3.Bool(name) for name in ("A", "B", "CI", "CON")}
    carry_signals = {a: bits["A"], b: bits["B"], ci: bits["CI"]}
    sum_signals = carry_signals | {con: bits["CON"]}
    conducts = {
        (stage, kind): conduction(found, carry_signals if stage == "carry" else sum_signals, vdd, vss)
        for (stage, kind), found in networks.items()
    }
    x, y, z, w = bits["A"], bits["B"], bits["CI"], bits["CON"]
    majority = z3.Or(z3.And(x, y), z3.And(z, z3.Or(x, y)))
    parity = z3.Xor(z3.Xor(x, y), z)
    everything = z3.BoolVal(True)
    reachable = w == z3.Not(majority)
    carry_bits = {name: bits[name] for name in ("A", "B", "CI")}
    inverted = [(bit, z3.Not(bit)) for bit in bits.values()]
    flip = lambda expression: z3.substitute(expression, *inverted)

    # prove the logic claims
    claims = [
        ("carry pull-down = MAJ(A,B,CI) over all 8 states", everything,
         conducts["carry", "pull-down"] != majority, carry_bits),
        ("carry pull-up = not MAJ(A,B,CI) over all 8 states", everything,
         conducts["carry", "pull-up"] != z3.Not(majority), carry_bits),
        ("sum pull-down = A^B^CI over reachable states", reachable,
         conducts["sum", "pull-down"] != parity, bits),
        ("sum pull-up = not A^B^CI over reachable states", reachable,
         conducts["sum", "pull-up"] != z3.Not(parity), bits),
        ("carry output inverts with every input over all 8 states", everything,
         z3.Or(flip(conducts["carry", "pull-down"]) != conducts["carry", "pull-up"],
               flip(conducts["carry", "pull-up"]) != conducts["carry", "pull-down"]), carry_bits),
        ("sum output inverts with every input over reachable states", reachable,
         z3.Or(flip(conducts["sum", "pull-down"]) != conducts["sum", "pull-up"],
               flip(conducts["sum", "pull-up"]) != conducts["sum", "pull-down"]), bits),
    ]
    results = []
    for claim, domain, wrong, variables in claims:
        results.append(check(claim, domain, wrong, variables, solver_factory))
        say(f"{claim}: {results[-1].detail}")

    # check where the late inputs sit
    for claim, stage, signal, node in (
        (f"carry {ci} device next to {con} in pull-down and pull-up", "carry", ci, con),
        (f"sum {con} device next to {sn} in pull-down and pull-up", "sum", con, sn),
    ):
        pair = {kind: networks[stage, kind] for kind in ("pull-down", "pull-up")}
        results.append(structure(claim, pair, signal, node))
        say(f"{claim}: {results[-1].detail}")

    failed = [result for result in results if not result.passed]
    if failed:
        say(f"FAILED, {len(failed)} of {len(results)} claims not proved")
    else:
        say(f"all {len(results)} claims hold")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dp12t.proof",
                                     description="Prove the mirror adder networks of a cell.")
    parser.add_argument("netlist", help="hand CDL or the netlist that signoff extract writes")
    parser.add_argument("cell")
    parser.add_argument("--con", default="CON", help="net of the carry stage's output")
    parser.add_argument("--sn", default="SN", help="net of the sum stage's output")
    args = parser.parse_args(argv)
    try:
        results = prove(args.netlist, args.cell, args.con, args.sn)
    except ProofError as error:
        print(f"proof {args.cell}: cannot run: {error}")
        return 2
    except z3.Z3Exception as error:
        print(f"proof {args.cell}: cannot run: z3 failed: {error}")
        return 2
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
