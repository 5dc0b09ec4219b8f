# Row template of every built cell (design review finding 11)
import os

import pytest

from dp12t import cells, template as t, template_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("name", sorted(cells.drawn(ROOT)))
def test_built_cell_keeps_template(name):
    path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    faults = template_check.check_cell(path, name)
    print(f"template {name}: {faults or 'keeps the template'}")
    assert faults == []


def draw_case(path, diffusion_left=t.DIFFUSION_TO_SIDE, nwell_side=t.NWELL_SIDE, psd_side=t.PSD_SIDE, width=960):
    layout = t.new_layout()
    cell = layout.create_cell("CASE")
    t.draw_outline(cell, width)
    t.draw_rails(cell, width)
    t.box(cell, t.NWELL, -nwell_side, t.NWELL_BAND[0], width + nwell_side, t.NWELL_BAND[1])
    t.box(cell, t.PSD, -psd_side, t.PSD_BAND[0], width + psd_side, t.PSD_BAND[1])
    t.box(cell, t.ACTIV, diffusion_left, 500, width - t.DIFFUSION_TO_SIDE, 1240)
    t.write(layout, str(path))
    return template_check.check_cell(str(path), "CASE")


def test_case_at_every_limit(tmp_path):
    assert draw_case(tmp_path / "case.gds") == []


def test_diffusion_just_inside_limit(tmp_path):
    faults = draw_case(tmp_path / "case.gds", diffusion_left=t.DIFFUSION_TO_SIDE - 5)
    print(faults)
    assert any("diffusion" in fault for fault in faults)


def test_nwell_just_short(tmp_path):
    faults = draw_case(tmp_path / "case.gds", nwell_side=t.NWELL_SIDE - 5)
    print(faults)
    assert any("NWell" in fault for fault in faults)


def test_psd_just_short(tmp_path):
    faults = draw_case(tmp_path / "case.gds", psd_side=t.PSD_SIDE - 5)
    assert any("pSD" in fault for fault in faults)


def test_psd_too_wide(tmp_path):
    faults = draw_case(tmp_path / "case.gds", psd_side=t.PSD_SIDE + 5)
    assert any("pSD band" in fault for fault in faults)


def test_width_off_site(tmp_path):
    faults = draw_case(tmp_path / "case.gds", width=965)
    assert any("site" in fault for fault in faults)


def test_missing_gds_fails(tmp_path):
    assert template_check.check_cell(str(tmp_path / "none.gds"), "CASE")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert template_check.check_cell(str(path), "CASE")


def test_text_written_whole_or_not_at_all(tmp_path):
    print("check: write_text replaces a file and leaves no temporary; into a missing folder it fails and writes nothing")
    path = tmp_path / "view.lib"
    path.write_text("old\n")
    t.write_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["view.lib"]
    with pytest.raises(OSError):
        t.write_text(tmp_path / "absent" / "view.lib", "new\n")
    assert not (tmp_path / "absent").exists()
