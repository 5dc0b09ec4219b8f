# Transistor card parameters shared by the proof and the switch-level reader
import re

import pytest

from dp12t import spice


def sizes(text):
    _, parameters = spice.split_card(f"MN0 Y A VSS VSS sg13_lv_nmos {text}")
    return spice.transistor_sizes(parameters)


def test_extracted_card_reads():
    print("check: a card as signoff extract writes it gives W times m and L")
    found = sizes("ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0 m=2")
    assert found["w"] == pytest.approx(0.74e-6) and found["l"] == pytest.approx(0.13e-6) and found["m"] == 2


def test_spaces_around_equals():
    print("check: W = 1u reads as W=1u")
    assert sizes("W = 1u L= 0.13u")["w"] == pytest.approx(1e-6)


@pytest.mark.parametrize("width, good", [("1000u", True), ("1001u", False), ("1n", True), ("0", False), ("-1u", False)])
def test_size_limits(width, good):
    print(f"check: W={width} is {'taken' if good else 'refused'}")
    if good:
        assert sizes(f"W={width} L=0.13u")["w"] > 0
    else:
        with pytest.raises(ValueError, match="is not a size"):
            sizes(f"W={width} L=0.13u")


@pytest.mark.parametrize("count, good", [("1", True), ("12", True), ("0", False), ("-1", False), ("1.5", False), ("2e0", False), ("two", False)])
def test_multiplier_must_be_a_positive_whole_number(count, good):
    print(f"check: m={count} is {'taken' if good else 'refused'}")
    if good:
        assert sizes(f"W=1u L=0.13u m={count}")["m"] == int(count)
    else:
        with pytest.raises(ValueError, match="is not a positive whole number"):
            sizes(f"W=1u L=0.13u m={count}")


@pytest.mark.parametrize("text, message", [
    ("W=0.7x4u L=0.13u", "W=0.7x4u is not a number with a unit"),
    ("W= L=0.13u", "W has no value"),
    ("W=1u L=0.13u W=2u", "given twice"),
    ("W=1u", "no L"),
    ("W=1u L=0.13u nf=2", "unknown parameter nf"),
    ("W=1u L=0.13u pre_layout=2", "neither 0 nor 1"),
    ("W=1u L=0.13u ad=-1p", "AD=-1p is negative"),
    ("W=1u L=0.13u =3", "L has no value"),
])
def test_garbled_parameters_fail(text, message):
    print(f"check: {text} stops the reader with '{message}'")
    with pytest.raises(ValueError, match=message):
        sizes(text)


def test_parameter_without_name_fails():
    print("check: a card that starts with =3 stops the reader")
    with pytest.raises(ValueError, match="has no parameter name"):
        spice.split_card("=3 W=1u")


@pytest.mark.parametrize("word, value", [("1e-21", 1e-21), ("0.05957f", 0.05957e-15), ("15.2459", 15.2459), ("1meg", 1e6)])
def test_element_value_above_zero(word, value):
    print(f"check: {word} is taken as {value:g}")
    assert spice.element_value(word) == pytest.approx(value)


@pytest.mark.parametrize("word, message", [("0", "0 is not above zero"), ("-1e-21", "-1e-21 is not above zero"),
                                           ("-0.05957f", "-0.05957f is not above zero"), ("0f", "0f is not above zero"),
                                           ("1e999", "'1e999' is no finite number"), ("1.5.2", "'1.5.2' is no number")])
def test_element_value_refused(word, message):
    print(f"check: a resistor or capacitor of {word} stops the reader with '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        spice.element_value(word)


def test_overflowing_size_fails():
    print("check: W=1e999u overflows and is refused")
    with pytest.raises(ValueError, match="is not a number with a unit"):
        sizes("W=1e999u L=0.13u")
