# FAI_X2 sizing sweep
import math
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
    return sweep.read_table(TABLE)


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
    rows = committed_rows()
    print(f"check: the drawn sizes are the point that the rule takes from {len(rows)} rows of the committed table")
    assert sweep.choose(rows)["point"] == drawn_row()["point"]


def test_ripple_against_its_parts_by_hand():
    row = drawn_row()
    parts = max(row["a_con_rise_ps"], row["a_con_fall_ps"]) + 14 * row["bit_ps"] + row["ci_sn_ps"]
    print(f"check: {row['point']}: A0 to CON0 with A equal to B, 14 bits of the chain and CI to SN give {parts:.0f} ps "
          f"by hand against the simulated {row['ripple16_ps']:.0f} ps, within 10 %")
    assert abs(parts / row["ripple16_ps"] - 1) <= 0.10


def test_ci_load_against_the_liberty():
    row = drawn_row()
    text = LIBERTY.read_text()
    cell = text[text.index("cell (FAI_X2)"):]
    pin = cell[cell.index("pin (CI)"):]
    liberty = float(re.search(r"capacitance : ([\d.]+);", pin)[1]) * 1e3
    print(f"check: {row['point']}: CI draws {row['ci_ff']:.2f} fF in the propagating chain and the tt Liberty "
          f"gives {liberty:.2f} fF over every side state, within 15 %")
    assert abs(row["ci_ff"] / liberty - 1) <= 0.15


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


# tables: the writer quotes, the reader refuses what the writer never writes

CASES = ROOT / "tests" / "cases" / "sweep"
CHOSEN = "p2.27_g1_gp0.9_s0.67 (extracted)"


def test_good_table_reads():
    rows = sweep.read_table(CASES / "good.csv")
    print(f"check: {len(rows)} rows read with their figures, the DRC message whole, and {CHOSEN} chosen at 1474 ps")
    assert [row["point"] for row in rows] == ["p2.27_g0.9_gp0.9_s0.67 (extracted)", CHOSEN,
                                              "p2.27_g1_gp0.75_s0.67 (extracted)", "p2.27_g1_gp1_s0.67 (extracted)"]
    assert rows[1]["ripple16_sta_ps"] == 1474.0 and rows[1]["sites"] == 16 and "skipped" not in rows[1]
    assert rows[3]["skipped"].endswith("at (3.912, 3.025)") and "ratio" not in rows[3]
    assert sweep.choose(rows)["point"] == CHOSEN


@pytest.mark.parametrize("name, says", [
    ("shifted_row.csv", "shifted_row.csv:3: 24 fields where the header has 25"),
    ("extra_field.csv", "extra_field.csv:5: 26 fields where the header has 25"),
    ("repeated_header.csv", "repeated_header.csv:4: the header again"),
    ("duplicated_row.csv", f"duplicated_row.csv:5: {CHOSEN} again, first on line 3"),
    ("nan_sta.csv", "nan_sta.csv:3: ripple16_sta_ps = nan is not a finite number"),
])
def test_garbled_table_fails(name, says):
    print(f"check: {name} fails with {says!r}")
    with pytest.raises(sweep.SweepError) as error:
        sweep.read_table(CASES / name)
    print(error.value)
    assert str(error.value).endswith(says)


@pytest.mark.parametrize("change, says", [
    (lambda text: "", "empty, where the header was expected"),
    (lambda text: text.replace("ripple16_sta_ps", "sta_ps", 1), ":1: the header is not the sweep's 25 columns"),
    (lambda text: text.replace(",1474,", ",1474x,"), ":3: ripple16_sta_ps = 1474x is not a number"),
    (lambda text: text.replace(",14,16,", ",14,16.5,", 2), ":2: sites = 16.5 is not a whole number"),
    (lambda text: text.replace(",1474,", ",inf,"), ":3: ripple16_sta_ps = inf is not a finite number"),
    (lambda text: text + "\n", ":6: 0 fields where the header has 25"),
])
def test_other_garbled_tables_fail(tmp_path, change, says):
    path = tmp_path / "table.csv"
    path.write_text(change((CASES / "good.csv").read_text(encoding="utf-8")), encoding="utf-8")
    print(f"check: a table that says {says!r} fails")
    with pytest.raises(sweep.SweepError, match=re.escape(says)):
        sweep.read_table(path)


def test_missing_table_fails(tmp_path):
    print("check: a missing table fails naming it")
    with pytest.raises(sweep.SweepError, match="nokit.csv: no such table"):
        sweep.read_table(tmp_path / "nokit.csv")


def test_written_table_reads_back(tmp_path):
    rows = [{"point": "comma", **sweep.Point("comma").groups(), "columns": 12, "sites": 15, "ratio": 0.75,
             "ripple16_ps": 1300.0, "skipped": 'drc: fail at (1.5, 2.5) and "quoted"'},
            {"point": "plain", "ratio": 0.8, "ripple16_ps": 1310.0}]
    path = tmp_path / "table.csv"
    sweep.write_table(rows, path)
    print("check: a message with commas and quotes comes back whole from the writer through the reader")
    back = sweep.read_table(path)
    assert back[0]["skipped"] == rows[0]["skipped"]
    assert back[0]["partner"] == "1.2/1.6" and back[0]["sites"] == 15 and back[1] == rows[1]
    assert not (tmp_path / ".table.csv.tmp").exists()


@pytest.mark.parametrize("table", sorted((ROOT / "doc" / "sweep").glob("*.csv")), ids=lambda path: path.name)
def test_committed_tables_read(table):
    rows = sweep.read_table(table)
    print(f"check: {table.name} reads strictly, {len(rows)} rows")
    assert rows


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("name", ["ripple16_sta_ps", "ripple16_ps", "ratio", "sites"])
def test_choose_refuses_a_non_finite_figure_in_both_orders(order, name):
    rows = [timed("fast", 0.78, 1360.0, 1474.0), timed("slow", 0.78, 1362.0, 1485.0)]
    rows[1][name] = math.nan
    rows = rows if order == 0 else rows[::-1]
    print(f"check: nan as the {name} of a row fails, order {order}, where max or min would have passed it by")
    with pytest.raises(sweep.SweepError, match=f"slow: {name} = nan is not a finite number"):
        sweep.choose(rows)
