# Antenna data of the LEF writer against hand figures
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dp12t import cells, lef, template as t

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
EDITS = ROOT / "tests" / "cases" / "lef" / "label_edits.toml"


def written(tmp_path, name):
    """The LEF that the writer makes from the built GDS of one cell."""
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing: run make views"
    path = tmp_path / f"{name}.lef"
    assert lef.main(["--cell", name, str(gds), str(path)]) == 0
    return path.read_text()


def pin_lines(text, pin):
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.S | re.M)
    assert block, f"no PIN {pin}"
    return block[1]


def antenna(text, pin, kind):
    """The value of one ANTENNA statement of a pin, or None."""
    found = re.findall(rf"^\s*ANTENNA{kind}AREA (\S+) LAYER Metal1 ;$", pin_lines(text, pin), re.M)
    assert len(found) <= 1
    return found[0] if found else None


def hand(um2):
    """A hand figure in um2 as the LEF writes it: whole nm2, then four places."""
    return lef.antenna_um2(round(um2 * 1e6))


def test_mux2_x4_d0_gate_area(tmp_path):
    # D0 drives one inverter at the unit size: NMOS 0.74 um and PMOS 1.12 um at L = 0.13 um
    text = written(tmp_path, "MUX2_X4")
    expected = (0.74 + 1.12) * 0.13
    print(f"MUX2_X4 D0: ANTENNAGATEAREA {antenna(text, 'D0', 'GATE')} against (0.74 + 1.12) x 0.13 = {expected:.4f} um2")
    assert antenna(text, "D0", "GATE") == "0.2418" == hand(expected)
    assert antenna(text, "D0", "DIFF") is None
    assert "ANTENNAMODEL OXIDE1 ;" in pin_lines(text, "D0")


def test_inv_x4_output_diffusion_area(tmp_path):
    # Y's drains are two strips of each type, 0.38 um between their gates (a contact and
    # 0.11 um to each gate), across the NMOS and PMOS widths of 0.74 and 1.12 um
    text = written(tmp_path, "INV_X4")
    expected = 2 * 0.38 * (0.74 + 1.12)
    print(f"INV_X4 Y: ANTENNADIFFAREA {antenna(text, 'Y', 'DIFF')} against 2 x 0.38 x (0.74 + 1.12) = {expected:.4f} um2")
    assert antenna(text, "Y", "DIFF") == "1.4136" == hand(expected)
    assert antenna(text, "Y", "GATE") is None
    # and A reaches four inverters' gates
    assert antenna(text, "A", "GATE") == hand(4 * (0.74 + 1.12) * 0.13) == "0.9672"


def test_antenna_cell_diffusion_area(tmp_path):
    text = written(tmp_path, "ANTENNA")
    assert "  CLASS CORE ANTENNACELL ;" in text
    # the diode is the NMOS band across two sites less the side keep-out: 0.74 um by 1.36 um
    assert antenna(text, "A", "DIFF") == hand(0.74 * 1.36) == "1.0064"
    assert antenna(text, "A", "GATE") is None


def test_every_signal_pin_carries_antenna_data(tmp_path):
    for name, cell in cells.CELLS.items():
        if not (cell.inputs or cell.outputs):
            continue
        text = written(tmp_path, name)
        for pin in cell.inputs:
            kind = "DIFF" if cell.lef_class == "CORE ANTENNACELL" else "GATE"
            print(f"{name} {pin}: ANTENNA{kind}AREA {antenna(text, pin, kind)}")
            assert antenna(text, pin, kind) is not None
        for pin in cell.outputs:
            print(f"{name} {pin}: ANTENNADIFFAREA {antenna(text, pin, 'DIFF')}")
            assert antenna(text, pin, "DIFF") is not None


# rounding to four places: half a unit of the last place, 50 nm2, goes up, so D0's hand figure of
# 241800 nm2 writes 0.2418 up to 49 nm2 above it and 0.2419 just past that

@pytest.mark.parametrize("nm2, text", [(241800, "0.2418"), (241849, "0.2418"), (241850, "0.2419"), (241751, "0.2418"),
                                       (241749, "0.2417"), (0, "0.0000"), (49, "0.0000"), (50, "0.0001"),
                                       (12345678, "12.3457")])
def test_rounding(nm2, text):
    assert lef.antenna_um2(nm2) == text


@pytest.mark.parametrize("area", [-1, 1.5, True, "241800", None])
def test_garbled_area_fails(area):
    with pytest.raises(lef.LefError, match="antenna area"):
        lef.antenna_um2(area)


# net tracing on drawn cases

def case(pin_over, contact=True):
    """A one-gate case: GatPoly 130 nm long across Activ 740 nm wide, a poly pad with a contact,
    and a Metal1 pin over the pad or over the drain."""
    layout = t.new_layout()
    cell = layout.create_cell("CASE")
    t.box(cell, t.ACTIV, 0, 0, 1000, 740)
    t.box(cell, t.GATPOLY, 435, -180, 565, 1200)
    t.box(cell, t.GATPOLY, 400, 900, 600, 1200)
    if contact:
        t.draw_contact(cell, 500, 1050)
        t.draw_contact(cell, 800, 370)
    pins = {"G": db.Box(380, 960, 620, 1140), "D": db.Box(700, 200, 900, 540)}
    for name, box in pins.items():
        for pair in (t.METAL1, t.METAL1_PIN):
            cell.shapes(t.layer(layout, pair)).insert(box)
        t.draw_label(cell, t.METAL1_TEXT, box.center().x, box.center().y, name)
    return layout, cell, {name: db.Region(box) for name, box in pins.items() if name in pin_over}


def test_gate_and_drain_of_a_drawn_case():
    layout, cell, pins = case("GD")
    found = lef.antenna_areas(layout, cell, pins)
    print(found)
    # the gate is 130 by 740 nm; the drain is Activ right of the gate, 435 by 740 nm
    assert found == {"G": (130 * 740, 0), "D": (0, 435 * 740)}


def test_bent_pin_is_probed_on_its_metal():
    # an L whose bounding box centre, (0.89, 1.13) um, lies off the metal
    layout, cell, pins = case("G")
    arm = db.Box(380, 1140, 1400, 1300)
    for pair in (t.METAL1, t.METAL1_PIN):
        cell.shapes(t.layer(layout, pair)).insert(arm)
    pins["G"] = (pins["G"] + db.Region(arm)).merged()
    centre = pins["G"].bbox().center()
    assert pins["G"].interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).is_empty()
    assert lef.antenna_areas(layout, cell, pins) == {"G": (130 * 740, 0)}


def test_pin_on_nothing_fails():
    layout, cell, pins = case("G", contact=False)
    with pytest.raises(lef.LefError, match="pin G reaches no gate and no diffusion"):
        lef.antenna_areas(layout, cell, pins)


def test_labels_on_one_pin_shape_fail():
    layout, cell, _ = case("GD")
    t.draw_label(cell, t.METAL1_TEXT, 500, 1050, "D")
    with pytest.raises(lef.LefError, match=r"labels D and G sit on one pin shape, at \(0.500, 1.050\) um"):
        lef.pin_regions(layout, cell)


def test_pins_on_one_net_fail():
    layout, cell, pins = case("GD")
    strap = db.Box(600, 500, 720, 1000)
    cell.shapes(t.layer(layout, t.METAL1)).insert(strap)
    with pytest.raises(lef.LefError, match="pins D and G lie on one net"):
        lef.antenna_areas(layout, cell, pins)


def test_pin_on_two_nets_fails():
    layout, cell, pins = case("GD")
    with pytest.raises(lef.LefError, match="pin G has shapes on 2 unconnected Metal1 nets"):
        lef.antenna_areas(layout, cell, {"G": pins["G"] + pins["D"]})


# reach of each pin: (gate, diffusion) areas in nm2, and what the writer says, if anything
REACH = [
    ("INV_X4", {"A": (1, 0), "Y": (0, 1)}, None),
    ("INV_X4", {"A": (1, 1), "Y": (1, 1)}, None),
    ("INV_X4", {"A": (0, 1), "Y": (0, 1)}, "INV_X4: input A reaches no gate"),
    ("INV_X4", {"A": (1, 0), "Y": (1, 0)}, "INV_X4: output Y reaches no drain"),
    ("FAI_X2", {"A": (1, 0), "B": (1, 0), "CI": (1, 0), "CON": (1, 1), "SN": (0, 1)}, None),
    ("FAI_X2", {"A": (1, 0), "B": (1, 0), "CI": (1, 0), "CON": (1, 0), "SN": (0, 1)}, "output CON reaches no drain"),
    ("FAI_X2", {"A": (1, 0), "B": (1, 0), "CI": (1, 0), "CON": (1, 1), "SN": (1, 0)}, "output SN reaches no drain"),
    ("ANTENNA", {"A": (0, 1)}, None),
    ("ANTENNA", {"A": (1, 0)}, "ANTENNA: input A reaches no diode"),
]


@pytest.mark.parametrize("name, areas, says", REACH)
def test_pin_reach(name, areas, says):
    print(f"check: {name} {areas}: {says or 'passes'}")
    if says is None:
        lef.check_reach(cells.CELLS[name], areas)
    else:
        with pytest.raises(lef.LefError, match=re.escape(says)):
            lef.check_reach(cells.CELLS[name], areas)


def test_logic_cell_named_as_antenna_cell_needs_a_diode():
    # the cell's class, not its name, decides whether its input needs a gate or a diode
    entry = dataclasses.replace(cells.CELLS["INV_X4"], lef_class="CORE ANTENNACELL")
    with pytest.raises(lef.LefError, match="input A reaches no diode"):
        lef.check_reach(entry, {"A": (1, 0), "Y": (0, 1)})


# label edits on a fresh INV_X4

def run_lef(*arguments):
    command = [sys.executable, "-m", "dp12t.lef", *map(str, arguments)]
    print("run: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=600)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    print("\n".join(lines))
    return done.returncode, lines


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """INV_X4's GDS as layout/generate.py writes it now."""
    path = tmp_path_factory.mktemp("fresh") / "gds" / "INV_X4.gds"
    command = [sys.executable, str(ROOT / "layout" / "generate.py"), "INV_X4", "--output", str(path)]
    print("run: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def load_edits():
    cases = tomllib.loads(EDITS.read_text()).get("case", [])
    assert cases, f"{EDITS} holds no [[case]]"
    for found in cases:
        assert set(found) <= {"name", "rename", "add", "says"} and {"name", "says"} <= set(found), found
    return cases


def relabelled(source, edit, path):
    """Write source's INV_X4 to path with the labels of one edit changed."""
    layout = db.Layout()
    layout.read(str(source))
    texts = layout.cell("INV_X4").shapes(t.layer(layout, t.METAL1_TEXT))
    labels = {shape.text_string: shape for shape in texts.each() if shape.is_text()}
    spots = {name: shape.text_trans for name, shape in labels.items()}
    for old, new in edit.get("rename", {}).items():
        labels[old].text_string = new
    for added in edit.get("add", []):
        texts.insert(db.Text(added["label"], spots[added["at"]]))
    layout.write(str(path))


def test_fresh_inverter_gives_the_committed_lef(inverter, tmp_path):
    print("check: the unedited GDS that the label edits start from writes lef/INV_X4.lef")
    code, lines = run_lef("--cell", "INV_X4", inverter, tmp_path / "INV_X4.lef")
    assert code == 0, lines
    assert (tmp_path / "INV_X4.lef").read_text() == (ROOT / "lef" / "INV_X4.lef").read_text()


@pytest.mark.parametrize("edit", load_edits(), ids=lambda edit: edit["name"])
def test_label_edit_fails(inverter, tmp_path, edit):
    print(f"check: {edit['name']}")
    gds = tmp_path / "INV_X4.gds"
    relabelled(inverter, edit, gds)
    output = tmp_path / "lef"
    output.mkdir()
    code, lines = run_lef("--cell", "INV_X4", gds, output / "INV_X4.lef")
    assert code != 0
    assert len(lines) == 1, "the writer must say one line"
    assert lines[0].startswith(f"lef: {gds}: ")
    assert edit["says"] in lines[0]
    assert list(output.iterdir()) == []


def test_one_bad_cell_writes_no_file(inverter, tmp_path):
    print("check: a good cell before a bad one in the same run is not written either")
    gds = tmp_path / "INV_X4_exchanged.gds"
    relabelled(inverter, {"rename": {"A": "Y", "Y": "A"}}, gds)
    output = tmp_path / "lef"
    output.mkdir()
    code, lines = run_lef("--site", output / "dp12t_site.lef", "--cell", "INV_X4", inverter, output / "INV_X4.lef",
                          "--cell", "INV_X4", gds, output / "INV_X4_exchanged.lef")
    assert code != 0 and len(lines) == 1
    assert list(output.iterdir()) == []


# faulty GDS inputs, each made in the test's folder from the fresh INV_X4
GDS_FAULTS = {
    "missing": "no GDS file {gds}",
    "folder": "{gds} is a folder, not a GDS file",
    "text": "{gds} is not a GDS file",
    "header_cut": "{gds} is not a GDS file",
    "half": "{gds} cannot be read: Unexpected end-of-file",
}


@pytest.mark.parametrize("fault", GDS_FAULTS)
def test_bad_gds_fails(inverter, tmp_path, fault):
    gds = tmp_path / "INV_X4.gds"
    data = inverter.read_bytes()
    if fault == "folder":
        gds.mkdir()
    elif fault == "text":
        gds.write_text("INV_X4\n")
    elif fault == "header_cut":
        gds.write_bytes(data[:3])
    elif fault == "half":
        gds.write_bytes(data[: len(data) // 2])
    code, lines = run_lef("--cell", "INV_X4", gds, tmp_path / "INV_X4.lef")
    assert code != 0 and len(lines) == 1
    assert GDS_FAULTS[fault].format(gds=gds) in lines[0]
    assert not (tmp_path / "INV_X4.lef").exists()


def test_gds_of_another_cell_fails(inverter, tmp_path):
    code, lines = run_lef("--cell", "TAP", inverter, tmp_path / "TAP.lef")
    assert code != 0 and len(lines) == 1
    assert f"{inverter} has no cell TAP" in lines[0]
    assert not (tmp_path / "TAP.lef").exists()


def test_missing_gds_fails(tmp_path, capsys):
    assert lef.main(["--cell", "MUX2_X4", str(tmp_path / "absent.gds"), str(tmp_path / "MUX2_X4.lef")]) == 1
    said = capsys.readouterr().err
    print(said)
    assert said.startswith("lef: ")
    assert not (tmp_path / "MUX2_X4.lef").exists()
