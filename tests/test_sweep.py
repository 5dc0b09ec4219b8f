# FAI_X2 sizing sweep
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dp12t import sweep

ROOT = Path(__file__).resolve().parents[1]


def row(point, ratio, ripple, sites):
    return {"point": point, "ratio": ratio, "ripple16_ps": ripple, "sites": sites}


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_shortest_ripple_in_both_orders(order):
    rows = [row("slow", 0.70, 1310.0, 16), row("fast", 0.75, 1300.0, 16)]
    rows = rows if order == 0 else rows[::-1]
    print(f"check: the shorter 16-bit ripple wins, order {order}")
    assert sweep.choose(rows)["point"] == "fast"


@pytest.mark.parametrize("ratio, chosen", [(0.85, "edge"), (0.8501, "other")])
def test_choose_ratio_limit(ratio, chosen):
    print(f"check: a ratio of {ratio} against the limit {sweep.RATIO_LIMIT}")
    rows = [row("edge", ratio, 1000.0, 16), row("other", 0.80, 1100.0, 16)]
    assert sweep.choose(rows)["point"] == chosen


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("ripple, chosen", [(1030.0, "small"), (1030.1, "large")])
def test_choose_small_cell_within_share(order, ripple, chosen):
    rows = [row("large", 0.70, 1000.0, 16), row("small", 0.80, ripple, 15)]
    rows = rows if order == 0 else rows[::-1]
    print(f"check: a 15-site point at {ripple} ps against 1000 ps, order {order}")
    assert sweep.choose(rows)["point"] == chosen


def test_choose_none_when_no_point_meets_the_ratio():
    print("check: no point meets the ratio, and skipped points count for nothing")
    assert sweep.choose([row("slow", 0.9, 1000.0, 15), {"point": "weak", "skipped": "SN"}]) is None


def test_printed_values_are_read():
    print("check: name = number lines are read, and other lines are left")
    found = sweep.values("ratio = 7.5e-01\nCircuit: x\n  bit_ps = 80.1\n", "log")
    assert found == {"ratio": 0.75, "bit_ps": 80.1}


@pytest.mark.parametrize("text, says", [("ratio = abc\n", "ratio = abc is not a number"),
                                        ("ratio = nan\n", "ratio = nan is not finite")])
def test_garbled_values_fail(text, says):
    print(f"check: {text.strip()} fails")
    with pytest.raises(sweep.SweepError, match=says):
        sweep.values(text, "log")


def test_missing_value_fails():
    print("check: a figure that ngspice did not print fails")
    with pytest.raises(sweep.SweepError, match="printed no ratio"):
        sweep.wanted({"bit_ps": 80.0}, ["bit_ps", "ratio"], "log")


def test_bench_without_end_fails(tmp_path):
    deck = tmp_path / "cut.sp"
    deck.write_text("* cut deck\nvsupply vdd 0 1.2\n")
    print("check: a bench cut before .end fails")
    with pytest.raises(sweep.SweepError, match="no .end"):
        sweep.bench_lines(deck)


@pytest.mark.parametrize("given, says", [("today", "give POINT=PATH"), ("today=nokit.spice", "no file nokit.spice")])
def test_bad_netlist_option_fails(given, says):
    print(f"check: --netlist {given} fails")
    with pytest.raises(sweep.SweepError, match=says):
        sweep.parse_netlists([given])


def test_sn_floor_by_hand(tmp_path):
    print("check: CON and CI sum devices at 2/3 give 1/(1.48 + 1.48) = X0.338, so the series triple's X1/3 stays "
          "the weakest by hand, and at 0.59 and 0.76 the pair falls just below X1/3")
    points = {point.name: point for point in sweep.grid()}
    down, up = sweep.strengths(points["p2_g0.5_s0.67"], tmp_path, "SN")
    assert down == pytest.approx(min(1 / 3, 1 / (740 / 500 + 740 / 500)), rel=1e-6)
    assert up == pytest.approx(min(1 / 3, 1 / (1120 / 750 + 1120 / 750)), rel=1e-6)
    down, up = sweep.strengths(points["p2_g0.5_scon0.6_sci0.75"], tmp_path, "SN")
    assert down == pytest.approx(1 / (740 / 440 + 740 / 560), rel=1e-6)
    assert down < sweep.SN_FLOOR


def test_grid_points_are_named_once_and_drawn_within_16_sites():
    points = sweep.grid()
    source = sweep.layout_source()
    print(f"check: {len(points)} points, each named once and drawn within 16 sites")
    assert len({point.name for point in points}) == len(points)
    assert max(source.width_sites(point.groups()) for point in points) <= 16


@pytest.mark.parametrize("arguments, says", [(["--workers", "0"], "--workers 0: give at least 1"),
                                             (["--corner", "nokit"], "--corner nokit: the limits name"),
                                             (["--points", "nokit"], "--points: no point nokit"),
                                             (["--points", "today", "today"], "--points: today is named twice"),
                                             (["--sta", "today"], "--sta: today is not a point of --extract")])
def test_bad_arguments_fail_in_one_line(tmp_path, arguments, says):
    done = subprocess.run([sys.executable, "-m", "dp12t.sweep", "--output", str(tmp_path / "out"), *arguments],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"check: {' '.join(arguments)} prints {done.stdout.strip()!r}")
    assert done.returncode == 1
    assert done.stdout.strip().splitlines() == [done.stdout.strip()] and says in done.stdout
    assert not (tmp_path / "out").exists()


def test_choose_takes_a_given_netlist_as_no_small_cell():
    print("check: a point extracted from another drawing has no sites and never counts as the smaller cell")
    rows = [row("large", 0.70, 1000.0, 16), {"point": "given", "ratio": 0.80, "ripple16_ps": 1010.0}]
    assert sweep.choose(rows)["point"] == "large"


def timed(point, ratio, ripple, sta, sites=16):
    return row(point, ratio, ripple, sites) | {"ripple16_sta_ps": sta}


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_longer_of_simulation_and_opensta_in_both_orders(order):
    rows = [timed("quick_in_spice", 0.75, 1300.0, 1750.0), timed("balanced", 0.78, 1360.0, 1480.0)]
    rows = rows if order == 0 else rows[::-1]
    print(f"check: 1300 ps simulated but 1750 ps in OpenSTA loses to 1360 and 1480 ps, order {order}")
    assert sweep.choose(rows)["point"] == "balanced"


def test_choose_counts_only_timed_points_once_any_is_timed():
    print("check: a point without an OpenSTA figure does not compete with timed points")
    rows = [row("untimed", 0.70, 1000.0, 16), timed("timed", 0.78, 1360.0, 1480.0)]
    assert sweep.choose(rows)["point"] == "timed"


STA_REPORT = """Startpoint: a0_in (input port)
     Delay       Time   Description
   0.00000    0.00000 ^ a0_in (in)
   0.04063    0.04063 v launch/Y (sg13g2_inv_2)
   0.07437    0.11499 ^ bit0/CON (FAI_X2)
   0.20000    1.51500 ^ bit15/SN (FAI_X2)
              1.51500   data arrival time
"""


def test_sta_path_read():
    print("check: the arrival times at the launch and at the last sum are read from the path report")
    assert sweep.path_times(STA_REPORT, ["launch/Y", "bit15/SN"]) == {"launch/Y": 0.04063, "bit15/SN": 1.515}


@pytest.mark.parametrize("report, says", [("No paths found.\n", "names launch/Y 0 times"),
                                          (STA_REPORT + STA_REPORT, "names launch/Y 2 times")])
def test_bad_sta_report_fails(report, says):
    print(f"check: a report that {says} fails")
    with pytest.raises(sweep.SweepError, match=says):
        sweep.path_times(report, ["launch/Y", "bit15/SN"])


# the committed extracted table against second methods

TABLE = ROOT / "doc" / "sweep" / "extracted_tt.csv"
LIBERTY = ROOT / "lib" / "dp12t_tt_1p20V_25C.lib"


def committed_rows():
    assert TABLE.is_file(), f"{TABLE} is missing"
    lines = TABLE.read_text().splitlines()
    header = lines[0].split(",")
    return [dict(zip(header, line.split(","))) for line in lines[1:]]


def drawn_row():
    """The committed row of the point that layout/FAI_X2.py draws."""
    sizes = sweep.layout_source().SIZES

    def text(group):
        return sweep.cell_text(tuple(sizes[group]))

    found = [row for row in committed_rows() if all(row[group] == text(group)
                                                     for group in ("ci", "partner", "generate", "sum_con", "sum_ci"))]
    assert len(found) == 1, f"{TABLE} holds {len(found)} rows at the drawn sizes"
    return found[0]


def test_drawn_point_is_the_chosen_one():
    rows = []
    for row in committed_rows():
        if row["skipped"] or not row["ratio"]:
            continue
        entry = {"point": row["point"], "ratio": float(row["ratio"]), "ripple16_ps": float(row["ripple16_ps"])}
        if row["sites"]:
            entry["sites"] = int(row["sites"])
        if row["ripple16_sta_ps"]:
            entry["ripple16_sta_ps"] = float(row["ripple16_sta_ps"])
        rows.append(entry)
    print(f"check: the drawn sizes are the point that the rule takes from {len(rows)} rows of the committed table")
    assert sweep.choose(rows)["point"] == drawn_row()["point"]


def test_ripple_against_its_parts_by_hand():
    row = drawn_row()
    parts = max(float(row["a_con_rise_ps"]), float(row["a_con_fall_ps"])) + 14 * float(row["bit_ps"]) \
        + float(row["ci_sn_ps"])
    print(f"check: {row['point']}: A0 to CON0 with A equal to B, 14 bits of the chain and CI to SN give {parts:.0f} ps "
          f"by hand against the simulated {float(row['ripple16_ps']):.0f} ps, within 10 %")
    assert abs(parts / float(row["ripple16_ps"]) - 1) <= 0.10


def test_ci_load_against_the_liberty():
    row = drawn_row()
    text = LIBERTY.read_text()
    cell = text[text.index("cell (FAI_X2)"):]
    pin = cell[cell.index("pin (CI)"):]
    liberty = float(re.search(r"capacitance : ([\d.]+);", pin)[1]) * 1e3
    print(f"check: {row['point']}: CI draws {float(row['ci_ff']):.2f} fF in the propagating chain and the tt Liberty "
          f"gives {liberty:.2f} fF over every side state, within 15 %")
    assert abs(float(row["ci_ff"]) / liberty - 1) <= 0.15


def test_kit_liberty_of_an_unknown_corner_fails():
    print("check: a corner with no kit Liberty fails")
    with pytest.raises(sweep.SweepError, match="no kit Liberty for corner nokit"):
        sweep.kit_liberty("nokit")


def test_nominal_copy_drops_capacitance_ranges(tmp_path):
    source = tmp_path / "ranges.lib"
    source.write_text("pin (A) {\n  capacitance : 0.002;\n  rise_capacitance_range (0.001, 0.003);\n"
                      "  fall_capacitance_range (0.001, 0.003);\n}\n")
    print("check: the copy keeps the nominal capacitance and drops both ranges")
    text = sweep.nominal_copy(source, tmp_path / "nominal.lib").read_text()
    assert text == "pin (A) {\n  capacitance : 0.002;\n}\n"
