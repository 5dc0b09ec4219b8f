# Waveform measurements of the characteriser
from pathlib import Path

import numpy as np
import pytest

from dp12t import measure
from dp12t.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
VDD = 1.2


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0.0, 1.0)


def edge(final_share=0.0, output_start=200e-12, output_length=100e-12):
    """An input rising at 100 ps over 50 ps and an output falling at output_start, ending final_share of the swing above 0 V."""
    time = np.linspace(0.0, 1e-9, 2001)
    source = ramp(time, 100e-12, 50e-12, 0.0, VDD)
    output = ramp(time, output_start, output_length, VDD, final_share * VDD)
    return time, source, output


# settling limit

def test_delay_of_straight_edges():
    time, source, output = edge()
    found = measure.delay(time, source, output, VDD, True, False, 0.0, 1e-9)
    print(f"delay {found * 1e12:.3f} ps")
    assert found == pytest.approx(250e-12 - 125e-12, abs=1e-15)


def test_delay_just_inside_settle_limit():
    time, source, output = edge(final_share=measure.SETTLE_SHARE * 0.95)
    measure.delay(time, source, output, VDD, True, False, 0.0, 1e-9)


def test_delay_just_past_settle_limit():
    time, source, output = edge(final_share=measure.SETTLE_SHARE * 1.05)
    with pytest.raises(MeasureError, match="not within"):
        measure.delay(time, source, output, VDD, True, False, 0.0, 1e-9)


def test_slew_just_past_settle_limit():
    time, _, output = edge(final_share=measure.SETTLE_SHARE * 1.05)
    with pytest.raises(MeasureError, match="not within"):
        measure.slew(time, output, VDD, False, 0.0, 1e-9)


def test_slew_of_straight_edge():
    time, _, output = edge()
    found = measure.slew(time, output, VDD, False, 0.0, 1e-9)
    print(f"slew {found * 1e12:.3f} ps")
    assert found == pytest.approx(60e-12, abs=1e-15)


# crossings

def test_output_that_never_moves_fails():
    time, source, _ = edge()
    output = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        measure.delay(time, source, output, VDD, True, False, 0.0, 1e-9)


def test_crossing_just_outside_window_fails():
    time, source, output = edge(output_start=600e-12)
    # the output crosses 50 % at 650 ps; a window closing at 640 ps misses it
    with pytest.raises(MeasureError):
        measure.last_crossing(time, output, VDD / 2, False, 0.0, 640e-12, "output")
    assert measure.last_crossing(time, output, VDD / 2, False, 0.0, 660e-12, "output") == pytest.approx(650e-12)


def test_delay_takes_last_crossing_of_a_glitch():
    time, source, output = edge()
    glitch = (time > 120e-12) & (time < 140e-12)
    output = np.where(glitch, 0.4, output)
    found = measure.delay(time, source, output, VDD, True, False, 0.0, 1e-9)
    assert found == pytest.approx(125e-12, abs=1e-15)


# charge

def test_charge_less_standing_current():
    time = np.linspace(0.0, 1e-9, 1001)
    amperes = 1e-6 + np.where((time > 0.2e-9) & (time < 0.4e-9), 1e-3, 0.0)
    found = measure.charge(time, amperes, 0.1e-9, 0.9e-9)
    print(f"charge {found:.4g} C")
    assert found == pytest.approx(1e-3 * 0.2e-9, rel=1e-2)


def test_charge_window_within_rounding_of_run_end():
    time = np.linspace(0.0, 1e-9, 11)
    amperes = np.ones_like(time)
    measure.charge(time, amperes, 0.0, 1e-9 * (1 + 0.9e-7))


def test_charge_window_just_past_run_end():
    time = np.linspace(0.0, 1e-9, 11)
    amperes = np.ones_like(time)
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(time, amperes, 0.0, 1e-9 * (1 + 1.1e-7))


def test_charge_window_just_before_run_start():
    time = np.linspace(1e-12, 1e-9, 11)
    amperes = np.ones_like(time)
    with pytest.raises(MeasureError, match="outside"):
        measure.charge(time, amperes, 0.99e-12, 1e-9)
    measure.charge(time, amperes, 1e-12, 1e-9)


# driver current of a disable

def disabling(held=-2e-4, left_share=0.0):
    time = np.linspace(0.0, 2e-9, 4001)
    amperes = held * (left_share + (1 - left_share) * np.clip((1.2e-9 - time) / 0.2e-9, 0.0, 1.0))
    return time, amperes


def test_drop_time_of_straight_fall():
    time, amperes = disabling()
    dropped = measure.drop_time(time, amperes, 0.5e-9, 2e-9)
    letting = measure.drop_time(time, amperes, 0.5e-9, 2e-9, share=1 - measure.DROP_SHARE)
    print(f"10 % at {dropped * 1e12:.2f} ps, 90 % at {letting * 1e12:.2f} ps")
    assert dropped == pytest.approx(1.2e-9 - 0.1 * 0.2e-9, abs=1e-15)
    assert dropped - letting == pytest.approx(0.8 * 0.2e-9, abs=1e-15)


def test_drop_time_just_inside_off_limit():
    time, amperes = disabling(left_share=measure.OFF_SHARE * 0.95)
    measure.drop_time(time, amperes, 0.5e-9, 2e-9)


def test_drop_time_just_past_off_limit():
    time, amperes = disabling(left_share=measure.OFF_SHARE * 1.05)
    with pytest.raises(MeasureError, match="still carries"):
        measure.drop_time(time, amperes, 0.5e-9, 2e-9)


def test_drop_time_just_past_least_held_current():
    time, amperes = disabling(held=measure.LEAST_HELD_AMPERES * 0.95)
    with pytest.raises(MeasureError, match="holds"):
        measure.drop_time(time, amperes, 0.5e-9, 2e-9)
    time, amperes = disabling(held=measure.LEAST_HELD_AMPERES * 1.05)
    measure.drop_time(time, amperes, 0.5e-9, 2e-9)


# files from ngspice

def test_wrdata_read():
    time, columns = measure.read_columns(CASES / "wrdata_good.txt", ["v(a)", "v(y)"])
    assert list(time) == [0.0, 1e-11, 2e-11]
    assert columns["v(y)"][-1] == 0.0


@pytest.mark.parametrize("name", ["wrdata_word.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_backwards.txt",
                                  "wrdata_two_rows.txt", "wrdata_missing.txt"])
def test_garbled_wrdata_fails(name):
    with pytest.raises(MeasureError) as error:
        measure.read_columns(CASES / name, ["v(a)", "v(y)"])
    print(f"{name}: {error.value}")


def test_wrdata_with_a_column_too_many_fails():
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "wrdata_good.txt", ["v(a)"])


def test_printed_values():
    found = measure.printed((CASES / "print_good.out").read_text(), ["i(vsupply_vdd)", "i(vin_a)"])
    assert found == {"i(vsupply_vdd)": [-1.24937e-10], "i(vin_a)": [6.323685e-11]}


def test_garbled_print_fails():
    with pytest.raises(MeasureError, match="printed"):
        measure.printed((CASES / "print_garbled.out").read_text(), ["i(vsupply_vdd)", "i(vin_a)"])


# the slowest side state

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_state_in_both_orders(order):
    tables = {"slow": (np.array([[2.0, 3.0], [4.0, 5.0]]), np.array([[20.0, 30.0], [40.0, 50.0]])),
              "fast": (np.array([[1.0, 3.5], [3.0, 4.0]]), np.array([[10.0, 35.0], [45.0, 40.0]]))}
    delays, slews, names = measure.slowest({name: tables[name] for name in order})
    print(f"order {order}: {names.tolist()}")
    assert delays.tolist() == [[2.0, 3.5], [4.0, 5.0]]
    assert slews.tolist() == [[20.0, 35.0], [45.0, 50.0]]
    assert names.tolist() == [["slow", "fast"], ["slow", "slow"]]


def test_slowest_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.slowest({})


def test_slowest_with_unlike_tables_fails():
    with pytest.raises(MeasureError, match="shape"):
        measure.slowest({"one": (np.zeros((7, 7)), np.zeros((7, 6)))})
