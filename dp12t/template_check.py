# Template check of finished cells
import argparse
import sys

import klayout.db as db

from dp12t import template as t


def region(layout, cell, pair):
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_cell(path, name):
    """Return the template faults of one cell's GDS, an empty list when it keeps the template."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"cannot read {path}: {error}"]
    cell = layout.cell(name)
    if cell is None:
        return [f"{path} has no cell {name}"]
    scale = round(layout.dbu / t.DBU)
    if scale != 1:
        return [f"{name}: database unit {layout.dbu} um, not {t.DBU} um"]

    faults = []
    outline = region(layout, cell, t.PRBOUNDARY).bbox()
    if outline.empty():
        return [f"{name}: no prBoundary"]
    width = outline.width()
    if outline.left != 0 or outline.bottom != 0 or outline.height() != t.ROW_HEIGHT:
        faults.append(f"{name}: outline {outline} is not 0,0 by {t.ROW_HEIGHT} high")
    if width % t.SITE_WIDTH:
        faults.append(f"{name}: width {width} nm is not a multiple of the {t.SITE_WIDTH} nm site")

    # diffusion clear of both sides
    for polygon in region(layout, cell, t.ACTIV).each():
        box = polygon.bbox()
        if box.left < t.DIFFUSION_TO_SIDE or box.right > width - t.DIFFUSION_TO_SIDE:
            faults.append(f"{name}: diffusion {box} is closer than {t.DIFFUSION_TO_SIDE} nm to a side")

    # NWell and pSD bands beyond both sides
    bands = (
        ("NWell", t.NWELL, t.NWELL_BAND, t.NWELL_SIDE),
        ("pSD", t.PSD, t.PSD_BAND, t.PSD_SIDE),
    )
    for label, pair, (bottom, top), side in bands:
        wanted = db.Box(-side, bottom, width + side, top)
        drawn = region(layout, cell, pair)
        if (db.Region(wanted) - drawn).count():
            faults.append(f"{name}: {label} does not cover {wanted}")
        matching = drawn.interacting(db.Region(wanted))
        if matching.count() != 1 or matching.bbox() != wanted:
            faults.append(f"{name}: {label} band is {matching.bbox()}, not {wanted}")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="check finished cells against the row template")
    parser.add_argument("cells", nargs="+", metavar="NAME=GDS")
    arguments = parser.parse_args(argv)
    failed = 0
    for item in arguments.cells:
        name, _, path = item.partition("=")
        faults = check_cell(path, name)
        print(f"template {name}: {'keeps the template' if not faults else 'FAIL'}")
        for fault in faults:
            print(f"  {fault}")
        failed += bool(faults)
    print(f"template: {len(arguments.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
