# Own RC extraction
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
