# Output stage strength against the drive in each cell's name
import dataclasses
import math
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


def test_fai_x2_reads_its_own_cdl_alone(tmp_path):
    print("check: FAI_X2's check runs with only FAI_X2's CDL beside it, so FA_X2 no longer takes part")
    shutil.copy(ROOT / "cells" / "FAI_X2.cdl", tmp_path)
    assert drive.check(cells.CELLS["FAI_X2"], str(tmp_path / "{cell}.cdl")) == []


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


# FAI_X2's carry paths and sum floor
FAI = cells.CELLS["FAI_X2"]
CI_PATH = FAI.paths["CON"]["CI path"][0]
GENERATE = FAI.paths["CON"]["generate pair"][0]

# Keep FAI_X2 at its first sizes here, so that the cases below, which change one device at a time,
# still hold when the committed CDL is resized for the carry chain.
FIRST_SIZES = """\
MN1 CON CI n_ci VSS sg13_lv_nmos W=1.2u L=0.13u
MN2 n_ci A VSS VSS sg13_lv_nmos W=1.2u L=0.13u
MN3 n_ci B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
MN4 CON A n_ab VSS sg13_lv_nmos W=1.2u L=0.13u
MN5 n_ab B VSS VSS sg13_lv_nmos W=1.2u L=0.13u
MP1 CON CI p_ci VDD sg13_lv_pmos W=1.6u L=0.13u
MP2 p_ci A VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP3 p_ci B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MP4 CON A p_ab VDD sg13_lv_pmos W=1.6u L=0.13u
MP5 p_ab B VDD VDD sg13_lv_pmos W=1.6u L=0.13u
MN6 SN CON n_con VSS sg13_lv_nmos W=0.74u L=0.13u
MN7 n_con A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 n_con B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN9 n_con CI VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN10 SN A n_sum_a VSS sg13_lv_nmos W=0.74u L=0.13u
MN11 n_sum_a B n_sum_ab VSS sg13_lv_nmos W=0.74u L=0.13u
MN12 n_sum_ab CI VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP6 SN CON p_con VDD sg13_lv_pmos W=1.12u L=0.13u
MP7 p_con A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP8 p_con B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP9 p_con CI VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP10 SN A p_sum_a VDD sg13_lv_pmos W=1.12u L=0.13u
MP11 p_sum_a B p_sum_ab VDD sg13_lv_pmos W=1.12u L=0.13u
MP12 p_sum_ab CI VDD VDD sg13_lv_pmos W=1.12u L=0.13u
"""
FIRST = dataclasses.replace(FAI, floor={"SN": 0.333}, paths={"CON": {
    "CI path": (CI_PATH, 0.811, 0.714),
    "generate pair": (GENERATE, 0.811, 0.714),
}})


def fai_variant(tmp_path, widths=None):
    """FAI_X2 at its first sizes with the given devices set to new widths."""
    body = FIRST_SIZES
    for device, width in (widths or {}).items():
        body, count = re.subn(rf"^({device} .* W=)\S+", rf"\g<1>{width}", body, flags=re.M)
        assert count == 1, f"no device {device} in FAI_X2"
    return netlist(tmp_path, "FAI_X2", body, ports="A B CI CON SN VDD VSS")


def series(*widths):
    """Conductance of equal-length devices in series, in units of the _1 inverter's device."""
    return 1 / sum(1 / width for width in widths)


def with_path(name, kind, strength):
    paths = {output: dict(entries) for output, entries in FIRST.paths.items()}
    condition, pull_down, pull_up = paths["CON"][name]
    paths["CON"][name] = (condition, strength, pull_up) if kind == "pull-down" else (condition, pull_down, strength)
    return dataclasses.replace(FIRST, paths=paths)


def test_fai_x2_paths_by_hand(tmp_path):
    pull_down, pull_up = series(1.2 / 0.74, 1.2 / 0.74), series(1.6 / 1.12, 1.6 / 1.12)
    print(f"check: FAI_X2's CI path and generate pair at the first sizes are 1.2u with 1.2u NMOS in series, "
          f"X(1.2/0.74)/2 = X{pull_down:.3f}, and 1.6u with 1.6u PMOS, X(1.6/1.12)/2 = X{pull_up:.3f}")
    first = drive.read(FIRST, fai_variant(tmp_path))
    for name, condition in (("CI path", CI_PATH), ("generate pair", GENERATE)):
        found = drive.strengths(first, FIRST, "CON", condition)
        print(f"check: {name} gives X{found[0]:.4f} and X{found[1]:.4f}")
        assert found == pytest.approx((pull_down, pull_up), rel=1e-9)
    assert (pull_down, pull_up) == pytest.approx((0.811, 0.714), abs=5e-4)


def test_fai_x2_lines():
    print("check: the command prints one line for each path, floor and edge of FAI_X2 and holds neither output to X2")
    done = command("FAI_X2")
    assert done.returncode == 0
    wanted = [f"drive FAI_X2 CON: {name} {kind} X{{number}} against X{recorded:g}: ok"
              for name, (_, *records) in FAI.paths["CON"].items() for kind, recorded in zip(drive.KINDS, records)]
    wanted += [f"drive FAI_X2 {output}: {kind} X{{number}}, at least X{FAI.floor[output]:g}: ok"
               for output in ("CON", "SN") for kind in drive.KINDS]
    lines = done.stdout.splitlines()
    assert len(lines) == len(wanted) == 8
    for line, pattern in zip(lines, wanted):
        assert re.fullmatch(re.escape(pattern).replace(re.escape("{number}"), r"\d+\.\d{3}"), line)


@pytest.mark.parametrize("factor, faults", [(0.951, 0), (0.949, 1), (1.049, 0), (1.051, 1)])
@pytest.mark.parametrize("kind", ["pull-down", "pull-up"])
@pytest.mark.parametrize("name", ["CI path", "generate pair"])
def test_path_tolerance_limits(tmp_path, name, kind, factor, faults):
    pattern = fai_variant(tmp_path)
    condition = FIRST.paths["CON"][name][0]
    measured = drive.strengths(drive.read(FIRST, pattern), FIRST, "CON", condition)[kind == "pull-up"]
    recorded = measured / factor
    print(f"check: a {name} {kind} of X{measured:.4f} against a record of X{recorded:.4f} gives {faults} fault")
    found = drive.check(with_path(name, kind, recorded), pattern)
    assert len(found) == faults
    assert all(f"CON {name} {kind} is X{measured:.3f}" in fault for fault in found)


@pytest.mark.parametrize("widths, failed", [
    ({"MN4": "0.6u", "MN5": "0.6u"}, "FAI_X2 CON generate pair pull-down is X0.405, not X0.811"),
    ({"MP4": "0.8u", "MP5": "0.8u"}, "FAI_X2 CON generate pair pull-up is X0.357, not X0.714"),
    ({"MN2": "2.4u", "MN3": "2.4u"}, "FAI_X2 CON CI path pull-down is X1.081, not X0.811"),
    ({"MP2": "3.2u", "MP3": "3.2u"}, "FAI_X2 CON CI path pull-up is X0.952, not X0.714"),
])
def test_paths_are_judged_apart(tmp_path, widths, failed):
    print(f"check: FAI_X2 with {widths} fails on '{failed}' alone")
    assert drive.check(FIRST, fai_variant(tmp_path, widths)) == [failed]


@pytest.mark.parametrize("kind, weaker", [
    ("pull-down", "MN2"), ("pull-down", "MN3"), ("pull-up", "MP2"), ("pull-up", "MP3")])
def test_ci_path_weaker_partner_in_both_orders(tmp_path, kind, weaker):
    full, unit = (1.2, 0.74) if kind == "pull-down" else (1.6, 1.12)
    expected = series(full / unit, full / 2 / unit)
    print(f"check: with {weaker} at half width the CI path {kind} is X{expected:.3f}, whichever partner is narrow")
    pattern = fai_variant(tmp_path, {weaker: f"{full / 2}u"})
    found = drive.strengths(drive.read(FIRST, pattern), FIRST, "CON", CI_PATH)
    assert found[kind == "pull-up"] == pytest.approx(expected, rel=1e-9)
    other = FIRST.paths["CON"]["CI path"][1 + (kind == "pull-down")]
    assert found[kind == "pull-down"] == pytest.approx(other, abs=5e-4)
    lines = []
    drive.check(FIRST, pattern, report=lines.append)
    assert f"drive FAI_X2 CON: CI path {kind} X{expected:.3f} against" in "\n".join(lines)


def test_condition_with_paths_in_parallel_fails(tmp_path):
    message = ("FAI_X2: (A&B&CI)|(!A&!B&!CI) selects !A&!B&!CI, where A&B and A&CI and B&CI each join CON to VDD, "
               "not one path alone")
    print(f"check: a generate pair taken where all three paths conduct stops the check with '{message}'")
    paths = {"CON": {"generate pair": ("(A&B&CI)|(!A&!B&!CI)", 1.622, 1.429)}}
    with pytest.raises(drive.DriveError, match=re.escape(message)):
        drive.check(dataclasses.replace(FIRST, paths=paths), fai_variant(tmp_path))


def test_fingers_are_one_path(tmp_path):
    expected = series(1.2 / 0.74, 2.4 / 0.74)
    print(f"check: partners of two 1.2u fingers each are one CI path of X{expected:.3f}")
    body = re.sub(r"^(MN[23]) (.*)$", r"\1a \2\n\1b \2", FIRST_SIZES, flags=re.M)
    pattern = netlist(tmp_path, "FAI_X2", body, ports="A B CI CON SN VDD VSS")
    found = drive.strengths(drive.read(FIRST, pattern), FIRST, "CON", CI_PATH)
    assert found[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("devices, width, floor, faults", [
    (("MN10", "MN11", "MN12"), "0.74u", 1 / 3, 0),
    (("MN10", "MN11", "MN12"), f"{0.333 * 3 * 0.74:.6f}u", 0.333, 0),
    (("MN10", "MN11", "MN12"), f"{0.3329 * 3 * 0.74:.6f}u", 0.333, 1),
    (("MP10", "MP11", "MP12"), "1.12u", 1 / 3, 0),
    (("MP10", "MP11", "MP12"), f"{0.333 * 3 * 1.12:.6f}u", 0.333, 0),
    (("MP10", "MP11", "MP12"), f"{0.3329 * 3 * 1.12:.6f}u", 0.333, 1),
])
def test_floor_limits(tmp_path, devices, width, floor, faults):
    kind = "pull-down" if devices[0].startswith("MN") else "pull-up"
    print(f"check: SN's series triple at {width} against a floor of X{floor:.4f} gives {faults} {kind} fault")
    cell = dataclasses.replace(FIRST, floor={"SN": floor})
    found = drive.check(cell, fai_variant(tmp_path, dict.fromkeys(devices, width)))
    assert len(found) == faults
    assert all(fault.startswith(f"FAI_X2 SN {kind} is X0.332, below X0.333") for fault in found)


@pytest.mark.parametrize("kind, widths, expected", [
    ("pull-down", {"MN10": "0.6u", "MN11": "0.6u", "MN12": "0.6u"}, series(*[0.6 / 0.74] * 3)),
    ("pull-down", {"MN7": "0.3u"}, series(1, 0.3 / 0.74)),
    ("pull-up", {"MP10": "0.9u", "MP11": "0.9u", "MP12": "0.9u"}, series(*[0.9 / 1.12] * 3)),
    ("pull-up", {"MP9": "0.45u"}, series(1, 0.45 / 1.12)),
])
def test_floor_weakest_state_in_both_orders(tmp_path, kind, widths, expected):
    print(f"check: with {widths} SN's weakest {kind} is X{expected:.3f}, whichever state is the weak one")
    pattern = fai_variant(tmp_path, widths)
    found = drive.strengths(drive.read(FIRST, pattern), FIRST, "SN")
    assert found[kind == "pull-up"] == pytest.approx(expected, rel=1e-9)
    assert found[kind == "pull-down"] == pytest.approx(1 / 3, rel=1e-9)
    faults = drive.check(FIRST, pattern, report=lambda line: None)
    assert faults == [f"FAI_X2 SN {kind} is X{drive.floored(expected)}, below X0.333"]


BAD_TABLE = {
    "condition naming nokit": (
        {"paths": {"CON": {"CI path": ("A^nokit", 0.811, 0.714)}}},
        "FAI_X2: CON CI path: 'A^nokit' names nokit, which is no input of the cell"),
    "condition that does not parse": (
        {"paths": {"CON": {"CI path": ("A^^B", 0.811, 0.714)}}},
        "FAI_X2: CON CI path: 'A^^B': unexpected '^'"),
    "condition that is no text": (
        {"paths": {"CON": {"CI path": (1, 0.811, 0.714)}}},
        "FAI_X2: CON CI path has condition 1, which is no logic expression"),
    "negative strength": (
        {"paths": {"CON": {"CI path": (CI_PATH, -0.811, 0.714)}}},
        "FAI_X2: CON CI path pull-down is X-0.811, which is not above zero"),
    "zero strength": (
        {"paths": {"CON": {"generate pair": (GENERATE, 0.811, 0)}}},
        "FAI_X2: CON generate pair pull-up is X0, which is not above zero"),
    "NaN strength": (
        {"paths": {"CON": {"CI path": (CI_PATH, 0.811, math.nan)}}},
        "FAI_X2: CON CI path pull-up is Xnan, which is not finite"),
    "strength as text": (
        {"paths": {"CON": {"CI path": (CI_PATH, "0.811", 0.714)}}},
        "FAI_X2: CON CI path pull-down is '0.811', which is no strength"),
    "path without pull-up": (
        {"paths": {"CON": {"CI path": (CI_PATH, 0.811)}}},
        "FAI_X2: CON CI path is ('A^B', 0.811), not (condition, pull-down X, pull-up X)"),
    "condition selecting no state": (
        {"paths": {"CON": {"CI path": ("A&!A", 0.811, 0.714)}}},
        "FAI_X2: CON CI path: 'A&!A' selects no state in which the pull-down drives CON"),
    "condition selecting only pull-down states": (
        {"paths": {"CON": {"generate pair": ("A&B&!CI", 0.811, 0.714)}}},
        "FAI_X2: CON generate pair: 'A&B&!CI' selects no state in which the pull-up drives CON"),
    "output with no path": (
        {"paths": {"CON": {}}},
        "FAI_X2: paths of CON names no path"),
    "paths on an output the cell lacks": (
        {"paths": {"CO": {"CI path": (CI_PATH, 0.811, 0.714)}}},
        "FAI_X2: paths names 'CO', which is no output of the cell"),
    "floor on an output the cell lacks": (
        {"floor": {"S": 0.333}},
        "FAI_X2: floor names 'S', which is no output of the cell"),
    "negative floor": (
        {"floor": {"SN": -0.333}},
        "FAI_X2: SN floor is X-0.333, which is not above zero"),
    "NaN floor": (
        {"floor": {"SN": math.nan}},
        "FAI_X2: SN floor is Xnan, which is not finite"),
    "output left open": (
        {"floor": {}, "drive": 0},
        "FAI_X2: SN has no drive, paths or floor in the cell table"),
    "NaN drive": (
        {"drive": math.nan},
        "FAI_X2: drive is nan, which is no finite drive of 0 or more"),
}


@pytest.mark.parametrize("case", BAD_TABLE)
def test_bad_table_entry_fails(monkeypatch, capsys, case):
    fields, message = BAD_TABLE[case]
    bad = dataclasses.replace(FAI, **fields)
    monkeypatch.setitem(cells.CELLS, "FAI_X2", bad)
    status = drive.main(["FAI_X2"])
    lines = capsys.readouterr().out.splitlines()
    print(f"check: a FAI_X2 entry with {case} stops the drive check with '{message}'")
    print("\n".join(lines))
    assert status == 2 and lines == [f"drive: cannot run: {message}"]
    with pytest.raises(drive.DriveError, match=re.escape(message)):
        drive.check(bad, SCHEMATIC)


def test_tri_state_path_needs_driven_states():
    print("check: an EINV_X4 path whose condition selects only disabled states stops the check")
    bad = dataclasses.replace(cells.CELLS["EINV_X4"], paths={"ZN": {"off": ("!EN", 4, 4)}})
    message = "EINV_X4: ZN off: '!EN' selects no state in which the pull-down drives ZN"
    with pytest.raises(drive.DriveError, match=re.escape(message)):
        drive.check(bad, SCHEMATIC)


def test_cell_without_outputs_is_validated():
    print("check: a floor on TAP, which has no outputs, stops the check before anything is read")
    bad = dataclasses.replace(cells.CELLS["TAP"], floor={"Y": 1})
    with pytest.raises(drive.DriveError, match=re.escape("TAP: floor names 'Y', which is no output of the cell")):
        drive.check(bad, "absent/{cell}.cdl")


@pytest.mark.parametrize("name", cells.CELLS)
def test_committed_table_entries_are_sound(name):
    print(f"check: {name}'s drive, paths and floor in the cell table are sound")
    cells.check_strengths(cells.CELLS[name])
