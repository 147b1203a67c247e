"""Design files"""

import pytest

from cuyrail import design

GOOD = """
[pass]
length_um = 0.5
finger_um = 10.0
mpa_width_um = 4200.0
unit_width_um = 40.0
units = 30
fingers_per_row = 60
"""


def write(tmp_path, text):
    path = tmp_path / "hldo.toml"
    path.write_text(text)
    return path


def test_project_design():
    array = design.pass_array(design.load("design/hldo.toml"))
    assert array.mpa_fingers * array.finger == array.mpa_width
    assert sum(array.mpa_rows) == array.mpa_fingers
    assert array.units == 30


def test_rows_with_remainder(tmp_path):
    text = GOOD.replace("4200.0", "1050.0")
    array = design.pass_array(design.load(write(tmp_path, text)))
    assert array.mpa_rows == [60, 45]


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(write(tmp_path, "[pass\nlength_um = "))


def test_missing_table(tmp_path):
    with pytest.raises(design.DesignError, match="no \\[pass\\]"):
        design.pass_array(design.load(write(tmp_path, "[other]\n")))


def test_missing_key(tmp_path):
    text = GOOD.replace("units = 30\n", "")
    with pytest.raises(design.DesignError, match="no units"):
        design.pass_array(design.load(write(tmp_path, text)))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("length_um = 0.5", "length_um = 0.495", "below the 0.5 um minimum"),
        ("mpa_width_um = 4200.0", "mpa_width_um = 4205.0", "whole number"),
        ("units = 30", "units = 30.5", "whole number"),
        ("units = 30", "units = 0", "above 0"),
        ("units = 30", 'units = "30"', "not a number"),
        ("fingers_per_row = 60", "fingers_per_row = 56", "do not fit"),
    ],
)
def test_bad_values(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.pass_array(design.load(write(tmp_path, GOOD.replace(old, new))))
