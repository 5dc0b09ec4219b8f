# Layout netlists against the CDL (design review finding 14)
import importlib.util
import os

import pytest

from dp12t import cells, fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def source(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "layout", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_layout_netlist():
    return [name for name in cells.drawn(ROOT) if hasattr(source(name), "NETLIST")]


@pytest.mark.parametrize("name", with_layout_netlist())
def test_layout_netlist_matches_cdl(name):
    schematic = fingers.schematic_fingers(os.path.join(ROOT, "cells", f"{name}.cdl"), name)
    layout = fingers.layout_fingers(source(name).NETLIST, name)
    print(f"fingers {name}: schematic {sorted(schematic.items())}")
    assert fingers.differences(schematic, layout) == []


INVERTER = """\
.SUBCKT INV A Y VDD VSS
MN0 Y A VSS VSS {n} W=0.74u L=0.13u
MP0 Y A VDD VDD {p} W={wp} L=0.13u
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "inv.cdl"
    path.write_text(text)
    return str(path)


def test_equal_inverter(tmp_path):
    schematic = fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1.12u")), "INV")
    layout = fingers.layout_fingers(INVERTER.format(n="nmos", p="pmos", wp="1.12u"), "INV")
    assert fingers.differences(schematic, layout) == []


def test_width_one_step_off(tmp_path):
    schematic = fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1.12u")), "INV")
    layout = fingers.layout_fingers(INVERTER.format(n="nmos", p="pmos", wp="1.125u"), "INV")
    lines = fingers.differences(schematic, layout)
    print("\n".join(lines))
    assert len(lines) == 2


def test_kit_model_names_read_as_pmos(tmp_path):
    # lclayout takes any model not starting with n as PMOS, the fault of finding 14
    schematic = fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1.12u")), "INV")
    layout = fingers.layout_fingers(INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1.12u"), "INV")
    assert any("NMOS" in line for line in fingers.differences(schematic, layout))


def test_missing_finger(tmp_path):
    schematic = fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1.12u")), "INV")
    layout = fingers.layout_fingers(INVERTER.format(n="nmos", p="pmos", wp="1.12u").replace("MN0 Y A VSS VSS nmos W=0.74u L=0.13u\n", ""), "INV")
    assert fingers.differences(schematic, layout)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(fingers.FingerError):
        fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="nfet", p="sg13_lv_pmos", wp="1.12u")), "INV")


def test_garbled_cdl_fails(tmp_path):
    with pytest.raises(fingers.FingerError):
        fingers.schematic_fingers(write(tmp_path, ".SUBCKT INV A Y\nMN0 Y A\n"), "INV")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(fingers.FingerError):
        fingers.schematic_fingers(write(tmp_path, INVERTER.format(n="sg13_lv_nmos", p="sg13_lv_pmos", wp="1u")), "NAND")
