# Layout netlist against schematic, finger by finger
import collections
import os
import tempfile

import klayout.db as db

KIT_MODELS = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}


class FingerError(Exception):
    pass


def read_netlist(path):
    netlist = db.Netlist()
    netlist.case_sensitive = True
    try:
        netlist.read(path, db.NetlistSpiceReader())
    except RuntimeError as error:
        raise FingerError(f"cannot read {path}: {error}") from error
    return netlist


def schematic_fingers(path, cell):
    """Return a count of (type, W nm, L nm) for every device of a CDL cell."""
    netlist = read_netlist(path)
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise FingerError(f"{path} has no subcircuit {cell}")
    fingers = collections.Counter()
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in KIT_MODELS:
            raise FingerError(f"{cell}: device {device.name} has model {model}, not a kit transistor")
        fingers[(KIT_MODELS[model], _nm(device.parameter("W")), _nm(device.parameter("L")))] += 1
    if not fingers:
        raise FingerError(f"{cell}: the schematic has no transistor")
    return fingers


def layout_fingers(netlist_text, cell):
    """Return the same count for a layout netlist, read as lclayout reads it."""
    from lccommon.net_util import load_transistor_netlist
    from lclayout.layout.transistor import ChannelType

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, f"{cell}.sp")
        with open(path, "w") as handle:
            handle.write(netlist_text)
        try:
            transistors, _ = load_transistor_netlist(path, cell)
        except Exception as error:
            raise FingerError(f"lclayout cannot read the layout netlist of {cell}: {error}") from error
    fingers = collections.Counter()
    for transistor in transistors:
        kind = "NMOS" if transistor.channel_type == ChannelType.NMOS else "PMOS"
        fingers[(kind, _nm(transistor.channel_width * 1e6), _nm(transistor.channel_length * 1e6))] += 1
    if not fingers:
        raise FingerError(f"{cell}: the layout netlist has no transistor")
    return fingers


def differences(schematic, layout):
    """Return a line for each finger size whose count differs."""
    lines = []
    for key in sorted(set(schematic) | set(layout)):
        if schematic[key] != layout[key]:
            kind, width, length = key
            lines.append(
                f"{kind} W={width} nm L={length} nm: schematic {schematic[key]}, layout netlist {layout[key]}"
            )
    return lines


def _nm(microns):
    return int(round(microns * 1000))
