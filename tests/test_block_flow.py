# Checks of the block flow
import os
import re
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
