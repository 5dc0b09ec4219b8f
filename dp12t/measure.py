# Waveform measurements
import math
import re

import numpy as np

# an output must end each window this close to its rail, as a share of the swing
SETTLE_SHARE = 0.02
# the disable delay ends when the driver's current last falls through a tenth of what it held
DROP_SHARE = 0.1
# and the driver must be off, under this share, when the window ends
OFF_SHARE = 0.02
# below this the held current of a disable measurement is noise
LEAST_HELD_AMPERES = 1e-7
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale: time, then one column a name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no waveform file: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + len(names) or not all(NUMBER.match(word) for word in words):
            raise MeasureError(f"{path}: line {number} is not {1 + len(names)} numbers: {line[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is not finite")
    if (np.diff(data[:, 0]) < 0).any():
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], {name: data[:, at + 1] for at, name in enumerate(names)}


def crossings(time, volts, level, rising):
    """Times at which volts crosses level in one direction, by linear interpolation."""
    over = (volts - level) * (1.0 if rising else -1.0)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def within(time, volts, start, end):
    keep = (time >= start) & (time <= end)
    return time[keep], volts[keep]


def last_crossing(time, volts, level, rising, start, end, what):
    found = crossings(*within(time, volts, start, end), level, rising)
    if not len(found):
        way = "rising" if rising else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {way} between {start:.4g} s and {end:.4g} s")
    return float(found[-1])


def settled(time, volts, rail, swing, end, what):
    """Fail unless volts ends within SETTLE_SHARE of the swing from rail by time end."""
    value = float(np.interp(end, time, volts))
    if not abs(value - rail) <= SETTLE_SHARE * swing:
        raise MeasureError(f"{what} is at {value:.4g} V at {end:.4g} s, not within {SETTLE_SHARE:.0%} of {rail:.4g} V")
    return value


def delay(time, source, output, vdd, source_rising, output_rising, start, end, what="output"):
    """Output 50 % crossing less input 50 % crossing; the output must settle by end."""
    half = vdd / 2
    settled(time, output, vdd if output_rising else 0.0, vdd, end, what)
    given = last_crossing(time, source, half, source_rising, start, end, "the input")
    made = last_crossing(time, output, half, output_rising, start, end, what)
    return made - given


def slew(time, output, vdd, rising, start, end, lower=0.2, upper=0.8, what="output"):
    """Time from the lower to the upper threshold of a settled edge."""
    settled(time, output, vdd if rising else 0.0, vdd, end, what)
    first, second = (lower, upper) if rising else (upper, lower)
    begin = last_crossing(time, output, first * vdd, rising, start, end, what)
    return last_crossing(time, output, second * vdd, rising, start, end, what) - begin


def charge(time, amperes, start, end):
    """Charge through a source between start and end, less its standing current at end."""
    # wrdata prints nine digits, so the last time point can fall short of the window's end by a rounding
    if end > time[-1] and end - time[-1] <= 1e-7 * end:
        end = float(time[-1])
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, amperes)
    standing = values[-1]
    return float(np.trapezoid(values - standing, points))


def drop_time(time, amperes, start, end, what="driver", share=DROP_SHARE):
    """Last time after start at which the current is at least share of what it held at start."""
    held = float(np.interp(start, time, amperes))
    if abs(held) < LEAST_HELD_AMPERES:
        raise MeasureError(f"{what} holds {held:.3g} A before it is disabled, under {LEAST_HELD_AMPERES:.3g} A")
    left = float(np.interp(end, time, amperes)) / held
    if not abs(left) <= OFF_SHARE:
        raise MeasureError(f"{what} still carries {left:.1%} of its current at {end:.4g} s")
    inside_time, inside = within(time, amperes / held, start, end)
    above = np.flatnonzero(inside >= share)
    if not len(above):
        return start
    at = above[-1]
    if at + 1 >= len(inside):
        raise MeasureError(f"{what} never falls below {share:.0%} of its current")
    low, high = inside[at], inside[at + 1]
    return float(inside_time[at] + (inside_time[at + 1] - inside_time[at]) * (low - share) / (low - high))


def printed(text, names):
    """Values of 'name = number' lines that ngspice's print writes, in order, for each name."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in found:
            if not NUMBER.match(match[2]) or not math.isfinite(float(match[2])):
                raise MeasureError(f"ngspice printed {line.strip()!r}")
            found[match[1].lower()].append(float(match[2]))
    return found


def slowest(states):
    """Per table point, the greatest delay and the greatest slew of the side states.

    states maps a state's name to (delays, slews), numpy arrays of one shape. Returns both
    tables and, at each point, the name of the state with the greatest delay. The slew is
    taken on its own, so that two states of nearly equal delay cannot flip it from run to run."""
    names = list(states)
    if not names:
        raise MeasureError("no side state to choose from")
    delays = np.stack([np.asarray(states[name][0], float) for name in names])
    slews = np.stack([np.asarray(states[name][1], float) for name in names])
    if delays.shape != slews.shape:
        raise MeasureError("delay and slew tables differ in shape")
    return delays.max(axis=0), slews.max(axis=0), np.array(names, dtype=object)[np.argmax(delays, axis=0)]
