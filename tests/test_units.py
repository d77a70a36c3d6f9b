"""Option values with units"""

import pytest

from crumb import units
from crumb.layout.stack import ParamError


@pytest.mark.parametrize("text, value", [
    ("4", 4.0), ("4u", 4.0), ("4um", 4.0), ("4UM", 4.0), ("130n", 0.13), ("130nm", 0.13), (".5", 0.5),
    ("5e-1", 0.5), ("1m", 1000.0), ("500000p", 0.5),
])
def test_lengths(text, value):
    print(f"{text} reads {units.length(text, '--w')} um")
    assert units.length(text, "--w") == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("500", 500.0), ("2k", 2000.0), ("2kohm", 2000.0), ("0.2meg", 2e5), ("1e3", 1000.0)])
def test_resistances(text, value):
    assert units.resistance(text, "--r") == pytest.approx(value)


@pytest.mark.parametrize("text", ["4k", "4meg", "4f", "4uf", "4x", "4 u", "u", "", "4e", "--4", "4umm"])
def test_garbled_lengths_fail(text):
    with pytest.raises(ParamError, match=r"^--w: not a length: "):
        units.length(text, "--w")


@pytest.mark.parametrize("text", ["1M", "1m", "2kk", "2kf", "2u"])
def test_garbled_resistances_fail(text):
    with pytest.raises(ParamError, match=r"^--r: not a resistance: ") as error:
        units.resistance(text, "--r")
    print(error.value)
    assert ("write meg for megohm" in str(error.value)) == (text.lower() == "1m")


@pytest.mark.parametrize("text, passes", [("0", False), ("-0.001", False), ("0.001", True), ("1e-300", True), ("1e-400", False)])
def test_just_either_side_of_zero(text, passes):
    if passes:
        assert units.length(text, "--w") > 0
    else:
        with pytest.raises(ParamError, match="must be above zero"):
            units.length(text, "--w")


@pytest.mark.parametrize("quantity", [units.length, units.capacitance, units.resistance])
def test_overflow_fails(quantity):
    with pytest.raises(ParamError, match="too large to read"):
        quantity("1e400", "--x")
