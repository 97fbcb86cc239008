from pathlib import Path

import pytest

from filmek.passives import PassivesError, Resistors

CASE = Path(__file__).resolve().parent / "cases/passives.toml"


@pytest.fixture(scope="module")
def resistors():
    return Resistors(CASE)


def write(tmp_path, text):
    path = tmp_path / "passives.toml"
    path.write_text(text)
    return path


# INTERPOLATION
@pytest.mark.parametrize("corner, temperature, l, expected", [
    ("tt", 27.0, 1.0, 1000.0),
    ("tt", 27.0, 4.0, 4400.0),
    ("tt", 27.0, 1.5, 1500.0),
    ("tt", 27.0, 3.0, 3200.0),
    ("tt", -40.0, 3.0, 2900.0),
    ("ss", 27.0, 2.5, 3125.0),
])
def test_resistance_is_linear_between_the_lengths(resistors, corner, temperature, l, expected):
    assert resistors.resistance(corner, temperature, l) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("l", [0.999, 4.001])
def test_length_just_outside_the_table_fails(resistors, l):
    with pytest.raises(PassivesError, match=rf"l = {l:g} um is outside the resistor table \(1 to 4 um\)"):
        resistors.resistance("tt", 27.0, l)


@pytest.mark.parametrize("corner, temperature", [("ff", 27.0), ("ss", -40.0), ("tt", 125.0)])
def test_missing_corner_or_temperature_fails(resistors, corner, temperature):
    with pytest.raises(PassivesError, match=rf"no resistances at {corner}, {temperature:g} C"):
        resistors.resistance(corner, temperature, 2.0)


# BAD FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(PassivesError, match="no such passives file"):
        Resistors(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(PassivesError, match="not readable TOML"):
        Resistors(write(tmp_path, 'lengths = [1.0, 2.0\n[tt]\n"27" = [1.0, 2.0]\n'))


@pytest.mark.parametrize("lengths", [
    "[2.0, 1.0, 4.0]",
    "[1.0]",
    "[]",
    '"1.0, 2.0, 4.0"',
    "[1.0, 1.0, 4.0]",
    '["1.0", "2.0", "4.0"]',
])
def test_lengths_that_do_not_rise_fail(tmp_path, lengths):
    text = CASE.read_text().replace("lengths = [1.0, 2.0, 4.0]", f"lengths = {lengths}")
    with pytest.raises(PassivesError, match="lengths must be a rising list"):
        Resistors(write(tmp_path, text)).resistance("tt", 27.0, 1.0)


def test_lengths_missing_fail(tmp_path):
    with pytest.raises(PassivesError, match="lengths must be a rising list"):
        Resistors(write(tmp_path, CASE.read_text().replace("lengths = [1.0, 2.0, 4.0]", "")))


@pytest.mark.parametrize("row", ["[1000.0, 2000.0]", "[1000.0, 2000.0, 4400.0, 5000.0]", '"1000"'])
def test_row_of_the_wrong_length_fails(tmp_path, row):
    text = CASE.read_text().replace('"27" = [1000.0, 2000.0, 4400.0]', f'"27" = {row}')
    with pytest.raises(PassivesError, match="no resistances at tt, 27 C"):
        Resistors(write(tmp_path, text)).resistance("tt", 27.0, 2.0)


def test_corner_that_is_no_table_fails(tmp_path):
    with pytest.raises(PassivesError):
        Resistors(write(tmp_path, "lengths = [1.0, 2.0, 4.0]\nss = 3.0\n")).resistance("ss", 27.0, 2.0)


@pytest.mark.parametrize("row", [
    '[1000.0, "2000", 4400.0]',
    "[1000.0, -2000.0, 4400.0]",
])
def test_row_of_bad_resistances_fails(tmp_path, row):
    text = CASE.read_text().replace('"27" = [1000.0, 2000.0, 4400.0]', f'"27" = {row}')
    with pytest.raises(PassivesError):
        Resistors(write(tmp_path, text)).resistance("tt", 27.0, 1.5)
