# Output stage strength against the drive in each cell's name
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dp12t import cells, drive

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = str(ROOT / "cells" / "{cell}.cdl")
FAULT = ROOT / "tests" / "faults" / "mux2_x4_output_finger.patch"
NAND2 = cells.Cell(name="NAND2_X1", inputs=("A", "B"), outputs=("Y",), functions={"Y": "!(A&B)"}, drive=1)


def netlist(tmp_path, name, body, ports="A Y VDD VSS"):
    path = tmp_path / f"{name}.cdl"
    path.write_text(f"* {name} drive case\n.SUBCKT {name} {ports}\n{body}.ENDS {name}\n")
    return str(tmp_path / "{cell}.cdl")


def inverter(n_width, p_width="4.48u", length="0.13u"):
    return (f"MN0 Y A VSS VSS sg13_lv_nmos W={n_width} L={length}\n"
            f"MP0 Y A VDD VDD sg13_lv_pmos W={p_width} L=0.13u\n")


def command(*arguments, cwd=ROOT):
    done = subprocess.run([sys.executable, "-m", "dp12t.drive", *arguments], cwd=cwd,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    print(done.stdout, done.stderr, sep="")
    return done


@pytest.mark.parametrize("name", [name for name, cell in cells.CELLS.items() if cell.outputs])
def test_committed_cells_match_their_drive(name):
    print(f"check: the output stages of {name}'s CDL give the drive in its name")
    assert drive.check(cells.CELLS[name], SCHEMATIC) == []


@pytest.mark.parametrize("strength, faults", [(3.81, 0), (3.79, 1), (4.19, 0), (4.21, 1)])
def test_tolerance_limits(tmp_path, strength, faults):
    print(f"check: an INV_X4 pull-down of X{strength} gives {faults} fault")
    pattern = netlist(tmp_path, "INV_X4", inverter(f"{strength * 0.74:.6f}u"))
    assert len(drive.check(cells.CELLS["INV_X4"], pattern)) == faults


def test_length_scales_strength(tmp_path):
    print("check: a doubled length halves the strength")
    pattern = netlist(tmp_path, "INV_X4", inverter("5.92u", length="0.26u"))
    down, up = drive.strengths(drive.read(cells.CELLS["INV_X4"], pattern), cells.CELLS["INV_X4"], "Y")
    assert down == pytest.approx(4.0) and up == pytest.approx(4.0)


def test_series_stack_by_hand(tmp_path):
    print("check: 2.22u and 1.11u in series conduct as 0.74u, X1 by hand")
    body = ("MN0 Y A n1 VSS sg13_lv_nmos W=2.22u L=0.13u\nMN1 n1 A VSS VSS sg13_lv_nmos W=1.11u L=0.13u\n"
            "MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\n")
    inverter_x1 = cells.Cell(name="INV_X1", inputs=("A",), outputs=("Y",), functions={"Y": "!A"}, drive=1)
    down, up = drive.strengths(drive.read(inverter_x1, netlist(tmp_path, "INV_X1", body)), inverter_x1, "Y")
    assert down == pytest.approx(1.0) and up == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("1.12u", "2.24u"), ("2.24u", "1.12u")])
def test_weakest_state_in_both_orders(tmp_path, first, second):
    print(f"check: a NAND2 with pull-up fingers {first} and {second} is as strong as its narrower one")
    body = ("MN0 Y A n1 VSS sg13_lv_nmos W=1.48u L=0.13u\nMN1 n1 B VSS VSS sg13_lv_nmos W=1.48u L=0.13u\n"
            f"MP0 Y A VDD VDD sg13_lv_pmos W={first} L=0.13u\nMP1 Y B VDD VDD sg13_lv_pmos W={second} L=0.13u\n")
    pattern = netlist(tmp_path, "NAND2_X1", body, ports="A B Y VDD VSS")
    down, up = drive.strengths(drive.read(NAND2, pattern), NAND2, "Y")
    assert down == pytest.approx(1.0) and up == pytest.approx(1.0)


def test_output_left_floating_fails(tmp_path):
    print("check: a NAND2 whose B pull-up is missing leaves Y floating and stops the check")
    body = ("MN0 Y A n1 VSS sg13_lv_nmos W=1.48u L=0.13u\nMN1 n1 B VSS VSS sg13_lv_nmos W=1.48u L=0.13u\n"
            "MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u\n")
    pattern = netlist(tmp_path, "NAND2_X1", body, ports="A B Y VDD VSS")
    with pytest.raises(drive.DriveError, match="Y is z at A&!B"):
        drive.strengths(drive.read(NAND2, pattern), NAND2, "Y")


def test_output_against_cell_table_fails(tmp_path):
    print("check: a buffer in place of INV_X4 disagrees with the cell table's function")
    body = ("MN0 Y A VDD VSS sg13_lv_nmos W=2.96u L=0.13u\nMP0 Y A VSS VDD sg13_lv_pmos W=4.48u L=0.13u\n")
    with pytest.raises(drive.DriveError, match="the cell table says"):
        drive.check(cells.CELLS["INV_X4"], netlist(tmp_path, "INV_X4", body))


def test_missing_and_garbled_input_fail(tmp_path):
    print("check: a missing CDL, a width that is no number and an unknown cell stop the check")
    with pytest.raises(drive.DriveError, match="cannot read"):
        drive.check(cells.CELLS["INV_X4"], str(tmp_path / "absent" / "{cell}.cdl"))
    with pytest.raises(drive.DriveError, match="W=2.9x6u is not a number with a unit"):
        drive.check(cells.CELLS["INV_X4"], netlist(tmp_path, "INV_X4", inverter("2.9x6u")))
    done = command("NAND9_X1")
    assert done.returncode == 2 and "NAND9_X1 is not in the cell table" in done.stdout


@pytest.mark.parametrize("name, ports, message", [
    ("INV_X4", "A VDD VSS", ".SUBCKT INV_X4 lacks output Y"),
    ("INV_X4", "Y VDD VSS", ".SUBCKT INV_X4 lacks input A"),
    ("INV_X4", "A Y VDD", ".SUBCKT INV_X4 lacks supply VSS"),
    ("INV_X4", "A Y VDD VSS Q", ".SUBCKT INV_X4 has port Q, which the cell table does not know"),
    ("MUX2_X4", "D0 D1 X VDD VSS", ".SUBCKT MUX2_X4 lacks input S"),
    ("FAI_X2", "A B CI SN VDD VSS", ".SUBCKT FAI_X2 lacks output CON"),
])
def test_subckt_pins_against_cell_table(tmp_path, name, ports, message):
    print(f"check: {name} with .SUBCKT pins {ports} stops the check with '{message}'")
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".SUBCKT"))
    path = tmp_path / f"{name}.cdl"
    path.write_text(text.replace(line, f".SUBCKT {name} {ports}"))
    with pytest.raises(drive.DriveError, match=re.escape(f"{path}: {message}")):
        drive.check(cells.CELLS[name], str(tmp_path / "{cell}.cdl"))


def test_reference_cell_pins_are_checked(tmp_path):
    print("check: FAI_X2's check stops when FA_X2, whose inner stages it is compared with, lacks CO on its .SUBCKT line")
    shutil.copy(ROOT / "cells" / "FAI_X2.cdl", tmp_path)
    text = (ROOT / "cells" / "FA_X2.cdl").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".SUBCKT"))
    (tmp_path / "FA_X2.cdl").write_text(text.replace(line, line.replace(" CO ", " ")))
    with pytest.raises(drive.DriveError, match=re.escape(".SUBCKT FA_X2 lacks output CO")):
        drive.check(cells.CELLS["FAI_X2"], str(tmp_path / "{cell}.cdl"))


def test_pattern_with_unknown_field_fails():
    print("check: a --schematic pattern with a field other than {cell} stops the command in one line")
    done = command("INV_X4", "--schematic", "cells/{name}.cdl")
    assert done.returncode == 2
    assert done.stdout.splitlines() == [
        "drive: cannot run: --schematic cells/{name}.cdl: takes {cell} and no other field (KeyError('name'))"]


GARBLED = {
    "capacitor without value": ("MP3 ", "C1 Y VSS\nMP3 ", ":10: capacitor C1 needs two nodes and a value"),
    "garbled capacitor": ("MP3 ", "C1 Y VSS 1x0f\nMP3 ", ":10: capacitor C1: '1x0f' is no number"),
    "negative capacitor": ("MP3 ", "C1 Y VSS -1f\nMP3 ", ":10: capacitor C1: -1f is not above zero"),
    "zero resistor": ("MP3 ", "R1 Y Y1 0\nMP3 ", ":10: resistor R1: 0 is not above zero"),
    "infinite resistor": ("MP3 ", "R1 Y Y1 1e999\nMP3 ", ":10: resistor R1: '1e999' is no finite number"),
    "diode without model": ("MP3 ", "D1 VSS Y\nMP3 ", ":10: diode D1 needs two nodes and a model"),
    "card without a name": ("MP3 ", "W=1u\nMP3 ", ":10: 'W=1u' has no element name"),
    "unknown element": ("MP3 ", "L1 Y VSS 1n\nMP3 ", ":10: cannot read 'L1 Y VSS 1n'"),
    "parameter on the subckt line": ("A Y VDD VSS", "A Y VDD VSS scale=2", ":2: .subckt INV_X4 has parameter scale=2"),
    "port twice": ("A Y VDD VSS", "A Y VDD VSS A", ":2: .subckt INV_X4 names port A twice"),
    "ends of another cell": (".ENDS INV_X4", ".ENDS INV_X1", ":11: .ends INV_X1 closes .subckt INV_X4"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_schematic_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    text = (ROOT / "cells" / "INV_X4.cdl").read_text()
    assert old in text
    path = tmp_path / "INV_X4.cdl"
    path.write_text(text.replace(old, new, 1))
    print(f"check: {case} stops the drive check with '{message}'")
    with pytest.raises(drive.DriveError, match=re.escape(f"{path}{message}")):
        drive.check(cells.CELLS["INV_X4"], str(tmp_path / "{cell}.cdl"))


def test_command_exit_codes():
    print("check: the command exits 0 when every drive matches")
    done = command(*cells.CELLS)
    assert done.returncode == 0
    assert "drive MUX2_X4 X: pull-up X4.000 against X4: ok" in done.stdout


def test_output_finger_fault(tmp_path):
    print("check: with one PMOS finger of MUX2_X4's output dropped, the drive check of a copy fails")
    assert "deliberate test bug" in "".join(FAULT.read_text().splitlines()[:10]).lower()
    assert shutil.which("patch"), "patch is not installed, so the fault cannot be applied"
    for folder in ("cells", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    assert command("MUX2_X4", cwd=tmp_path).returncode == 0
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    print(applied.stdout, applied.stderr, sep="")
    assert applied.returncode == 0
    done = command("MUX2_X4", cwd=tmp_path)
    assert done.returncode == 1
    assert "drive: FAILED: MUX2_X4 X pull-up is X3.000, not X4" in done.stdout
