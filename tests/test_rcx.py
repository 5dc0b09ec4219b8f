# Own RC extraction
import re
from pathlib import Path

import pytest

from dp12t import rcx, switches
from dp12t.rcx import RcxError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "INV_X4.gds"
SCHEMATIC = ROOT / "cells" / "INV_X4.cdl"
SIGNOFF = ROOT / "build" / "extracted" / "INV_X4.spice"


def built(path):
    assert path.is_file(), f"{path} is missing: run make"
    return path


def extract(tmp_path, gds=GDS):
    output = tmp_path / "INV_X4.spice"
    return rcx.extract("INV_X4", gds, SCHEMATIC, output, tmp_path / "INV_X4"), output


def test_inv_x4_end_to_end(tmp_path):
    found, output = extract(tmp_path, built(GDS))
    signoff = rcx.read(built(SIGNOFF), "INV_X4")
    ohms = sum(value for *_, value in found.resistors)
    farads = sum(value for *_, value in found.capacitors)
    wanted = sum(value for *_, value in signoff.capacitors)
    print(f"check: INV_X4 has {len(found.devices)} devices, {len(found.resistors)} resistors ({ohms:.1f} ohm), "
          f"{farads * 1e15:.4f} fF against signoff's {wanted * 1e15:.4f} fF")
    assert found.ports == ["A", "Y", "VDD", "VSS"]
    assert sorted(device.sizes for device in found.devices) == sorted(device.sizes for device in signoff.devices)
    assert all(device.parameters["pre_layout"] == "0" for device in found.devices)
    assert found.resistors and all(value > 0 for *_, value in found.resistors)
    assert farads == pytest.approx(wanted, rel=1e-4)

    print("check: the well and substrate are tied to VDD and VSS, and the switch-level reader joins every piece")
    assert {device.nodes[3] for device in found.devices} == {"VDD", "VSS"}
    netlist = switches.read(output, "INV_X4")
    assert {(transistor.gate, *sorted((transistor.drain, transistor.source))) for transistor in netlist.transistors} == \
        {("A", "VDD", "Y"), ("A", "VSS", "Y")}


@pytest.mark.parametrize("damage", ["cut", "garbage", "missing"])
def test_bad_gds_fails(tmp_path, damage, capsys):
    gds = tmp_path / "damaged.gds"
    if damage == "cut":
        gds.write_bytes(built(GDS).read_bytes()[:3000])
    elif damage == "garbage":
        gds.write_text("not a stream file\n")
    result = rcx.main(["INV_X4", "--gds", str(gds), "--schematic", str(SCHEMATIC), "--output", str(tmp_path / "rcx")])
    message = capsys.readouterr().err
    print(f"check: a {damage} GDS stops rcx with: {message.strip()}")
    assert result == 1 and message.count("\n") == 1 and message.startswith("rcx: FAILED: INV_X4: ")
    assert not (tmp_path / "rcx" / "INV_X4.spice").exists()


def test_magic_missing_or_slow_fails(tmp_path, monkeypatch):
    print("check: extract stops in one line when magic is not on PATH, and when Magic runs past its time")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(RcxError, match="INV_X4: cannot run Magic: ") as error:
        extract(tmp_path / "missing", built(GDS))
    assert "\n" not in str(error.value)
    monkeypatch.undo()
    monkeypatch.setattr(rcx, "MAGIC_SECONDS", 0.01)
    with pytest.raises(RcxError, match=r"INV_X4: Magic ran longer than 0.01 s in "):
        extract(tmp_path / "slow", built(GDS))
    assert not (tmp_path / "missing" / "INV_X4.spice").exists() and not (tmp_path / "slow" / "INV_X4.spice").exists()


def test_lost_device_fails(tmp_path, monkeypatch):
    original = rcx.build

    def without_first_device(*arguments):
        lines = original(*arguments).splitlines(keepends=True)
        first = next(at for at, line in enumerate(lines) if line.startswith("X"))
        return "".join(lines[:first] + lines[first + 1:])

    monkeypatch.setattr(rcx, "build", without_first_device)
    with pytest.raises(RcxError, match="INV_X4: 7 devices against 8 in the capacitance-only netlist") as error:
        extract(tmp_path, built(GDS))
    print(f"check: a netlist that lost a device fails: {error.value}")
    assert not (tmp_path / "INV_X4.spice").exists() and not list(tmp_path.glob(".*.tmp"))


def test_resized_device_fails(tmp_path, monkeypatch):
    original = rcx.build
    monkeypatch.setattr(rcx, "build", lambda *arguments: original(*arguments).replace("w=0.74u", "w=0.75u", 1))
    with pytest.raises(RcxError, match="device sizes differ") as error:
        extract(tmp_path, built(GDS))
    print(f"check: a resized device fails: {error.value}")


# netlist reader

CASES = ROOT / "tests" / "cases" / "rcx"
MAGIC = CASES / "INV_X4_magic.spice"


def test_magic_netlist_reads():
    found = rcx.read(MAGIC, "INV_X4")
    print(f"check: Magic's netlist gives {len(found.devices)} devices, {len(found.resistors)} resistors "
          f"and {len(found.capacitors)} capacitors")
    assert found.ports == ["VSS", "VDD", "A", "Y"]
    assert (len(found.devices), len(found.resistors), len(found.capacitors)) == (8, 18, 29)


@pytest.mark.parametrize("name, message", [
    ("INV_X4_cut.spice", "INV_X4_cut.spice: .subckt INV_X4 has no .ends"),
    ("INV_X4_negative_capacitor.spice", "INV_X4_negative_capacitor.spice:15: capacitor C2: -0.05957f is not above zero"),
])
def test_damaged_magic_netlist_fails(name, message):
    with pytest.raises(RcxError, match=re.escape(f"INV_X4: {CASES / message}")) as error:
        rcx.read(CASES / name, "INV_X4")
    print(f"check: {name} stops the reader with: {error.value}")


GARBLED = {
    "zero resistor": ("R17 A A.t0 15.2459", "R17 A A.t0 0", ":36: resistor R17: 0 is not above zero"),
    "negative resistor": ("R17 A A.t0 15.2459", "R17 A A.t0 -15", ":36: resistor R17: -15 is not above zero"),
    "zero capacitor": ("C2 VDD A 0.05957f", "C2 VDD A 0", ":15: capacitor C2: 0 is not above zero"),
    "infinite capacitor": ("C2 VDD A 0.05957f", "C2 VDD A 1e999", ":15: capacitor C2: '1e999' is no finite number"),
    "garbled capacitor": ("C2 VDD A 0.05957f", "C2 VDD A 0.05x957f", ":15: capacitor C2: '0.05x957f' is no number"),
    "capacitor without value": ("C2 VDD A 0.05957f", "C2 VDD A", ":15: capacitor C2 needs two nodes and a value"),
    "parameter on a resistor": ("R17 A A.t0 15.2459", "R17 A A.t0 15.2459 tc1=0.1", ":36: resistor R17: unknown parameter tc1"),
    "unknown transistor parameter": ("w=0.74u l=0.13u\nX1", "w=0.74u l=0.13u m=2\nX1", ":5: X0: unknown parameter m"),
    "size missing": ("ps=2.16u w=0.74u l=0.13u\nX1", "w=0.74u l=0.13u\nX1", ":5: X0: no PS"),
    "garbled width": ("w=0.74u l=0.13u\nX1", "w=0.7x4u l=0.13u\nX1", ":5: X0: W=0.7x4u is not a number with a unit"),
    "pre_layout of 1": ("w=0.74u l=0.13u\nX1", "w=0.74u l=0.13u pre_layout=1\nX1", ":5: X0: pre_layout=1 in an extracted netlist"),
    "no kit transistor": ("sub sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p", "sub nokit_nmos ad=0.1406p pd=1.12u as=0.2516p",
                          ":5: X0 is no kit transistor"),
    "unknown element": ("R17 A A.t0 15.2459", "L17 A A.t0 1n", ":36: cannot read 'L17 A A.t0 1n'"),
    "element named twice": ("R17 A A.t0", "R16 A A.t0", ":36: R16 is named twice in .subckt INV_X4"),
    "card without a name": ("R17 A A.t0 15.2459", "r=15.2459", ":36: 'r=15.2459' has no element name"),
    "card outside": ("\n.subckt", "\nCstray A 0 1f\n.subckt", ":4: 'Cstray A 0 1f' outside a .subckt"),
    "parameter on the subckt line": (".subckt INV_X4 VSS VDD A Y", ".subckt INV_X4 VSS VDD A Y scale=2",
                                     ":4: .subckt INV_X4 has parameter scale"),
    "port twice": (".subckt INV_X4 VSS VDD A Y", ".subckt INV_X4 VSS VDD A Y A", ":4: .subckt INV_X4 names port A twice"),
    "subckt without a name": (".subckt INV_X4 VSS VDD A Y", ".subckt", ":4: .subckt without a name"),
    "ends of another cell": (".ends", ".ends INV_X1", ":60: .ends INV_X1 closes .subckt INV_X4"),
    "leading continuation": ("* Magic's", "+ VSS\n* Magic's", ": line 1: continuation line with nothing before it"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_magic_netlist_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    text = MAGIC.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "INV_X4.spice"
    path.write_text(text.replace(old, new, 1))
    print(f"check: {case} stops the reader with '{message}'")
    with pytest.raises(RcxError, match=re.escape(f"INV_X4: {path}{message}")):
        rcx.read(path, "INV_X4")


# capacitance's main node of each net

def transistor(name, drain, gate="A", source="VSS"):
    return rcx.Device(name, [drain, gate, source, "sub"], "sg13_lv_nmos", {})


def pick(resistors, devices, ports=("A", "VSS")):
    extraction = rcx.Extraction(list(ports), devices, [(one, other, 10.0) for one, other in resistors])
    return rcx.main_nodes(extraction, {"sub": "VSS"})


# n.n9 meets three resistors and n.n1 two, and n.n9's name sorts last, so only the count can pick it.
MEETING = [("n.n9", "n.t0"), ("n.n9", "n.t1"), ("n.n9", "n.n1"), ("n.n1", "n.t2")]
DEVICES = [transistor(f"X{count}", f"n.t{count}") for count in range(3)]


@pytest.mark.parametrize("order", ["first", "last"])
def test_main_node_meets_most_resistors(order):
    resistors = MEETING if order == "first" else [(other, one) for one, other in reversed(MEETING)]
    print(f"check: with the winning piece {order} in the input, n's capacitance goes on n.n9, which meets 3 resistors against 2")
    assert pick(resistors, DEVICES)["n"] == "n.n9"


@pytest.mark.parametrize("order", ["first", "last"])
def test_main_node_equal_resistors_most_terminals(order):
    devices = [transistor("X0", "n.t1"), transistor("X1", "Y", source="n.t1"), transistor("X2", "n.t0")]
    devices = devices if order == "first" else devices[::-1]
    resistors = [("n.t1", "n.t0")] if order == "first" else [("n.t0", "n.t1")]
    print(f"check: with the winning piece {order}, equal resistors leave it to n.t1's 2 device terminals against n.t0's 1")
    assert pick(resistors, devices, ports=("A", "Y", "VSS"))["n"] == "n.t1"


@pytest.mark.parametrize("order", ["first", "last"])
def test_main_node_tie_goes_by_name(order):
    devices = [transistor("X0", "n.t0"), transistor("X1", "n.t1")]
    devices = devices if order == "first" else devices[::-1]
    resistors = [("n.t0", "n.t1")] if order == "first" else [("n.t1", "n.t0")]
    print(f"check: two equal pieces, n.t0 {order} in the input, give n.t0, the name that sorts first")
    assert pick(resistors, devices)["n"] == "n.t0"


def test_port_keeps_its_own_node():
    print("check: port A's capacitance stays on the node A, though A.n0 meets more resistors, and the body net is left out")
    resistors = [("A", "A.n0"), ("A.n0", "A.t0"), ("A.n0", "A.t1"), ("sub.t0", "sub.t1")]
    devices = [transistor("X0", "n", gate="A.t0"), transistor("X1", "n", gate="A.t1")]
    found = pick(resistors, devices)
    assert found["A"] == "A" and found["n"] == "n" and "sub" not in found


@pytest.mark.parametrize("resistors, devices, message", [
    ([("n.t0", "A")], DEVICES[:1], "a resistor joins n.t0 and A, which are pieces of two nets"),
    ([("A.n0", "A.t0")], [transistor("X0", "n", gate="A.t0")], "port A lies in pieces of the resistance run, none of them named A"),
    ([("n.t0", "n.t1")], [], "the resistance run has no devices"),
])
def test_main_node_garbled_input_fails(resistors, devices, message):
    print(f"check: {message} stops the pick")
    with pytest.raises(RcxError, match=re.escape(message)):
        pick(resistors, devices)
