# Energy, leakage and disable figures against second simulations
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from dp12t import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
LIBRARY = ROOT / "lib" / "dp12t_tt_1p20V_25C.lib"
VDD = 1.2
# a second simulation must agree this closely, far inside a factor of 2 or an exchanged edge
TOLERANCE = 0.03


def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def simulate(tmp_path, case, **values):
    """Run a case deck with its $ fields filled, and return what ngspice printed."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = Template((CASES / case).read_text()).substitute(models=kit_models(), **values)
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(kit_models().parent / ".spiceinit", tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True)
    print(done.stdout[-2000:])
    assert done.returncode == 0
    return done.stdout


def value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    return float(found[0])


def inverter():
    path = ROOT / "build" / "extracted" / "INV_X4.spice"
    assert path.is_file(), "build/extracted/INV_X4.spice is missing: run signoff extract signoff/dp12t.toml INV_X4"
    return path


def library_cell(name):
    library = parse_liberty(LIBRARY.read_text())
    return next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name)


def energy_table(cell, kind):
    pin = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Y")
    table = pin.get_groups("internal_power")[0].get_group(kind)
    return table.get_array("values"), table.get_array("index_1")[0], table.get_array("index_2")[0]


def test_inv_x4_energy_against_second_simulation(tmp_path):
    cell = library_cell("INV_X4")
    rise, slews, loads = energy_table(cell, "rise_power")
    fall, _, _ = energy_table(cell, "fall_power")
    slew, load = slews[0] * 1e-9, loads[0] * 1e-12
    length = slew / 0.6
    text = simulate(tmp_path, "inv_x4_energy.sp", netlist=inverter(), load=f"{load:.6g}",
                    rise_end=f"{50e-12 + length:.6g}", fall_end=f"{2e-9 + length:.6g}")
    # Y falls while A rises, then rises; VDD also charges the load on the rise
    second_fall = -VDD * value(text, "q_input_rise")
    second_rise = -VDD * value(text, "q_input_fall") - load * VDD**2
    stated_rise, stated_fall = rise[0, 0] * 1e-12, fall[0, 0] * 1e-12
    print(f"at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: rise_power {stated_rise * 1e15:.4f} fJ against {second_rise * 1e15:.4f} fJ, "
          f"fall_power {stated_fall * 1e15:.4f} fJ against {second_fall * 1e15:.4f} fJ")
    slack = 0.1e-15
    assert abs(stated_rise - second_rise) <= TOLERANCE * abs(second_rise) + slack
    assert abs(stated_fall - second_fall) <= TOLERANCE * abs(second_fall) + slack
    # the two edges differ by more than the tolerance, so an exchange would fail
    assert abs(second_rise - second_fall) > 2 * (TOLERANCE * max(abs(second_rise), abs(second_fall)) + slack)


def test_inv_x4_energy_against_cv2():
    cell = library_cell("INV_X4")
    rise, slews, loads = energy_table(cell, "rise_power")
    fall, _, _ = energy_table(cell, "fall_power")
    load = loads[-1] * 1e-12
    # VDD delivers C V^2 to the load in a cycle, and the cell's own energy on top is small at this load
    cycle = (rise[0, -1] + fall[0, -1]) * 1e-12 + load * VDD**2
    ratio = cycle / (load * VDD**2)
    print(f"at {slews[0]} ns, {loads[-1]} pF: VDD gives {cycle * 1e12:.4f} pJ a cycle, C V^2 is {load * VDD**2 * 1e12:.4f} pJ, ratio {ratio:.4f}")
    assert 1.0 <= ratio <= 1.0 + TOLERANCE


def test_inv_x4_leakage_against_second_simulation(tmp_path):
    cell = library_cell("INV_X4")
    stated = {str(group["when"]).strip('"'): float(group["value"]) * 1e-12 for group in cell.get_groups("leakage_power")}
    text = simulate(tmp_path, "inv_x4_leakage.sp", netlist=inverter())
    second = {"!A": value(text, "low_watts"), "A": value(text, "high_watts")}
    for when in ("!A", "A"):
        print(f"leakage {when}: Liberty {stated[when] * 1e12:.4g} pW, second simulation {second[when] * 1e12:.4g} pW")
        assert stated[when] == pytest.approx(second[when], rel=TOLERANCE)
    assert abs(second["A"] - second["!A"]) > 2 * TOLERANCE * max(second.values())


def test_einv_x4_disable_against_second_simulation(tmp_path):
    netlist = ROOT / "build" / "extracted" / "EINV_X4.spice"
    assert netlist.is_file(), "build/extracted/EINV_X4.spice is missing: run signoff extract signoff/dp12t.toml EINV_X4"
    pin = next(pin for pin in library_cell("EINV_X4").get_groups("pin") if str(pin.args[0]).strip('"') == "ZN")
    disable = next(arc for arc in pin.get_groups("timing") if str(arc["timing_type"]) == "three_state_disable")
    # A low drives ZN high, so disabling takes it from 1 to z: cell_fall, at the 4th slew
    table = disable.get_group("cell_fall")
    row = 3
    slew = table.get_array("index_1")[0][row] * 1e-9
    stated = table.get_array("values")[row, 0] * 1e-9
    text = simulate(tmp_path, "einv_disable.sp", netlist=netlist, fall_end=f"{1e-9 + slew / 0.6:.6g}")
    second = value(text, "disable_s")
    print(f"disable 1 to z at {slew * 1e12:.4g} ps: table {stated * 1e12:.4g} ps, second simulation {second * 1e12:.4g} ps; "
          f"held {value(text, 'held_amperes') * 1e6:.4g} uA")
    # the second simulation takes a tenth of the held current, as the characteriser does
    assert measure.DROP_SHARE == 0.1
    assert abs(stated - second) <= max(TOLERANCE * second, 2e-12)
