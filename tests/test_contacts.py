# Diffusion contact filling
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import make_tech
from dp12t import cells, contacts, finish, template as t

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "contacts"

# a finger junction between two gates, nm
X = 600
GATE_EDGE = X + t.CONT_SIZE // 2 + contacts.CONT_TO_GATE
BOTTOM = 500
FIRST = BOTTOM + t.CONT_IN_ACTIV + t.CONT_SIZE // 2
PITCH = contacts.CONT_PITCH
REACH = t.CONT_SIZE // 2 + contacts.M1_END_CAP
# the kit's manufacturing grid, nm
GRID = 5


def frame(width=1440):
    """Draw the outline and rails, without the wells, so that pSD limits no case but its own."""
    layout = t.new_layout()
    cell = layout.create_cell("CASE")
    t.draw_outline(cell, width)
    t.draw_rails(cell, width)
    return layout, cell


def pad(cell, x, y, along="y"):
    """Draw a contact with its Metal1 pad, end caps along x or y."""
    t.draw_contact(cell, x, y)
    half = t.CONT_SIZE // 2
    if along == "y":
        t.box(cell, t.METAL1, x - half, y - REACH, x + half, y + REACH)
    else:
        t.box(cell, t.METAL1, x - REACH, y - half, x + REACH, y + half)


def finger(top, first=FIRST):
    """Draw a junction from BOTTOM to top between two gates, contacted at first."""
    layout, cell = frame()
    t.box(cell, t.ACTIV, X - 600, BOTTOM, X + 600, top)
    for side in (-1, 1):
        edge = X + side * (GATE_EDGE - X)
        t.box(cell, t.GATPOLY, min(edge, edge + side * 130), BOTTOM - 180, max(edge, edge + side * 130), top + 180)
    pad(cell, X, first)
    return layout, cell


def contact_centres(layout, cell):
    index = layout.find_layer(*t.CONT)
    return sorted((box.center().x, box.center().y) for box in (shape.bbox() for shape in cell.shapes(index).each()))


def fill(layout, cell):
    counts = contacts.fill(layout, cell.name)
    centres = contact_centres(layout, cell)
    assert counts.after == len(centres)
    return counts.before, counts.after, centres


def last_fitting(count):
    """Activ top at which count contacts fit above FIRST, at exactly the Activ enclosure."""
    return FIRST + (count - 1) * PITCH + t.CONT_SIZE // 2 + t.CONT_IN_ACTIV


def test_rules_are_the_kit_rules():
    print("check: the filler's rule values against the kit's rule deck")
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / make_tech.RULE_DECK
    rules = json.loads(deck.read_text())["drc_rules"]
    nm = {name: round(float(rules[name]) * 1000) for name in rules if isinstance(rules[name], (int, float))}
    assert nm["Cnt_a"] == t.CONT_SIZE
    assert nm["Cnt_b"] == t.CONT_SPACE
    assert nm["Cnt_c"] == t.CONT_IN_ACTIV
    assert nm["Cnt_f"] == contacts.CONT_TO_GATE
    assert nm["Cnt_g1"] == nm["Cnt_g2"] == contacts.PSD_TO_CONT
    assert nm["M1_a"] == t.M1_MIN_WIDTH
    assert nm["M1_b"] == finish.M1_SPACE
    assert nm["M1_c1"] == contacts.M1_END_CAP
    assert nm["M1_e"] == finish.M1_WIDE_SPACE
    assert nm["M1_e_w"] == contacts.M1_WIDE
    assert nm["M1_e_cr"] == contacts.M1_WIDE_RUN
    assert rules["Cnt_b1_nr"] == contacts.ARRAY_PLACES
    assert nm["grid"] == GRID


@pytest.mark.parametrize("count", [2, 3, 4])
def test_activ_enclosure_limit(count):
    print(f"check: a finger that holds exactly {count} contacts, and one 1 nm shorter that holds {count - 1}")
    _, after, centres = fill(*finger(last_fitting(count)))
    assert after == count
    assert centres == [(X, FIRST + k * PITCH) for k in range(count)]
    _, after, _ = fill(*finger(last_fitting(count) - 1))
    assert after == count - 1


@pytest.mark.parametrize("gap, count", [(0, 3), (-1, 2)])
def test_gate_spacing_limit(gap, count):
    print(f"check: a gate across the finger {contacts.CONT_TO_GATE + gap} nm above the third place leaves {count}")
    layout, cell = finger(last_fitting(6))
    third_top = FIRST + 2 * PITCH + t.CONT_SIZE // 2
    bottom = third_top + contacts.CONT_TO_GATE + gap
    t.box(cell, t.GATPOLY, X - 700, bottom, X + 700, bottom + 130)
    _, after, _ = fill(layout, cell)
    assert after == count


def test_gate_beside_the_finger_just_too_close():
    print("check: gates 1 nm closer than the contact-to-gate rule leave the existing contact alone")
    layout, cell = frame()
    t.box(cell, t.ACTIV, X - 600, BOTTOM, X + 600, last_fitting(3))
    for left in (GATE_EDGE - 1, 2 * X - GATE_EDGE + 1 - 130):
        t.box(cell, t.GATPOLY, left, BOTTOM - 180, left + 130, last_fitting(3) + 180)
    pad(cell, X, FIRST)
    _, after, _ = fill(layout, cell)
    assert after == 1


def other_net(cell, y, height=160):
    t.box(cell, t.METAL1, X - 400, y, X + 400, y + height)


@pytest.mark.parametrize("side", ["above", "below"])
def test_other_metal_cuts_its_side_only(side):
    print(f"check: another net's metal {side} the existing contact cuts the column on that side only")
    middle = FIRST + 3 * PITCH
    layout, cell = finger(last_fitting(7), first=middle)
    if side == "above":
        # room for one contact above: its bar ends REACH past it, then M1 space
        other_net(cell, middle + PITCH + REACH + finish.M1_SPACE)
        wanted = [middle + k * PITCH for k in range(-3, 2)]
    else:
        other_net(cell, middle - PITCH - REACH - finish.M1_SPACE - 160)
        wanted = [middle + k * PITCH for k in range(-1, 4)]
    _, after, centres = fill(layout, cell)
    assert [y for _, y in centres] == wanted


@pytest.mark.parametrize("side", ["above", "below"])
def test_other_metal_one_nm_too_close(side):
    print(f"check: another net's metal 1 nm too close {side} stops the column one place earlier on that side")
    middle = FIRST + 3 * PITCH
    layout, cell = finger(last_fitting(7), first=middle)
    if side == "above":
        other_net(cell, middle + PITCH + REACH + finish.M1_SPACE - 1)
        wanted = [middle + k * PITCH for k in range(-3, 1)]
    else:
        other_net(cell, middle - PITCH - REACH - finish.M1_SPACE - 160 + 1)
        wanted = [middle + k * PITCH for k in range(0, 4)]
    _, after, centres = fill(layout, cell)
    assert [y for _, y in centres] == wanted


def test_other_metal_over_the_column_short():
    print("check: another net's wire across the column stops it short of the wire, where the Cont rules allow 7")
    middle = FIRST + 3 * PITCH
    layout, cell = finger(last_fitting(7), first=middle)
    other_net(cell, middle + REACH + finish.M1_SPACE)
    counts = contacts.fill(layout, "CASE")
    assert counts == (1, 4, 7)
    assert [y for _, y in contact_centres(layout, cell)] == [middle + k * PITCH for k in range(-3, 1)]


def span(places):
    """Activ side that holds places contacts at the pitch with exactly the Activ enclosure."""
    return 2 * t.CONT_IN_ACTIV + t.CONT_SIZE + (places - 1) * PITCH


def block(width, height, first=(0, 0), left=200, bottom=800):
    """A junction without gates, contacted at the grid place first counted from its lower left place."""
    layout, cell = frame(width=2400)
    t.box(cell, t.ACTIV, left, bottom, left + width, bottom + height)
    corner = (left + t.CONT_IN_ACTIV + t.CONT_SIZE // 2, bottom + t.CONT_IN_ACTIV + t.CONT_SIZE // 2)
    pad(cell, corner[0] + first[0] * PITCH, corner[1] + first[1] * PITCH)
    return layout, cell, corner


def places(corner, centres):
    """Grid places of the centres, counted from the lower left place."""
    for x, y in centres:
        assert (x - corner[0]) % PITCH == 0 and (y - corner[1]) % PITCH == 0, f"({x}, {y}) is off the grid"
    return sorted(((x - corner[0]) // PITCH, (y - corner[1]) // PITCH) for x, y in centres)


def whole(columns, rows):
    return sorted((i, j) for i in range(columns) for j in range(rows))


@pytest.mark.parametrize("first", [(0, 0), (1, 1), (2, 2)])
def test_square_junction_fills_three_by_three(first):
    print(f"check: a 0.98 um square junction contacted at place {first} holds 3 by 3 contacts, and the count says 9")
    assert span(3) == 980
    layout, cell, corner = block(span(3), span(3), first)
    counts = contacts.fill(layout, "CASE")
    assert counts == (1, 9, 9)
    assert places(corner, contact_centres(layout, cell)) == whole(3, 3)


@pytest.mark.parametrize("narrower, columns", [(0, 3), (GRID, 2)])
@pytest.mark.parametrize("side", ["width", "height"])
def test_third_line_limit(side, narrower, columns):
    print(f"check: a 0.98 um junction whose {side} is {narrower} nm short of the third line holds {3 * columns}")
    width, height = span(3) - narrower, span(3)
    if side == "height":
        width, height = height, width
    layout, cell, corner = block(width, height)
    assert contacts.fill(layout, "CASE") == (1, 3 * columns, 3 * columns)
    wanted = whole(columns, 3) if side == "width" else whole(3, columns)
    assert places(corner, contact_centres(layout, cell)) == wanted


@pytest.mark.parametrize("narrower, count", [(0, 6), (GRID, 3)])
@pytest.mark.parametrize("long_side", ["x", "y"])
def test_second_line_limit(long_side, narrower, count):
    print(f"check: a junction three places long along {long_side} and {narrower} nm short of a second line "
          f"holds {count}, along {long_side} where it holds one line")
    long, short = span(3), span(2) - narrower
    width, height = (long, short) if long_side == "x" else (short, long)
    layout, cell, corner = block(width, height)
    assert contacts.fill(layout, "CASE") == (1, count, count)
    found = places(corner, contact_centres(layout, cell))
    if count == 6:
        assert found == (whole(3, 2) if long_side == "x" else whole(2, 3))
    else:
        assert found == (whole(3, 1) if long_side == "x" else whole(1, 3))


@pytest.mark.parametrize("closer, columns", [(0, 2), (GRID, 1)])
def test_other_metal_beside_the_rows(closer, columns):
    print(f"check: another net's wire {finish.M1_SPACE - closer} nm past the end of two-place rows leaves "
          f"{3 * columns} of the 9 that the Cont rules allow")
    layout, cell, corner = block(span(3), span(3))
    left = corner[0] + PITCH + REACH + finish.M1_SPACE - closer
    t.box(cell, t.METAL1, left, 700, left + 160, 800 + span(3) + 100)
    assert contacts.fill(layout, "CASE") == (1, 3 * columns, 9)
    assert places(corner, contact_centres(layout, cell)) == whole(columns, 3)


@pytest.mark.parametrize("first_axis", ["y", "x"])
def test_corner_reached_one_way_only(first_axis):
    print(f"check: an L-shaped junction whose far corner is reached only by growing along {first_axis} first "
          f"holds 3, in both orders")
    layout, cell = frame()
    left, bottom, half = 200, 800, span(1) // 2
    corner = (left + half, bottom + half)
    bend = (0, 1) if first_axis == "y" else (1, 0)
    for start, end in (((0, 0), bend), (bend, (1, 1))):
        t.box(cell, t.ACTIV, corner[0] + start[0] * PITCH - half, corner[1] + start[1] * PITCH - half,
              corner[0] + end[0] * PITCH + half, corner[1] + end[1] * PITCH + half)
    pad(cell, *corner)
    assert contacts.fill(layout, "CASE") == (1, 3, 3)
    assert places(corner, contact_centres(layout, cell)) == sorted([(0, 0), bend, (1, 1)])


@pytest.mark.parametrize("columns, rows, wanted", [(5, 5, 20), (4, 5, 20), (5, 4, 20), (4, 4, 16)])
def test_array_rule(columns, rows, wanted):
    print(f"check: a junction with room for {columns} by {rows} contacts holds {wanted}, never five by five, "
          f"as Cnt.b1 asks more space there")
    layout, cell, corner = block(span(columns), span(rows))
    assert contacts.fill(layout, "CASE") == (1, wanted, wanted)
    found = places(corner, contact_centres(layout, cell))
    assert len(found) == wanted
    width, height = len({i for i, _ in found}), len({j for _, j in found})
    assert min(width, height) <= contacts.ARRAY_PLACES
    assert width <= columns and height <= rows


def test_supply_straps_fill():
    print("check: VSS and VDD straps of draw.vss_tap and draw.vdd_tap fill 1.2 um wide bands in three columns, "
          "towards the middle of the row")
    from dp12t import draw

    layout, cell = frame()
    t.box(cell, t.ACTIV, X - 600, t.NMOS_BAND[0], X + 600, t.NMOS_BAND[1])
    t.box(cell, t.ACTIV, X - 600, t.PMOS_BAND[0], X + 600, t.PMOS_BAND[1])
    draw.vss_tap(cell, X)
    draw.vdd_tap(cell, X)
    assert contacts.fill(layout, "CASE") == (2, 24, 24)
    low = t.NMOS_BAND[0] + draw.SUPPLY_CONTACT
    high = t.PMOS_BAND[1] - draw.SUPPLY_CONTACT
    rows = [low + k * PITCH for k in range(4)] + [high - k * PITCH for k in range(3, -1, -1)]
    assert contact_centres(layout, cell) == [(X + i * PITCH, y) for i in (-1, 0, 1) for y in rows]


@pytest.mark.parametrize("space, count", [(finish.M1_SPACE, 2), (finish.M1_SPACE - 1, 1)])
def test_rail_space(space, count):
    print(f"check: a column whose next pad would end {space} nm from the VSS rail holds {count}")
    layout, cell = frame()
    first = t.RAIL_WIDTH // 2 + space + REACH + PITCH
    t.box(cell, t.ACTIV, X - 150, first - PITCH - 150, X + 150, first + 150)
    pad(cell, X, first)
    _, after, _ = fill(layout, cell)
    assert after == count


@pytest.mark.parametrize("space, count", [(finish.M1_WIDE_SPACE, 7), (finish.M1_WIDE_SPACE - 1, 3)])
def test_wide_rail_space_over_a_long_run(space, count):
    print(f"check: a row of contacts {space} nm from the VSS rail holds {count}, as M1.e allows runs to 1 um")
    layout, cell = frame(width=3360)
    y = t.RAIL_WIDTH // 2 + space + t.CONT_SIZE // 2
    left = 300
    t.box(cell, t.ACTIV, left, y - 150, left + 300 + 6 * PITCH, y + 150)
    pad(cell, left + 150 + 3 * PITCH, y, along="x")
    _, after, _ = fill(layout, cell)
    assert after == count


@pytest.mark.parametrize("sites, wanted", [(2, [480]), (3, [480, 960])])
def test_ties_stay_on_site_edges(sites, wanted):
    print(f"check: a tie under the VDD rail {sites} sites wide keeps its contacts on site edges: {wanted}")
    width = sites * t.SITE_WIDTH
    layout, cell = frame(width=width)
    t.box(cell, t.ACTIV, t.DIFFUSION_TO_SIDE, t.NTIE_BAND[0], width - t.DIFFUSION_TO_SIDE, t.NTIE_BAND[1])
    t.draw_contact(cell, t.SITE_WIDTH, sum(t.NTIE_BAND) // 2)
    _, after, centres = fill(layout, cell)
    assert [x for x, _ in centres] == wanted


@pytest.mark.parametrize("inside, count", [(contacts.PSD_TO_CONT, 2), (contacts.PSD_TO_CONT - 1, 1)])
def test_psd_enclosure(inside, count):
    print(f"check: pSD ending {inside} nm past the second place of a P+ column leaves {count}, and no N+ contact")
    layout, cell = finger(last_fitting(4))
    top = FIRST + PITCH + t.CONT_SIZE // 2 + inside
    t.box(cell, t.PSD, X - 700, BOTTOM - 200, X + 700, top)
    _, after, _ = fill(layout, cell)
    assert after == count


@pytest.mark.parametrize("space, count", [(contacts.PSD_TO_CONT, 2), (contacts.PSD_TO_CONT - 1, 1)])
def test_psd_space(space, count):
    print(f"check: pSD starting {space} nm past the second place of an N+ column leaves {count}")
    layout, cell = finger(last_fitting(4))
    bottom = FIRST + PITCH + t.CONT_SIZE // 2 + space
    t.box(cell, t.PSD, X - 700, bottom, X + 700, last_fitting(4) + 200)
    _, after, _ = fill(layout, cell)
    assert after == count


def test_filling_twice_adds_nothing():
    print("check: a second fill of a filled finger adds no contact")
    layout, cell = finger(last_fitting(4))
    assert contacts.fill(layout, "CASE") == (1, 4, 4)
    assert contacts.fill(layout, "CASE") == (4, 4, 4)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_cells_are_full(name):
    print(f"check: a second fill of the built {name} adds no contact")
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make views"
    layout = db.Layout()
    layout.read(str(path))
    counts = contacts.fill(layout, name)
    print(f"{name}: {counts.before} diffusion contacts")
    assert counts.before == counts.after


def garbled(kind):
    layout, cell = frame()
    t.box(cell, t.ACTIV, X - 600, BOTTOM, X + 600, last_fitting(3))
    if kind == "no Metal1":
        t.draw_contact(cell, X, FIRST)
    elif kind == "part Metal1":
        t.draw_contact(cell, X, FIRST)
        t.box(cell, t.METAL1, X - 80, FIRST, X + 80, FIRST + 200)
    elif kind == "oblong":
        t.box(cell, t.CONT, X - 80, FIRST - 80, X + 80, FIRST + 100)
        t.box(cell, t.METAL1, X - 80, FIRST - 200, X + 80, FIRST + 200)
    elif kind == "off Activ":
        t.draw_contact(cell, X, BOTTOM)
        t.box(cell, t.METAL1, X - 80, BOTTOM - 200, X + 80, BOTTOM + 200)
    elif kind == "on GatPoly":
        t.box(cell, t.GATPOLY, X - 65, BOTTOM - 180, X + 65, last_fitting(3) + 180)
        pad(cell, X, FIRST)
    return layout


@pytest.mark.parametrize("kind, says", [
    ("no Metal1", "CASE: the diffusion contact at (0.600, 0.650) um has no Metal1 over it"),
    ("part Metal1", "CASE: the diffusion contact at (0.600, 0.650) um is only partly under Metal1"),
    ("oblong", "CASE: the contact at (0.600, 0.660) um is not a 160 nm square"),
    ("off Activ", "CASE: the contact at (0.600, 0.500) um crosses the edge of Activ"),
    ("on GatPoly", "CASE: the diffusion contact at (0.600, 0.650) um lies on GatPoly"),
])
def test_garbled_cell_fails(kind, says):
    print(f"check: a cell with a contact {kind} fails naming the cell")
    with pytest.raises(contacts.ContactError) as error:
        contacts.fill(garbled(kind), "CASE")
    print(error.value)
    assert str(error.value) == says


def test_missing_cell_fails():
    print("check: a layout without the cell, and no layout, fail naming the cell")
    with pytest.raises(contacts.ContactError, match="^INV_X4: no cell to fill with contacts$"):
        contacts.fill(t.new_layout(), "INV_X4")
    with pytest.raises(contacts.ContactError, match="^INV_X4: no cell to fill with contacts$"):
        contacts.fill(None, "INV_X4")


def test_missing_outline_fails():
    print("check: a cell without an outline fails, as the side keep-out cannot be placed")
    layout = t.new_layout()
    layout.create_cell("CASE")
    with pytest.raises(contacts.ContactError, match="^CASE: no outline to keep new Metal1 inside$"):
        contacts.fill(layout, "CASE")


def test_generate_refuses_a_bare_contact(tmp_path):
    print("check: generate.py stops in one line, and writes nothing, on a contact without Metal1")
    output = tmp_path / "gds" / "TAP.gds"
    command = [sys.executable, str(ROOT / "layout" / "generate.py"), "TAP", "--source",
               str(CASES / "TAP_bare_contact.py"), "--output", str(output)]
    print("run: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    print("\n".join(lines))
    assert done.returncode != 0
    assert lines == ["generate: TAP: the diffusion contact at (0.480, 2.000) um has no Metal1 over it"]
    assert not output.exists() and not output.parent.exists()


def test_generate_counts_a_square_junction(tmp_path):
    print("check: generate.py fills a 0.98 um square junction with 3 by 3 contacts and counts 9 for it, "
          "beside the 3 contacts of each tie")
    output = tmp_path / "TAP.gds"
    command = [sys.executable, str(ROOT / "layout" / "generate.py"), "TAP", "--source",
               str(CASES / "TAP_wide_junction.py"), "--output", str(output)]
    print("run: " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert re.search(r"TAP has 15 diffusion contacts \(3 before filling\), where the Cont rules alone allow 15 on the drawn contacts' grids",
                     done.stdout)
    layout = db.Layout()
    layout.read(str(output))
    index = layout.find_layer(*t.CONT)
    junction = [shape.bbox() for shape in layout.cell("TAP").shapes(index).each()
                if t.NMOS_BAND[0] < shape.bbox().center().y < t.NMOS_BAND[1]]
    assert len(junction) == 9
