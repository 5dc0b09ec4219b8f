# Carry bench delays against the Liberty
import argparse
import hashlib
import json
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from dp12t import liberty, measure

# A bench delay must lie within this share of the Liberty's delay at the bench's own slew and load.
TOLERANCE = 0.10

# One printed delay of each carry bench. The measured output drives the next bit's CI and nothing else,
# so the load is that pin's capacitance for the output's edge.
Delay = namedtuple("Delay", "bench figure slew cell output related when table load_cell load_pin")
DELAYS = (
    Delay("fa_carry", "ci_fall_ab10_ps", "ci_slew_fall_ps", "FA_X2", "CO", "CI", "A&!B", "cell_fall", "FA_X2", "CI"),
    Delay("fai_carry", "a_fall_bc10_ps", "a_slew_rise_ps", "FAI_X2", "CON", "A", "B&!CI", "cell_fall", "FAI_X2", "CI"),
)



class BenchError(Exception):
    pass


def read_report(folder):
    """The report of a whole signoff run whose spec check ran."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror or error}") from None
    except ValueError as error:
        raise BenchError(f"{path}: is no JSON report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise BenchError(f"{path}: holds no checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or spec.get("status") not in ("pass", "open", "fail"):
        raise BenchError(f"{path}: the spec check did not run to an end")
    if not isinstance(report.get("inputs"), dict):
        raise BenchError(f"{path}: holds no inputs")
    return report


def check_deck(report, folder, bench):
    """Fail unless the report's run simulated the deck as it stands."""
    deck = f"benches/{bench}.sp"
    recorded = report["inputs"].get(deck)
    if recorded is None:
        raise BenchError(f"{Path(folder) / 'report.json'}: names no input {deck}")
    try:
        digest = hashlib.sha256(Path(deck).read_bytes()).hexdigest()
    except OSError as error:
        raise BenchError(f"{deck}: cannot read: {error.strerror or error}") from None
    if digest != recorded:
        raise BenchError(f"{Path(folder) / 'report.json'}: {deck} changed since the run")


def read_printed(path, names):
    """The figures of names that a run printed. A name printed twice must repeat its value."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror or error}") from None
    try:
        found = measure.printed(text, names)
    except measure.MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    figures = {}
    for name, values in found.items():
        if len(set(values)) > 1:
            raise BenchError(f"{path}: {name} is printed as {values[0]:g} and {values[1]:g}")
        if values:
            figures[name] = values[0]
    return figures


def group_named(parent, kind, name, where):
    found = [group for group in parent.get_groups(kind) if liberty.text_of(group.args[0]) == name]
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} {kind} groups named {name}, not 1")
    return found[0]


def timing_table(cell_group, delay, where):
    pin = group_named(cell_group, "pin", delay.output, where)
    found = []
    for timing in pin.get_groups("timing"):
        related = liberty.first(timing, "related_pin")
        when = liberty.first(timing, "when")
        if related is not None and liberty.text_of(related) == delay.related and when is not None \
                and liberty.text_of(when) == delay.when:
            found += timing.get_groups(delay.table)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} {delay.table} tables of {delay.related} to {delay.output} "
                         f"when {delay.when}, not 1")
    table = found[0]
    return (liberty.numbers(table, "index_1", where)[0], liberty.numbers(table, "index_2", where)[0],
            liberty.numbers(table, "values", where))


def interpolate(slew, load, slews, loads, values, where):
    """Bilinear delay at one point inside the table."""
    for name, value, index in (("slew", slew, slews), ("load", load, loads)):
        if not index[0] <= value <= index[-1]:
            raise BenchError(f"{where}: {name} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
    column = np.array([np.interp(slew, slews, values[:, at]) for at in range(len(loads))])
    return float(np.interp(load, loads, column))


def compare(delay, corner, library, path, figures):
    """The bench's delay and the Liberty's at the bench's slew and load, in ps."""
    where = f"{path}: cell ({delay.cell})"
    for name in (delay.figure, delay.slew):
        if name not in figures:
            raise BenchError(f"{delay.bench} at {corner}: no figure {name}")
    output_edge = delay.table.removeprefix("cell_")
    load_cell = group_named(library, "cell", delay.load_cell, path)
    load_pin = group_named(load_cell, "pin", delay.load_pin, f"{path}: cell ({delay.load_cell})")
    load = liberty.first(load_pin, f"{output_edge}_capacitance")
    if load is None:
        raise BenchError(f"{path}: cell ({delay.load_cell}): pin ({delay.load_pin}): no {output_edge}_capacitance")
    slews, loads, values = timing_table(group_named(library, "cell", delay.cell, path), delay, where)
    bench = figures[delay.figure]
    table = interpolate(figures[delay.slew] * 1e-3, float(load), slews, loads, values, where) * 1e3
    return bench, table, figures[delay.slew], float(load) * 1e3


def check(folder, corners):
    """Compare every listed delay at every corner. Returns the faults."""
    report = read_report(folder)
    for bench in sorted({delay.bench for delay in DELAYS}):
        check_deck(report, folder, bench)
    faults = []
    for corner, path in corners:
        try:
            library = liberty.read_library(path)
        except liberty.LibertyError as error:
            raise BenchError(str(error)) from None
        for delay in DELAYS:
            log = Path(folder) / "spec" / delay.bench / corner / "run.log"
            bench, table, slew, load = compare(delay, corner, library, path,
                                               read_printed(log, (delay.figure, delay.slew)))
            if table <= 0:
                raise BenchError(f"{path}: cell ({delay.cell}): {delay.table} is {table:g} ps at the bench's point")
            ratio = bench / table
            line = (f"{delay.bench} {delay.figure} at {corner}: {bench:.2f} ps printed, {table:.2f} ps in {path} "
                    f"at slew {slew:.1f} ps and load {load:.2f} fF, ratio {ratio:.3f}")
            print(f"bench delays: {line}")
            if abs(ratio - 1) > TOLERANCE:
                faults.append(f"{line}, outside 1 +- {TOLERANCE:g}")
    return faults


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"bench delays: FAILED: {message}\n")


def corner_argument(text):
    name, _, path = text.partition("=")
    if not re.fullmatch(r"\w+", name) or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LIBERTY")
    return name, path


def main(argv=None):
    parser = Arguments(prog="python -m dp12t.bench_delays",
                       description="Compare printed delays of the carry benches with the Liberty at their slew and load.")
    parser.add_argument("folder", help="signoff's folder of the run, with report.json")
    parser.add_argument("--corner", type=corner_argument, action="append", required=True, metavar="CORNER=LIBERTY")
    options = parser.parse_args(argv)
    names = [name for name, _ in options.corner]
    if len(set(names)) != len(names):
        parser.error(f"corner {next(name for name in names if names.count(name) > 1)} is given twice")
    try:
        faults = check(options.folder, options.corner)
    except BenchError as error:
        print(f"bench delays: FAILED: {error}")
        return 1
    for fault in faults:
        print(f"bench delays: FAILED: {fault}")
    if not faults:
        print(f"bench delays: {len(DELAYS) * len(options.corner)} delays within {TOLERANCE:.0%} of the Liberty")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
