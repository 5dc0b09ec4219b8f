# FAI_X2 sizing sweep for the carry chain
import argparse
import concurrent.futures
import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import klayout.db as db

from dp12t import cells as table
from dp12t import contacts, drive, ngspice, switches, template

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "fai_carry": ROOT / "benches" / "fai_carry.sp",
    "carry_chain": ROOT / "benches" / "carry_chain.sp",
    "ripple16": ROOT / "benches" / "ripple16.sp",
    "fai_ci_load": ROOT / "benches" / "fai_ci_load.sp",
}
KIT_CELLS = ["sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_xor2_1", "sg13g2_inv_1", "sg13g2_inv_2"]
RIPPLE_VERILOG = ROOT / "benches" / "ripple16.v"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
# 20-80 % of the 50 ps launch ramp of benches/ripple16.sp
LAUNCH_SLEW_NS = 0.03
LIMITS = ROOT / "signoff" / "dp12t.limits.toml"

# one finger of each band holds at most this width, nm
BAND = {"n": 1360, "p": 1600}
# SN's and CON's weakest pull-down and pull-up, in kit _1 inverters: a weaker stage at the tables'
# top load needs more than the characteriser's settle window at ss
SN_FLOOR = 1 / 3
CON_FLOOR = 1 / 3
# one site of the 5.04 um row, um2
SITE_AREA = 0.48 * 5.04

# Lumped wiring of FAI_X2 at 15 sites, fF: each net's capacitance to every other net and the rails in
# signoff extract's netlist of the drawing at commit 6355e29. Coupling is counted at both ends.
WIRING = {
    "A": 3.206, "B": 2.810, "CI": 2.415, "CON": 1.988, "SN": 0.947,
    "n_ci": 0.476, "p_ci": 0.244, "n_con": 0.474, "p_con": 0.256,
    "n_ab": 0.030, "p_ab": 0.031, "n_sum_a": 0.020, "n_sum_ab": 0.019, "p_sum_a": 0.028, "p_sum_ab": 0.028,
}
# Scale the wiring so that today's sizes give the extracted 108.0 ps a bit; with the wiring as
# extracted the estimate gave 106.7 ps.
WIRING_SCALE = 1.06
# diffusion beside a gate at the 0.51 um pitch, um: half the 0.38 um between gates
JUNCTION = 0.19


class SweepError(Exception):
    pass


class Undrawn(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """Widths in nm, NMOS then PMOS, of the device groups that the sweep varies."""

    name: str
    ci: tuple = (1200, 1600)
    partner: tuple = (1200, 1600)
    generate: tuple = (1200, 1600)
    sum_con: tuple = (740, 1120)
    sum_ci: tuple = (740, 1120)
    sum_other: tuple = (740, 1120)

    def groups(self):
        return {field.name: getattr(self, field.name) for field in fields(self) if field.name != "name"}

    def partner_fingers(self):
        return max(math.ceil(self.partner[0] / BAND["n"]), math.ceil(self.partner[1] / BAND["p"]))

    def columns(self):
        return 1 + 2 * self.partner_fingers() + 2 + 7


# device: (drain, gate, source, group), NMOS first
CARRY = [
    ("1", "CON", "CI", "{x}_ci", "ci"),
    ("2", "{x}_ci", "A", "{rail}", "partner"),
    ("3", "{x}_ci", "B", "{rail}", "partner"),
    ("4", "CON", "A", "{x}_ab", "generate"),
    ("5", "{x}_ab", "B", "{rail}", "generate"),
]
SUM = [
    ("6", "SN", "CON", "{x}_con", "sum_con"),
    ("7", "{x}_con", "A", "{rail}", "sum_other"),
    ("8", "{x}_con", "B", "{rail}", "sum_other"),
    ("9", "{x}_con", "CI", "{rail}", "sum_ci"),
    ("10", "SN", "A", "{x}_sum_a", "sum_other"),
    ("11", "{x}_sum_a", "B", "{x}_sum_ab", "sum_other"),
    ("12", "{x}_sum_ab", "CI", "{rail}", "sum_other"),
]


def schematic(point, parasitics=False, prefix="X"):
    """FAI_X2 at the point as a netlist; with parasitics, junctions from the drawn pitch and the wiring estimate."""
    lines = [f"* FAI_X2 at sweep point {point.name}", ".SUBCKT FAI_X2 A B CI CON SN VDD VSS"]
    groups = point.groups()
    kinds = (("N", "VSS", "VSS", "sg13_lv_nmos", 0), ("P", "VDD", "VDD", "sg13_lv_pmos", 1))
    for kind, rail, body, model, index in kinds:
        x = kind.lower()
        for number, drain, gate, source, group in CARRY + SUM:
            width = groups[group][index]
            fingers = point.partner_fingers() if group == "partner" else 1
            for finger in range(fingers):
                suffix = "" if fingers == 1 else chr(ord("a") + finger)
                each = width / fingers / 1000
                nets = [net.format(x=x, rail=rail) for net in (drain, gate, source)]
                extra = ""
                if parasitics:
                    area, perimeter = each * JUNCTION, each + 2 * JUNCTION
                    extra = f" ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u pre_layout=0"
                lines.append(f"{prefix}{kind}{number}{suffix} {' '.join(nets)} {body} {model} "
                             f"W={each:.4g}u L=0.13u{extra}")
    if parasitics:
        for number, (net, femtofarads) in enumerate(WIRING.items()):
            lines.append(f"Cw{number} {net} 0 {femtofarads * WIRING_SCALE:.4g}f")
    lines.append(".ENDS FAI_X2")
    return "\n".join(lines) + "\n"


def strengths(point, folder, output):
    """An output's weakest pull-down and pull-up at the point, in kit _1 inverters."""
    path = folder / "FAI_X2.cdl"
    path.write_text(schematic(point, prefix="M"))
    netlist = switches.read(str(path), "FAI_X2")
    return drive.strengths(netlist, table.CELLS["FAI_X2"], output)


def values(log, where):
    """Every name = number that ngspice printed."""
    found = {}
    for name, number in re.findall(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            found[name] = float(number)
        except ValueError:
            raise SweepError(f"{where}: {name} = {number} is not a number") from None
        if not math.isfinite(found[name]):
            raise SweepError(f"{where}: {name} = {number} is not finite")
    return found


def wanted(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"{where}: ngspice printed no {missing[0]}")
    return {name: found[name] for name in names}


def bench_lines(path):
    """The bench's cards up to its .end."""
    lines = path.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SweepError(f"{path}: no .end")
    return lines[1:ends[0]]


def simulate(point, corner, fai_netlist, kit_netlists, folder):
    """Run the four benches on one point at one corner; return the table row."""
    includes = [f".include {fai_netlist}"] + [f".include {path}" for path in kit_netlists]
    found = {}
    for bench, path in BENCHES.items():
        log = ngspice.run(folder / bench, f"{bench} at {point.name}, {corner.name}",
                          ngspice.header(corner) + includes + bench_lines(path))
        found[bench] = values(log, folder / bench / "deck.log")
    where = folder
    chain = wanted(found["carry_chain"], ["dp12t_bit_ps", "kit_bit_ps", "ratio", "dp12t_rise_ps", "dp12t_fall_ps",
                                          "ci_sn_rise_ps", "ci_sn_fall_ps"], where)
    carry = wanted(found["fai_carry"], ["ci_rise_ps", "ci_fall_ps", "a_fall_bc10_ps", "a_rise_bc01_ps"], where)
    ripple = wanted(found["ripple16"], ["a0_rise_s15_ps", "a0_fall_s15_ps", "worst_s15_ps"], where)
    load = wanted(found["fai_ci_load"], ["ci_rise_ff", "ci_fall_ff"], where)
    return {
        "bit_ps": chain["dp12t_bit_ps"], "kit_bit_ps": chain["kit_bit_ps"], "ratio": chain["ratio"],
        "ci_ff": (load["ci_rise_ff"] + load["ci_fall_ff"]) / 2,
        "con_rise_ps": carry["ci_rise_ps"], "con_fall_ps": carry["ci_fall_ps"],
        "ci_sn_ps": max(chain["ci_sn_rise_ps"], chain["ci_sn_fall_ps"]),
        "a_con_rise_ps": carry["a_rise_bc01_ps"], "a_con_fall_ps": carry["a_fall_bc10_ps"],
        "ripple16_ps": ripple["worst_s15_ps"],
    }


def kit_netlists(folder):
    """The kit cells of the benches, extracted by signoff as its benches take them."""
    done = subprocess.run(["signoff", "extract", "signoff/dp12t.toml", *KIT_CELLS, "--out", str(folder / "kit_log"),
                           "--to", str(folder / "kit")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"signoff extract of the kit cells exited {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    paths = [folder / "kit" / f"{cell}.spice" for cell in KIT_CELLS]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise SweepError(f"signoff extract wrote no {missing[0]}")
    return paths


def layout_source():
    """The FAI_X2 generator source, whose draw takes a point's sizes."""
    spec = importlib.util.spec_from_file_location("layout_FAI_X2", ROOT / "layout" / "FAI_X2.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def extract(point, folder):
    """Draw FAI_X2 at the point, match it with its schematic and extract it as signoff extract does."""
    source = layout_source()
    layout = db.Layout()
    layout.dbu = 0.001
    source.draw(layout, point.groups())
    contacts.fill(layout, "FAI_X2")
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(folder / "FAI_X2.gds"), options)
    (folder / "FAI_X2.cdl").write_text(schematic(point, prefix="M"))

    # tie the well and substrate with the library's TAP, as the library's configuration does
    tap = ROOT / "build" / "gds" / "TAP.gds"
    if not tap.is_file():
        raise SweepError(f"{tap} is missing: run make views")
    shutil.copy(tap, folder / "TAP.gds")
    shutil.copy(ROOT / "cells" / "TAP.cdl", folder / "TAP.cdl")
    shutil.copy(ROOT / "lef" / "TAP.lef", folder / "TAP.lef")
    done = subprocess.run([sys.executable, "-m", "dp12t.lef", "--cell", "FAI_X2", str(folder / "FAI_X2.gds"),
                           str(folder / "FAI_X2.lef")], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"{point.name}: the LEF writer exited {done.returncode}: {(done.stdout + done.stderr).strip()[-200:]}")
    config = folder / "extract.toml"
    config.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[library]\ncells = ["FAI_X2", "TAP"]\n'
                      f'layout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.cdl"\ntap = "TAP"\n'
                      f'lef = ["{folder}/{{cell}}.lef", "{ROOT}/lef/dp12t_site.lef"]\n')

    # draw only what the kit's DRC passes
    done = subprocess.run(["signoff", "run", str(config), "--only", "drc", "-v", "--out", str(folder / "drc")],
                          cwd=ROOT, capture_output=True, text=True)
    failures = [line.strip() for line in done.stdout.splitlines() if line.strip().startswith("fail FAI_X2")]
    if failures:
        raise Undrawn(f"drc: {failures[0]}")
    if "SIGNOFF PARTIAL" not in done.stdout:
        raise SweepError(f"{point.name}: signoff drc gave no verdict: {(done.stdout + done.stderr).strip()[-200:]}")
    done = subprocess.run(["signoff", "extract", str(config), "FAI_X2", "-j", "1", "--out", str(folder / "extract"),
                           "--to", str(folder / "extracted")], cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "extracted" / "FAI_X2.spice"
    if done.returncode != 0 or not netlist.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-1:]
        raise SweepError(f"{point.name}: signoff extract exited {done.returncode}: {last}")
    return netlist


def path_times(report, pins):
    """The arrival time in ns at each of the pins on one OpenSTA path report."""
    times = {}
    for pin in pins:
        found = re.findall(rf"^\s*-?[\d.]+\s+(-?[\d.]+)\s+[v^]\s+{re.escape(pin)}\s", report, re.M)
        if len(found) != 1:
            raise SweepError(f"OpenSTA's path report names {pin} {len(found)} times where once was expected")
        try:
            times[pin] = float(found[0])
        except ValueError:
            raise SweepError(f"OpenSTA's path report gives {pin} the time {found[0]}, which is not a number") from None
    return times


def sta_ripple(point, corner, netlist, folder):
    """OpenSTA's A0 to last sum delay of the 16-bit ripple, the worse edge, on the point's own Liberty."""
    lef = folder / "FAI_X2.lef"
    if not lef.is_file():
        raise SweepError(f"{point.name}: no {lef} to characterise with")
    done = subprocess.run([sys.executable, "-m", "dp12t.characterise", "FAI_X2", "--corners", corner.name,
                           "--netlist", str(netlist.parent / "{cell}.spice"), "--lef", str(folder / "{cell}.lef"),
                           "--output", str(folder / "lib"), "--runs", str(folder / "runs"), "--workers", "1"],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    liberty = folder / "lib" / f"{corner.library}.lib"
    if done.returncode != 0 or not liberty.is_file():
        raise SweepError(f"{point.name}: the characteriser exited {done.returncode}: {(done.stdout + done.stderr).strip()[-200:]}")
    return time_ripple(liberty, corner, folder)


def kit_liberty(corner_name):
    """The kit's standard-cell Liberty at a corner of the limits."""
    if corner_name not in KIT_CORNERS:
        raise SweepError(f"no kit Liberty for corner {corner_name}")
    path = ngspice.kit_folder().parents[1] / KIT_LIBERTY.format(corner=KIT_CORNERS[corner_name])
    if not path.is_file():
        raise SweepError(f"no kit Liberty {path}")
    return path


def nominal_copy(liberty, path):
    """Write a copy of a Liberty file without its capacitance ranges, whose top OpenSTA takes on a max path."""
    path.write_text("".join(line for line in liberty.read_text().splitlines(keepends=True)
                            if "capacitance_range" not in line))
    return path


def time_ripple(liberty, corner, folder):
    """OpenSTA's launch to last sum delay of benches/ripple16.v in ps, the worse edge of A0."""
    nominal = nominal_copy(kit_liberty(corner.name), folder / "kit.lib")
    script = [f"read_liberty {nominal.resolve()}", f"read_liberty {Path(liberty).resolve()}",
              f"read_verilog {RIPPLE_VERILOG}",
              "link_design ripple16", "set_case_analysis 1 [get_ports high]", "set_case_analysis 0 [get_ports low]",
              f"set_input_transition {LAUNCH_SLEW_NS} [get_ports a0_in]"]
    delays = []
    for edge in ("rise", "fall"):
        (folder / f"sta_{edge}.tcl").write_text("\n".join(script + [
            f"report_checks -unconstrained -{edge}_from [get_ports a0_in] -through [get_pins bit15/SN] "
            "-to [get_ports sum_load15] -digits 5", ""]))
        done = subprocess.run(["sta", "-no_init", "-exit", f"sta_{edge}.tcl"], cwd=folder, capture_output=True,
                              text=True)
        (folder / f"sta_{edge}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SweepError(f"OpenSTA exited {done.returncode}; see {folder / f'sta_{edge}.log'}")
        times = path_times(done.stdout, ["launch/Y", "bit15/SN"])
        delays.append((times["bit15/SN"] - times["launch/Y"]) * 1e3)
    return max(delays)


def run_point(point, corner, netlist, kits, folder, sta=False):
    """SN's strength and, where it holds the floor, the benches' figures."""
    folder.mkdir(parents=True, exist_ok=True)
    down, up = strengths(point, folder, "SN")
    con_down, con_up = strengths(point, folder, "CON")
    row = {"sn_down": down, "sn_up": up, "con_down": con_down, "con_up": con_up, "columns": point.columns()}

    # size a point as the generator source draws it; a given netlist comes from another drawing
    if not isinstance(netlist, Path):
        sites = layout_source().width_sites(point.groups())
        row |= {"sites": sites, "area_um2": sites * SITE_AREA}
    if min(down, up) < SN_FLOOR - 1e-9:
        return row | {"skipped": f"SN X{min(down, up):.3f} is below X{SN_FLOOR:.3f}"}
    if min(con_down, con_up) < CON_FLOOR - 1e-9:
        return row | {"skipped": f"CON X{min(con_down, con_up):.3f} is below X{CON_FLOOR:.3f}"}
    if netlist == "extract":
        try:
            netlist = extract(point, folder)
        except Undrawn as error:
            return row | {"skipped": str(error)}
    elif netlist is None:
        netlist = folder / "FAI_X2.spice"
        netlist.write_text(schematic(point, parasitics=True))
    row |= simulate(point, corner, netlist, kits, folder)
    if sta:
        row["ripple16_sta_ps"] = sta_ripple(point, corner, netlist, folder)
    return row


def scaled(name, partner=1.0, generate=1.0, ci=1.0, sum_con=1.0, sum_ci=1.0, partner_p=None, generate_p=None,
           ci_p=None):
    """A point as factors on today's sizes, PMOS factors apart where given, rounded to 10 nm."""
    def widths(base, n, p):
        return (int(round(base[0] * n, -1)), int(round(base[1] * (n if p is None else p), -1)))
    today = Point("today")
    return Point(name, ci=widths(today.ci, ci, ci_p), partner=widths(today.partner, partner, partner_p),
                 generate=widths(today.generate, generate, generate_p), sum_con=widths(today.sum_con, sum_con, None),
                 sum_ci=widths(today.sum_ci, sum_ci, None))


def grid():
    """The schematic sweep: partners against the generate pair, then the CI device and the sum devices."""
    points = [Point("today")]
    for partner in (1.0, 1.25, 1.5, 1.75, 2.0):
        for generate in (0.33, 0.5, 0.67, 1.0):
            points.append(scaled(f"p{partner:g}_g{generate:g}", partner=partner, generate=generate))

    # widest partners in one finger, for 12 gate columns
    for generate in (0.33, 0.5):
        points.append(scaled(f"p1.13_g{generate:g}", partner=1.133, partner_p=1.0, generate=generate))
        points.append(scaled(f"p1.13_g{generate:g}_s0.67", partner=1.133, partner_p=1.0, generate=generate,
                             sum_con=0.67, sum_ci=0.67))

    # CI device, PMOS partners and generate pair apart, sum devices on CON and CI
    for partner, generate in ((1.5, 0.5), (2.0, 0.5)):
        base = f"p{partner:g}_g{generate:g}"
        points.append(scaled(f"{base}_cin1.13", partner=partner, generate=generate, ci=1.13, ci_p=1.0))
        points.append(scaled(f"{base}_ci0.83", partner=partner, generate=generate, ci=0.83))
        points.append(scaled(f"{base}_scon0.5", partner=partner, generate=generate, sum_con=0.5))
        points.append(scaled(f"{base}_sci0.5", partner=partner, generate=generate, sum_ci=0.5))
        points.append(scaled(f"{base}_s0.67", partner=partner, generate=generate, sum_con=0.67, sum_ci=0.67))
        points.append(scaled(f"{base}_pp1.25", partner=partner, generate=generate, partner_p=1.25))
        points.append(scaled(f"{base}_gp0.33", partner=partner, generate=generate, generate_p=0.33))

    # around the fastest 16-bit ripple, sum devices at the SN floor
    points.append(scaled("p1.75_g0.5_s0.67", partner=1.75, generate=0.5, sum_con=0.67, sum_ci=0.67))
    points.append(scaled("p2.27_g0.5_s0.67", partner=2.267, partner_p=2.0, generate=0.5, sum_con=0.67, sum_ci=0.67))
    for generate in (0.4, 0.6):
        points.append(scaled(f"p2_g{generate:g}_s0.67", partner=2.0, generate=generate, sum_con=0.67, sum_ci=0.67))
    points.append(scaled("p2_g0.5_gp0.33_s0.67", partner=2.0, generate=0.5, generate_p=0.33, sum_con=0.67,
                         sum_ci=0.67))
    for generate, generate_p in ((0.5, 0.33), (0.6, 0.33), (0.4, 0.33), (0.5, 0.25), (0.7, 0.33), (0.8, 0.33),
                                 (0.6, 0.25), (0.7, 0.25), (0.6, 0.6), (0.7, 0.7), (0.8, 0.8), (0.6, 0.47),
                                 (0.7, 0.47), (0.8, 0.47), (0.9, 0.47), (1.0, 0.47), (1.0, 0.75),
                                 (1.0, 0.9), (0.9, 0.9), (1.0, 1.0)):
        points.append(scaled(f"p2.27_g{generate:g}_gp{generate_p:g}_s0.67", partner=2.267, partner_p=2.0,
                             generate=generate, generate_p=generate_p, sum_con=0.67, sum_ci=0.67))
    points.append(scaled("p2_g0.5_scon0.6_sci0.75", partner=2.0, generate=0.5, sum_con=0.6, sum_ci=0.75))
    points.append(scaled("p2_g0.5_scon0.75_sci0.6", partner=2.0, generate=0.5, sum_con=0.75, sum_ci=0.6))
    return points


COLUMNS = ["point", "ci", "partner", "generate", "sum_con", "sum_ci", "columns", "sites", "area_um2", "con_down",
           "con_up", "sn_down", "sn_up", "bit_ps", "kit_bit_ps", "ratio", "ci_ff", "con_rise_ps", "con_fall_ps",
           "ci_sn_ps", "a_con_rise_ps", "a_con_fall_ps", "ripple16_ps", "ripple16_sta_ps", "skipped"]


# the binding row's limit, and the share of the 16-bit path that the smaller cell may give up
RATIO_LIMIT = 0.85
SMALLER_SHARE = 0.03
SMALL_SITES = 15


def choose(rows):
    """The point whose 16-bit ripple is shortest among those meeting the ratio, or a point of at most 15 sites
    whose ripple is within 3 % of it; None where no point meets the ratio. Where points were timed in OpenSTA
    as well, only those count, each by the longer of its simulated and OpenSTA paths."""
    meeting = [row for row in rows if "ratio" in row and finite(row, "ratio") <= RATIO_LIMIT]
    timed = [row for row in meeting if "ripple16_sta_ps" in row]

    def path(row):
        if timed:
            return max(finite(row, "ripple16_ps"), finite(row, "ripple16_sta_ps"))
        return finite(row, "ripple16_ps")

    def sites(row):
        return finite(row, "sites") if "sites" in row else math.inf

    candidates = timed or meeting
    if not candidates:
        return None
    fastest = min(candidates, key=lambda row: (path(row), row["point"]))
    small = [row for row in candidates if sites(row) <= SMALL_SITES
             and path(row) <= path(fastest) * (1 + SMALLER_SHARE)]
    if sites(fastest) > SMALL_SITES and small:
        return min(small, key=lambda row: (path(row), row["point"]))
    return fastest


def finite(row, name):
    """A figure of a row. A missing or non-finite figure stops the choice, because nan loses or wins max and min
    without a word."""
    if name not in row:
        raise SweepError(f"{row['point']}: no {name}")
    value = row[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{row['point']}: {name} = {value} is not a finite number")
    return value


def cell_text(value):
    if isinstance(value, tuple):
        return f"{value[0] / 1000:g}/{value[1] / 1000:g}"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def write_table(rows, path):
    """Write the rows as CSV under a temporary name, then rename."""
    temporary = path.with_name(f".{path.name}.tmp")
    with open(temporary, "w", encoding="utf-8", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([cell_text(row.get(column, "")) for column in COLUMNS])
    os.replace(temporary, path)


# columns kept as text; every other column is a figure
TEXT_COLUMNS = ("point", "ci", "partner", "generate", "sum_con", "sum_ci", "skipped")
WHOLE_COLUMNS = ("columns", "sites")


def read_table(path):
    """The rows of a table that write_table wrote, each with the fields that are not empty, figures as numbers."""
    path = Path(path)
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = list(csv.reader(handle, strict=True))
    except FileNotFoundError:
        raise SweepError(f"{path}: no such table") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: not a CSV table: {error}") from None
    if not lines:
        raise SweepError(f"{path}: empty, where the header was expected")
    if lines[0] != COLUMNS:
        raise SweepError(f"{path}:1: the header is not the sweep's {len(COLUMNS)} columns {','.join(COLUMNS)}")

    # check each row against the header and the rows before it
    rows = []
    first_line = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if fields == COLUMNS:
            raise SweepError(f"{where}: the header again")
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{where}: {len(fields)} fields where the header has {len(COLUMNS)}")
        point = fields[0]
        if not point:
            raise SweepError(f"{where}: no point name")
        if point in first_line:
            raise SweepError(f"{where}: {point} again, first on line {first_line[point]}")
        first_line[point] = number
        row = {}
        for column, text in zip(COLUMNS, fields):
            if text == "":
                continue
            row[column] = text if column in TEXT_COLUMNS else table_number(text, column, where)
        rows.append(row)
    return rows


def table_number(text, column, where):
    try:
        value = int(text) if column in WHOLE_COLUMNS else float(text)
    except ValueError:
        kind = "whole number" if column in WHOLE_COLUMNS else "number"
        raise SweepError(f"{where}: {column} = {text} is not a {kind}") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {column} = {text} is not a finite number")
    return value


def parse_netlists(given):
    netlists = {}
    for item in given:
        name, equals, path = item.partition("=")
        if not equals or not name or not path:
            raise SweepError(f"--netlist {item}: give POINT=PATH")
        if name in netlists:
            raise SweepError(f"--netlist {item}: {name} is given a netlist twice")
        if not Path(path).is_file():
            raise SweepError(f"--netlist {item}: no file {path}")
        netlists[name] = Path(path).resolve()
    return netlists


def check_output(output):
    """Refuse an output folder that is a file or lies under one, before anything is written."""
    if os.path.exists(output) and not os.path.isdir(output):
        raise SweepError(f"--output {output} is a file, not a folder")
    reason = template.unwritable(output)
    if reason:
        raise SweepError(f"--output {output} {reason}")


def check_points(options, points):
    """The points to run and the netlist or extraction of each, from the options."""
    for option in ("points", "extract", "sta"):
        given = getattr(options, option)
        if given == []:
            raise SweepError(f"--{option}: name at least one point, or leave the option out")
        unknown = [name for name in given or [] if name not in points]
        if unknown:
            raise SweepError(f"--{option}: no point {unknown[0]} in the grid")
        repeated = [name for name in given or [] if given.count(name) > 1]
        if repeated:
            raise SweepError(f"--{option}: {repeated[0]} is named twice")
    chosen = options.points or list(points)
    netlists = parse_netlists(options.netlist)
    unknown = [name for name in netlists if name not in points]
    if unknown:
        raise SweepError(f"--netlist: no point {unknown[0]} in the grid")
    extract = options.extract or []
    both = [name for name in extract if name in netlists]
    if both:
        raise SweepError(f"--extract {both[0]}: --netlist gives {both[0]} a netlist already")
    unknown = [name for name in options.sta or [] if name not in extract]
    if unknown:
        raise SweepError(f"--sta: {unknown[0]} is not a point of --extract")

    # a point outside --points would never run
    for option, names in (("--netlist", netlists), ("--extract", extract), ("--sta", options.sta or [])):
        outside = [name for name in names if name not in chosen]
        if outside:
            raise SweepError(f"{option}: {outside[0]} is not a point of --points, so it would never run")
    return chosen, netlists | {name: "extract" for name in extract}


def check_tools(options):
    needed = ["signoff", "ngspice"] + (["sta"] if options.sta else [])
    missing = [tool for tool in needed if shutil.which(tool) is None]
    if missing:
        raise SweepError(f"{missing[0]} is not on PATH")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # say one line in place of argparse's usage and error
        raise SystemExit(f"sweep: {message}")


def main(argv=None):
    parser = Parser(prog="python -m dp12t.sweep", description="Size FAI_X2 for the carry chain.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--output", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--points", nargs="*", help="points of the grid to run (default all)")
    parser.add_argument("--netlist", action="append", default=[], help="POINT=PATH: an extracted netlist for a point")
    parser.add_argument("--extract", nargs="*", help="points to draw and extract")
    parser.add_argument("--sta", nargs="*", help="extracted points to characterise and time in OpenSTA")
    options = parser.parse_args(argv)
    try:
        if options.workers < 1:
            raise SweepError(f"--workers {options.workers}: give at least 1")
        corners = ngspice.corners(LIMITS)
        if options.corner not in corners:
            raise SweepError(f"--corner {options.corner}: the limits name {', '.join(corners)}")
        corner = corners[options.corner]
        points = {point.name: point for point in grid()}
        chosen, netlists = check_points(options, points)
        check_output(options.output)
        check_tools(options)
        folder = Path(options.output).resolve() / corner.name
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise SweepError(f"--output {options.output}: cannot make {folder}: {error.strerror}") from None
        kits = kit_netlists(folder)

        # run the points, one ngspice thread each
        rows = {}
        with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
            futures = {pool.submit(run_point, points[name], corner, netlists.get(name), kits, folder / name,
                                   name in (options.sta or [])): name for name in chosen}
            for future in concurrent.futures.as_completed(futures):
                name = futures[future]
                row = future.result()
                rows[name] = {"point": name + (" (extracted)" if name in netlists else ""), **points[name].groups(),
                              **row}
                shown = row.get("skipped") or f"{row['bit_ps']:.1f} ps a bit, ratio {row['ratio']:.3f}, " \
                                              f"16-bit {row['ripple16_ps']:.0f} ps"
                print(f"sweep: {name} at {corner.name}: {shown}", flush=True)
        table_path = folder / "table.csv"
        write_table([rows[name] for name in chosen], table_path)
        print(f"sweep: wrote {table_path}")
        best = choose(list(rows.values()))
        if best is None:
            print(f"sweep: no point meets the ratio {RATIO_LIMIT}")
        else:
            print(f"sweep: chosen {best['point']}: ratio {best['ratio']:.3f}, 16-bit {best['ripple16_ps']:.0f} ps, "
                  f"{best.get('sites', 'unknown')} sites")
    except (SweepError, ngspice.NgspiceError, switches.NetlistError, drive.DriveError, contacts.ContactError) as error:
        print(f"sweep: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
