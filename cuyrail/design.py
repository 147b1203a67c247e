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


@dataclass(frozen=True)
class Drive:
    """The dead-band drive on V_GA and the bleeder at VOUT, beside the amplifier's class-A path.

    The sense devices are a share of the first stage's load and the bleeder
    takes the bias device's length, so that a sizing keeps their ratios.
    """

    sense_share: float
    threshold: float
    down_threshold: float
    mirror_width: float
    mirror_length: float
    output_width: float
    output_length: float
    down_output_width: float
    down_output_length: float
    up_ratio: float
    down_ratio: float
    hold_width: float
    bleeder_fingers: int


def drive(design: dict) -> Drive:
    ea = design.get("ea")
    table = ea.get("drive") if isinstance(ea, dict) else None
    if not isinstance(table, dict):
        raise DesignError("design has no [ea.drive] table")
    bleeder = ea.get("bleeder")
    if not isinstance(bleeder, dict):
        raise DesignError("design has no [ea.bleeder] table")
    result = Drive(
        sense_share=number(table, "sense_share", "ea.drive"),
        threshold=number(table, "threshold_ratio", "ea.drive"),
        down_threshold=number(table, "down_threshold_ratio", "ea.drive"),
        mirror_width=number(table, "mirror_width_um", "ea.drive"),
        mirror_length=number(table, "mirror_length_um", "ea.drive"),
        output_width=number(table, "output_width_um", "ea.drive"),
        output_length=number(table, "output_length_um", "ea.drive"),
        down_output_width=number(table, "down_output_width_um", "ea.drive"),
        down_output_length=number(table, "down_output_length_um", "ea.drive"),
        up_ratio=number(table, "up_ratio", "ea.drive"),
        down_ratio=number(table, "down_ratio", "ea.drive"),
        hold_width=number(table, "hold_width_um", "ea.drive"),
        bleeder_fingers=number(bleeder, "fingers", "ea.bleeder", int),
    )
    if "length_um" in bleeder:
        raise DesignError("[ea.bleeder] takes the bias device's length; remove its length_um")
    if result.sense_share > 1:
        raise DesignError(f"[ea.drive] sense_share = {result.sense_share} is above 1, a sense device wider than the load")
    for key, ratio in (("threshold_ratio", result.threshold), ("down_threshold_ratio", result.down_threshold)):
        if ratio <= 1:
            raise DesignError(f"[ea.drive] {key} = {ratio} must be above 1, or the drive acts at balance")
    for key, length in (("mirror_length_um", result.mirror_length), ("output_length_um", result.output_length),
                        ("down_output_length_um", result.down_output_length)):
        if length < 0.5:
            raise DesignError(f"[ea.drive] {key} = {length} is below the 0.5 um minimum")
    for key, width in (("mirror_width_um", result.mirror_width), ("output_width_um", result.output_width),
                       ("down_output_width_um", result.down_output_width), ("hold_width_um", result.hold_width)):
        if width < 0.42:
            raise DesignError(f"[ea.drive] {key} = {width} is below the 0.42 um minimum width")
    return result


@dataclass(frozen=True)
class SpikeConverter:
    """hldo_stc: mirror units of the reference current, common-gate sense stages and their boosters."""

    unit_width: float
    unit_length: float
    capacitor_side: float
    sense_units: int
    hold_units: int
    fire_units: int
    boost_units: int
    gate_nfet_width: float
    gate_pfet_width: float
    gate_length: float
    booster_nfet_width: float
    booster_pfet_width: float
    booster_length: float
    damping_width: float
    damping_length: float
    stage_nfet_width: float
    stage_pfet_width: float
    stage_length: float
    clamp_nfet_width: float
    clamp_pfet_width: float
    clamp_length: float


# The narrowest res_xhigh_po that the kit draws, um
RESISTOR_WIDTH_MIN = 0.35


def spike_converter(design: dict) -> SpikeConverter:
    table = design.get("stc")
    if not isinstance(table, dict):
        raise DesignError("design has no [stc] table")
    whole = ("sense_units", "hold_units", "fire_units", "boost_units")
    values = {}
    for field_name in SpikeConverter.__dataclass_fields__:
        if field_name in whole:
            values[field_name] = number(table, field_name, "stc", int)
        else:
            key = field_name.replace("gate_", "common_gate_") + "_um"
            values[field_name] = number(table, key, "stc")
    result = SpikeConverter(**values)
    for name in ("unit_length", "gate_length", "booster_length", "stage_length", "clamp_length"):
        length = getattr(result, name)
        if length < 0.5:
            raise DesignError(f"[stc] {name.replace('gate_', 'common_gate_')}_um = {length} is below the 0.5 um minimum")
    for name in ("unit_width", "gate_nfet_width", "gate_pfet_width", "booster_nfet_width", "booster_pfet_width",
                 "stage_nfet_width", "stage_pfet_width", "clamp_nfet_width", "clamp_pfet_width"):
        width = getattr(result, name)
        if width < 0.42:
            raise DesignError(f"[stc] {name.replace('gate_', 'common_gate_')}_um = {width} is below the 0.42 um minimum width")
    if result.damping_width < RESISTOR_WIDTH_MIN:
        raise DesignError(f"[stc] damping_width_um = {result.damping_width} is below the resistor's {RESISTOR_WIDTH_MIN:g} um")
    if result.capacitor_side > MIM_SIDE_MAX:
        raise DesignError(f"[stc] capacitor_side_um = {result.capacitor_side} is above the MIM capacitor's {MIM_SIDE_MAX:g} um")
    if result.hold_units <= result.sense_units:
        raise DesignError(f"[stc] hold_units = {result.hold_units} must exceed sense_units = {result.sense_units}, "
                          "or a fired output never releases")
    return result
