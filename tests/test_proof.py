# Mirror adder proof tests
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


def test_cell_sizes():
    print("check: device count and widths of both CDLs")
    for cell, count in (("FA_X2", 32), ("FAI_X2", 24)):
        lines = [line for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines() if line.startswith("M")]
        assert len(lines) == count
        for line in lines:
            assert re.search(r"\bL=0\.13u$", line), line
            bulk, model = line.split()[4:6]
            assert (bulk, model) in (("VSS", "sg13_lv_nmos"), ("VDD", "sg13_lv_pmos")), line
        widths = {line.split()[0]: line.split()[6] for line in lines}
        assert {widths[f"MN{n}"] for n in range(1, 6)} == {"W=1.2u"}
        assert {widths[f"MP{n}"] for n in range(1, 6)} == {"W=1.6u"}
        assert {widths[f"MN{n}"] for n in range(6, 13)} == {"W=0.74u"}
        assert {widths[f"MP{n}"] for n in range(6, 13)} == {"W=1.12u"}
        inverters = range(13, 17) if cell == "FA_X2" else ()
        assert {widths[f"MN{n}"] for n in inverters} <= {"W=0.74u"}
        assert {widths[f"MP{n}"] for n in inverters} <= {"W=1.12u"}


@pytest.mark.parametrize("order", ["CON CON__1", "CON__1 CON"])
def test_extracted_proves(tmp_path, order):
    print(f"check: the extracted-style FA_X2 proves with its CON split by a resistor written {order}")
    text = (CASES / "FA_X2_extracted.spice").read_text().replace("Rw0 CON CON__1", f"Rw0 {order}")
    results = run(variant(tmp_path, text, "FA_X2.spice"), "FA_X2")
    assert not failed(results)
    assert "carry CI device next to CON in pull-down and pull-up" in results


def test_extracted_without_resistor_fails(tmp_path):
    print("check: with the CON resistor gone, the CI devices hang on a net of their own and the carry claims fail")
    text = (CASES / "FA_X2_extracted.spice").read_text().replace("Rw0 CON CON__1 14.2\n", "")
    results = run(variant(tmp_path, text, "FA_X2.spice"), "FA_X2")
    assert failed(results) == {
        "carry pull-down = MAJ(A,B,CI) over all 8 states",
        "carry pull-up = not MAJ(A,B,CI) over all 8 states",
        "carry CI device next to CON in pull-down and pull-up",
    }


@pytest.mark.parametrize("ohms, joins", [("999.9k", True), ("1meg", False)])
def test_resistor_at_the_open_limit(tmp_path, ohms, joins):
    print(f"check: a {ohms} resistor on CON {'joins' if joins else 'does not join'} its two pieces")
    text = (CASES / "FA_X2_extracted.spice").read_text().replace("Rw0 CON CON__1 14.2", f"Rw0 CON CON__1 {ohms}")
    results = run(variant(tmp_path, text, "FA_X2.spice"), "FA_X2")
    assert bool(failed(results)) != joins


def test_named_outputs(tmp_path):
    print("check: the caller can name the carry and sum outputs")
    text = re.sub(r"\bCON\b", "CARRY_N", re.sub(r"\bSN\b", "SUM_N", FAI))
    path = variant(tmp_path, text)
    assert not failed(run(path, "FAI_X2", con="CARRY_N", sn="SUM_N"))
    with pytest.raises(proof.ProofError, match="has no net CON"):
        run(path, "FAI_X2")


def test_garbled_case_fails():
    print("check: a device line cut short stops the proof")
    with pytest.raises(proof.ProofError, match="cannot parse 'MN8 n_con B W=0.74u'"):
        run(CASES / "garbled.cdl", "FAI_X2")


GARBLED = {
    "no .ENDS": (".ENDS FAI_X2\n", "", "has no .ENDS"),
    "diode": ("* sum pull-up\n", "D1 SN VSS dantenna\n", "unsupported element"),
    "include card": ("* sum pull-up\n", ".include models.lib\n", "unsupported card"),
    "parameter first": ("MN9 n_con CI VSS VSS", "MN9 n_con W=0.74u CI VSS VSS", "parameter before a node"),
    "resistor without value": ("* sum pull-up\n", "R1 SN n_con\n", "a resistor needs two nodes and a value"),
    "wrong kit model": ("MN7 n_con A VSS VSS sg13_lv_nmos", "MN7 n_con A VSS VSS nokit_nmos", "unknown device model nokit_nmos"),
    "high-voltage model": ("MP7 p_con A VDD VDD sg13_lv_pmos", "MP7 p_con A VDD VDD sg13_hv_pmos", "unknown device model"),
    "nested subcircuit": ("* sum pull-up\n", ".SUBCKT INNER A\n", "inside .SUBCKT"),
    "hierarchy": ("* sum pull-up\n", "X1 SN A INNER\n.ENDS FAI_X2\n.SUBCKT INNER Y A\n", "flat netlists only"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_text_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    print(f"check: {case} stops the proof with '{message}'")
    assert old in FAI
    with pytest.raises(proof.ProofError, match=re.escape(message)):
        run(variant(tmp_path, FAI.replace(old, new, 1)), "FAI_X2")


def test_unreadable_input_fails(tmp_path):
    print("check: a missing file, a binary file, a missing cell and a stray continuation stop the proof")
    with pytest.raises(proof.ProofError, match="cannot read"):
        run(tmp_path / "absent.cdl", "FAI_X2")
    binary = tmp_path / "binary.cdl"
    binary.write_bytes(b"\x00\xff\xfe" * 40)
    with pytest.raises(proof.ProofError):
        run(binary, "FAI_X2")
    with pytest.raises(proof.ProofError, match="no subcircuit FA_X2"):
        run(ROOT / "cells" / "FAI_X2.cdl", "FA_X2")
    with pytest.raises(proof.ProofError, match="continuation line"):
        run(variant(tmp_path, "+ W=1u\n" + FAI), "FAI_X2")


def test_missing_sum_fails():
    print("check: a netlist with no sum network stops the proof")
    with pytest.raises(proof.ProofError, match="no sum pull-down network between SN and VSS"):
        run(CASES / "no_sum.cdl", "FAI_X2")


def test_missing_carry_pull_up_fails(tmp_path):
    print("check: a netlist with no carry pull-up stops the proof")
    text = re.sub(r"^MP[1-5] .*\n", "", FAI, flags=re.M)
    with pytest.raises(proof.ProofError, match="no carry pull-up network between CON and VDD"):
        run(variant(tmp_path, text), "FAI_X2")


def test_network_into_port_fails(tmp_path):
    print("check: a channel from a carry node to an input stops the proof")
    text = FAI.replace("* carry pull-up\n", "MN20 n_ci CI A VSS sg13_lv_nmos W=1.2u L=0.13u\n* carry pull-up\n")
    with pytest.raises(proof.ProofError, match="MN20 joins the network of CON to A"):
        run(variant(tmp_path, text), "FAI_X2")


def test_feedback_gate_fails(tmp_path):
    print("check: a carry device gated by SN stops the proof")
    text = FAI.replace("MN5 n_ab B VSS VSS", "MN5 n_ab SN VSS VSS")
    with pytest.raises(proof.ProofError, match="gate of MN5 is on SN"):
        run(variant(tmp_path, text), "FAI_X2")


def test_undecided_fails():
    print("check: z3 answering unknown is reported as a failure")

    class Undecided:
        def add(self, *constraints):
            pass

        def check(self):
            return z3.unknown

        def reason_unknown(self):
            return "simulated time-out"

    results = run(ROOT / "cells" / "FA_X2.cdl", "FA_X2", solver_factory=Undecided)
    assert failed(results) == set(CLAIMS[:6])
    for claim in CLAIMS[:6]:
        assert results[claim].detail.startswith("UNDECIDED (simulated time-out)")


def test_sum_missing_branch_fails():
    print("check: a sum pull-down without its CI branch under CON fails the sum logic")
    results = run(CASES / "sum_missing_branch.cdl", "FAI_X2")
    assert failed(results) == {
        "sum pull-down = A^B^CI over reachable states",
        "sum output inverts with every input over reachable states",
    }
    assert results["sum pull-down = A^B^CI over reachable states"].detail == "FAILED at A=0 B=0 CI=1 CON=1"


def test_ci_outer_fails_structure_only():
    print("check: CI at the rail end keeps the carry logic but fails the structure claim")
    results = run(CASES / "ci_outer.cdl", "FAI_X2")
    assert failed(results) == {"carry CI device next to CON in pull-down and pull-up"}
    detail = results["carry CI device next to CON in pull-down and pull-up"].detail
    assert "pull-down MN1 between n_ci and VSS" in detail and "pull-up MP1 between p_ci and VDD" in detail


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
