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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dp12t import cells, finish, template  # noqa: E402

TECH = os.path.join(ROOT, "tech", "dp12t_lclayout.py")
ROUTE_ITERATIONS = 50


def load_source(name):
    # Only names of the cell table are taken, so a path such as ../tech/make_tech never runs.
    if name not in cells.CELLS:
        raise SystemExit(f"generate: {name} is not a cell of dp12t/cells.py")
    path = os.path.join(ROOT, "layout", f"{name}.py")
    if not os.path.exists(path):
        raise SystemExit(f"generate: no generator source {path}")
    spec = importlib.util.spec_from_file_location(f"layout_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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

    command = [
        os.path.join(os.path.dirname(sys.executable), "lclayout"),
        "--cell", name,
        "--netlist", netlist,
        "--tech", TECH,
        "--output-dir", os.path.join(work, "out"),
        "--placement-file", placement,
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--log", os.path.join(work, "lclayout.log"),
    ]
    environment = dict(os.environ, PYTHONHASHSEED=str(hash_seed))
    start = time.monotonic()
    result = subprocess.run(command, env=environment, cwd=work)
    seconds = time.monotonic() - start
    print(f"generate: lclayout {name} took {seconds:.1f} s")
    raw = os.path.join(work, "out", f"{name}.gds")
    if result.returncode != 0 or not os.path.exists(raw):
        raise SystemExit(f"generate: lclayout did not finish {name}; see {work}/lclayout.log")
    return raw


def main(argv=None):
    parser = argparse.ArgumentParser(description="build a cell's GDS from its generator source")
    parser.add_argument("cell")
    parser.add_argument("--output", help="GDS path (default build/gds/CELL.gds)")
    parser.add_argument("--hash-seed", type=int, default=0, help="PYTHONHASHSEED for lclayout (default 0)")
    arguments = parser.parse_args(argv)
    name = arguments.cell
    output = arguments.output or os.path.join(ROOT, "build", "gds", f"{name}.gds")
    source = load_source(name)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)

    if source.GENERATOR == "lclayout":
        work = os.path.join(os.path.dirname(os.path.abspath(output)), "..", "lclayout", name)
        raw = run_lclayout(name, source, os.path.normpath(work), arguments.hash_seed)
        try:
            layout, _ = finish.finish(raw, name, source.PINS)
        except finish.FinishError as error:
            raise SystemExit(f"generate: {error}")
    elif source.GENERATOR == "klayout.db":
        layout = template.new_layout()
        source.draw(layout)
    else:
        raise SystemExit(f"generate: {name} names an unknown generator {source.GENERATOR}")

    template.write(layout, output)
    print(f"generate: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
