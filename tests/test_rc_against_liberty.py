# Capacitance-only Liberty against the own rc extraction
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from decks import simulate, value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIBRARY = ROOT / "lib" / "dp12t_tt_1p20V_25C.lib"
# the deck measures as the characteriser does, so on signoff's own netlist it agrees closely
SAME_SHARE = 0.01
# the arcs check's bound, which the Liberty must keep against the netlist with wire resistance too
ARCS_SHARE, ARCS_SECONDS = 0.05, 2e-12
# (deck, cell, related pin, output, when, slew index, load index)
ARCS = [("fa_x2_ci_co_point.sp", "FA_X2", "CI", "CO", "A&!B", 1, 2),
        ("inv_x4_point.sp", "INV_X4", "A", "Y", None, 1, 2)]








def tables(cell_name, related, output, when):
    """cell_rise and cell_fall of one arc in seconds, with the slew and load indices in seconds and farads."""
    library = parse_liberty(LIBRARY.read_text())
    cell = next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name)
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == output)
    for arc in pin.get_groups("timing"):
        found = str(arc["when"]).strip('"') if arc["when"] else None
        if str(arc["related_pin"]).strip('"') == related and found == when:
            rise = arc.get_group("cell_rise")
            return ({edge: arc.get_group(f"cell_{edge}").get_array("values") * 1e-9 for edge in ("rise", "fall")},
                    rise.get_array("index_1")[0] * 1e-9, rise.get_array("index_2")[0] * 1e-12)
    raise AssertionError(f"{cell_name} has no {related} to {output} arc when {when}")


def netlist(folder, cell):
    path = ROOT / "build" / folder / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make extracted rcx"
    return path


def outside(stated, simulated, share, seconds=0.0):
    return not abs(stated - simulated) <= max(share * simulated, seconds)


@pytest.mark.parametrize("arc", ARCS, ids=[f"{arc[1]}_{arc[2]}_{arc[3]}" for arc in ARCS])
def test_liberty_holds_against_rc(tmp_path, arc):
    case, cell, related, output, when, row, column = arc
    stated, slews, loads = tables(cell, related, output, when)
    slew, load = slews[row], loads[column]
    length = slew / 0.6
    fields = dict(load=f"{load:.6g}", rise_end=f"{50e-12 + length:.6g}", fall_end=f"{3e-9 + length:.6g}")
    found = {}
    for folder in ("extracted", "rcx"):
        text = simulate(tmp_path / folder, case, netlist=netlist(folder, cell), **fields)
        found[folder] = {edge: value(text, f"{edge}_s") for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        print(f"{cell} {related} to {output} {edge} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: Liberty {stated[edge][row, column] * 1e12:.2f} ps, "
              f"c {found['extracted'][edge] * 1e12:.2f} ps, rc {found['rcx'][edge] * 1e12:.2f} ps")
    assert [edge for edge in ("rise", "fall") if outside(stated[edge][row, column], found["extracted"][edge], SAME_SHARE)] == []
    assert all(found["rcx"][edge] > found["extracted"][edge] for edge in ("rise", "fall"))
    assert [edge for edge in ("rise", "fall") if outside(stated[edge][row, column], found["rcx"][edge], ARCS_SHARE, ARCS_SECONDS)] == []


@pytest.mark.parametrize("stated, simulated, share, seconds, missed", [
    (105.0e-12, 100e-12, 0.05, 2e-12, False),
    (105.1e-12, 100e-12, 0.05, 2e-12, True),
    (94.9e-12, 100e-12, 0.05, 2e-12, True),
    (31.9e-12, 30e-12, 0.05, 2e-12, False),
    (32.1e-12, 30e-12, 0.05, 2e-12, True),
    (101.1e-12, 100e-12, 0.01, 0.0, True),
])
def test_bound_limits(stated, simulated, share, seconds, missed):
    print(f"check: {stated * 1e12:.4g} ps against {simulated * 1e12:.4g} ps within {share:.0%} or {seconds * 1e12:g} ps misses: {missed}")
    assert outside(stated, simulated, share, seconds) == missed
