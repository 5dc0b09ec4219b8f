# Inputs each tool must refuse cleanly
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests" / "cases" / "bad_inputs"


def load_cases():
    """Cases from every file of the folder. In a command, {python} is the venv's interpreter and {output}
    a fresh folder that must stay empty."""
    cases = []
    for path in sorted(FOLDER.glob("*.toml")):
        found = tomllib.loads(path.read_text()).get("case", [])
        if not found:
            raise ValueError(f"{path} holds no [[case]]")
        cases += found
    if not cases:
        raise ValueError(f"{FOLDER} holds no cases")
    return cases


CASES = load_cases()


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_bad_input_fails_cleanly(tmp_path, case):
    output = tmp_path / "output"
    command = shlex.split(case["command"].format(python=sys.executable, output=output))
    print(f"check: {case['name']}: {shlex.join(command)}")
    # an optional env table replaces variables, such as a PATH without a tool
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.update({key: value.format(python=sys.executable, output=output) for key, value in case.get("env", {}).items()})
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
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
    assert len({(case["command"], str(sorted(case.get("env", {}).items()))) for case in CASES}) == len(CASES)
