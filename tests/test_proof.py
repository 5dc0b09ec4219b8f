# Mirror adder proof tests
import importlib.util
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import z3

from dp12t import proof

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "proof"
FAULT = ROOT / "tests" / "faults" / "sum_without_abc.patch"
FAI = (ROOT / "cells" / "FAI_X2.cdl").read_text()

CLAIMS = [
    "carry pull-down = MAJ(A,B,CI) over all 8 states",
    "carry pull-up = not MAJ(A,B,CI) over all 8 states",
    "sum pull-down = A^B^CI over reachable states",
    "sum pull-up = not A^B^CI over reachable states",
    "carry output inverts with every input over all 8 states",
    "sum output inverts with every input over reachable states",
    "carry CI device next to CON in pull-down and pull-up",
    "sum CON device next to SN in pull-down and pull-up",
]
SAYS = "sum pull-down = A^B^CI over reachable states: FAILED"


def run(path, cell, **options):
    results = proof.prove(path, cell, report=print, **options)
    return {result.claim: result for result in results}


def failed(results):
    return {claim for claim, result in results.items() if not result.passed}


def variant(tmp_path, text, name="variant.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


def command(netlist, cell, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "dp12t.proof", str(netlist), cell],
                          cwd=cwd, env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr, sep="")
    return done


@pytest.mark.parametrize("cell", ["FA_X2", "FAI_X2"])
def test_cells_prove(cell):
    print(f"check: every claim holds on the hand CDL of {cell}")
    results = run(ROOT / "cells" / f"{cell}.cdl", cell)
    assert list(results) == CLAIMS
    assert not failed(results)


@pytest.mark.parametrize("cell", [
    "FAI_X2",
    pytest.param("FA_X2", marks=pytest.mark.xfail(
        strict=True, reason="listed miss miss:test:proof_rcx_fa_x2: dp12t.rcx keeps Magic's names for inner nets, so "
                            "FA_X2's CON, which is no port, has no net of that name in its rc netlist")),
])
def test_rc_extraction_proves(cell):
    netlist = ROOT / "build" / "rcx" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make rcx"
    print(f"check: every claim holds on the own rc extraction of {cell}")
    results = run(netlist, cell)
    assert list(results) == CLAIMS
    assert not failed(results)


def test_cell_sizes():
    print("check: device count and widths of both CDLs against FA_X2's stage sizes and FAI_X2's generator table")
    sizes = generator_sizes()
    for cell, count in (("FA_X2", 32), ("FAI_X2", 28)):
        lines = [line for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines() if line.startswith("M")]
        assert len(lines) == count
        for line in lines:
            assert re.search(r"\bL=0\.13u$", line), line
            bulk, model = line.split()[4:6]
            assert (bulk, model) in (("VSS", "sg13_lv_nmos"), ("VDD", "sg13_lv_pmos")), line
        widths = {line.split()[0]: line.split()[6] for line in lines}
        if cell == "FA_X2":
            assert {widths[f"MN{n}"] for n in range(1, 6)} == {"W=1.2u"}
            assert {widths[f"MP{n}"] for n in range(1, 6)} == {"W=1.6u"}
            assert {widths[f"MN{n}"] for n in range(6, 13)} == {"W=0.74u"}
            assert {widths[f"MP{n}"] for n in range(6, 13)} == {"W=1.12u"}
            assert {widths[f"MN{n}"] for n in range(13, 17)} <= {"W=0.74u"}
            assert {widths[f"MP{n}"] for n in range(13, 17)} <= {"W=1.12u"}
            continue

        # FAI_X2: each group at the generator's width, the partners in two fingers
        groups = {"ci": ["1"], "partner": ["2a", "2b", "3a", "3b"], "generate": ["4", "5"], "sum_con": ["6"],
                  "sum_ci": ["9"], "sum_other": ["7", "8", "10", "11", "12"]}
        for group, names in groups.items():
            fingers = 2 if group == "partner" else 1
            for kind, width in zip("NP", sizes[group]):
                assert {widths[f"M{kind}{name}"] for name in names} == {f"W={width / fingers / 1000:g}u"}, group


def generator_sizes():
    """FAI_X2's transistor widths from its generator source."""
    spec = importlib.util.spec_from_file_location("layout_FAI_X2", ROOT / "layout" / "FAI_X2.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.SIZES


def test_ci_outer_in_one_network_fails(tmp_path):
    print("check: CI at the rail end of the pull-up alone fails the structure claim")
    text = (CASES / "ci_outer.cdl").read_text()
    pull_down = re.search(r"\* carry pull-down\n(.*?)\* carry pull-up", FAI, re.S)[1]
    text = re.sub(r"(\* carry pull-down\n).*?(\* carry pull-up)", lambda match: match[1] + pull_down + match[2], text,
                  flags=re.S)
    results = run(variant(tmp_path, text), "FAI_X2")
    assert failed(results) == {"carry CI device next to CON in pull-down and pull-up"}
    assert results["carry CI device next to CON in pull-down and pull-up"].detail == \
        "FAILED: pull-up MP1 between p_ci and VDD"


def test_con_outer_fails_structure_only():
    print("check: CON at the rail end keeps the sum logic but fails the structure claim")
    results = run(CASES / "con_outer.cdl", "FAI_X2")
    assert failed(results) == {"sum CON device next to SN in pull-down and pull-up"}


def enumerated(path, cell):
    """Conduction of each network in every reachable state, by plain enumeration instead of z3."""
    circuit = proof.read_netlist(Path(path).read_text(), cell)
    stops = set(circuit.ports) | {"CON", "SN"}
    table = {}
    for a, b, ci in itertools.product((0, 1), repeat=3):
        con = 1 - int(a + b + ci >= 2)
        levels = {"A": a, "B": b, "CI": ci, "CON": con, "VDD": 1, "VSS": 0}
        for output in ("CON", "SN"):
            for rail in ("VSS", "VDD"):
                found = proof.network(circuit, output, rail, {"VDD", "VSS"}, stops - {"VDD", "VSS"})
                table[a, b, ci, output, rail] = int(any(
                    all(levels[device.gate] == (device.channel == "n") for device in trail) for trail in found.paths))
    return table


@pytest.mark.parametrize("cell", ["FA_X2", "FAI_X2"])
def test_enumeration_agrees(cell):
    print(f"check: plain enumeration of {cell}'s paths gives the full adder, as z3 found")
    for (a, b, ci, output, rail), conducts in enumerated(ROOT / "cells" / f"{cell}.cdl", cell).items():
        value = int(a + b + ci >= 2) if output == "CON" else (a + b + ci) % 2
        assert conducts == (value if rail == "VSS" else 1 - value), (a, b, ci, output, rail)


def test_enumeration_finds_missing_branch():
    print("check: plain enumeration finds the missing sum branch in the one state z3 reported")
    table = enumerated(CASES / "sum_missing_branch.cdl", "FAI_X2")
    wrong = [key for key, conducts in table.items()
             if key[3] == "SN" and key[4] == "VSS" and conducts != sum(key[:3]) % 2]
    assert wrong == [(0, 0, 1, "SN", "VSS")]


def test_command_exit_codes():
    print("check: the command exits 0 on a proof, 1 on a failed claim and 2 when it cannot run")
    assert command(ROOT / "cells" / "FA_X2.cdl", "FA_X2").returncode == 0
    assert command(CASES / "ci_outer.cdl", "FAI_X2").returncode == 1
    done = command(CASES / "garbled.cdl", "FAI_X2")
    assert done.returncode == 2
    assert "cannot run" in done.stdout


def test_sum_without_abc_fault(tmp_path):
    print("check: the sum-without-ABC patch makes the proof of a copy fail its sum claims")
    assert "deliberate test bug" in "".join(FAULT.read_text().splitlines()[:10]).lower()
    if not shutil.which("patch"):
        pytest.fail("patch is not installed, so the fault cannot be applied")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "FA_X2.cdl", tmp_path / "cells")

    clean = command("cells/FA_X2.cdl", "FA_X2", cwd=tmp_path)
    assert clean.returncode == 0 and SAYS not in clean.stdout

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)],
                             cwd=tmp_path, capture_output=True, text=True)
    print(applied.stdout, applied.stderr, sep="")
    assert applied.returncode == 0

    done = command("cells/FA_X2.cdl", "FA_X2", cwd=tmp_path)
    assert done.returncode == 1
    assert "proof FA_X2: sum pull-down = A^B^CI over reachable states: FAILED at A=1 B=1 CI=1 CON=0" in done.stdout
    assert "proof FA_X2: sum pull-up = not A^B^CI over reachable states: FAILED at A=0 B=0 CI=0 CON=1" in done.stdout
    assert SAYS in done.stdout
