#!/usr/bin/env python3
# Cell layout generator
import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import time
import traceback
import types

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from dp12t import cells, contacts, finish, template  # noqa: E402

TECH = os.path.join(ROOT, "tech", "dp12t_lclayout.py")
LCLAYOUT = os.path.join(os.path.dirname(sys.executable), "lclayout")
ROUTE_ITERATIONS = 50
# Python refuses to start under any PYTHONHASHSEED outside 0 to 2**32 - 1, so lclayout would write no log
HASH_SEEDS = range(2**32)
# what each kind of source must set, and the type of each
SETTINGS = {
    "lclayout": {"NETLIST": str, "PLACEMENT": dict, "PINS": dict},
    "klayout.db": {"draw": types.FunctionType},
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # say one line in place of argparse's usage and error
        raise SystemExit(f"generate: {message}")


def describe(error):
    return f"{type(error).__name__}: {' '.join(str(error).split())}"


def line_of(error, path):
    """', line N' of the deepest frame of path in the error's traceback, or nothing."""
    lines = [frame.lineno for frame in traceback.extract_tb(error.__traceback__) if frame.filename == path]
    return f", line {lines[-1]}" if lines else ""


def default_source(name):
    return os.path.join(ROOT, "layout", f"{name}.py")


def check_output(output):
    """Refuse an output that is a folder or whose folder cannot be made, before anything is written."""
    if os.path.isdir(output):
        raise SystemExit(f"generate: --output {output} is a folder, not a GDS file")
    reason = template.unwritable(output)
    if reason:
        raise SystemExit(f"generate: --output {output} {reason}")


def load_source(name, path=None):
    # Only names of the cell table are taken, so a path such as ../tech/make_tech never runs.
    if name not in cells.CELLS:
        raise SystemExit(f"generate: {name} is not a cell of dp12t/cells.py")
    path = path or default_source(name)
    if not os.path.isfile(path):
        raise SystemExit(f"generate: no generator source {path}")
    spec = importlib.util.spec_from_file_location(f"layout_{name}", os.path.abspath(path))
    if spec is None:
        raise SystemExit(f"generate: {path} is not a Python file")
    module = importlib.util.module_from_spec(spec)

    # run the source
    try:
        spec.loader.exec_module(module)
    except SyntaxError as error:
        where = path if error.filename == os.path.abspath(path) else error.filename
        raise SystemExit(f"generate: {where}, line {error.lineno}: {error.msg}")
    except Exception as error:
        raise SystemExit(f"generate: {path}{line_of(error, os.path.abspath(path))}: {describe(error)}")

    # check its settings
    generator = getattr(module, "GENERATOR", None)
    if generator is None:
        raise SystemExit(f"generate: {path} sets no GENERATOR")
    if generator not in SETTINGS:
        raise SystemExit(f"generate: {path} names an unknown generator {generator!r}")
    if generator != cells.CELLS[name].generator:
        raise SystemExit(f"generate: {path} sets GENERATOR {generator}, where dp12t/cells.py gives {name} "
                         f"{cells.CELLS[name].generator}")
    for setting, kind in SETTINGS[generator].items():
        if not hasattr(module, setting):
            raise SystemExit(f"generate: {path} sets no {setting}")
        if not isinstance(getattr(module, setting), kind):
            raise SystemExit(f"generate: {path} sets {setting} to a {type(getattr(module, setting)).__name__}, "
                             f"not a {kind.__name__}")
    return module


def check_drawn(layout, name, path):
    """Refuse a layout whose cell or outline is missing, as from a cut source, or whose pins differ from the table."""
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise SystemExit(f"generate: {path} drew the top cells {tops}, not {name} alone")
    cell = layout.cell(name)
    index = layout.find_layer(*template.PRBOUNDARY)
    outline = db.Region(cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
    if outline.empty():
        raise SystemExit(f"generate: {path} drew no outline for {name}")
    if outline.height() != template.ROW_HEIGHT or outline.width() % template.SITE_WIDTH:
        raise SystemExit(f"generate: {path} drew an outline of {outline.width()} by {outline.height()} nm for {name}, "
                         f"not whole {template.SITE_WIDTH} nm sites by {template.ROW_HEIGHT} nm")
    index = layout.find_layer(*template.METAL1_TEXT)
    texts = cell.shapes(index).each() if index is not None else []
    labels = {shape.text.string for shape in texts if shape.is_text()}
    table = cells.CELLS[name]
    expected = (*table.inputs, *table.outputs, cells.SUPPLY, cells.GROUND)
    missing = [pin for pin in expected if pin not in labels]
    if missing:
        raise SystemExit(f"generate: {path} drew no pin {', '.join(missing)} for {name}")
    extra = sorted(labels - set(expected))
    if extra:
        raise SystemExit(f"generate: {path} drew pin {', '.join(extra)}, which dp12t/cells.py does not give {name}")


def run_lclayout(name, source, work, hash_seed):
    """Run lclayout on the committed netlist and placement; return the raw GDS path."""
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(os.path.join(work, "out"))
    netlist = os.path.join(work, f"{name}.sp")
    with open(netlist, "w") as handle:
        handle.write(source.NETLIST)

    # lclayout rewrites its placement file, so it gets a copy
    placement = os.path.join(work, "placement.json")
    with open(placement, "w") as handle:
        json.dump({"placement_file_version": "0.0", "cell_name": name, **source.PLACEMENT}, handle)

    log = os.path.join(work, "lclayout.log")
    console = os.path.join(work, "lclayout.out")
    command = [
        LCLAYOUT,
        "--cell", name,
        "--netlist", netlist,
        "--tech", TECH,
        "--output-dir", os.path.join(work, "out"),
        "--placement-file", placement,
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--log", log,
    ]
    environment = dict(os.environ, PYTHONHASHSEED=str(hash_seed))
    start = time.monotonic()
    with open(console, "w") as handle:
        result = subprocess.run(command, env=environment, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    raw = os.path.join(work, "out", f"{name}.gds")
    if result.returncode != 0 or not os.path.exists(raw):
        # name only the files that lclayout wrote
        written = " and ".join(path for path in (log, console) if os.path.isfile(path) and os.path.getsize(path))
        raise SystemExit(f"generate: lclayout exited {result.returncode} without finishing {name} after {seconds:.1f} s"
                         + (f"; see {written}" if written else " and wrote nothing"))
    print(f"generate: lclayout {name} took {seconds:.1f} s")
    return raw


def main(argv=None):
    parser = Parser(description="build a cell's GDS from its generator source")
    parser.add_argument("cell")
    parser.add_argument("--output", help="GDS path (default build/gds/CELL.gds)")
    parser.add_argument("--source", help="generator source (default layout/CELL.py)")
    parser.add_argument("--hash-seed", type=int, default=0, help="PYTHONHASHSEED for lclayout (default 0)")
    arguments = parser.parse_args(argv)
    name = arguments.cell

    # check every input before anything is written
    if arguments.hash_seed not in HASH_SEEDS:
        raise SystemExit(f"generate: --hash-seed {arguments.hash_seed} lies outside PYTHONHASHSEED's range "
                         f"{HASH_SEEDS.start} to {HASH_SEEDS.stop - 1}")
    path = arguments.source or default_source(name)
    source = load_source(name, path)
    output = arguments.output or os.path.join(ROOT, "build", "gds", f"{name}.gds")
    check_output(output)
    if source.GENERATOR == "lclayout" and not os.access(LCLAYOUT, os.X_OK):
        raise SystemExit(f"generate: lclayout is not installed at {LCLAYOUT}")

    # Keep lclayout's files in the output's own folder, so that no run writes outside it.
    folder = os.path.dirname(os.path.abspath(output))
    if source.GENERATOR == "lclayout":
        os.makedirs(folder, exist_ok=True)
        raw = run_lclayout(name, source, os.path.join(folder, "lclayout", name), arguments.hash_seed)
        try:
            layout, _ = finish.finish(raw, name, source.PINS)
        except finish.FinishError as error:
            raise SystemExit(f"generate: {error}")
    else:
        layout = template.new_layout()
        try:
            drawn = source.draw(layout)
        except finish.FinishError as error:
            raise SystemExit(f"generate: {error}")
        except Exception as error:
            raise SystemExit(f"generate: {path}{line_of(error, os.path.abspath(path))}: {describe(error)}")
        if not isinstance(drawn, db.Cell):
            given = "nothing" if drawn is None else f"a {type(drawn).__name__}"
            raise SystemExit(f"generate: {path}: draw returned {given}, not the cell {name}")
        if drawn.name != name:
            raise SystemExit(f"generate: {path}: draw returned the cell {drawn.name}, not {name}")
    check_drawn(layout, name, path)

    # fill every contacted junction
    try:
        counts = contacts.fill(layout, name)
    except contacts.ContactError as error:
        raise SystemExit(f"generate: {error}")
    print(f"generate: {name} has {counts.after} diffusion contacts ({counts.before} before filling), "
          f"where the Cont rules alone allow {counts.allowed} on the drawn contacts' grids")

    os.makedirs(folder, exist_ok=True)
    template.write(layout, output)
    print(f"generate: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
