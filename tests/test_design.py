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


# Output capacitance

COUT = """
[cout]
tiles = 36
finger_um = 10.0
mos_fingers = 20
mos_length_um = 4.0
mim_side_um = 30.0
"""


def test_output_capacitor(tmp_path):
    cout = design.output_capacitor(design.load(write(tmp_path, COUT)))
    print(f"design: {cout.tiles} tiles of {cout.mos_width:g}/{cout.mos_length:g} um and {cout.mim_side:g} um MIM")
    assert (cout.tiles, cout.mos_width, cout.mos_length, cout.mim_side) == (36, 200.0, 4.0, 30.0)


@pytest.mark.parametrize("old, new, message", [
    ("mos_length_um = 4.0", "mos_length_um = 0.49", "below the 0.5 um minimum"),
    ("mim_side_um = 30.0", "mim_side_um = 30.01", "above the MIM capacitor's 30 um"),
    ("tiles = 36", "tiles = 2.5", "whole number"),
    ("tiles = 36", "tiles = 0", "must be above 0"),
    ("mos_fingers = 20\n", "", "no mos_fingers"),
    ("finger_um = 10.0", 'finger_um = "ten"', "not a number"),
])
def test_output_capacitor_refusals(tmp_path, old, new, message):
    text = COUT.replace(old, new)
    print(f"design: [cout] with {new or 'no ' + old.split()[0]!r}")
    with pytest.raises(design.DesignError, match=message):
        design.output_capacitor(design.load(write(tmp_path, text)))


def test_output_capacitor_edges_pass(tmp_path):
    text = COUT.replace("mos_length_um = 4.0", "mos_length_um = 0.5")
    assert design.output_capacitor(design.load(write(tmp_path, text))).mos_length == 0.5


def test_no_output_capacitor(tmp_path):
    with pytest.raises(design.DesignError, match=r"no \[cout\] table"):
        design.output_capacitor(design.load(write(tmp_path, GOOD)))


# The drive on V_GA

DRIVE = {
    "ea": {
        "drive": {"sense_share": 0.25, "threshold_ratio": 1.25, "down_threshold_ratio": 1.25, "mirror_width_um": 2.0, "mirror_length_um": 4.0,
                  "output_width_um": 5.0, "output_length_um": 0.5, "down_output_width_um": 7.5,
                  "down_output_length_um": 0.75, "up_ratio": 20.0, "down_ratio": 10.0,
                  "hold_width_um": 2.0},
        "bleeder": {"fingers": 16},
    }
}


def with_value(table, key, value):
    data = {"ea": {"drive": dict(DRIVE["ea"]["drive"]), "bleeder": dict(DRIVE["ea"]["bleeder"])}}
    if value is None:
        del data["ea"][table][key]
    else:
        data["ea"][table][key] = value
    return data


def test_project_drive():
    found = design.drive(design.load("design/hldo.toml"))
    print(f"design: drive {found}")
    assert found.threshold > 1
    assert found.bleeder_fingers >= 1


@pytest.mark.parametrize("table, key, value, message", [
    ("drive", "threshold_ratio", 1.0, "must be above 1"),
    ("drive", "threshold_ratio", 1.001, None),
    ("drive", "down_threshold_ratio", 1.0, "must be above 1"),
    ("drive", "down_threshold_ratio", 1.001, None),
    ("drive", "down_threshold_ratio", None, "down_threshold_ratio"),
    ("drive", "output_length_um", 0.49, "0.5 um minimum"),
    ("drive", "output_length_um", 0.5, None),
    ("drive", "down_output_length_um", 0.49, "0.5 um minimum"),
    ("drive", "down_output_length_um", 0.5, None),
    ("drive", "down_output_width_um", 0.41, "0.42 um minimum"),
    ("drive", "down_output_width_um", None, "down_output_width_um"),
    ("drive", "mirror_length_um", 0.49, "0.5 um minimum"),
    ("bleeder", "length_um", 4.0, "takes the bias device's length"),
    ("drive", "sense_share", 1.01, "above 1"),
    ("drive", "sense_share", 1.0, None),
    ("drive", "sense_share", 0.0, "must be above 0"),
    ("drive", "hold_width_um", 0.41, "0.42 um minimum"),
    ("drive", "hold_width_um", 0.42, None),
    ("drive", "up_ratio", None, "has no up_ratio"),
    ("drive", "down_ratio", "ten", "not a number"),
    ("bleeder", "fingers", 2.5, "whole number"),
])
def test_drive_limits(table, key, value, message):
    data = with_value(table, key, value)
    print(f"design: [ea.{table}] {key} = {value!r}, expecting {message or 'acceptance'}")
    if message is None:
        design.drive(data)
    else:
        with pytest.raises(design.DesignError, match=message):
            design.drive(data)


@pytest.mark.parametrize("data, message", [
    ({}, r"no \[ea.drive\]"),
    ({"ea": {"drive": DRIVE["ea"]["drive"]}}, r"no \[ea.bleeder\]"),
    ({"ea": {"drive": "garbled", "bleeder": DRIVE["ea"]["bleeder"]}}, r"no \[ea.drive\]"),
])
def test_drive_tables_missing(data, message):
    with pytest.raises(design.DesignError, match=message):
        design.drive(data)
