"""The one number reader, hoard_bias/units.py: its two grammars (the command line's, case-sensitive with M
mega; SPICE's, case-insensitive with M milli and meg mega, a trailing unit ignored) and what must fail."""

import pytest

from hoard_bias import units
from hoard_bias.errors import HoardError


@pytest.mark.parametrize("text, cli, spice", [
    ("1M", 1e6, 1e-3),           # the one letter the two grammars read apart
    ("2meg", 2e6, 2e6),
    ("10u", 10e-6, 10e-6),
    ("1m", 1e-3, 1e-3),
    ("2.5k", 2500.0, 2500.0),
    ("3e-6", 3e-6, 3e-6),
    ("130n", 130e-9, 130e-9),
    ("-40", -40.0, -40.0),
])
def test_both_grammars(text, cli, spice):
    assert units.cli(text, "--x") == pytest.approx(cli, rel=1e-12)
    assert units.spice(text) == pytest.approx(spice, rel=1e-12)


@pytest.mark.parametrize("text, value", [("10uA", 1e-5), ("1.2V", 1.2), ("1MEG", 1e6), ("1Meg", 1e6),
                                         ("5fF", 5e-15), ("1mil", 25.4e-6), ("2G", 2e9), ("1mOhm", 1e-3),
                                         ("1F", 1e-15), ("1e3Hz", 1e3)])
def test_spice_ignores_a_unit_and_case(text, value):
    assert units.spice(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "", " ", "u", "1..2", "10q", "1e", "nan", "inf", "1 u", "10uAx"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(HoardError, match="can't read"):
        units.spice(text, "here")


@pytest.mark.parametrize("text", ["1x", "", "10uA", "10q", "u", "1..2", "1mV", "nan", "1MEG"])
def test_garbled_command_line_numbers_fail(text):
    with pytest.raises(HoardError, match="--x: can't read"):
        units.cli(text, "--x")


def test_command_line_is_case_sensitive():
    assert units.cli("1m", "--x") == pytest.approx(1e-3)
    assert units.cli("1M", "--x") == pytest.approx(1e6)
    assert units.cli("1G", "--x") == pytest.approx(1e9)
    with pytest.raises(HoardError):
        units.cli("1g", "--x")


@pytest.mark.parametrize("text, value", [("0.1%", 1e-3), ("0.05%", 5e-4), ("5%", 0.05), (" 0.1% ", 1e-3)])
def test_fraction(text, value):
    assert units.fraction(text, "--settle") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "%", "x%", "0.1%%", "nan", "1e999", "0.1u%", "%0.1"])
def test_garbled_fraction_fails(text):
    with pytest.raises(HoardError, match="--settle"):
        units.fraction(text, "--settle")


@pytest.mark.parametrize("text", ["0.1", "0.001", "1", "5e-4"])
def test_a_share_without_its_percent_sign_is_refused(text):
    """A bare number is ambiguous for a share: 0.1 was read as 10 % where 0.1 % was meant (issue 33, item 4)."""
    with pytest.raises(HoardError) as e:
        units.fraction(text, "--settle")
    assert str(e.value) == (f"--settle: '{text}' has no % sign: write the share as a percentage, such as 0.1% "
                            f"(a bare number could be meant as a percentage or as a fraction)")


def test_an_overflow_is_not_finite():
    with pytest.raises(HoardError, match="not a finite number"):
        units.spice("1e400")
