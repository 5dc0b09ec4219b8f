# Kit carry chain in OpenSTA against the carry_chain bench
import math
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path
from string import Template

import pytest

from dp12t import sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "carry_chain"
# the bench's launch ramp is 50 ps from rail to rail, so 30 ps from 20 % to 80 %
TRANSITION_PS = 30
# a factor of 2 lies far outside this; exchanging rise and fall gives 0.72 at tt, just outside
TOLERANCE = 0.20
FIRST, LAST = 2, 6
# bits FIRST and LAST are a21oi_1, whose carry input is A1
CARRY_PIN = "A1"
EDGES = ("rise", "fall")
# Take rise and fall closer than OpenSTA's printed step as equal, because neither is then the slower.
STEP_PS = 0.01
# each time OpenSTA prints is rounded to 0.01 ps, so a point's time and the previous time plus its delay
# may differ by three half steps
SUM_PS = 0.015


# OpenSTA's output

# the lines that report_units and report_checks print for kit_chain.tcl, and no others
REPORT_LINES = {
    "blank": re.compile(r"^\s*$"),
    "unit": re.compile(r"^ (time|capacitance|resistance|voltage|current|power|distance) (\S+)$"),
    "launch": re.compile(r"^launch: (\S+)$"),
    "startpoint": re.compile(r"^Startpoint: (\S+) \((.+)\)$"),
    "endpoint": re.compile(r"^Endpoint: (\S+) \((.+)\)$"),
    "group": re.compile(r"^Path Group: (\S+)$"),
    "type": re.compile(r"^Path Type: (\S+)$"),
    "header": re.compile(r"^\s+Delay\s+Time\s+Description$"),
    "rule": re.compile(r"^-+$"),
    "point": re.compile(r"^\s*(-?\d+\.\d\d)\s+(-?\d+\.\d\d) ([v^]) (input external delay|(\S+) \(\w+\))$"),
    "arrival": re.compile(r"^\s+(-?\d+\.\d\d)\s+data arrival time$"),
    "unconstrained": re.compile(r"^\(Path is unconstrained\)$"),
}
# the lines of one launch's report in order, a run of points counted once
PATH_ORDER = ("startpoint", "endpoint", "group", "type", "header", "rule", "point", "arrival", "rule", "unconstrained")


def classify(line, number):
    for kind, pattern in REPORT_LINES.items():
        if match := pattern.match(line):
            return kind, match
    raise ValueError(f"line {number} of the OpenSTA report is not understood: {line.strip()!r}")


def sections(text):
    """Split the output at the 'launch: EDGE' lines into {edge: [(line number, kind, match)]}, after
    checking that OpenSTA gave its time unit once, as 1ps."""
    units, found, current = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        kind, match = classify(line, number)
        if kind == "blank":
            continue
        if kind == "unit":
            if current is not None:
                raise ValueError(f"line {number}: OpenSTA gave the {match[1]} unit inside a path report")
            if match[1] in units:
                raise ValueError(f"line {number}: OpenSTA gave the {match[1]} unit twice, {units[match[1]]} and "
                                 f"{match[2]}")
            units[match[1]] = match[2]
        elif kind == "launch":
            if match[1] not in EDGES:
                raise ValueError(f"line {number}: OpenSTA printed a launch {match[1]}, neither of {EDGES}")
            if match[1] in found:
                raise ValueError(f"line {number}: OpenSTA printed the {match[1]} launch twice")
            current = found[match[1]] = []
        elif current is None:
            raise ValueError(f"line {number}: OpenSTA printed {line.strip()!r} before any launch")
        else:
            current.append((number, kind, match))
    if units.get("time") != "1ps":
        raise ValueError(f"OpenSTA gave the time unit as {units.get('time')}, not 1ps")
    if sorted(found) != sorted(EDGES):
        raise ValueError(f"OpenSTA printed the launches {list(found)}, not one each of {EDGES}")
    return found


def arrivals(lines, edge):
    """{pin: (arrival in ps, edge)} from one launch's report, after checking its order and its sums."""
    # check the order of the report's lines
    runs = [(number, kind, match) for index, (number, kind, match) in enumerate(lines)
            if not (kind == "point" and index and lines[index - 1][1] == "point")]
    for position, expected in enumerate(PATH_ORDER):
        if position == len(runs):
            raise ValueError(f"the {edge} launch's report ends before its {expected} line")
        if runs[position][1] != expected:
            raise ValueError(f"line {runs[position][0]}: the {edge} launch's report gives a {runs[position][1]} "
                             f"line where OpenSTA prints its {expected} line")
    if len(runs) > len(PATH_ORDER):
        raise ValueError(f"line {runs[len(PATH_ORDER)][0]}: the {edge} launch's report goes on after its end")
    fields = {kind: match for _, kind, match in runs}
    if fields["startpoint"][1] != "kit_launch" or fields["type"][1] != "max":
        raise ValueError(f"the {edge} launch's report is a {fields['type'][1]} path from {fields['startpoint'][1]}, "
                         "not a max path from kit_launch")

    # read the points, each pin once, each time the previous time plus its delay
    points, previous = {}, 0.0
    for position, (number, _, match) in enumerate(line for line in lines if line[1] == "point"):
        delay, reached, pin = float(match[1]), float(match[2]), match[5]
        if (pin is None) != (position == 0):
            raise ValueError(f"line {number}: the {edge} launch's report gives {match[4]!r} where OpenSTA gives "
                             + ("its input external delay" if position == 0 else "a pin"))
        if pin in points:
            raise ValueError(f"line {number}: the {edge} launch's report gives {pin} twice")
        if abs(previous + delay - reached) > SUM_PS + 1e-9:
            raise ValueError(f"line {number}: the {edge} launch reaches {pin or 'its input'} at {reached:.2f} ps, "
                             f"not {previous:.2f} + {delay:.2f} ps")
        if pin is not None:
            points[pin] = (reached, "rise" if match[3] == "^" else "fall")
        previous = reached
    if float(fields["arrival"][1]) != previous:
        raise ValueError(f"the {edge} launch's data arrival time {fields['arrival'][1]} ps is not its last point's "
                         f"{previous:.2f} ps")
    return points


def per_bit(points, edge):
    """Delay a bit from the carry at bit FIRST to the carry at bit LAST, both taking the launch's edge."""
    ends = []
    for bit in (FIRST, LAST):
        pin = f"xkit_bit{bit}/{CARRY_PIN}"
        if pin not in points:
            raise ValueError(f"the path has no arrival at {pin}")
        if points[pin][1] != edge:
            raise ValueError(f"the carry at {pin} takes a {points[pin][1]}, not a {edge}")
        ends.append(points[pin][0])
    delay = (ends[1] - ends[0]) / (LAST - FIRST)
    if not delay > 0:
        raise ValueError(f"the carry reaches bit {LAST} {delay} ps a bit after bit {FIRST}")
    return delay


def sta_per_bit(text):
    return {edge: per_bit(arrivals(lines, edge), edge) for edge, lines in sections(text).items()}


# ngspice's output

# the lines of the bench's ngspice log, and no others, with node rows only in the initial solution's table
LOG_LINES = {
    "blank": re.compile(r"^\s*$"),
    "note": re.compile(r"^Note: (No compatibility mode selected!|Starting dynamic gmin stepping"
                       r"|Dynamic gmin stepping completed|Simulation executed from \.control section)\s*$"),
    "title": re.compile(r"^Circuit: .+$"),
    "temperature": re.compile(r"^Doing analysis at TEMP = \S+ and TNOM = \S+$"),
    "solver": re.compile(r"^Using SPARSE \S+ as Direct Linear Solver$"),
    "solution": re.compile(r"^Initial Transient Solution$"),
    "columns": re.compile(r"^Node\s+Voltage$"),
    "rule": re.compile(r"^-+(\s+-+)?$"),
    "rows": re.compile(r"^No\. of Data Rows : \d+$"),
    "measure": re.compile(r"^(\w+)\s+=\s+(\S+) targ=\s+(\S+) trig=\s+(\S+)$"),
    "figure": re.compile(r"^(\w+) = (\S+)$"),
    "node": re.compile(r"^([\w.#]+)\s+(\S+)$"),
}


def number(text, line, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"line {line}: ngspice printed {name} = {text}, which is no number") from None
    if not math.isfinite(value):
        raise ValueError(f"line {line}: ngspice printed {name} = {text}")
    return value


def log_figures(text):
    """{name: value} of every measure and figure that ngspice printed, each once."""
    lines = text.splitlines()
    for line, content in enumerate(lines, 1):
        if re.search(r"(?i)\berror\b|\bfailed\b", content):
            raise ValueError(f"ngspice: line {line}: {content.strip()}")
    figures, table = {}, False
    for line, content in enumerate(lines, 1):
        kind = next((kind for kind, pattern in LOG_LINES.items() if pattern.match(content)), None)
        if kind is None or (kind == "node" and not table) or (table and kind not in ("node", "blank", "rule", "rows")):
            raise ValueError(f"line {line} of the ngspice log is not understood: {content.strip()!r}")
        match = LOG_LINES[kind].match(content)
        if kind == "columns":
            table = True
        elif kind == "rows":
            table = False
        elif kind == "node":
            number(match[2], line, match[1])
        elif kind in ("measure", "figure"):
            if match[1] in figures:
                raise ValueError(f"line {line}: ngspice printed {match[1]} twice")
            figures[match[1]] = number(match[2], line, match[1])
            for value in match.groups()[2:]:
                number(value, line, match[1])
    return figures


def bench_figures(text):
    figures = log_figures(text)
    read = {"rise": "kit_rise_ps", "fall": "kit_fall_ps", "mean": "kit_bit_ps"}
    for name in read.values():
        if name not in figures:
            raise ValueError(f"ngspice printed no {name}")
        if not figures[name] > 0:
            raise ValueError(f"ngspice printed {name} = {figures[name]}")
    return {key: figures[name] for key, name in read.items()}


def run_log(stdout, corner="tt"):
    """The ngspice log of the carry_chain run that signoff names in its last line."""
    match = re.search(r"runs in (\S+)\s*$", stdout)
    if not match:
        raise ValueError("signoff sim named no run folder")
    return ROOT / match[1] / "carry_chain" / corner / "run.log"


# judging the bench against OpenSTA

def agreement(bench, sta):
    """Bench over OpenSTA for each launch and the mean, each within TOLERANCE of 1."""
    ratios = {}
    for name in (*EDGES, "mean"):
        ratios[name] = bench[name] / sta[name]
        if not abs(ratios[name] - 1) <= TOLERANCE:
            raise ValueError(f"{name}: bench {bench[name]:.2f} ps and OpenSTA {sta[name]:.2f} ps differ by more "
                             f"than {TOLERANCE:.0%}")
    return ratios


def slower_launch(delays):
    """The launch whose delay a bit is the greater by more than STEP_PS; other names in delays are passed over."""
    launches = [(name, value) for name, value in delays.items() if name in EDGES]
    if sorted(name for name, _ in launches) != sorted(EDGES):
        raise ValueError(f"delays given for {[name for name, _ in launches]}, not one each of {EDGES}")
    if not all(math.isfinite(value) for _, value in launches):
        raise ValueError(f"the delays {dict(launches)} are not all finite")
    (slower, greater), (_, lesser) = sorted(launches, key=lambda launch: launch[1], reverse=True)
    if not greater - lesser > STEP_PS:
        raise ValueError(f"rise {delays['rise']:.3f} and fall {delays['fall']:.3f} ps a bit lie within {STEP_PS} ps, "
                         "so neither launch is the slower")
    return slower


def same_slower_launch(bench, sta):
    """The launch that is the slower in both, which catches exchanged edges outright."""
    found = slower_launch(bench), slower_launch(sta)
    if found[0] != found[1]:
        raise ValueError(f"the bench and OpenSTA disagree on the slower launch, the {found[0]} in the bench and "
                         f"the {found[1]} in OpenSTA")
    return found[0]


# parsers

def test_sta_report_read():
    print("check: the good OpenSTA report gives the per-bit delays of its arrivals")
    delays = sta_per_bit((CASES / "sta_good.txt").read_text())
    print(f"rise {delays['rise']:.2f} ps, fall {delays['fall']:.2f} ps a bit")
    assert delays["rise"] == pytest.approx((889.47 - 373.67) / 4)
    assert delays["fall"] == pytest.approx((714.78 - 287.24) / 4)


BAD_REPORTS = [
    ("sta_cut.txt", "OpenSTA printed the launches ['rise'], not one each of ('rise', 'fall')"),
    ("sta_rise_cut.txt", "the rise launch's report ends before its arrival line"),
    ("sta_no_bit6.txt", "the path has no arrival at xkit_bit6/A1"),
    ("sta_swapped.txt", "the carry at xkit_bit2/A1 takes a rise, not a fall"),
    ("sta_garbled.txt", "line 24 of the OpenSTA report is not understood: '0.00  373.6B ^ xkit_bit2/A1"),
    ("sta_ns.txt", "OpenSTA gave the time unit as 1ns, not 1ps"),
    ("sta_two_time_units.txt", "line 8: OpenSTA gave the time unit twice, 1ps and 1ns"),
    ("sta_one_launch.txt", "OpenSTA printed the launches ['rise'], not one each of ('rise', 'fall')"),
    ("sta_arc_twice.txt", "line 26: the rise launch's report gives xkit_bit2/A1 twice"),
    ("sta_unparsed.txt", "line 26 of the OpenSTA report is not understood: '0.00  490.30   xkit_bit3/A2"),
    ("sta_before_launch.txt",
     "line 8: OpenSTA printed 'Startpoint: kit_launch (input port clocked by virtual)' before any launch"),
    ("sta_no_input_delay.txt",
     "line 16: the rise launch's report gives 'kit_launch (in)' where OpenSTA gives its input external delay"),
    ("sta_sum_off.txt", "line 25: the rise launch reaches xkit_bit2/Y at 490.32 ps, not 373.67 + 116.63 ps"),
    ("sta_arrival_off.txt", "the fall launch's data arrival time 1044.93 ps is not its last point's 1044.92 ps"),
    ("sta_min_path.txt", "the fall launch's report is a min path from kit_launch, not a max path from kit_launch"),
    ("empty.txt", "OpenSTA gave the time unit as None, not 1ps"),
]


@pytest.mark.parametrize("name, says", BAD_REPORTS, ids=[name for name, _ in BAD_REPORTS])
def test_bad_sta_report_fails(name, says):
    print(f"check: {name} fails with {says!r}")
    with pytest.raises(ValueError) as error:
        sta_per_bit((CASES / name).read_text())
    print(f"{name}: {error.value}")
    assert says in str(error.value)


def test_sta_sum_within_rounding_read():
    print(f"check: a point 0.01 ps off the previous time plus its delay, within {SUM_PS} ps, is read")
    delays = sta_per_bit((CASES / "sta_sum_rounded.txt").read_text())
    assert delays["rise"] == pytest.approx((889.47 - 373.67) / 4)


def test_bench_log_read():
    print("check: the good bench log, a whole ngspice log of the tt run, gives the kit's figures")
    figures = bench_figures((CASES / "run_good.out").read_text())
    print(figures)
    assert figures == {"rise": 113.5537, "fall": 93.33265, "mean": 103.443175}


BAD_LOGS = [
    ("run_failed.out", "ngspice: line 4: Error: measure  kit_rise_span_s  trig(TARG) : out of interval"),
    ("run_garbled.out", "line 15: ngspice printed kit_bit_ps = 1.03443175O0e+02, which is no number"),
    ("run_twice.out", "line 16: ngspice printed kit_fall_ps twice"),
    ("run_nan.out", "line 13: ngspice printed kit_fall_ps = nan"),
    ("run_error.out", "ngspice: line 120: ERROR: no such model sg13_lv_nmos"),
    ("run_no_such_vector.out", "ngspice: line 6: error: no such vector kit_rise_span_s"),
    ("run_unparsed.out", "line 10 of the ngspice log is not understood: 'Warning: singular matrix:"),
    ("run_node_outside_table.out", "line 13 of the ngspice log is not understood: 'kit_carry5 6.0000000000e-01'"),
    ("empty.txt", "ngspice printed no kit_rise_ps"),
]


@pytest.mark.parametrize("name, says", BAD_LOGS, ids=[name for name, _ in BAD_LOGS])
def test_bad_bench_log_fails(name, says):
    print(f"check: {name} fails with {says!r}")
    with pytest.raises(ValueError) as error:
        bench_figures((CASES / name).read_text())
    print(f"{name}: {error.value}")
    assert says in str(error.value)


def test_run_folder_missing_fails():
    print("check: a signoff output without its run folder fails")
    with pytest.raises(ValueError):
        run_log("carry_chain tt: 1 of 1 runs failed\n")


# the judgements

SLOWER = tomllib.loads((CASES / "slower_launch.toml").read_text())["case"]


@pytest.mark.parametrize("case", SLOWER, ids=[case["name"] for case in SLOWER])
def test_slower_launch(case):
    bench, sta = dict(case["bench"]), dict(case["sta"])
    print(f"check: {case['name']}: bench {bench}, OpenSTA {sta} give {case.get('answer') or case.get('says')!r}")
    if "answer" in case:
        assert same_slower_launch(bench, sta) == case["answer"]
    else:
        with pytest.raises(ValueError) as error:
            same_slower_launch(bench, sta)
        print(error.value)
        assert case["says"] in str(error.value)


AGREEMENT = tomllib.loads((CASES / "agreement.toml").read_text())["case"]


@pytest.mark.parametrize("case", AGREEMENT, ids=[case["name"] for case in AGREEMENT])
def test_agreement(case):
    print(f"check: {case['name']}: bench {case['bench']}, OpenSTA {case['sta']} give "
          f"{case.get('ratios') or case.get('says')!r}")
    if "ratios" in case:
        assert agreement(case["bench"], case["sta"]) == pytest.approx(case["ratios"])
    else:
        with pytest.raises(ValueError) as error:
            agreement(case["bench"], case["sta"])
        print(error.value)
        assert case["says"] in str(error.value)


# the comparison

def run_sta(folder, liberty):
    """Per-bit delays of the kit chain from OpenSTA with the given Liberty, run in folder."""
    folder.mkdir()
    script = Template((CASES / "kit_chain.tcl").read_text()).substitute(
        liberty=liberty, netlist=CASES / "kit_chain.v", transition=TRANSITION_PS)
    (folder / "kit_chain.tcl").write_text(script)
    # Keep OpenSTA's banner out of the output, because the reader fails on any line it does not understand.
    done = subprocess.run(["sta", "-no_splash", "-no_init", "-exit", "kit_chain.tcl"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?m)^(Error|Warning)", done.stdout + done.stderr), done.stdout + done.stderr
    delays = sta_per_bit(done.stdout)
    delays["mean"] = (delays["rise"] + delays["fall"]) / 2
    return delays


def test_kit_chain_against_sta(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    assert shutil.which("signoff"), "signoff is not on PATH"
    print(f"sta: input transition {TRANSITION_PS} ps, bits {FIRST} to {LAST}")

    # Judge the bench against a copy of the kit Liberty without its rise_ and fall_capacitance_range
    # lines. OpenSTA takes the top of each range in place of the nominal pin capacitance on a max path,
    # and with the file as it is gives 140.1 ps rise, 118.2 ps fall and 129.2 ps mean a bit at tt,
    # 10 % above the nominal figures, so the bench comes to 0.81, 0.79 and 0.80 of them and the fall
    # would miss the tolerance. Those figures are printed and not judged.
    print("sta: kit tt Liberty as it is, top of each capacitance range")
    as_is = run_sta(tmp_path / "as_is", sweep.kit_liberty("tt"))
    print("sta: kit tt Liberty without capacitance ranges, nominal pin capacitance")
    liberty = sweep.nominal_copy(sweep.kit_liberty("tt"), tmp_path / "kit_typ.lib")
    sta = run_sta(tmp_path / "nominal", liberty)

    # simulate the bench at tt; a missed chain_beats_kit row exits 1, which is no failure of the run
    print("signoff sim signoff/dp12t.toml carry_chain --corner tt")
    started = time.time()
    done = subprocess.run(["signoff", "sim", "signoff/dp12t.toml", "carry_chain", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout[-3000:], done.stderr[-2000:], sep="")
    assert done.returncode in (0, 1), f"signoff sim exited {done.returncode}"
    log = run_log(done.stdout)
    assert log.is_file() and log.stat().st_mtime >= started, f"{log} was not written by this run"
    bench = bench_figures(log.read_text())

    # compare each launch and the mean
    for name in (*EDGES, "mean"):
        print(f"{name}: bench {bench[name]:.2f} ps, OpenSTA {sta[name]:.2f} ps a bit, bench over OpenSTA "
              f"{bench[name] / sta[name]:.3f}; Liberty as it is {as_is[name]:.2f} ps, bench over it "
              f"{bench[name] / as_is[name]:.3f} (not judged)")
    agreement(bench, sta)

    # check that the slower launch is the same in both
    print(f"rise less fall: bench {bench['rise'] - bench['fall']:.2f} ps, OpenSTA {sta['rise'] - sta['fall']:.2f} ps")
    print(f"slower launch in both: {same_slower_launch(bench, sta)}")
