"""Fast path model"""

import bisect
import math
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import bench
from . import design as designs
from . import model, tables

ROOT = Path(__file__).resolve().parent.parent
LATENCY = ROOT / "tables/hldo_stc_latency.toml"
DRIVE = ROOT / "tables/hldo_ea_drive.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Limits of the cases, V, A and s
UNDERSHOOT = 0.250
PEAK = 1.98
OVERSHOOT = 0.180
SETTLE = 2e-6
LAST_STEP = 40e-9
JUDGED = 2e-6

# Controller and cells
UNITS = 30
STEP_UNITS = 4
QUIET_CYCLES = 7
RVG_ACTIVE_CYCLES = 15
RVG_REFIRE_CYCLES = 7
RVG_QUIET_CYCLES = 16
HOLD_SLOPE = 3.0
GATE_TIME = 0.15e-9
COMPARATOR_WINDOW = 0.005
CUT_CURRENT = 2e-3
SYNC_DEPTH = 2

# Time steps: the fine one while anything switches, the middle one while VOUT's slope nears a threshold,
# and the coarse one between
FINE = 10e-12
MIDDLE = 0.1e-9
COARSE = 2e-9
NEAR_THRESHOLD = 0.3
SETTLE_AFTER_ACTION = 3e-9


class FastPathError(Exception):
    pass


# Tables from transistor-level runs

@dataclass(frozen=True)
class Detector:
    """Threshold and latency of one direction of the STC at one corner, mV/ns and ns."""

    threshold: float
    overdrive: np.ndarray
    latency: np.ndarray
    release: float

    def delay(self, overdrive: float) -> float:
        """Latency at an overdrive, flat beyond the measured ends."""
        return float(np.interp(overdrive, self.overdrive, self.latency))

    def scaled(self, factor: float) -> "Detector":
        """The same detector with its latency and release times multiplied by factor."""
        if not (math.isfinite(factor) and factor > 0):
            raise FastPathError(f"a detector's time scale must be positive, got {factor!r}")
        return Detector(self.threshold, self.overdrive, self.latency * factor, self.release * factor)


def _array(section: dict, key: str, where: str) -> np.ndarray:
    values = section.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise FastPathError(f"{where}: {key} must be a list of at least two numbers")
    try:
        result = np.array([float(item) for item in values])
    except (TypeError, ValueError) as error:
        raise FastPathError(f"{where}: {key} holds a value that is not a number") from error
    if not np.all(np.isfinite(result)):
        raise FastPathError(f"{where}: {key} holds a value that is not finite")
    return result


def _positive(section: dict, key: str, where: str) -> float:
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FastPathError(f"{where}: {key} must be a positive number, got {value!r}")
    return float(value)


def _corner_sections(path: Path, what: str) -> dict:
    """The [corner.NAME] sections of a generated table."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FastPathError(f"cannot read the {what} {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise FastPathError(f"the {what} {path} is not TOML: {error}") from error
    corners = data.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise FastPathError(f"{path}: no [corner.NAME] sections")
    return corners


def detectors(path: Path = LATENCY) -> dict[str, dict[str, Detector]]:
    """The STC's falling and rising detectors at each corner of the latency table."""
    corners = _corner_sections(path, "latency table")
    result = {}
    for name, section in corners.items():
        where = f"{path} [corner.{name}]"
        found = {}
        for direction in ("falling", "rising"):
            overdrive = _array(section, f"{direction}_overdrive_mv_ns", where)
            latency = _array(section, f"{direction}_latency_ns", where)
            if len(overdrive) != len(latency):
                raise FastPathError(f"{where}: {direction} overdrive and latency lists differ in length")
            if np.any(np.diff(overdrive) <= 0) or overdrive[0] <= 0:
                raise FastPathError(f"{where}: {direction}_overdrive_mv_ns must rise from above 0")
            if np.any(latency <= 0):
                raise FastPathError(f"{where}: {direction}_latency_ns must be positive")
            found[direction] = Detector(
                threshold=_positive(section, f"{direction}_threshold_mv_ns", where),
                overdrive=overdrive,
                latency=latency,
                release=_positive(section, f"{direction}_release_ns", where),
            )
        result[name] = found
    return result


@dataclass(frozen=True)
class DriveCurve:
    """The amplifier's dead-band drive into V_GA against VFB - VREF, V and A."""

    offset: np.ndarray
    current: np.ndarray

    def at(self, offset: float) -> float:
        return float(np.interp(offset, self.offset, self.current))


def drive_curves(path: Path = DRIVE) -> dict[str, DriveCurve]:
    """The drive's current at MPA's light point, for each corner of the drive study's table."""
    corners = _corner_sections(path, "drive table")
    result = {}
    for name, section in corners.items():
        where = f"{path} [corner.{name}]"
        offset = _array(section, "offset_mv", where)
        current = _array(section, "drive_light_ua", where)
        if len(offset) != len(current):
            raise FastPathError(f"{where}: offset_mv and drive_light_ua differ in length")
        if np.any(np.diff(offset) <= 0):
            raise FastPathError(f"{where}: offset_mv must rise")
        result[name] = DriveCurve(offset * 1e-3, current * 1e-6)
    return result


# Settings that the model sizes

@dataclass(frozen=True)
class Window:
    low: float
    high: float

    def __post_init__(self):
        if not (math.isfinite(self.low) and math.isfinite(self.high)) or not 0 < self.low <= self.high:
            raise FastPathError(f"a window must have 0 < low <= high, got {self.low!r} to {self.high!r}")

    def end(self, which: str) -> float:
        if which == "middle":
            return 0.5 * (self.low + self.high)
        return self.low if which == "low" else self.high


# The controller is timed at 4.0 ns, so no oscillator period may be shorter
CLOCK_FLOOR = 4.0e-9


@dataclass(frozen=True)
class Setting:
    """Step current per +4 (A), step period (s), threshold (mV/ns), oscillator period (s), hldo_cout (F),
    counter width, reversals that end the exception for unabsorbed steps, and the cut's level (A)."""

    step: Window
    period: Window
    threshold: Window
    clock: Window
    cout: float
    width: int
    reversals: int
    fine_after: int
    cut_level: float
    residual: float

    def __post_init__(self):
        if (self.width < 1 or self.reversals < 1 or self.fine_after < 1 or self.cout < 0 or self.cut_level <= 0
                or self.residual < 0):
            raise FastPathError(f"a setting needs width and reversals of at least 1, cout >= 0 and a positive cut level: {self}")
        if self.clock.low < CLOCK_FLOOR * (1 - 1e-9):
            raise FastPathError(f"the oscillator period {self.clock.low * 1e9:g} ns is below the controller's 4.0 ns")


KEYS = ("step_ma", "period_ns", "threshold_mv_ns", "clock_ns", "cout_pf", "counter_bits", "reversals",
        "fine_after_reversals", "cut_level_ma", "residual_ma")


def setting(data: dict) -> Setting:
    """The [fastpath] table of a design file."""
    section = data.get("fastpath")
    if not isinstance(section, dict):
        raise designs.DesignError("design has no [fastpath] table")

    def pair(key, scale):
        values = section.get(key)
        if not isinstance(values, list) or len(values) != 2:
            raise designs.DesignError(f"[fastpath] {key} must be a pair [low, high]")
        try:
            return Window(float(values[0]) * scale, float(values[1]) * scale)
        except (TypeError, ValueError, FastPathError) as error:
            raise designs.DesignError(f"[fastpath] {key}: {error}") from error

    try:
        return Setting(
            step=pair("step_ma", 1e-3),
            period=pair("period_ns", 1e-9),
            threshold=pair("threshold_mv_ns", 1.0),
            clock=pair("clock_ns", 1e-9),
            cout=designs.number(section, "cout_pf", "fastpath") * 1e-12,
            width=designs.number(section, "counter_bits", "fastpath", int),
            reversals=designs.number(section, "reversals", "fastpath", int),
            fine_after=designs.number(section, "fine_after_reversals", "fastpath", int),
            cut_level=designs.number(section, "cut_level_ma", "fastpath") * 1e-3,
            residual=designs.number(section, "residual_ma", "fastpath", low=-1e-300) * 1e-3,
        )
    except FastPathError as error:
        raise designs.DesignError(f"[fastpath]: {error}") from error


# Ends of the spreads: every spread at its slow side, every one at its fast side, or the STC as measured
# with the step current, period and clock in the middle of their windows
ENDS = {
    "slow": {"step": "low", "period": "high", "threshold": "high", "clock": "high"},
    "fast": {"step": "high", "period": "low", "threshold": "low", "clock": "low"},
    "cell": {"step": "middle", "period": "middle", "threshold": "cell", "clock": "middle"},
}


# Cases

@dataclass(frozen=True)
class Case:
    name: str
    points: tuple            # load (time s, current A) corners of a piecewise linear load
    count: int = 0            # units on at the start when MPA starts at the load's rest
    mpa: str = "load"         # MPA's start: the load less the units ("load"), or the count that puts it nearest I_lo or I_hi
    end: float = 3.02e-6
    event: float = 20e-9

    def __post_init__(self):
        if self.mpa not in ("load", "i_lo", "i_hi"):
            raise FastPathError(f"case {self.name}: MPA starts at the load, i_lo or i_hi, not {self.mpa!r}")


def cases() -> dict[str, Case]:
    """The cases every setting must pass."""
    walk = 20e-3
    return {
        "undershoot": Case("undershoot", ((0, 0.1e-3), (20e-9, 0.1e-3), (30e-9, 50e-3))),
        "light": Case("light", ((0, 0.1e-3), (20e-9, 0.1e-3), (21e-9, 5e-3))),
        "release_lo": Case("release_lo", ((0, 50e-3), (20e-9, 50e-3), (30e-9, 0.1e-3)), mpa="i_lo"),
        "release_hi": Case("release_hi", ((0, 50e-3), (20e-9, 50e-3), (30e-9, 0.1e-3)), mpa="i_hi"),
        "slow_release": Case("slow_release", ((0, 0.1e-3), (20e-9, 0.1e-3), (10.02e-6, 50e-3), (10.5e-6, 50e-3),
                                               (10.51e-6, 0.1e-3)), end=13.5e-6, event=10.5e-6),
        "walk_step": Case("walk_step", ((0, walk), (40e-9, walk), (50e-9, 50e-3)), event=40e-9, end=3.04e-6),
    }


def start_count(case: Case, load: float, rest: float, unit: float, window: tuple[float, float]) -> int:
    """Units on at the start: the case's count, or the count that leaves MPA nearest I_lo from above or I_hi from below."""
    if case.mpa == "load":
        return case.count
    i_lo, i_hi = window
    if case.mpa == "i_lo":
        count = math.floor((load + rest - i_lo) / unit + 1e-9)
    else:
        count = math.ceil((load + rest - i_hi) / unit - 1e-9)
    return min(max(count, 0), UNITS)


# The linear network of the amplifier

NODES = model.NODES
NONLINEAR = ("gmp", "ro", "gm2")


def network(e: model.Elements, cout_change: float):
    """Conductance and capacitance of the closed loop without MPA and the class-A stage's output."""
    index = {node: number for number, node in enumerate(NODES)}
    size = len(NODES)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for item in model.branches(e, closed=True):
        if item.name in NONLINEAR:
            continue
        value = item.value + (cout_change if item.name == "co" else 0.0)
        if item.kind == "R":
            model._stamp(conductance, index, item.node, item.other, 1 / value)
        elif item.kind == "C":
            model._stamp(capacitance, index, item.node, item.other, value)
        else:
            conductance[index[item.node], index[item.other]] -= value

    # Give a node without capacitance a small one, so that every node has a state
    for number in range(size):
        if capacitance[number, number] <= 0:
            capacitance[number, number] = 1e-15
    return conductance, capacitance


# Devices at a corner and supply

@dataclass
class Devices:
    vin: float
    vout: float
    vga: np.ndarray           # grid of V_GA
    vouts: np.ndarray         # grid of VOUT
    mpa: np.ndarray           # MPA's current on the grid, [vout, vga]
    unit: np.ndarray          # one unit's current at V_ON against the VOUT grid, for 1 A at VOUT nominal

    def __post_init__(self):
        # Plain lists, because the time step reads single points many times
        self._vga = [float(value) for value in self.vga]
        self._vouts = [float(value) for value in self.vouts]
        self._mpa = [[float(value) for value in row] for row in self.mpa]
        self._unit = [float(value) for value in self.unit]

    def mpa_current(self, vga: float, vout: float) -> tuple[float, float, float]:
        """MPA's current and its slopes against V_GA and VOUT."""
        gates, outputs, m = self._vga, self._vouts, self._mpa
        i = min(max(bisect.bisect_left(gates, vga) - 1, 0), len(gates) - 2)
        j = min(max(bisect.bisect_left(outputs, vout) - 1, 0), len(outputs) - 2)
        width, height = gates[i + 1] - gates[i], outputs[j + 1] - outputs[j]
        a = min(max((vga - gates[i]) / width, 0.0), 1.0)
        b = min(max((vout - outputs[j]) / height, 0.0), 1.0)
        row, above = m[j], m[j + 1]
        low = row[i] + a * (row[i + 1] - row[i])
        high = above[i] + a * (above[i + 1] - above[i])
        current = low + b * (high - low)
        slope_ga = ((1 - b) * (row[i + 1] - row[i]) + b * (above[i + 1] - above[i])) / width
        slope_out = (high - low) / height
        return current, slope_ga, slope_out

    def vga_for(self, current: float, vout: float) -> float:
        """V_GA at which MPA carries a current, held to the grid."""
        low, high = float(self.vga[0]), float(self.vga[-1])
        for _ in range(50):
            middle = 0.5 * (low + high)
            if self.mpa_current(middle, vout)[0] > current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def unit_ratio(self, vout: float) -> float:
        outputs, unit = self._vouts, self._unit
        j = min(max(bisect.bisect_left(outputs, vout) - 1, 0), len(outputs) - 2)
        share = min(max((vout - outputs[j]) / (outputs[j + 1] - outputs[j]), 0.0), 1.0)
        return unit[j] + share * (unit[j + 1] - unit[j])


_devices: dict = {}


def devices(data: dict, corner: model.Corner, folder: Path = tables.TABLES) -> Devices:
    """MPA and a unit at V_ON from the pfet tables, at the corner's process, temperature and supply."""
    array = designs.pass_array(data)
    vout = model.loop(data).vout
    vin = corner.vdd
    key = (corner.name, vin, array, vout, str(Path(folder).resolve()))
    if key in _devices:
        return _devices[key]
    pfet = model._table("pfet", corner.name, folder)
    scale = array.mpa_width / pfet.width
    vga = np.linspace(vin - 2.5, vin - 0.3, 221)
    vouts = np.linspace(1.2, min(2.6, vin - 0.2), 29)
    gates, outputs = np.meshgrid(vga, vouts)
    grid = np.asarray(model.lookup.value(pfet, "id", array.length, vin - gates, vin - outputs)) * scale

    # A unit at V_ON: its current against VOUT, relative to the nominal VOUT
    unit_scale = array.unit_width / pfet.width
    on = model.lookup.vgs_for_id(pfet, 2.5e-3 / unit_scale, array.length, vin - vout)
    unit = np.asarray(model.lookup.value(pfet, "id", array.length, on, vin - vouts))
    unit = unit / float(np.interp(vout, vouts, unit))
    found = Devices(vin, vout, vga, vouts, grid, unit)
    _devices[key] = found
    return found


def compensated(mpa: float, change: float, cut_level: float) -> float:
    """MPA's current after a compensator pulse that moves it by change.

    cdn adds to MPA's current. cup takes from it, but stops at the cut's
    level and never raises a current that is already below it.
    """
    if change >= 0:
        return mpa + change
    return max(mpa + change, min(mpa, cut_level))


# State of the digital parts

@dataclass
class Unit:
    valid: bool = False
    value: bool = False
    bank: int = 0


@dataclass
class Trace:
    time: list = field(default_factory=list)
    vout: list = field(default_factory=list)
    vga: list = field(default_factory=list)
    mpa: list = field(default_factory=list)
    units: list = field(default_factory=list)
    load: list = field(default_factory=list)
    steps_up: list = field(default_factory=list)
    steps_dn: list = field(default_factory=list)


@dataclass(frozen=True)
class Outcome:
    case: str
    corner: str
    vdd: float
    end: str
    undershoot: float
    peak: float
    overshoot: float
    settle: float
    settled: bool
    last_step: float
    steps: int
    largest_bank: int
    overflow: bool
    vga_peak_over_off: float
    cuts: int
    empty_rounds: int
    start_mpa: float
    start_count: int
    clock: float
    capacitance: float
    failures: tuple


def judge(case: Case, corner: str, end: str, time, vout, vout0: float, steps: list[float], largest_bank: int,
          width: int, overflow: bool, vga_over: float, **more) -> Outcome:
    """Figures and failed limits of one run, from VOUT at every time step.

    Undershoot and peak count over the whole run. Settling is judged as in
    the load bench: from the event until VOUT stays within 1 % of 1.8 V
    around the level it settles to, which the last fifth of the run must
    hold flat.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(time) != len(vout) or len(time) < 2 or not np.all(np.isfinite(vout)):
        raise FastPathError(f"{case.name} at {corner}: the run left no usable VOUT record")
    if time[-1] <= case.event:
        raise FastPathError(f"{case.name} at {corner}: the run ends before its event")
    undershoot = vout0 - float(vout.min())
    peak = float(vout.max())
    overshoot = peak - vout0
    band = bench.STEP_BAND * bench.TARGET
    final = bench.settled_level(time, vout, case.event, band)
    if final is None:
        settle, settled = float(time[-1] - case.event), False
    else:
        found = bench.settling(time, vout, case.event, final, band)
        settle, settled = found.seconds, found.settled
    late = [t - case.event for t in steps if t >= case.event]
    last_step = max(late) if late else 0.0
    failures = []
    if time[-1] - case.event < JUDGED:
        failures.append(f"judged over {(time[-1] - case.event) * 1e6:.2f} us, less than 2 us")
    if undershoot > UNDERSHOOT:
        failures.append(f"undershoot {undershoot * 1e3:.1f} mV > {UNDERSHOOT * 1e3:.0f} mV")
    if peak > PEAK:
        failures.append(f"peak {peak:.4f} V > {PEAK:.2f} V")
    if overshoot > OVERSHOOT:
        failures.append(f"overshoot {overshoot * 1e3:.1f} mV > {OVERSHOOT * 1e3:.0f} mV")
    if not settled:
        failures.append(f"not settled {settle * 1e6:.2f} us after the event")
    elif settle > SETTLE:
        failures.append(f"settling {settle * 1e6:.2f} us > 2 us")
    if last_step > LAST_STEP:
        failures.append(f"step at {last_step * 1e9:.1f} ns > 40 ns after the event")
    if overflow:
        failures.append(f"a bank reached {2 ** width - 1} steps, its {width}-bit counter's top")
    if vga_over > 0:
        failures.append(f"V_GA {vga_over * 1e3:.1f} mV above V_OFF")
    values = {"vdd": 0.0, "cuts": 0, "empty_rounds": 0, "start_mpa": 0.0, "start_count": 0, "clock": 0.0,
              "capacitance": 0.0, **more}
    return Outcome(case.name, corner, values["vdd"], end, undershoot, peak, overshoot, settle, settled, last_step,
                   len(steps), largest_bank, overflow, vga_over, values["cuts"], values["empty_rounds"],
                   values["start_mpa"], values["start_count"], values["clock"], values["capacitance"], tuple(failures))


# The time-step model

@dataclass
class Inputs:
    """What one run needs beside the setting; corner.vdd is the run's supply."""

    data: dict
    corner: model.Corner
    detector: dict[str, Detector]
    drive: DriveCurve
    folder: Path = tables.TABLES
    work: Path = ROOT / "build/model"


def load_current(points: tuple, time: float) -> float:
    if time <= points[0][0]:
        return float(points[0][1])
    for (start, low), (stop, high) in zip(points, points[1:]):
        if time <= stop:
            return float(low + (high - low) * (time - start) / (stop - start)) if stop > start else float(high)
    return float(points[-1][1])


def _ramps(points: tuple) -> list[tuple[float, float]]:
    """Spans of the load in which it changes."""
    return [(a[0], b[0]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def simulate(case: Case, inputs: Inputs, chosen: Setting, end: str, trace_every: float = 0.0):
    """Run one case at one end of the spreads and return its outcome and trace.

    The trace is thinned to trace_every for plots; the judged figures come
    from every time step.
    """
    sides = ENDS[end]
    step_current = chosen.step.end(sides["step"])
    period = chosen.period.end(sides["period"])
    clock = chosen.clock.end(sides["clock"])
    unit = step_current / STEP_UNITS
    falling, rising = inputs.detector["falling"], inputs.detector["rising"]
    if sides["threshold"] == "cell":
        thresholds = {"falling": falling.threshold, "rising": rising.threshold}
    else:
        level = chosen.threshold.end(sides["threshold"])
        thresholds = {"falling": level, "rising": level}

    sizing = model.loop(inputs.data)
    i_lo, i_hi = sizing.i_lo, sizing.i_hi
    start_load = load_current(case.points, 0.0)
    corner = inputs.corner
    point = model.operating_point(inputs.data, corner.name, start_load, folder=inputs.folder,
                                  work=inputs.work, units=False, vdd=corner.vdd)
    # hldo_cout is sized at tt and tracks the drawn capacitor's spread at the other corners
    design_cout = model.passives(sizing, corner, inputs.work)["cout"]
    typical_cout = model.passives(sizing, model.corners()["tt"], inputs.work)["cout"]
    conductance, capacitance = network(point.elements, chosen.cout * design_cout / typical_cout - design_cout)
    gate = devices(inputs.data, corner, inputs.folder)
    index = {node: number for number, node in enumerate(NODES)}
    out, ga, fb, v1 = index["out"], index["ga"], index["fb"], index["v1"]
    vout0 = gate.vout
    bleeder = point.biases["bleeder"].current if "bleeder" in point.biases else 0.0

    # Operating point: MPA carries the load less the units, plus the divider and bleeder
    divider = vout0 / (point.elements.r1 + point.elements.r2)
    count = start_count(case, start_load, divider + bleeder, unit, (i_lo, i_hi))
    initial_count = count
    start_mpa = start_load + divider + bleeder - count * unit
    if start_mpa <= 0:
        raise FastPathError(f"{case.name}: {count} units of {unit * 1e3:.2f} mA exceed the load")
    vga0 = gate.vga_for(start_mpa, vout0)
    v_off = gate.vga_for(chosen.cut_level, vout0)
    gm2 = point.elements.gm2
    second_limit = point.biases["second_load"].current

    # A charge into V_GA moves every node by this column, per volt at V_GA
    pulse = np.linalg.solve(capacitance, np.eye(len(NODES))[ga])
    pulse = pulse / pulse[ga]

    # States
    inverses: dict = {}
    x = np.zeros(len(NODES))
    units = [Unit() for _ in range(UNITS)]
    gates = np.zeros(UNITS)
    wanted = np.zeros(UNITS)
    banks = [[0, 0], [0, 0]]
    bank = 0
    full = 2 ** chosen.width - 1
    overflow = False
    largest_bank = 0
    progress = {"falling": 0.0, "rising": 0.0}
    output = {"falling": False, "rising": False}
    below_hold = {"falling": 0.0, "rising": 0.0}
    last_step = {"up": -1.0, "dn": -1.0}
    step_times: list[float] = []
    cut_until = -1.0
    cuts = 0
    reversals = 0
    last_direction = None

    # Controller states
    clock_on = False
    next_edge = math.inf
    sync = [False, False]
    blank = 0
    phase = 0                # 0 idle, 1 bank toggled, 2 committed
    frozen = 0
    empty_rounds = 0
    rvg = enb = True
    rvg_quiet = 0
    active_cycles = 0
    since_stc = math.inf
    vcmp_last = None
    arm_hold = {"up": 0, "dn": 0}
    cycles_since_action = 0
    vga_over = 0.0

    def refresh():
        for k in range(UNITS):
            state = units[k]
            wanted[k] = 1.0 if (state.value if state.valid else k < count) else 0.0

    def is_on(k):
        state = units[k]
        return state.value if state.valid else k < count

    refresh()
    gates[:] = wanted
    total = float(gates.sum())
    net_step = chosen.residual
    ramps = _ramps(case.points)
    upcoming = sorted(p[0] for p in case.points)
    near = min(thresholds.values())

    trace = Trace()
    times, vouts = [0.0], [vout0]
    time = 0.0
    vout_last = vout0
    slope = 0.0
    next_trace = 0.0
    fine_until = 0.0

    while time < case.end - 1e-15:
        vout = vout0 + x[out]
        vga = vga0 + x[ga]
        vfb_error = x[fb]
        load = load_current(case.points, time)

        # Step size
        while upcoming and upcoming[0] <= time + 1e-15:
            upcoming.pop(0)
        loading = any(a - 1e-15 <= time < b for a, b in ramps)
        moving = bool(np.any(np.abs(wanted - gates) > 1e-9))
        busy = (loading or time < fine_until or time < cut_until or output["falling"] or output["rising"]
                or progress["falling"] > 0 or progress["rising"] > 0 or np.any(np.abs(wanted - gates) > 1e-3))
        if busy:
            dt = FINE
        elif abs(slope) > NEAR_THRESHOLD * near:
            dt = MIDDLE
        else:
            dt = COARSE
        if clock_on:
            dt = min(dt, max(next_edge - time, 1e-13))
        if upcoming:
            dt = min(dt, upcoming[0] - time)
        dt = min(dt, case.end - time)

        # Pass devices and units
        if moving:
            gates += (wanted - gates) * (1 - math.exp(-dt / GATE_TIME))
            total = float(gates.sum())
        ratio = gate.unit_ratio(vout)
        units_current = total * unit * ratio
        mpa, slope_ga, slope_out = gate.mpa_current(vga, vout)

        # Injections into the network's nodes: MPA and units feed VOUT, the load, the divider's rest and the bleeder leave it
        injection = np.zeros(len(NODES))
        injection[out] = mpa + units_current - load - divider - bleeder
        second = max(-second_limit, min(second_limit, -gm2 * x[v1]))
        injection[ga] += second + inputs.drive.at(vfb_error)

        # Implicit step with MPA linearised at the present point: the network's inverse at this step size,
        # updated for MPA's row, which holds the only changing entries
        inverse = inverses.get(dt)
        if inverse is None:
            inverse = inverses[dt] = np.linalg.inv(capacitance / dt + conductance)
        row = np.zeros(len(NODES))
        row[ga], row[out] = slope_ga, slope_out
        right = capacitance @ x / dt + injection
        right[out] -= row @ x
        base = inverse @ right
        column = inverse[:, out]
        gain = 1.0 / (1.0 - row @ column)
        x_new = base + column * (gain * (row @ base))

        # The cut lifts V_GA towards V_OFF and stops there, so its current is cut short in the step that reaches it
        if time < cut_until:
            reach = inverse[:, ga] + column * (gain * (row @ inverse[:, ga]))
            room = v_off - (vga0 + x_new[ga])
            injected = min(CUT_CURRENT, max(0.0, room / reach[ga]))
            if injected > 0:
                x_new = x_new + injected * reach
                vga_over = max(vga_over, vga0 + x_new[ga] - v_off)
        x = x_new
        time += dt

        # Detector, mV/ns
        vout_new = vout0 + x[out]
        slope = (vout_new - vout_last) / dt * 1e-6
        vout_last = vout_new
        times.append(time)
        vouts.append(vout_new)
        for direction, sign, detector in (("falling", -1.0, falling), ("rising", 1.0, rising)):
            overdrive = sign * slope - thresholds[direction]
            if not output[direction]:
                if overdrive > 0:
                    progress[direction] += dt * 1e9 / detector.delay(overdrive)
                    if progress[direction] >= 1.0:
                        output[direction] = True
                        progress[direction] = 0.0
                        below_hold[direction] = 0.0
                else:
                    progress[direction] = 0.0
            elif sign * slope < HOLD_SLOPE:
                below_hold[direction] += dt
                if below_hold[direction] * 1e9 >= detector.release:
                    output[direction] = False
            else:
                below_hold[direction] = 0.0

        # Sequencer
        unabsorbed_up = banks[0][0] + banks[1][0] > 0
        unabsorbed_dn = banks[0][1] + banks[1][1] > 0
        arm_up = rvg and count < UNITS and arm_hold["up"] == 0
        arm_dn = rvg and count > 0 and arm_hold["dn"] == 0
        exception = reversals < chosen.reversals
        below = vfb_error < 0
        for direction, fires, level_ok, armed, other in (
            ("up", output["falling"], below, arm_up, unabsorbed_dn),
            ("dn", output["rising"], not below, arm_dn, unabsorbed_up),
        ):
            if not (fires and level_ok and (armed or (other and exception))):
                continue
            if last_step[direction] >= 0 and time - last_step[direction] < period:
                continue
            column = 0 if direction == "up" else 1
            size = 1 if reversals >= chosen.fine_after else STEP_UNITS
            if banks[bank][column] + size > full:
                overflow = True
                last_step[direction] = time
                continue
            states = [is_on(k) for k in range(UNITS)]
            if direction == "up":
                moved = [k for k in range(UNITS) if not states[k]][:size]
            else:
                moved = [k for k in reversed(range(UNITS)) if states[k]][:size]
            last_step[direction] = time
            if not moved:
                if direction == "dn":
                    cut_until = time + period
                    cuts += 1
                continue
            for k in moved:
                units[k] = Unit(True, direction == "up", bank)
            refresh()
            banks[bank][column] += len(moved)
            largest_bank = max(largest_bank, banks[bank][column])
            step_times.append(time)
            (trace.steps_up if direction == "up" else trace.steps_dn).append(time)
            if last_direction and last_direction != direction:
                reversals += 1
            last_direction = direction
            if not clock_on:
                clock_on, next_edge = True, time + clock
        for direction in ("up", "dn"):
            if last_step[direction] >= 0 and not (output["falling" if direction == "up" else "rising"]):
                last_step[direction] = -1.0

        # Oscillator enable from raw inputs that can act
        forced = any(banks[0]) or any(banks[1])
        cmpl = vfb_error < -COMPARATOR_WINDOW
        cmph = vfb_error > COMPARATOR_WINDOW
        eal = mpa > i_hi
        eah = mpa < i_lo
        can_act = forced or ((cmpl or eal) and count < UNITS) or ((output["rising"] or cmph or eah) and count > 0)
        if not clock_on and can_act:
            clock_on, next_edge = True, time + clock

        # Controller edge; the synchroniser still shows the forced flag for two edges after a clear, so those are ignored
        if clock_on and time >= next_edge - 1e-15:
            next_edge = time + clock
            seen = sync[1] and blank == 0
            blank = max(0, blank - 1)
            sync = [forced, sync[0]]
            stc = output["falling"] or output["rising"]
            acted = False
            arm_hold = {"up": 0, "dn": 0}
            if phase == 0 and seen:
                frozen, bank, phase = bank, 1 - bank, 1
                acted = True
            elif phase == 1:
                up, dn = banks[frozen]
                if up == 0 and dn == 0:
                    empty_rounds += 1
                count = max(0, min(UNITS, count + up - dn))
                refresh()
                phase, acted = 2, True
            elif phase == 2:
                for k in range(UNITS):
                    if units[k].valid and units[k].bank == frozen:
                        units[k] = Unit()
                refresh()
                banks[frozen] = [0, 0]
                phase, acted = 0, True
                blank = SYNC_DEPTH
            elif not seen:
                plus = (cmpl and enb or eal and not cmph) and not eah and count < UNITS
                minus = (cmph and enb or eah and not cmpl) and not eal and count > 0
                change = 0.0
                if plus:
                    count += 1
                    change = -(unit * ratio - net_step)
                    arm_hold["dn"] = 1
                elif minus:
                    count -= 1
                    change = unit * ratio - net_step
                    arm_hold["up"] = 1
                if plus or minus:
                    refresh()
                    target = compensated(mpa, change, chosen.cut_level)
                    x = x + (gate.vga_for(target, vout_new) - (vga0 + x[ga])) * pulse
                    fine_until = time + SETTLE_AFTER_ACTION
                    acted = True

            # Hold-off of the STC
            if stc:
                active_cycles += 1
                if active_cycles > RVG_ACTIVE_CYCLES or (since_stc < RVG_REFIRE_CYCLES and since_stc > 0):
                    rvg = False
                since_stc = 0
            else:
                if active_cycles:
                    since_stc = 1
                elif since_stc < math.inf:
                    since_stc += 1
                active_cycles = 0
            vcmp = below
            if not rvg and vcmp_last is not None and vcmp != vcmp_last:
                enb = False
            vcmp_last = vcmp
            if not rvg:
                rvg_quiet = 0 if stc or forced else rvg_quiet + 1
                if rvg_quiet >= RVG_QUIET_CYCLES:
                    rvg = enb = True

            # Run and the oscillator's stop
            cycles_since_action = 0 if (acted or stc or forced) else cycles_since_action + 1
            run = (not rvg) or (not enb) or forced or phase != 0 or cycles_since_action < QUIET_CYCLES
            if not run and not can_act:
                clock_on, next_edge = False, math.inf
                reversals, last_direction = 0, None

        # Record for plots
        if time >= next_trace:
            trace.time.append(time)
            trace.vout.append(vout_new)
            trace.vga.append(vga0 + x[ga])
            trace.mpa.append(mpa)
            trace.units.append(total * unit * ratio)
            trace.load.append(load)
            next_trace = time + trace_every

    outcome = judge(case, corner.name, end, times, vouts, vout0, step_times, largest_bank, chosen.width, overflow,
                    vga_over, vdd=corner.vdd, cuts=cuts, empty_rounds=empty_rounds, start_mpa=start_mpa,
                    start_count=initial_count, clock=clock, capacitance=float(capacitance[out, out]))
    return outcome, trace


# Runs over corners, supplies, cases and ends

@dataclass(frozen=True)
class Run:
    case: str
    corner: str
    vdd: float
    end: str

    def label(self) -> str:
        return f"{self.case} at {self.corner}, {self.vdd:g} V, {self.end} end"


SUPPLY_RANGE = (3.0, 3.6)


def supplies(corner: model.Corner) -> tuple[float, ...]:
    """VIN 3.0 and 3.6 V, except at a corner whose specification fixes one end of the range."""
    for end in SUPPLY_RANGE:
        if math.isclose(corner.vdd, end):
            return (end,)
    return SUPPLY_RANGE


def plan(corner_names, case_names, end_names, known: dict[str, model.Corner]) -> list[Run]:
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise FastPathError(f"no corner {', '.join(unknown)}; the tables hold {', '.join(known)}")
    every = cases()
    missing = [name for name in case_names if name not in every]
    if missing:
        raise FastPathError(f"no case {', '.join(missing)}; the cases are {', '.join(every)}")
    wrong = [name for name in end_names if name not in ENDS]
    if wrong:
        raise FastPathError(f"no end {', '.join(wrong)}; the ends are {', '.join(ENDS)}")
    return [Run(case, name, vdd, end) for name in corner_names for vdd in supplies(known[name])
            for case in case_names for end in end_names]


def _one(job) -> Outcome:
    data, values, run, latency, work, horizon, scale = job
    chosen = setting({"fastpath": values})
    corner = replace(model.corners()[run.corner], vdd=run.vdd)
    found = detectors(latency)
    if run.corner not in found:
        raise FastPathError(f"the latency table {latency} has no corner {run.corner}")
    found = {name: {side: detector.scaled(scale) for side, detector in pair.items()} for name, pair in found.items()}
    drives = drive_curves()
    if run.corner not in drives:
        raise FastPathError(f"the drive table has no corner {run.corner}")
    inputs = Inputs(data, corner, found[run.corner], drives[run.corner],
                    work=Path(work) / f"{run.corner}_{run.vdd:g}_{run.case}_{run.end}")
    case = cases()[run.case]
    if horizon:
        case = replace(case, end=case.event + horizon)
    outcome, _ = simulate(case, inputs, chosen, run.end)
    return outcome


def evaluate(data: dict, values: dict, runs: list[Run], latency: Path, work: Path, jobs: int = 1,
             report=print, horizon: float = 0.0, scale: float = 1.0) -> list[Outcome]:
    """Every run of one setting, each in its own run folder, with a line as each ends.

    A horizon ends each run that long after its event, for a screening that
    judges only the fast figures. scale multiplies the detector's latency and
    release times, for a study of the detector that the cases need."""
    tasks = [(data, values, run, latency, work, horizon, scale) for run in runs]
    outcomes = []
    if jobs <= 1:
        results = map(_one, tasks)
    else:
        pool = ProcessPoolExecutor(jobs)
        results = pool.map(_one, tasks)
    try:
        for number, (run, outcome) in enumerate(zip(runs, results), 1):
            outcomes.append(outcome)
            report(f"fastpath: {number}/{len(runs)} {run.label()}: {line(outcome)}")
    finally:
        if jobs > 1:
            pool.shutdown(cancel_futures=True)
    return outcomes


def line(outcome: Outcome) -> str:
    figures = (f"undershoot {outcome.undershoot * 1e3:.1f} mV, peak {outcome.peak:.3f} V, "
               f"settling {outcome.settle * 1e6:.2f} us{'' if outcome.settled else ' (not settled)'}, "
               f"last step {outcome.last_step * 1e9:.1f} ns, largest bank {outcome.largest_bank}")
    return f"{figures}: " + ("pass" if not outcome.failures else "FAIL " + "; ".join(outcome.failures))


# Worst runs: the sense says whether a figure's worst is its greatest or its least
FIGURES = {
    "undershoot": ("max", UNDERSHOOT),
    "peak": ("max", PEAK),
    "overshoot": ("max", OVERSHOOT),
    "settle": ("max", SETTLE),
    "last_step": ("max", LAST_STEP),
    "largest_bank": ("max", None),
}


def worst(outcomes: list[Outcome], figure: str) -> Outcome:
    if not outcomes:
        raise FastPathError("no runs to pick a worst from")
    sense, _ = FIGURES[figure]
    pick = max if sense == "max" else min
    return pick(outcomes, key=lambda outcome: getattr(outcome, figure))


def excess(outcomes: list[Outcome], figures=tuple(FIGURES)) -> float:
    """How far the worst figure passes its limit, as a share of the limit; negative while every one is inside."""
    shares = []
    for figure in figures:
        _, limit = FIGURES[figure]
        if limit is None:
            continue
        found = worst(outcomes, figure)
        base = bench.TARGET if figure == "peak" else 0.0
        shares.append((getattr(found, figure) - base) / (limit - base) - 1)
    return max(shares)


# Sweep of the settings

# hldo_cout stays at 150 pF, because 200 pF slowed the proportional loop's start-up at ff_cold past its
# 20 us (21.0 us on the schematic), which this model does not judge
SWEEP = {
    "step_ma": ([9.0, 12.0], [10.0, 13.0]),
    "period_ns": ([1.0, 1.1], [1.2, 1.3]),
    "threshold_mv_ns": ([8.0, 11.0], [10.0, 14.0]),
    "cout_pf": (150.0,),
}
FIXED = {"clock_ns": [4.0, 8.0], "counter_bits": 8, "reversals": 3, "fine_after_reversals": 1, "cut_level_ma": 0.01,
         "residual_ma": 1.0}
SCREEN = ("undershoot", "light", "release_lo")
FINALISTS = 2


def candidates() -> list[dict]:
    found = [dict(FIXED)]
    for key, options in SWEEP.items():
        found = [{**values, key: option} for values in found for option in options]
    return found


# What a screening judges: the figures that its short runs decide
FAST_FIGURES = ("undershoot", "peak", "overshoot", "last_step")
SCREEN_SPAN = 0.4e-6


def rank(outcomes: list[Outcome], figures=tuple(FIGURES)) -> tuple[int, float]:
    """Failed runs, then the worst excess past a limit, of the chosen figures."""
    failed = sum(1 for outcome in outcomes if any(past(outcome, figure) for figure in figures))
    return (failed, excess(outcomes, figures))


def past(outcome: Outcome, figure: str) -> bool:
    _, limit = FIGURES[figure]
    if figure == "settle":
        return not outcome.settled or outcome.settle > limit
    return limit is not None and getattr(outcome, figure) > limit


def counter_bits(outcomes: list[Outcome]) -> int:
    """The narrowest counter whose top holds the largest bank of every run."""
    return max(1, max(outcome.largest_bank for outcome in outcomes).bit_length())


@dataclass(frozen=True)
class Sizing:
    values: dict
    outcomes: list
    runs: list
    screened: int

    @property
    def unmet(self) -> list[tuple[Run, Outcome]]:
        return [(run, outcome) for run, outcome in zip(self.runs, self.outcomes) if outcome.failures]


def sweep(data: dict, runs: list[Run], latency: Path, work: Path, jobs: int = 1, report=print) -> Sizing:
    """Screen every candidate on the light, undershoot and release cases at tt, then run the best on every run."""
    known = model.corners()
    screen = plan(["tt"], list(SCREEN), ["slow", "fast"], known)
    screen = [run for run in screen if run.vdd == supplies(known["tt"])[0]]
    scores = []
    for number, values in enumerate(candidates(), 1):
        report(f"fastpath: candidate {number}/{len(candidates())}: {describe(values)}")
        outcomes = evaluate(data, values, screen, latency, work / f"screen_{number}", jobs, report, horizon=SCREEN_SPAN)
        scores.append((rank(outcomes, FAST_FIGURES), number, values))
    scores.sort(key=lambda item: (item[0], item[1]))
    best = None
    for score, number, values in scores[:FINALISTS]:
        report(f"fastpath: every run of candidate {number}: {describe(values)}")
        outcomes = evaluate(data, values, runs, latency, work / f"final_{number}", jobs, report)
        if best is None or rank(outcomes) < rank(best[1]):
            best = (values, outcomes)
    values, outcomes = best
    values = {**values, "counter_bits": counter_bits(outcomes)}
    return Sizing(values, outcomes, runs, len(scores))


def describe(values: dict) -> str:
    return ", ".join(f"{key} {value}" for key, value in values.items())


# The design file's generated table

MARK = "# Generated by cuyrail fastpath --sweep; rerun it rather than edit the [fastpath] tables below"


def _toml(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return f"{value:g}" if isinstance(value, float) else str(value)


def _shown(path: Path) -> str:
    """A path inside the project relative to its root, so that the written table holds no machine's folders."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def table(sizing: Sizing, latency: Path) -> str:
    lines = [MARK, "[fastpath]"]
    lines += [f"{key} = {_toml(sizing.values[key])}" for key in KEYS]
    lines.append(f"meets_every_case = {_toml(not sizing.unmet)}")
    lines.append(f"latency_table = {_toml(_shown(latency))}")
    lines.append(f"candidates = {sizing.screened}")
    lines += ["", "[fastpath.figures]"]
    for run, outcome in zip(sizing.runs, sizing.outcomes):
        figures = {
            "undershoot_mv": round(outcome.undershoot * 1e3, 1),
            "peak_v": round(outcome.peak, 4),
            "settle_us": round(outcome.settle * 1e6, 3),
            "settled": outcome.settled,
            "last_step_ns": round(outcome.last_step * 1e9, 1),
            "largest_bank": outcome.largest_bank,
            "failures": list(outcome.failures),
        }
        inner = ", ".join(f"{key} = {_toml(value)}" for key, value in figures.items())
        lines.append(f'"{run.case} {run.corner} {run.vdd:g} V {run.end}" = {{ {inner} }}')
    return "\n".join(lines) + "\n"


def _without_fastpath(text: str) -> str:
    """The design file's text without the mark and any [fastpath] tables, also when another step rewrote them."""
    kept, inside = [], False
    for line in text.splitlines():
        header = re.match(r"^\s*\[+\s*([^\]]+?)\s*\]+", line)
        if header:
            inside = header.group(1) == "fastpath" or header.group(1).startswith("fastpath.")
        if line.strip() == MARK or inside:
            continue
        kept.append(line)
    return "\n".join(kept).rstrip("\n") + "\n"


def write(path: Path, sizing: Sizing, latency: Path) -> None:
    """Put the [fastpath] tables at the end of the design file, in place of any earlier ones, and resize hldo_cout."""
    text = _without_fastpath(Path(path).read_text())
    data = tomllib.loads(text)
    cout = designs.output_capacitor(data)
    sizing_loop = model.loop(data)
    per_tile = model.passives(sizing_loop, model.corners()["tt"], ROOT / "build/model")["cout"] / cout.tiles
    tiles = max(1, round(sizing.values["cout_pf"] * 1e-12 / per_tile))
    text, found = re.subn(r"(?m)^(\[cout\][^\[]*?^tiles = )\d+", rf"\g<1>{tiles}", text)
    if found != 1:
        raise FastPathError(f"{path}: no tiles line in [cout] to resize")
    result = text + "\n" + table(sizing, latency)
    tomllib.loads(result)
    Path(path).write_text(result)


# Plots of single runs

def plot(run: Run, outcome: Outcome, trace: Trace, folder: Path) -> Path:
    """VOUT with the steps, V_GA, and the currents into VOUT of one run, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.array(trace.time) * 1e9
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(9, 8))
    axes[0].plot(time, trace.vout, color="black")
    for moment in trace.steps_up:
        axes[0].axvline(moment * 1e9, color="tab:green", linewidth=0.5)
    for moment in trace.steps_dn:
        axes[0].axvline(moment * 1e9, color="tab:red", linewidth=0.5)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title(f"{run.label()}: " + ("pass" if not outcome.failures else "; ".join(outcome.failures))[:110],
                      fontsize=8)
    axes[1].plot(time, trace.vga, color="tab:blue")
    axes[1].set_ylabel("V_GA (V)")
    for name, values in (("MPA", trace.mpa), ("units", trace.units), ("load", trace.load)):
        axes[2].plot(time, np.array(values) * 1e3, label=name)
    axes[2].set_ylabel("current (mA)")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{run.case}_{run.corner}_{run.vdd:g}V_{run.end}.png"
    figure.savefig(target, dpi=80)
    plt.close(figure)
    return target


def trace_run(data: dict, values: dict, run: Run, latency: Path, work: Path, every: float = 0.1e-9,
              scale: float = 1.0):
    """One run with its trace, for a plot."""
    chosen = setting({"fastpath": values})
    corner = replace(model.corners()[run.corner], vdd=run.vdd)
    found = {side: detector.scaled(scale) for side, detector in detectors(latency)[run.corner].items()}
    inputs = Inputs(data, corner, found, drive_curves()[run.corner],
                    work=Path(work) / f"plot_{run.corner}_{run.vdd:g}_{run.case}_{run.end}")
    return simulate(cases()[run.case], inputs, chosen, run.end, trace_every=every)
