# Inputs each tool must refuse cleanly
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "bad_inputs.toml").read_text())["case"]


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bad_input_fails_cleanly(tmp_path, case):
    output = tmp_path / "output"
    command = shlex.split(case["command"].format(python=sys.executable, output=output))
    print(f"check: {case['name']}: {shlex.join(command)}")
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    print("\n".join(lines))
    assert done.returncode != 0
    assert len(lines) == 1, "the tool must say one line"
    assert case["says"] in lines[0]
    written = [path for path in output.rglob("*") if path.is_file()] if output.exists() else []
    assert written == [], f"files left behind: {written}"


def test_cases_are_distinct():
    print("check: every case has its own name and its own input")
    assert len({case["name"] for case in CASES}) == len(CASES)
    assert len({case["command"] for case in CASES}) == len(CASES)
