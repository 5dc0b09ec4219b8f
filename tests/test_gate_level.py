# Gate-level test of the block netlist against its behavioural model
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "block" / "gate_level.sh"
FAULTS = ROOT / "tests" / "faults"
CELLS = ["FA_X2", "FAI_X2", "INV_X4", "MUX2_X4", "EINV_X4", "TAP", "FILL1", "FILL2"]
DELAY = re.compile(r"\) = \(([^)]*)\);")


def run(tmp_path, *arguments, environment=None):
    command = ["sh", str(RUNNER), "--output", str(tmp_path / "build"), *map(str, arguments)]
    print("check:", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout.splitlines()


def planted(tmp_path, case):
    """A copy of the block netlist with the case's patch applied."""
    copy = tmp_path / "planted"
    (copy / "block").mkdir(parents=True)
    shutil.copy(ROOT / "block" / "dp12t_block.v", copy / "block")
    patch = FAULTS / f"gate_level_{case}.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(patch)], check=True)
    return copy / "block" / "dp12t_block.v"


def copy_models(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for cell in CELLS:
        shutil.copy(ROOT / "verilog" / f"{cell}.v", models)
    return models


def assert_failed(code, lines, prefix):
    assert code != 0
    assert any(line.startswith(prefix) for line in lines), f"no line starts with {prefix!r}"
    assert lines[-1].startswith("gate-level: FAILED")
    assert not any(line.startswith("gate-level: PASSED") for line in lines)


def test_block_passes(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    code, lines = run(tmp_path)
    assert code == 0
    passed = [re.fullmatch(r"gate-level: PASSED, (\d+) vectors checked", line) for line in lines]
    counts = [int(match.group(1)) for match in passed if match]
    assert counts and counts[0] > 4000
    assert (tmp_path / "build" / "dp12t_block_tb.vvp").is_file()


def test_exchanged_mux_inputs_fail(tmp_path):
    code, lines = run(tmp_path, "--netlist", planted(tmp_path, "mux3_inputs_exchanged"))
    assert_failed(code, lines, "gate-level: MISMATCH")


@pytest.mark.parametrize("case", ["co_undriven", "bus3_both_drivers"])
def test_undriven_or_unknown_output_fails(tmp_path, case):
    code, lines = run(tmp_path, "--netlist", planted(tmp_path, case))
    assert_failed(code, lines, "gate-level: UNKNOWN")


def test_garbled_netlist_fails(tmp_path):
    code, lines = run(tmp_path, "--netlist", planted(tmp_path, "garbled"))
    assert_failed(code, lines, "gate-level: FAILED: iverilog could not compile")


def test_undeclared_net_fails(tmp_path):
    netlist = tmp_path / "typo.v"
    netlist.write_text((ROOT / "block" / "dp12t_block.v").read_text().replace(".A(s1_n)", ".A(s1n)"))
    code, lines = run(tmp_path, "--netlist", netlist)
    assert_failed(code, lines, "gate-level: FAILED: iverilog warned")


def test_missing_netlist_fails(tmp_path):
    code, lines = run(tmp_path, "--netlist", tmp_path / "absent.v")
    assert_failed(code, lines, "gate-level: FAILED: no netlist")


def test_missing_models_folder_fails(tmp_path):
    code, lines = run(tmp_path, "--models", tmp_path / "absent")
    assert_failed(code, lines, "gate-level: FAILED: no models folder")


def test_missing_model_fails(tmp_path):
    models = copy_models(tmp_path)
    (models / "MUX2_X4.v").unlink()
    code, lines = run(tmp_path, "--models", models)
    assert_failed(code, lines, "gate-level: FAILED: no model")


def test_slower_models_break_the_bound(tmp_path):
    print("check: INV_X4 at 1 ns a transition stretches the slowest path past the bound")
    models = copy_models(tmp_path)
    path = models / "INV_X4.v"
    path.write_text(DELAY.sub(") = (1.000, 1.000);", path.read_text()))
    code, lines = run(tmp_path, "--models", models)
    assert_failed(code, lines, "gate-level: SLOW")


def test_models_without_delays_fail(tmp_path):
    print("check: models with no specify block give no settle time at all")
    models = copy_models(tmp_path)
    for cell in CELLS:
        path = models / f"{cell}.v"
        path.write_text(re.sub(r"specify.*?endspecify", "", path.read_text(), flags=re.S))
    code, lines = run(tmp_path, "--models", models)
    assert_failed(code, lines, "gate-level: NO DELAY")


def test_missing_pass_line_fails(tmp_path):
    print("check: a simulator that exits 0 without the summary is a failure")
    tools = tmp_path / "tools"
    tools.mkdir()
    stub = tools / "vvp"
    stub.write_text("#!/bin/sh\necho 'gate-level: directed vectors'\nexit 0\n")
    stub.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    code, lines = run(tmp_path, environment=environment)
    assert_failed(code, lines, "gate-level: FAILED: the testbench printed no pass line")
