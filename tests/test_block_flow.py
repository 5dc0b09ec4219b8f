# Checks of the block flow
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "dp12t_block.odb"
LIBERTY = ROOT / "lib" / "dp12t_tt_1p20V_25C.lib"
OUTPUTS = ["dp12t_block.odb", "dp12t_block.def", "dp12t_block.v", "dp12t_block_drc.rpt"]


def openroad(tmp_path, script, env=None):
    path = tmp_path / "script.tcl"
    path.write_text(f"source {ROOT / 'block' / 'checks.tcl'}\n{script}\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", str(path)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})), timeout=600)
    output = done.stdout + done.stderr
    print(output[-2000:])
    return done.returncode, output


def test_no_violation_passes(tmp_path):
    print("check: 0 violations pass")
    code, output = openroad(tmp_path, "require_no_violations 0 drc.rpt\nputs checked")
    assert code == 0
    assert "checked" in output


@pytest.mark.parametrize("count, says", [("1", "left 1 violations"), ("2147483647", "left 2147483647 violations"),
                                         ("-1", "count of -1, outside 0 to 2147483647"),
                                         ("2147483648", "count of 2147483648, outside 0 to 2147483647"),
                                         ("4294967296", "count of 4294967296, outside 0 to 2147483647"),
                                         ("{}", "no violation count"), ("3x", "no violation count"),
                                         ("010", "no violation count")])
def test_violations_fail(tmp_path, count, says):
    print(f"check: a count of {count} fails")
    code, output = openroad(tmp_path, f"require_no_violations {count} drc.rpt")
    assert code != 0
    assert says in output


def test_unplaced_cell_fails(tmp_path):
    print(f"check: {BLOCK.name} passes, then fails with add3 unplaced")
    assert BLOCK.is_file(), "make block first"
    code, output = openroad(tmp_path, f"read_db {BLOCK}\nrequire_placed\nputs all-placed\n"
                                      "[[ord::get_db_block] findInst add3] setPlacementStatus NONE\nrequire_placed")
    assert "all-placed" in output
    assert code != 0
    assert "1 cells are not placed: add3" in output


def test_placement_without_design_fails(tmp_path):
    print("check: require_placed with no design loaded says so")
    code, output = openroad(tmp_path, "require_placed")
    assert code != 0
    assert "block: no design is loaded" in output


@pytest.mark.parametrize("liberty", ["lib/dp12t_tt_1p20V_25C.lib", "lib/dp12t_ss_1p08V_125C.lib"])
def test_committed_liberty_passes_the_check(tmp_path, liberty):
    print(f"check: {liberty} passes the flow's Liberty check")
    code, output = openroad(tmp_path, f"require_good_liberty {sys.executable} {liberty}\nputs checked")
    assert code == 0
    assert "checked" in output


def test_missing_lef_fails(tmp_path):
    print("check: the flow stops on a missing LEF folder and writes nothing")
    out = tmp_path / "block"
    done = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, BLOCK_LEF=str(tmp_path / "nolef"), BLOCK_OUT=str(out)), timeout=600)
    print((done.stdout + done.stderr)[-1000:])
    assert done.returncode != 0
    assert "does not exist" in done.stdout + done.stderr
    assert [path for path in out.rglob("*") if path.is_file()] == []


def flow(tmp_path, **env):
    """Run the flow into a fresh folder that holds stale outputs, and return the exit code, the output and
    the folder."""
    out = tmp_path / "block"
    out.mkdir()
    for name in OUTPUTS:
        (out / name).write_text("stale\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, BLOCK_OUT=str(out), **env), timeout=600)
    output = done.stdout + done.stderr
    print(output[-2000:])
    return done.returncode, output, out


def assert_stopped(code, output, out, says):
    """The flow failed on one error line that holds says, before placement, and left nothing in out."""
    assert code != 0
    errors = [line for line in output.splitlines() if line.startswith("Error:")]
    assert len(errors) == 1, "the flow must stop on one error line"
    assert says in errors[0]
    assert "block: floorplan" not in output
    assert [path for path in out.rglob("*") if path.is_file()] == []


def faulty_liberty(tmp_path, old, new):
    """A copy of the tt Liberty file with the one replacement."""
    text = LIBERTY.read_text()
    assert text.count(old) == 1, f"{old} must occur once in {LIBERTY.name}"
    path = tmp_path / "faulty.lib"
    path.write_text(text.replace(old, new))
    return path


def inv_x4_cell_rise_number(text):
    """A number of INV_X4's cell_rise table that occurs once in the Liberty file."""
    cell = text[text.index("cell (INV_X4)"):]
    table = cell[cell.index("cell_rise"):]
    values = table[table.index("values"):]
    values = values[:values.index(");")]
    numbers = re.findall(r"\d+\.\d+", values)
    once = [number for number in numbers if text.count(number) == 1]
    assert once, "no number of INV_X4's cell_rise occurs once in the Liberty file"
    return once[0]


def test_garbled_liberty_number_stops_the_flow(tmp_path):
    text = LIBERTY.read_text()
    number = inv_x4_cell_rise_number(text)
    garbled = number[:3] + "x" + number[3:]
    print(f"check: {garbled} in place of {number} in the INV_X4 cell_rise stops the flow before read_liberty")
    liberty = faulty_liberty(tmp_path, number, garbled)
    code, output, out = flow(tmp_path, BLOCK_LIB=str(liberty))
    assert_stopped(code, output, out, f"liberty: FAILED: {liberty}")
    assert "block: reading" not in output


@pytest.mark.parametrize("cell", ["FAI_X2", "FILL2"])
def test_cell_missing_from_liberty_stops_the_flow(tmp_path, cell):
    print(f"check: {cell} renamed nokit in the Liberty stops the flow after link_design")
    liberty = faulty_liberty(tmp_path, f"cell ({cell})", "cell (nokit)")
    code, output, out = flow(tmp_path, BLOCK_LIB=str(liberty))
    assert_stopped(code, output, out, f"block: {liberty} has no Liberty cell for {cell}")


def test_missing_interpreter_stops_the_flow(tmp_path):
    print("check: a PYTHON that names no interpreter stops the flow")
    python = tmp_path / "nopython"
    code, output, out = flow(tmp_path, PYTHON=str(python))
    assert_stopped(code, output, out, f"block: PYTHON names no interpreter: {python}")


def test_missing_liberty_stops_the_flow(tmp_path):
    print("check: a BLOCK_LIB that names no file stops the flow")
    liberty = tmp_path / "absent.lib"
    code, output, out = flow(tmp_path, BLOCK_LIB=str(liberty))
    assert_stopped(code, output, out, f"block: BLOCK_LIB names no file: {liberty}")


@pytest.mark.parametrize("script, says", [
    ("echo 'Traceback (most recent call last):'; exit 1", "ended without a verdict: Traceback"),
    ("echo 'liberty: FAILED: {liberty}: planted'; exit 0", "liberty: FAILED: {liberty}: planted")])
def test_liberty_check_without_pass_stops_the_flow(tmp_path, script, says):
    print(f"check: a Liberty check that runs \"{script}\" stops the flow")
    python = tmp_path / "python"
    python.write_text(f"#!/bin/sh\n{script.format(liberty=LIBERTY.relative_to(ROOT))}\n")
    python.chmod(0o755)
    code, output, out = flow(tmp_path, PYTHON=str(python))
    assert_stopped(code, output, out, says.format(liberty=LIBERTY.relative_to(ROOT)))


def test_every_cell_def_merges(tmp_path):
    print("check: the DEF of the merge's output case merges into a fresh folder")
    output = tmp_path / "block.gds"
    done = subprocess.run([sys.executable, "block/merge_gds.py", "tests/cases/block/every_cell.def", str(output)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          timeout=600)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert output.is_file()


# antenna repair

@pytest.mark.parametrize("count, good", [("0", True), ("2147483647", True), ("2147483648", False), ("-1", False),
                                         ("{}", False), ("1x", False), ("01", False)])
def test_antenna_count(tmp_path, count, good):
    print(f"check: a check_antennas count of {count} {'passes' if good else 'fails'}")
    code, output = openroad(tmp_path, f"puts \"count [require_antenna_count {count}]\"")
    if good:
        assert code == 0
        assert f"count {count}" in output
    else:
        assert code != 0
        assert "check_antennas gave no count of violating nets" in output


LONG_ROUTE = dict(BLOCK_VERILOG="tests/cases/block/long_route.v", BLOCK_TOP="long_route",
                  BLOCK_FLOORPLAN="tests/cases/block/long_route_floorplan.tcl", BLOCK_ANTENNA_ROUNDS="1")


def long_route(tmp_path, **env):
    """Run the flow on the long-route case with one round of repair; return the exit code, the output and the folder."""
    out = tmp_path / "block"
    done = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, BLOCK_OUT=str(out), **LONG_ROUTE, **env), timeout=600)
    output = done.stdout + done.stderr
    print("\n".join(line for line in output.splitlines() if line.startswith(("block:", "Error", "[ERROR"))))
    return done.returncode, output, out


def metal3_ratio(report):
    """The cumulative Metal3 area ratio of d0 in a check_antennas report, and whether it is marked violated."""
    net = report[report.index("Net: d0"):]
    layer = net[net.index("Layer: Metal3"):]
    found = re.search(r"Cumulative area ratio:\s+([\d.]+)\s+Required ratio:\s+([\d.]+) \(Cumulative area\)( \(VIOLATED\))?", layer)
    assert found, "the report gives no cumulative Metal3 ratio for d0"
    return float(found[1]), float(found[2]), bool(found[3])


def test_long_route_is_repaired(tmp_path):
    print("check: d0's 580 um route violates, one ANTENNA repairs it, and the check after is clean")
    code, output, out = long_route(tmp_path)
    assert code == 0
    # the violation: MUX2_X4's D0 gate area of 0.2418 um2 under about 580 um of Metal3
    ratio, required, violated = metal3_ratio((out / "long_route_antenna.rpt").read_text())
    print(f"before repair: d0's cumulative Metal3 ratio {ratio} against {required}")
    assert violated and ratio > required == 200
    assert "block: antenna check: 1 violating nets" in output
    # the inserted diode, on d0 in the written DEF
    assert "block: antenna repair round 1: 1 ANTENNA inserted" in output
    text = (out / "long_route.def").read_text()
    diodes = re.findall(r"^\s*- (\S+) ANTENNA \+ PLACED", text, re.M)
    print(f"diodes in the DEF: {diodes}")
    assert len(diodes) == 1
    net = re.search(r"^\s*- d0 \( PIN d0 \)(.*?)\+ USE SIGNAL", text, re.M | re.S)
    assert net and f"( {diodes[0]} A )" in net[1]
    # a hand figure for the ratio: d0's Metal3 in the DEF, 0.20 um wide, over D0's 0.2418 um2 of gate
    route = re.search(r"^\s*- d0 \( PIN d0 \)[^;]*;", text, re.M)[0]
    length = 0.0
    for start, points in re.findall(r"(?:ROUTED|NEW) Metal3 (\( [^)]*\)) (\( [^)]*\))", route):
        x0, y0 = (int(word) for word in start.strip("( )").split()[:2])
        x1, y1 = (word for word in points.strip("( )").split()[:2])
        length += abs((x0 if x1 == "*" else int(x1)) - x0) + abs((y0 if y1 == "*" else int(y1)) - y0)
    partial = float(re.search(r"Layer: Metal3\s+Partial area ratio:\s+([\d.]+)", (out / "long_route_antenna.rpt").read_text())[1])
    hand = length / 1000 * 0.20 / 0.2418
    print(f"d0: {length / 1000:.2f} um of Metal3, hand ratio {hand:.1f}, check_antennas' partial Metal3 ratio {partial}")
    assert partial == pytest.approx(hand, rel=0.03)
    # the clean result
    assert "block: antenna check after round 1: 0 violating nets" in output
    assert "VIOLATED" not in (out / "long_route_antenna_repaired.rpt").read_text()
    assert "block: done:" in output and ", 1 ANTENNA, 0 violations" in output


def lef_with(tmp_path, old, new, cell="ANTENNA"):
    """A copy of the built LEF folder with one replacement in one cell's LEF."""
    folder = tmp_path / "lef"
    shutil.copytree(ROOT / "build" / "lef", folder)
    path = folder / f"{cell}.lef"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


# (replacement in ANTENNA's LEF, what the flow must say). Below 0.16 um2 of diffusion the kit's cumulative
# ratio stays 200, so a diode of 0.001 um2 repairs nothing and the one round runs out. The flow refuses a
# diode with no diffusion area at all before placement.
BAD_DIODES = {
    "too small": (("ANTENNADIFFAREA 1.0064", "ANTENNADIFFAREA 0.0010"),
                  "block: 1 nets still violate the antenna rules after 1 rounds of repair"),
    "no diffusion area": (("    ANTENNADIFFAREA 1.0064 LAYER Metal1 ;\n", ""),
                          "gives ANTENNA's pin A no antenna diffusion area"),
}


@pytest.mark.parametrize("case", BAD_DIODES)
def test_diode_that_cannot_repair_fails(tmp_path, case):
    (old, new), says = BAD_DIODES[case]
    print(f"check: an ANTENNA LEF with {case} leaves d0 violating and the flow fails")
    code, output, out = long_route(tmp_path, BLOCK_LEF=str(lef_with(tmp_path, old, new)))
    assert code != 0
    assert says in output
    assert not (out / "long_route.odb").exists()


@pytest.mark.parametrize("rounds", ["0", "100", "two", "-1"])
def test_bad_antenna_rounds_stop_the_flow(tmp_path, rounds):
    print(f"check: BLOCK_ANTENNA_ROUNDS={rounds} stops the flow")
    code, output, out = flow(tmp_path, BLOCK_ANTENNA_ROUNDS=rounds)
    assert_stopped(code, output, out, f"BLOCK_ANTENNA_ROUNDS is \"{rounds}\", not a whole number from 1 to 99")


@pytest.mark.parametrize("variable", ["BLOCK_VERILOG", "BLOCK_FLOORPLAN"])
def test_missing_case_file_stops_the_flow(tmp_path, variable):
    path = tmp_path / "absent"
    print(f"check: a {variable} that names no file stops the flow")
    code, output, out = flow(tmp_path, **{variable: str(path)})
    assert_stopped(code, output, out, f"block: {variable} names no file: {path}")


# antenna data of the cells and the diode

TECH_LEF = "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
D0 = ("  PIN D0\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
      "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n")
X_AREA = "    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;\n"
A_PIN = "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 1.0064 LAYER Metal1 ;\n"


def lef_without_antenna_data(tmp_path):
    """A copy of the built LEF folder with every ANTENNA line gone from the logic cells' LEFs."""
    folder = tmp_path / "lef"
    shutil.copytree(ROOT / "build" / "lef", folder)
    for path in folder.glob("*.lef"):
        if path.name != "ANTENNA.lef":
            path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                    if not line.lstrip().startswith("ANTENNA")))
    return folder


def read_cells(tmp_path, lef, script, netlist="tests/cases/block/long_route.v", top="long_route"):
    """Read the technology, the LEFs of lef and a netlist as the flow does, then run script in OpenROAD."""
    return openroad(tmp_path, f"read_lef {TECH_LEF}\nread_lef {lef}/dp12t_site.lef\n"
                              f"foreach lef [lsort [glob -directory {lef} *.lef]] {{\n"
                              "  if {[file tail $lef] ne \"dp12t_site.lef\"} { read_lef $lef }\n}\n"
                              f"read_verilog {netlist}\nlink_design {top}\n{script}")


def test_committed_lefs_pass_the_antenna_checks(tmp_path):
    print("check: the built LEFs give ANTENNA its diode pin and every logic cell of the block its antenna areas, "
          "and the block's own ANTENNA is left out of the area check")
    code, output = read_cells(tmp_path, ROOT / "build" / "lef", "require_diode ANTENNA build/lef\n"
                              "require_antenna_areas\nputs checked", netlist="block/dp12t_block.v", top="dp12t_block")
    assert code == 0
    assert "checked" in output


# (cell, replacement in its LEF, the pin that the check must name, or None where it passes). Only areas
# above zero count, and only the default oxide's gate areas, because check_antennas reads no other.
GATE_AREA = "      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n"
AREA_CASES = {
    "D0 without gate area": ("MUX2_X4", D0, D0.replace(GATE_AREA, ""), "MUX2_X4 D0 (gate)"),
    "D0 with a gate area of 0": ("MUX2_X4", D0, D0.replace("0.2418", "0.0"), "MUX2_X4 D0 (gate)"),
    "D0 with a gate area of 0.0001": ("MUX2_X4", D0, D0.replace("0.2418", "0.0001"), None),
    "D0's gate area on OXIDE2 only": ("MUX2_X4", D0, D0.replace("OXIDE1", "OXIDE2"), "MUX2_X4 D0 (gate)"),
    "D0's gate areas 0 then 0.2418": ("MUX2_X4", D0, D0.replace(
        GATE_AREA, GATE_AREA.replace("0.2418", "0.0") + GATE_AREA.replace("Metal1", "Metal2")), None),
    "D0's gate areas 0.2418 then 0": ("MUX2_X4", D0, D0.replace(
        GATE_AREA, GATE_AREA + GATE_AREA.replace("0.2418 LAYER Metal1", "0.0 LAYER Metal2")), None),
    "X without diffusion area": ("MUX2_X4", X_AREA, "", "MUX2_X4 X (diffusion)"),
    "X with a diffusion area of 0": ("MUX2_X4", X_AREA, X_AREA.replace("1.4136", "0.0"), "MUX2_X4 X (diffusion)"),
}


@pytest.mark.parametrize("case", AREA_CASES)
def test_antenna_areas(tmp_path, case):
    cell, old, new, missing = AREA_CASES[case]
    print(f"check: {cell} with {case} {'fails' if missing else 'passes'} the antenna area check")
    code, output = read_cells(tmp_path, lef_with(tmp_path, old, new, cell), "require_antenna_areas\nputs checked")
    if missing:
        assert code != 0
        assert ("block: 1 signal pins have no antenna area in the LEFs, so check_antennas cannot check their nets: "
                f"{missing}\n") in output
    else:
        assert code == 0
        assert "checked" in output


# (replacement in ANTENNA's LEF, what the check must say after the LEF's path)
BAD_DIODE_PINS = {
    "A as an output": ((A_PIN, A_PIN.replace("INPUT", "OUTPUT")),
                       "gives ANTENNA's pin A the direction OUTPUT, where the diode needs INPUT"),
    "a second pin": (("  PIN A\n", A_PIN.replace(" A\n", " B\n") + "  END B\n  PIN A\n"),
                     "gives ANTENNA 2 pins besides power and ground, where the diode needs one"),
    "a diffusion area of 0": (("ANTENNADIFFAREA 1.0064", "ANTENNADIFFAREA 0.0"),
                              "gives ANTENNA's pin A no antenna diffusion area"),
}


@pytest.mark.parametrize("case", BAD_DIODE_PINS)
def test_bad_diode_pin_fails(tmp_path, case):
    (old, new), says = BAD_DIODE_PINS[case]
    print(f"check: an ANTENNA LEF with {case} fails the diode check")
    lef = lef_with(tmp_path, old, new)
    code, output = read_cells(tmp_path, lef, f"require_diode ANTENNA {lef}")
    assert code != 0
    assert f"block: {lef / 'ANTENNA.lef'} {says}" in output


def test_missing_diode_fails(tmp_path):
    print("check: a LEF folder without ANTENNA.lef fails the diode check")
    lef = tmp_path / "lef"
    shutil.copytree(ROOT / "build" / "lef", lef, ignore=shutil.ignore_patterns("ANTENNA.lef"))
    code, output = read_cells(tmp_path, lef, f"require_diode ANTENNA {lef}")
    assert code != 0
    assert f"block: no LEF in {lef} has the diode cell ANTENNA" in output


def test_long_route_without_antenna_data_stops_the_flow(tmp_path):
    print("check: the long-route case stops before the floorplan when the logic cells' LEFs have no ANTENNA lines")
    code, output, out = long_route(tmp_path, BLOCK_LEF=str(lef_without_antenna_data(tmp_path)))
    assert_stopped(code, output, out, "block: 4 signal pins have no antenna area in the LEFs, so check_antennas "
                                      "cannot check their nets: MUX2_X4 D0 (gate), MUX2_X4 D1 (gate), "
                                      "MUX2_X4 S (gate), MUX2_X4 X (diffusion)")


def test_diode_without_pin_stops_the_flow(tmp_path):
    print("check: an ANTENNA LEF without its pin stops the flow before the floorplan")
    pin = A_PIN + "    PORT\n      LAYER Metal1 ;\n        RECT 0.110 0.500 0.850 1.860 ;\n    END\n  END A\n"
    lef = lef_with(tmp_path, pin, "")
    code, output, out = long_route(tmp_path, BLOCK_LEF=str(lef))
    assert_stopped(code, output, out, f"block: {lef / 'ANTENNA.lef'} gives ANTENNA 0 pins besides power and ground, "
                                      "where the diode needs one")
