# Layout generator runs
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def generate(*arguments):
    command = [sys.executable, str(ROOT / "layout" / "generate.py"), *map(str, arguments)]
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
