# lclayout result under hash seeds (design review finding 2)
import filecmp
import os
import subprocess
import sys

import klayout.db as db
import pytest

from dp12t import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LCLAYOUT_CELLS = [name for name in cells.drawn(ROOT) if cells.CELLS[name].generator == "lclayout"]


def build(name, output, seed=None):
    command = [sys.executable, os.path.join(ROOT, "layout", "generate.py"), name, "--output", str(output)]
    if seed is not None:
        command += ["--hash-seed", str(seed)]
    print(f"hash seed {seed if seed is not None else 'default'}: building {name}")
    subprocess.run(command, check=True)
    return output


@pytest.mark.parametrize("name", LCLAYOUT_CELLS)
def test_top_of_seed_range_builds(tmp_path, name):
    print(f"check: {name} builds under hash seed 4294967295, the top of PYTHONHASHSEED's range")
    output = build(name, tmp_path / "top" / f"{name}.gds", seed=2**32 - 1)
    assert output.is_file()


def xor_area(first, second):
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    area = 0
    for index in layouts[0].layer_indexes():
        other = layouts[1].find_layer(layouts[0].get_info(index))
        mine = db.Region(layouts[0].top_cell().begin_shapes_rec(index))
        theirs = db.Region(layouts[1].top_cell().begin_shapes_rec(other)) if other is not None else db.Region()
        area += (mine ^ theirs).area()
    return area


@pytest.mark.parametrize("name", LCLAYOUT_CELLS)
def test_rebuild_with_pinned_seed_is_identical(tmp_path, name):
    first = build(name, tmp_path / "first" / f"{name}.gds")
    second = build(name, tmp_path / "second" / f"{name}.gds")
    assert filecmp.cmp(first, second, shallow=False)


# Listed miss: lclayout's router still follows set order with a committed
# placement, so only the pinned seed makes the build repeatable.
@pytest.mark.xfail(reason="listed miss: lclayout routes differently under hash seed 2 than under 1", strict=True)
@pytest.mark.parametrize("name", LCLAYOUT_CELLS)
def test_same_layout_under_two_seeds(tmp_path, name):
    first = build(name, tmp_path / "seed1" / f"{name}.gds", seed=1)
    second = build(name, tmp_path / "seed2" / f"{name}.gds", seed=2)
    area = xor_area(first, second)
    print(f"{name}: XOR area between seeds 1 and 2 is {area} nm2")
    assert area == 0
