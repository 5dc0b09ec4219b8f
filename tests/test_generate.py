# Layout generator runs
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
ANTENNA_WITHOUT_INPUT = ROOT / "tests" / "cases" / "cells" / "antenna_without_input.patch"


def generate(*arguments, root=ROOT):
    command = [sys.executable, str(root / "layout" / "generate.py"), *map(str, arguments)]
    print("run: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    print("\n".join(lines))
    return done.returncode, lines


def test_lclayout_build_stays_in_output_folder(tmp_path):
    print("check: an lclayout build writes under its output's folder alone")
    output = tmp_path / "gds" / "INV_X4.gds"
    code, lines = generate("INV_X4", "--output", output)
    assert code == 0, lines
    assert output.is_file()
    outside = [path for path in tmp_path.rglob("*") if output.parent not in (path, *path.parents)]
    assert outside == [], f"written outside {output.parent}: {outside}"


def test_lclayout_failure_names_the_log_it_wrote(tmp_path):
    print("check: a placement that lclayout refuses gives one line naming lclayout's log, and no GDS")
    output = tmp_path / "gds" / "INV_X4.gds"
    code, lines = generate("INV_X4", "--source", CASES / "INV_X4_unknown_device.py", "--output", output)
    assert code != 0
    assert len(lines) == 1, "the tool must say one line"
    assert "lclayout exited 1 without finishing INV_X4" in lines[0]
    named = lines[0].split("; see ", 1)[1].split(" and ")
    assert named and all(os.path.isfile(path) for path in named), f"names a file that lclayout did not write: {named}"
    assert "Unknown transistor names in placement file: N9" in Path(named[0]).read_text()
    assert not output.exists()


def test_cell_table_without_a_drawn_pin_fails(tmp_path):
    print("check: with A taken out of ANTENNA's cell-table entry, the A that layout/ANTENNA.py draws is refused")
    assert "deliberate bad input" in ANTENNA_WITHOUT_INPUT.read_text().splitlines()[0].lower()
    assert shutil.which("patch"), "patch is not installed, so the cell table cannot be changed"
    project = tmp_path / "project"
    for folder in ("dp12t", "layout"):
        shutil.copytree(ROOT / folder, project / folder, ignore=shutil.ignore_patterns("__pycache__"))

    # the copy as it stands builds ANTENNA
    output = tmp_path / "gds" / "ANTENNA.gds"
    code, lines = generate("ANTENNA", "--output", output, root=project)
    assert code == 0, lines
    output.unlink()

    # change the copy's cell table
    command = ["patch", "-p1", "--batch", "--forward", "-i", str(ANTENNA_WITHOUT_INPUT)]
    applied = subprocess.run(command, cwd=project, capture_output=True, text=True)
    print(applied.stdout, applied.stderr, sep="")
    assert applied.returncode == 0
    entry = (project / "dp12t" / "cells.py").read_text().split('name="ANTENNA"')[1].split("Cell(")[0]
    assert 'inputs=("A",)' not in entry

    code, lines = generate("ANTENNA", "--output", output, root=project)
    assert code != 0
    assert len(lines) == 1, "the tool must say one line"
    assert f"{project / 'layout' / 'ANTENNA.py'} drew pin A, which dp12t/cells.py does not give ANTENNA" in lines[0]
    assert [path for path in output.parent.rglob("*") if path.is_file()] == []
