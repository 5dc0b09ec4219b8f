# dp12t block GDS from the routed DEF
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from dp12t.cells import CELLS


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def technology_lef():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def layer_map():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.map"


def writable(output):
    if output.is_dir():
        fail(f"{output} cannot be written, as it is a folder")
    folder = output.parent
    while not folder.exists() and folder != folder.parent:
        folder = folder.parent
    if not folder.is_dir():
        fail(f"{output} cannot be written, as {folder} is not a folder")


def merge(def_path, lef_dir, gds_dir, output, top):
    writable(output)
    lefs = [technology_lef(), lef_dir / "dp12t_site.lef"] + [lef_dir / f"{cell}.lef" for cell in CELLS]
    gds = [gds_dir / f"{cell}.gds" for cell in CELLS]
    mapping = layer_map()
    for path in [def_path, mapping] + lefs + gds:
        if not path.is_file():
            fail(f"{path} is missing")
    try:
        text = def_path.read_text(errors="replace")
    except OSError as error:
        fail(f"{def_path} cannot be read: {error.strerror}")
    if not text.strip():
        fail(f"{def_path} is empty")

    # read the DEF with the cells' own layouts in place of their LEF abstracts
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(mapping.resolve())
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_layout_files = [str(path.resolve()) for path in gds]
    config.macro_resolution_mode = 2
    config.produce_lef_pins = False
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        fail(f"{def_path} cannot be read: {str(error).splitlines()[0]}")

    # every placed cell must come from its GDS
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{def_path} gives {len(tops)} top cells")
    block = tops[0]
    block.name = top
    used = {layout.cell(index).name for index in block.called_cells()}
    for cell in CELLS:
        if cell in used and layout.cell(cell).is_empty():
            fail(f"{cell} has no shapes from {gds_dir / (cell + '.gds')}")
    missing = sorted(set(CELLS) - used)
    if missing:
        fail(f"{def_path} places no {', '.join(missing)}")

    # write under a temporary name and rename
    partial = output.with_suffix(".part.gds")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(partial))
        partial.replace(output)
    except (OSError, RuntimeError) as error:
        if partial.is_file():
            partial.unlink()
        fail(f"{output} cannot be written: {str(error).splitlines()[0]}")
    print(f"merge_gds: wrote {output} with {len(used)} cells under {top}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge dp12t cell layouts into a routed DEF")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--top", default="dp12t_block")
    args = parser.parse_args(argv)
    merge(args.def_path, args.lef, args.gds, args.output, args.top)


if __name__ == "__main__":
    main()
