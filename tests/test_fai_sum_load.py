# FAI_X2's sum with CON loaded
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from decks import simulate, value
from dp12t import cells, characterise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIBRARIES = {"tt": ROOT / "lib" / "dp12t_tt_1p20V_25C.lib", "ss": ROOT / "lib" / "dp12t_ss_1p08V_125C.lib"}
VDD = 1.2
# the second simulation of a table point, as for the other figures
TOLERANCE = 0.03
# OpenSTA against a simulated ripple: 5 % or 2 ps
CHAIN_SHARE, CHAIN_SECONDS = 0.05, 2e-12
SUM_LOAD, WIRE = 6e-15, 5e-15
# table points of the second simulation: (slew index, load index)
POINTS = [(1, 2), (3, 4)]


class StaError(Exception):
    pass




def extracted():
    path = ROOT / "build" / "extracted" / "FAI_X2.spice"
    assert path.is_file(), "build/extracted/FAI_X2.spice is missing: run signoff extract signoff/dp12t.toml FAI_X2"
    return path






def pin_group(library, cell_name, pin_name):
    cell = next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name)
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == pin_name)


def sum_tables(library, when):
    """CI to SN cell_rise and cell_fall of FAI_X2 under when, with the table's indices in seconds and farads."""
    for arc in pin_group(library, "FAI_X2", "SN").get_groups("timing"):
        if str(arc["related_pin"]).strip('"') == "CI" and arc["when"] and str(arc["when"]).strip('"') == when:
            tables = {edge: arc.get_group(f"cell_{edge}") for edge in ("rise", "fall")}
            slews = tables["rise"].get_array("index_1")[0] * 1e-9
            loads = tables["rise"].get_array("index_2")[0] * 1e-12
            return {edge: table.get_array("values") * 1e-9 for edge, table in tables.items()}, slews, loads
    raise AssertionError(f"FAI_X2 has no CI to SN arc when {when}")


def misses(stated, second, share, seconds=0.0):
    return not abs(stated - second) <= max(share * second, seconds)


# CON's limit in the Liberty

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_con_max_capacitance_is_the_held_load(corner):
    library = parse_liberty(LIBRARIES[corner].read_text())
    limit = float(pin_group(library, "FAI_X2", "CON")["max_capacitance"]) * 1e-12
    others = float(pin_group(library, "FA_X2", "CO")["max_capacitance"]) * 1e-12
    print(f"{corner}: CON max_capacitance {limit * 1e15:g} fF, held load {cells.FAI_CON_LOAD * 1e15:g} fF, FA_X2 CO {others * 1e15:g} fF")
    assert limit == pytest.approx(cells.FAI_CON_LOAD, rel=1e-6)
    assert cells.CELLS["FAI_X2"].held == {"SN": {"CON": cells.FAI_CON_LOAD}}
    assert others == pytest.approx(characterise.loads(cells.CELLS["FA_X2"])[-1], rel=1e-6)


# SN's tables against a second simulation with CON held

@pytest.mark.parametrize("point", POINTS)
def test_sum_tables_against_second_simulation(tmp_path, point):
    tables, slews, loads = sum_tables(parse_liberty(LIBRARIES["tt"].read_text()), "A&!B")
    row, column = point
    slew, load = slews[row], loads[column]
    length = slew / 0.6
    fields = dict(netlist=extracted(), process="tt", resistors="typ", temp=25, vdd=VDD, half=VDD / 2,
                  rise_end=f"{50e-12 + length:.6g}", fall_end=f"{3e-9 + length:.6g}", load=f"{load:.6g}")
    text = simulate(tmp_path / "held", "fai_x2_sn_con_loaded.sp", con_load=f"{cells.FAI_CON_LOAD:.6g}", **fields)
    second = {"rise": value(text, "sn_rise_s"), "fall": value(text, "sn_fall_s")}
    # CON loaded as SN, as a check that loads every output alike would take it
    alike = simulate(tmp_path / "alike", "fai_x2_sn_con_loaded.sp", con_load=f"{load:.6g}", **fields)
    for edge in ("rise", "fall"):
        stated = tables[edge][row, column]
        print(f"CI to SN {edge} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: Liberty {stated * 1e12:.2f} ps, "
              f"second simulation with CON at {cells.FAI_CON_LOAD * 1e15:g} fF {second[edge] * 1e12:.2f} ps, "
              f"with CON at {load * 1e15:.4g} fF {value(alike, f'sn_{edge}_s') * 1e12:.2f} ps")
        assert not misses(stated, second[edge], TOLERANCE)


@pytest.mark.parametrize("stated, second, seconds, missed", [
    (102.9e-12, 100e-12, 0.0, False),
    (103.1e-12, 100e-12, 0.0, True),
    (96.9e-12, 100e-12, 0.0, True),
    (101.9e-12, 100e-12, 2e-12, False),
    (40.0e-12, 38.0e-12, 2e-12, False),
    (40.1e-12, 38.0e-12, 2e-12, True),
])
def test_comparison_limits(stated, second, seconds, missed):
    print(f"check: {stated * 1e12:.4g} ps against {second * 1e12:.4g} ps misses: {missed}")
    assert misses(stated, second, TOLERANCE if not seconds else CHAIN_SHARE, seconds) == missed


# one sum delay of a simulated ripple against OpenSTA

def sta_arrival(report):
    """The data arrival time of one OpenSTA path report, in seconds."""
    found = re.findall(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", report, re.M)
    if len(found) != 1:
        raise StaError(f"OpenSTA reported {len(found)} data arrival times where one was expected")
    return float(found[0]) * 1e-9


def sta_ripple(folder, library, slew):
    """OpenSTA's CI0 to SN1 arrival, rising and falling CI0, on the ripple's netlist."""
    assert shutil.which("sta"), "OpenSTA (sta) is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    script = [f"read_liberty {library}", f"read_verilog {CASES / 'fai_x2_ripple.v'}", "link_design fai_x2_ripple",
              "set_case_analysis 1 [get_ports {a0 b1 a2}]", "set_case_analysis 0 [get_ports {b0 a1 b2}]",
              f"set_input_transition {slew * 1e9:.6g} [get_ports ci0]",
              f"set_load {SUM_LOAD * 1e12:.6g} [get_ports {{sn0 sn1 sn2}}]",
              f"set_load {cells.FAI_CON_LOAD * 1e12:.6g} [get_ports con2]",
              f"set_load {WIRE * 1e12:.6g} [get_nets {{con0 con1}}]"]
    arrivals = {}
    for edge in ("rise", "fall"):
        (folder / f"{edge}.tcl").write_text("\n".join(script + [
            f"report_checks -unconstrained -{edge}_from [get_ports ci0] -to [get_ports sn1] -digits 5", ""]))
        done = subprocess.run(["sta", "-no_init", "-exit", f"{edge}.tcl"], cwd=folder, capture_output=True, text=True)
        print(done.stdout[-1500:])
        assert done.returncode == 0, done.stderr[-2000:]
        arrivals[edge] = sta_arrival(done.stdout)
    return arrivals


@pytest.mark.xfail(strict=True, reason="listed miss miss:test:fai_sum_sta: OpenSTA gives CON the worst slew of all its "
                   "arcs, and with A and B held the generate pair's B to CON rise (0.16 ns) still outweighs CI to CON's "
                   "(0.10 ns), so CI0 falling to SN1 reads 325.2 ps against 308.3 ps in ngspice, 5.5 % over")
def test_ripple_sum_against_opensta(tmp_path):
    _, slews, _ = sum_tables(parse_liberty(LIBRARIES["tt"].read_text()), "A&!B")
    slew = slews[1]
    length = slew / 0.6
    text = simulate(tmp_path / "ripple", "fai_x2_ripple.sp", netlist=extracted(), wire=f"{WIRE:.6g}",
                    last=f"{cells.FAI_CON_LOAD:.6g}", sum_load=f"{SUM_LOAD:.6g}",
                    rise_end=f"{50e-12 + length:.6g}", fall_end=f"{3e-9 + length:.6g}")
    # CI0 rising makes SN1 fall
    simulated = {"rise": value(text, "sn1_fall_s"), "fall": value(text, "sn1_rise_s")}
    reported = sta_ripple(tmp_path / "sta", LIBRARIES["tt"], slew)
    for edge in ("rise", "fall"):
        print(f"CI0 {edge} to SN1 at {slew * 1e12:.4g} ps: ngspice {simulated[edge] * 1e12:.2f} ps, OpenSTA {reported[edge] * 1e12:.2f} ps")
    assert [edge for edge in ("rise", "fall") if misses(reported[edge], simulated[edge], CHAIN_SHARE, CHAIN_SECONDS)] == []


@pytest.mark.parametrize("report, good", [
    ("  0.33697   data arrival time\n", True),
    ("", False),
    ("  0.3 data arrival time\n  0.4 data arrival time\n", False),
    ("  0.3x   data arrival time\n", False),
])
def test_sta_arrival_parsing(report, good):
    print(f"check: {report.strip()!r} reads: {good}")
    if good:
        assert sta_arrival(report) == pytest.approx(0.33697e-9)
    else:
        with pytest.raises(StaError):
            sta_arrival(report)
