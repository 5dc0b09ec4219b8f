# Checks of the block flow
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "dp12t_block.odb"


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


@pytest.mark.parametrize("count, says", [("1", "left 1 violations"), ("-1", "no violation count"),
                                         ("{}", "no violation count"), ("3x", "no violation count")])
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


def test_missing_lef_fails(tmp_path):
    print("check: the flow stops on a missing LEF folder and writes nothing")
    out = tmp_path / "block"
    done = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, BLOCK_LEF=str(tmp_path / "nolef"), BLOCK_OUT=str(out)), timeout=600)
    print((done.stdout + done.stderr)[-1000:])
    assert done.returncode != 0
    assert "does not exist" in done.stdout + done.stderr
    assert [path for path in out.rglob("*") if path.is_file()] == []
