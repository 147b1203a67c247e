"""Design files"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class PassArray:
    length: float
    finger: float
    mpa_width: float
    unit_width: float
    units: int
    fingers_per_row: int

    @property
    def mpa_fingers(self) -> int:
        return _fingers(self.mpa_width, self.finger, "mpa_width_um")

    @property
    def unit_fingers(self) -> int:
        return _fingers(self.unit_width, self.finger, "unit_width_um")

    @property
    def mpa_rows(self) -> list[int]:
        """Fingers in each row of MPA, full rows first."""
        full, rest = divmod(self.mpa_fingers, self.fingers_per_row)
        return [self.fingers_per_row] * full + ([rest] if rest else [])

    @property
    def units_per_row(self) -> int:
        return math.ceil(self.units / 2)


@dataclass(frozen=True)
class OutputCapacitor:
    tiles: int
    finger: float
    mos_fingers: int
    mos_length: float
    mim_side: float

    @property
    def mos_width(self) -> float:
        return self.finger * self.mos_fingers


def _fingers(width: float, finger: float, key: str) -> int:
    count = width / finger
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise DesignError(f"{key} = {width} is not a whole number of {finger} um fingers")
    return round(count)


def number(table: dict, key: str, section: str, kind=float, low=0.0):
    if key not in table:
        raise DesignError(f"[{section}] has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"[{section}] {key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise DesignError(f"[{section}] {key} must be a whole number: {value!r}")
    if value <= low:
        raise DesignError(f"[{section}] {key} must be above {low}: {value!r}")
    return kind(value)


def load(path: str | Path) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design file {path}: {error.strerror}") from error
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from error


def pass_array(design: dict) -> PassArray:
    table = design.get("pass")
    if not isinstance(table, dict):
        raise DesignError("design has no [pass] table")
    array = PassArray(
        length=number(table, "length_um", "pass"),
        finger=number(table, "finger_um", "pass"),
        mpa_width=number(table, "mpa_width_um", "pass"),
        unit_width=number(table, "unit_width_um", "pass"),
        units=number(table, "units", "pass", int),
        fingers_per_row=number(table, "fingers_per_row", "pass", int),
    )
    _fingers(array.mpa_width, array.finger, "mpa_width_um")
    _fingers(array.unit_width, array.finger, "unit_width_um")
    if array.length < 0.5:
        raise DesignError(f"[pass] length_um = {array.length} is below the 0.5 um minimum")
    if array.units_per_row * array.unit_fingers > array.fingers_per_row:
        raise DesignError("[pass] half of the units do not fit in fingers_per_row")
    return array


# The largest side of the kit's MIM capacitor that Magic's generator draws, um
MIM_SIDE_MAX = 30.0


def output_capacitor(design: dict) -> OutputCapacitor:
    table = design.get("cout")
    if not isinstance(table, dict):
        raise DesignError("design has no [cout] table")
    cout = OutputCapacitor(
        tiles=number(table, "tiles", "cout", int),
        finger=number(table, "finger_um", "cout"),
        mos_fingers=number(table, "mos_fingers", "cout", int),
        mos_length=number(table, "mos_length_um", "cout"),
        mim_side=number(table, "mim_side_um", "cout"),
    )
    if cout.mos_length < 0.5:
        raise DesignError(f"[cout] mos_length_um = {cout.mos_length} is below the 0.5 um minimum")
    if cout.mim_side > MIM_SIDE_MAX:
        raise DesignError(f"[cout] mim_side_um = {cout.mim_side} is above the MIM capacitor's {MIM_SIDE_MAX:g} um")
    return cout
