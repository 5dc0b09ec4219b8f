# Carry bench delays against the Liberty
import functools
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from dp12t import bench_delays, liberty

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {"tt": "lib/dp12t_tt_1p20V_25C.lib", "ss": "lib/dp12t_ss_1p08V_125C.lib"}
READ = functools.lru_cache(maxsize=None)(liberty.read_library)


@pytest.fixture(autouse=True)
def parse_once(monkeypatch):
    """Read each Liberty file once for the whole module, because a parse takes about 0.2 s."""
    monkeypatch.setattr(liberty, "read_library", READ)
    monkeypatch.chdir(ROOT)

# input slews near those that the benches print at tt, in ps
SLEWS = {"ci_slew_fall_ps": 30.2, "a_slew_rise_ps": 55.1}


def table_delay(delay, corner):
    """The Liberty's delay in ps at the slew that the fake run prints."""
    library = READ(LIBRARIES[corner])
    figures = {delay.figure: 1.0, delay.slew: SLEWS[delay.slew]}
    return bench_delays.compare(delay, corner, library, LIBRARIES[corner], figures)[1]


def fake_run(folder, factors=None, lines=None, report=None):
    """A signoff folder whose runs print each listed delay at factor times the Liberty's."""
    factors = factors or {}
    digests = {f"benches/{bench}.sp": hashlib.sha256((ROOT / "benches" / f"{bench}.sp").read_bytes()).hexdigest()
               for bench in ("fa_carry", "fai_carry")}
    report = report if report is not None else {"verdict": "open", "checks": {"spec": {"status": "open"}}, "inputs": digests}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report))
    for corner in LIBRARIES:
        for delay in bench_delays.DELAYS:
            value = table_delay(delay, corner) * factors.get((delay.bench, corner), 1.0)
            text = [f"{delay.slew} = {SLEWS[delay.slew]:.10e}", f"{delay.figure} = {value:.10e}"]
            text = lines(delay, corner, text) if lines else text
            log = folder / "spec" / delay.bench / corner / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text("\n".join(text) + "\n")
    return folder


def run(folder, capsys, *corners):
    corners = corners or tuple(f"{name}={path}" for name, path in LIBRARIES.items())
    argv = [str(folder)]
    for corner in corners:
        argv += ["--corner", corner]
    try:
        code = bench_delays.main(argv)
    except SystemExit as exit:
        code = exit.code
    done = capsys.readouterr()
    with capsys.disabled():
        print(done.out + done.err)
    return code, done.out + done.err


def failures(output):
    return [line for line in output.splitlines() if line.startswith("bench delays: FAILED")]


def test_interpolation_against_hand_figures():
    print("check: bilinear lookup at a table's centre and corners")
    slews, loads = np.array([0.01, 0.03]), np.array([0.002, 0.008])
    values = np.array([[0.1, 0.2], [0.3, 0.5]])
    assert bench_delays.interpolate(0.02, 0.005, slews, loads, values, "case") == pytest.approx(0.275)
    assert bench_delays.interpolate(0.03, 0.002, slews, loads, values, "case") == pytest.approx(0.3)
    assert bench_delays.interpolate(0.01, 0.008, slews, loads, values, "case") == pytest.approx(0.2)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.005), (0.0301, 0.005), (0.02, 0.0019), (0.02, 0.0081)])
def test_point_outside_the_table_fails(slew, load):
    print(f"check: slew {slew} and load {load} lie outside the table")
    with pytest.raises(bench_delays.BenchError, match="outside the table"):
        bench_delays.interpolate(slew, load, np.array([0.01, 0.03]), np.array([0.002, 0.008]),
                                 np.array([[0.1, 0.2], [0.3, 0.5]]), "case")


def test_fa_carry_delay_against_hand_interpolation():
    print("check: FA_X2 CI to CO fall at 30.2 ps and CI's fall capacitance, by hand from the tt table")
    library = READ(LIBRARIES["tt"])
    delay = bench_delays.DELAYS[0]
    cell = bench_delays.group_named(library, "cell", "FA_X2", "tt")
    slews, loads, values = bench_delays.timing_table(cell, delay, "tt")
    load = float(liberty.first(bench_delays.group_named(cell, "pin", "CI", "tt"), "fall_capacitance"))
    row = np.searchsorted(slews, 0.0302) - 1
    column = np.searchsorted(loads, load) - 1
    across = (0.0302 - slews[row]) / (slews[row + 1] - slews[row])
    up = (load - loads[column]) / (loads[column + 1] - loads[column])
    corners = values[row:row + 2, column:column + 2]
    hand = ((1 - across) * (1 - up) * corners[0, 0] + across * (1 - up) * corners[1, 0]
            + (1 - across) * up * corners[0, 1] + across * up * corners[1, 1]) * 1e3
    found = table_delay(delay, "tt")
    print(f"hand {hand:.3f} ps, tool {found:.3f} ps")
    assert found == pytest.approx(hand, rel=1e-9)
    assert 100 < found < 200


def test_equal_delays_pass(tmp_path, capsys):
    code, output = run(fake_run(tmp_path / "run"), capsys)
    assert code == 0 and not failures(output)
    assert "4 delays within 10% of the Liberty" in output


@pytest.mark.parametrize("bench", ["fa_carry", "fai_carry"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("factor, good", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (0.8, False)])
def test_ten_percent_bound(tmp_path, bench, corner, factor, good, capsys):
    print(f"check: {bench} at {corner} printed at {factor} times the Liberty")
    code, output = run(fake_run(tmp_path / "run", factors={(bench, corner): factor}), capsys)
    assert (code == 0) == good
    if not good:
        assert len(failures(output)) == 1
        assert f"{bench} " in failures(output)[0] and f"at {corner}:" in failures(output)[0]


def test_both_corners_off_fail_each(tmp_path, capsys):
    code, output = run(fake_run(tmp_path / "run", factors={("fa_carry", "tt"): 1.2, ("fai_carry", "ss"): 0.8}), capsys)
    assert code == 1 and len(failures(output)) == 2


def drop(name):
    return lambda delay, corner, text: [line for line in text if not line.startswith(f"{name} ")]


@pytest.mark.parametrize("lines, says", [
    (drop("a_fall_bc10_ps"), "fai_carry at tt: no figure a_fall_bc10_ps"),
    (drop("ci_slew_fall_ps"), "fa_carry at tt: no figure ci_slew_fall_ps"),
    (lambda delay, corner, text: [line.replace("e+", "x+") if line.startswith(delay.figure) else line for line in text],
     "ngspice printed 'ci_fall_ab10_ps = 1.2990"),
    (lambda delay, corner, text: [f"{delay.figure} = nan"] + text[:1], "ngspice printed 'ci_fall_ab10_ps = nan'"),
    (lambda delay, corner, text: text + [f"{delay.figure} = 1.0e+02"], "is printed as"),
], ids=["delay missing", "slew missing", "garbled", "nan", "printed twice"])
def test_bad_run_log_fails(tmp_path, lines, says, capsys):
    code, output = run(fake_run(tmp_path / "run", lines=lines), capsys)
    assert code == 1
    assert len(failures(output)) == 1 and says in failures(output)[0]


def test_missing_run_log_fails(tmp_path, capsys):
    folder = fake_run(tmp_path / "run")
    (folder / "spec" / "fai_carry" / "ss" / "run.log").unlink()
    code, output = run(folder, capsys)
    assert code == 1 and "fai_carry/ss/run.log: cannot read" in failures(output)[0]


@pytest.mark.parametrize("report, says", [
    ({"checks": {}, "inputs": {}}, "the spec check did not run to an end"),
    ({"checks": {"spec": {"status": "error"}}, "inputs": {}}, "the spec check did not run to an end"),
    ({"checks": {"spec": {"status": "open"}}, "inputs": {}}, "names no input benches/fa_carry.sp"),
    ({"checks": {"spec": {"status": "open"}},
      "inputs": {"benches/fa_carry.sp": "0" * 64, "benches/fai_carry.sp": "0" * 64}}, "benches/fa_carry.sp changed since the run"),
    ([], "holds no checks"),
], ids=["no spec check", "spec error", "deck not recorded", "deck changed", "not a mapping"])
def test_bad_report_fails(tmp_path, report, says, capsys):
    code, output = run(fake_run(tmp_path / "run", report=report), capsys)
    assert code == 1
    assert len(failures(output)) == 1 and says in failures(output)[0]


def test_missing_report_fails(tmp_path, capsys):
    folder = fake_run(tmp_path / "run")
    (folder / "report.json").unlink()
    code, output = run(folder, capsys)
    assert code == 1 and "report.json: cannot read" in failures(output)[0]


def test_garbled_report_fails(tmp_path, capsys):
    folder = fake_run(tmp_path / "run")
    (folder / "report.json").write_text('{"checks": ')
    code, output = run(folder, capsys)
    assert code == 1 and "is no JSON report" in failures(output)[0]


@pytest.mark.parametrize("corners, says", [
    (("tt=lib/dp12t_tt_1p20V_25C.lib", "tt=lib/dp12t_ss_1p08V_125C.lib"), "corner tt is given twice"),
    (("lib/dp12t_tt_1p20V_25C.lib",), "is not CORNER=LIBERTY"),
    (("tt=tests/cases/liberty/absent.lib",), "absent.lib: cannot read"),
    (("nokit=lib/dp12t_tt_1p20V_25C.lib",), "nokit/run.log: cannot read"),
], ids=["corner twice", "no corner name", "missing Liberty", "corner not run"])
def test_bad_corner_fails(tmp_path, corners, says, capsys):
    code, output = run(fake_run(tmp_path / "run"), capsys, *corners)
    assert code != 0
    assert len(output.strip().splitlines()) == 1 and says in output
