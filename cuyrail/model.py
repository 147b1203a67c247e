"""Equation model of the proportional loop"""

import math
import re
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
import scipy.linalg

from . import design as designs
from . import lookup, spice, tables
from .tables import TableError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/hldo.limits.toml"
SIGNOFF = ROOT / "signoff/hldo.toml"
BOLTZMANN = 1.380649e-23

# Band of the noise row and the sweep of the loop gain, Hz
NOISE_BAND = (10.0, 1e5)
SWEEP = (1e-4, 1e11)
POINTS_PER_DECADE = 100


class ModelError(Exception):
    pass


# Small-signal elements

@dataclass(frozen=True)
class Elements:
    """Lumped elements of the loop, SI units.

    ro is the pass devices' own output resistance. The divider is a
    separate element, so the resistance at VOUT in eq. (2) is ro in
    parallel with r1 + r2. ci1 is the input pair's capacitance without
    its gate-drain part, which is cgd1 from VFB to the first stage's
    output. cgdp is MPA's gate-drain capacitance. gm3_out is the
    transconductance from VOUT into the current buffer's node, Gm3/2 in
    the reference, and stands at that value when left at 0.
    """

    gm1: float
    ro1: float
    co1: float
    ci1: float
    cgd1: float
    gm2: float
    ro2: float
    co2: float
    gmp: float
    ro: float
    co: float
    cgdp: float
    gm3: float
    ro3: float
    co3: float
    cm1: float
    cm2: float
    cm3: float
    gm4: float
    ro4: float
    r1: float
    r2: float
    gm3_out: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"element {item.name} is not a finite number: {value!r}")
            if item.name in MAY_BE_ZERO:
                if value < 0:
                    raise ModelError(f"element {item.name} is negative: {value!r}")
            elif value <= 0:
                raise ModelError(f"element {item.name} must be positive: {value!r}")


MAY_BE_ZERO = ("cgd1", "cgdp", "co3", "gm3_out")


def feedback_gm(e: Elements) -> float:
    """Transconductance from VOUT into the current buffer's node."""
    return e.gm3_out if e.gm3_out > 0 else e.gm3 / 2


# Formulas of the reference, as checked in tests/test_model_symbolic.py

def ro_total(e: Elements) -> float:
    return 1 / (1 / e.ro + 1 / (e.r1 + e.r2))


def ci1_miller(e: Elements) -> float:
    """Input capacitance on VFB with the gate-drain part multiplied by the first stage's gain."""
    return e.ci1 + e.cgd1 * (1 + e.gm1 * e.ro1)


def c_miller(e: Elements) -> float:
    return e.cm1 + e.co2 + 0.5 * e.cm1 * e.gm3 * e.gmp * e.ro3 * ro_total(e)


def a_dc(e: Elements) -> float:
    return -e.gm1 * e.gm2 * e.gmp * e.ro1 * e.ro2 * ro_total(e) * e.r2 / (e.r1 + e.r2)


def p1(e: Elements) -> float:
    return -1 / (c_miller(e) * e.ro2)


def p2(e: Elements) -> float:
    # Eq. (4) as printed has Co2 alone in the denominator, which needs Cm1 << Co2
    return -c_miller(e) / (e.co * (e.co2 + e.cm1) * ro_total(e))


def p3(e: Elements) -> float:
    parallel = e.r1 * e.r2 / (e.r1 + e.r2)
    return -1 / ((e.cm2 + e.cm3 + ci1_miller(e)) * parallel)


def p4(e: Elements) -> float:
    ci1 = ci1_miller(e)
    return -(e.cm2 + e.cm3 + ci1) / ((e.cm2 + ci1) * e.cm3 * e.ro4)


def p5(e: Elements) -> float:
    return -1 / (e.co1 * e.ro1)


def p6(e: Elements) -> float:
    # Eq. (8) as printed is -1/(Cm1 Ro3), which also needs Cm1 << Co2
    return -(e.cm1 + e.co2) / (e.cm1 * e.co2 * e.ro3)


def z1(e: Elements) -> float:
    return -1 / (e.cm1 * e.ro3 * (1 + e.gm3 / e.gm2))


def z2(e: Elements) -> float:
    return -1 / ((e.cm2 + e.cm3 * e.gm4 * e.ro4) * e.r1)


def z3(e: Elements) -> float:
    return -(e.cm2 + e.cm3 * e.gm4 * e.ro4) / (e.cm2 * e.cm3 * e.ro4)


POLES = {"p1": p1, "p2": p2, "p3": p3, "p4": p4, "p5": p5, "p6": p6}
ZEROS = {"z1": z1, "z2": z2, "z3": z3}


def formulas(e: Elements) -> dict[str, float]:
    """A_DC and every pole and zero of eqs. (2) to (11), poles and zeros in rad/s."""
    values = {"a_dc": a_dc(e)}
    values.update({name: formula(e) for name, formula in POLES.items()})
    values.update({name: formula(e) for name, formula in ZEROS.items()})
    return values


def formula_gain(e: Elements, frequency) -> np.ndarray:
    """T(s) of eq. (1) built from the formulas, with the sign of a return ratio."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = -a_dc(e) * np.ones_like(s)
    for formula in ZEROS.values():
        gain = gain * (1 - s / formula(e))
    for formula in POLES.values():
        gain = gain / (1 - s / formula(e))
    return gain


# Assumptions of the reference

MUCH_SMALLER = 0.1


@dataclass(frozen=True)
class Assumption:
    name: str
    ratio: float
    limit: float

    @property
    def holds(self) -> bool:
        return self.ratio <= self.limit


def assumptions(e: Elements) -> list[Assumption]:
    """Every assumption behind eqs. (2) to (11), with the ratio found and its limit."""
    ci1 = ci1_miller(e)
    values = formulas(e)
    rows = [
        ("Cm2 much smaller than Co", e.cm2 / e.co, MUCH_SMALLER),
        ("Co3 much smaller than Cm1", e.co3 / e.cm1, MUCH_SMALLER),
        ("Cm3 below 30 fF", e.cm3 / 30e-15, 1.0),
        ("Ci1 much smaller than Cm2", ci1 / e.cm2, MUCH_SMALLER),
        ("Ci1 much smaller than Cm3", ci1 / e.cm3, MUCH_SMALLER),
        ("Ro4 much smaller than R1", e.ro4 / e.r1, MUCH_SMALLER),
        ("Ro4 much smaller than R2", e.ro4 / e.r2, MUCH_SMALLER),
        ("Cm2 at least 2 Ci1", 2 * ci1 / e.cm2, 1.0),
        ("p1 far below p2", values["p1"] / values["p2"], MUCH_SMALLER),
        ("p2 far below p6", values["p2"] / values["p6"], MUCH_SMALLER),
        ("p3 far below p4", values["p3"] / values["p4"], MUCH_SMALLER),
        ("MPA's Cgd much smaller than Cm1 Gm3 Ro3 / 2", e.cgdp / (0.5 * e.cm1 * e.gm3 * e.ro3), MUCH_SMALLER),
        ("transconductance from VOUT into the buffer near Gm3/2", max(feedback_gm(e) / (e.gm3 / 2), e.gm3 / 2 / feedback_gm(e)), 1.25),
    ]
    return [Assumption(name, ratio, limit) for name, ratio, limit in rows]


# Numeric loop gain from the whole network

NODES = ("v1", "ga", "out", "x", "fb", "y")


@dataclass(frozen=True)
class Branch:
    kind: str
    name: str
    node: str
    other: str
    value: float


def branches(e: Elements, closed: bool = False) -> list[Branch]:
    """The small-signal network with the loop broken at the first stage's output.

    A transconductance branch drives value * v(other) into node. The
    second stage and the current buffer sense node in, which carries the
    test voltage, and the first stage's own load stays on v1. With closed
    set they sense v1 and the loop is closed. The input pair stays closed
    on VFB, so its gate-drain capacitance loads VFB with its Miller
    multiplication.
    """
    sense = "v1" if closed else "in"
    items = [
        Branch("G", "gm1", "v1", "fb", -e.gm1),
        Branch("R", "ro1", "v1", "0", e.ro1),
        Branch("C", "co1", "v1", "0", e.co1),
        Branch("C", "ci1", "fb", "0", e.ci1),
        Branch("C", "cgd1", "fb", "v1", e.cgd1),
        Branch("G", "gm2", "ga", sense, -e.gm2),
        Branch("R", "ro2", "ga", "0", e.ro2),
        Branch("C", "co2", "ga", "0", e.co2),
        Branch("G", "gmp", "out", "ga", -e.gmp),
        Branch("R", "ro", "out", "0", e.ro),
        Branch("C", "co", "out", "0", e.co),
        Branch("C", "cgdp", "ga", "out", e.cgdp),
        Branch("G", "gm3", "x", sense, -e.gm3),
        Branch("G", "gm3_2", "x", "out", feedback_gm(e)),
        Branch("R", "ro3", "x", "0", e.ro3),
        Branch("C", "co3", "x", "0", e.co3),
        Branch("C", "cm1", "x", "ga", e.cm1),
        Branch("R", "r1", "out", "fb", e.r1),
        Branch("C", "cm2", "out", "fb", e.cm2),
        Branch("R", "r2", "fb", "0", e.r2),
        Branch("G", "gm4", "y", "out", e.gm4),
        Branch("R", "ro4", "y", "0", e.ro4),
        Branch("C", "cm3", "y", "fb", e.cm3),
    ]
    return [item for item in items if item.value != 0]


def _stamp(matrix: np.ndarray, index: dict, a: str, b: str, value: float) -> None:
    """Add a two-terminal element between nodes a and b, ground being "0"."""
    for node, sign in ((a, 1), (b, -1)):
        if node == "0":
            continue
        for other, other_sign in ((a, 1), (b, -1)):
            if other != "0":
                matrix[index[node], index[other]] += sign * other_sign * value


def matrices(e: Elements, closed: bool = False) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Conductance and capacitance matrices, and the input vector for v(in) = 1."""
    index = {node: number for number, node in enumerate(NODES)}
    size = len(NODES)
    conductance, capacitance, source = np.zeros((size, size)), np.zeros((size, size)), np.zeros(size)

    def stamp(matrix, a, b, value):
        _stamp(matrix, index, a, b, value)

    for item in branches(e, closed):
        if item.kind == "R":
            stamp(conductance, item.node, item.other, 1 / item.value)
        elif item.kind == "C":
            stamp(capacitance, item.node, item.other, item.value)
        elif item.other == "in":
            source[index[item.node]] += item.value
        else:
            conductance[index[item.node], index[item.other]] -= item.value
    return conductance, capacitance, source


def loop_gain(e: Elements, frequency) -> np.ndarray:
    """Loop gain -v(v1)/v(in), positive at DC."""
    conductance, capacitance, source = matrices(e)
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    systems = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
    voltages = np.linalg.solve(systems, np.broadcast_to(source, (len(s), len(source)))[..., None])[..., 0]
    gain = -voltages[:, NODES.index("v1")]
    return gain if np.ndim(frequency) else gain[0]


# Sense side of VOUT: the divider and the amplifier's followers
SENSING = ("r1", "cm2", "gm3_2", "gm4")


def probe_gain(e: Elements, frequency) -> np.ndarray:
    """Loop gain at VOUT by double injection, as a probe in the feedback path measures it.

    The probe sits between VOUT, which carries the pass devices and the
    load, and the sense node, which feeds the divider, Cm2 and both
    followers. Every loop runs through it, the buffer's local loop
    included, so its margin is the one that the loop bench reports.
    """
    nodes = (*NODES, "s")
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes) + 1
    current = size - 1
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))

    def stamp(matrix, a, b, value):
        _stamp(matrix, index, a, b, value)

    for item in branches(e, closed=True):
        node, other = item.node, item.other
        if item.name in SENSING:
            node, other = ("s" if node == "out" else node), ("s" if other == "out" else other)
        if item.kind == "R":
            stamp(conductance, node, other, 1 / item.value)
        elif item.kind == "C":
            stamp(capacitance, node, other, item.value)
        else:
            conductance[index[node], index[other]] -= item.value

    # Series source v(out) - v(s), its current flowing from out to s
    conductance[index["out"], current] += 1
    conductance[index["s"], current] -= 1
    conductance[current, index["out"]] += 1
    conductance[current, index["s"]] -= 1

    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    systems = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
    voltage, injected = np.zeros(size), np.zeros(size)
    voltage[current] = 1.0
    injected[index["s"]] = 1.0
    by_voltage = np.linalg.solve(systems, np.broadcast_to(voltage, (len(s), size))[..., None])[..., 0]
    by_current = np.linalg.solve(systems, np.broadcast_to(injected, (len(s), size))[..., None])[..., 0]
    ratio_voltage = -by_voltage[:, index["out"]] / by_voltage[:, index["s"]]
    through = by_current[:, current]
    ratio_current = -through / (1 + through)
    gain = (ratio_voltage * ratio_current - 1) / (ratio_voltage + ratio_current + 2)
    return gain if np.ndim(frequency) else gain[0]


def dc_gain(e: Elements) -> float:
    conductance, _, source = matrices(e)
    return float(-np.linalg.solve(conductance, source)[NODES.index("v1")])


def poles_and_zeros(e: Elements) -> tuple[np.ndarray, np.ndarray]:
    """Exact poles and zeros of the loop gain in rad/s, sorted by magnitude."""
    conductance, capacitance, source = matrices(e)
    size = len(NODES)
    poles = scipy.linalg.eigvals(conductance, -capacitance)
    output = np.zeros(size)
    output[NODES.index("v1")] = 1.0
    bordered = np.block([[conductance, source[:, None]], [output[None, :], np.zeros((1, 1))]])
    bordered_capacitance = np.zeros((size + 1, size + 1))
    bordered_capacitance[:size, :size] = capacitance
    zeros = scipy.linalg.eigvals(bordered, -bordered_capacitance)

    def finite(values):
        values = values[np.isfinite(values)]
        values = values[np.abs(values) < 1e18]
        values = np.where(np.abs(values.imag) < 1e-9 * np.abs(values), values.real, values)
        return values[np.argsort(np.abs(values))]

    return finite(poles), finite(zeros)


@dataclass(frozen=True)
class Crossing:
    ugf: float
    phase_margin: float
    crossings: int
    flat: tuple[float, float]


FLAT_DB = 3.0


def crossing(e: Elements, gain=loop_gain) -> Crossing:
    """Unity-gain frequency and phase margin of a loop gain.

    With several crossings of 0 dB the last sets the UGF and the least
    margin of them all is the phase margin.
    """
    decades = math.log10(SWEEP[1] / SWEEP[0])
    frequency = np.logspace(math.log10(SWEEP[0]), math.log10(SWEEP[1]), int(decades * POINTS_PER_DECADE) + 1)
    values = gain(e, frequency)
    magnitude = np.abs(values)
    phase = np.unwrap(np.angle(values))
    if magnitude[0] <= 1:
        raise ModelError(f"the loop gain is below 1 at {SWEEP[0]:g} Hz, so it has no unity-gain frequency")
    if magnitude[-1] >= 1:
        raise ModelError(f"the loop gain is still 1 or more at {SWEEP[1]:g} Hz")
    above = magnitude >= 1
    edges = np.nonzero(above[:-1] != above[1:])[0]

    margins, frequencies = [], []
    for edge in edges:
        low, high = frequency[edge], frequency[edge + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(gain(e, middle)) >= 1) == above[edge]:
                low = middle
            else:
                high = middle
        point = math.sqrt(low * high)
        angle = phase[edge] + np.angle(gain(e, point) / values[edge])
        frequencies.append(point)
        margins.append(180.0 + math.degrees(angle))

    # Band around the UGF where the gain stays within FLAT_DB of 0 dB
    near = np.abs(20 * np.log10(magnitude)) <= FLAT_DB
    low = high = int(np.searchsorted(frequency, frequencies[-1]))
    while low > 0 and near[low - 1]:
        low -= 1
    while high < len(frequency) - 1 and near[high]:
        high += 1
    return Crossing(frequencies[-1], min(margins), len(edges), (float(frequency[low]), float(frequency[high])))


# Noise

@dataclass(frozen=True)
class Source:
    """A noise current between node and other, as PSD thermal + flicker / f**exponent in A2/Hz."""

    group: str
    node: str
    other: str
    thermal: float
    flicker: float = 0.0
    exponent: float = 1.0

    def density(self, frequency):
        return self.thermal + self.flicker / np.asarray(frequency, dtype=float) ** self.exponent


def output_noise(e: Elements, sources: list[Source], frequency) -> dict[str, np.ndarray]:
    """Output noise PSD in V2/Hz of each group with the loop closed."""
    conductance, capacitance, _ = matrices(e, closed=True)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    systems = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
    probe = np.zeros(len(NODES))
    probe[NODES.index("out")] = 1.0
    # Solve the transposed system once for the transfer from every node to out
    transfer = np.linalg.solve(np.transpose(systems, (0, 2, 1)), np.broadcast_to(probe, (len(s), len(probe)))[..., None])[..., 0]

    def at(node):
        return transfer[:, NODES.index(node)] if node != "0" else 0.0

    result = {}
    for source in sources:
        gain = np.abs(at(source.node) - at(source.other)) ** 2
        result[source.group] = result.get(source.group, 0.0) + gain * source.density(frequency)
    return result


def integrated(frequency: np.ndarray, density: np.ndarray) -> float:
    """RMS over the sweep of a PSD, trapezoids in linear frequency."""
    return float(math.sqrt(np.trapezoid(density, frequency)))


def noise_frequencies(points_per_decade: int = 200) -> np.ndarray:
    decades = math.log10(NOISE_BAND[1] / NOISE_BAND[0])
    return np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), int(decades * points_per_decade) + 1)


# Operating points from the device tables

@dataclass(frozen=True)
class Bias:
    device: str
    width: float
    length: float
    current: float
    vgs: float
    vds: float
    vsb: float
    figures: dict

    def __getitem__(self, name):
        return self.figures[name]

    def noise(self, group: str, node: str, other: str = "0", count: int = 1) -> Source:
        return Source(
            group,
            node,
            other,
            count * self["thermal"] ** 2,
            count * self["flicker"] ** 2,
            self["flicker_exponent"],
        )


FIGURES = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")


def bias(table, width: float, length: float, current: float, vds: float, vsb: float = 0.0, *, vgs=None) -> Bias:
    """Small-signal figures of a device of width W um at a drain current, or at a given VGS."""
    scale = width / table.width
    if vgs is None:
        vgs = lookup.vgs_for_id(table, current / scale, length, vds, vsb)
    found = lookup.stored(table, ("id", *FIGURES, "thermal", "flicker", "flicker_exponent"), length, vgs, vds, vsb)
    figures = {name: found[name] * scale for name in FIGURES}
    figures["thermal"] = found["thermal"] * math.sqrt(scale)
    figures["flicker"] = found["flicker"] * math.sqrt(scale)
    figures["flicker_exponent"] = found["flicker_exponent"]
    return Bias(table.device, width, length, found["id"] * scale, vgs, vds, vsb, figures)


# Design file

@dataclass(frozen=True)
class Transistor:
    device: str
    fingers: int
    length: float
    finger: float
    narrow: float = 0.0

    @property
    def width(self) -> float:
        return self.narrow if self.narrow else self.fingers * self.finger


def _transistor(section, where: str, device: str, finger: float, length: float | None = None) -> Transistor:
    if not isinstance(section, dict):
        raise designs.DesignError(f"design has no [{where}] table")
    if where == "ea.pullup":
        narrow = designs.number(section, "width_um", where)
        if narrow >= finger:
            raise designs.DesignError(f"[{where}] width_um must be below one {finger:g} um finger")
        length = designs.number(section, "length_um", where)
        if length < 0.5:
            raise designs.DesignError(f"[{where}] length_um = {length} is below the 0.5 um minimum")
        return Transistor(device, 1, length, finger, narrow)
    fingers = designs.number(section, "fingers", where, int)
    if length is None:
        length = designs.number(section, "length_um", where)
        if length < 0.5:
            raise designs.DesignError(f"[{where}] length_um = {length} is below the 0.5 um minimum")
    elif "length_um" in section:
        raise designs.DesignError(f"[{where}] takes its reference's length; remove its length_um")
    return Transistor(device, fingers, length, finger)


# Every device of the amplifier, its type and the device whose length it shares
EA_DEVICES = {
    "bias": ("nfet", None),
    "tail": ("nfet", "bias"),
    "input": ("nfet", None),
    "load": ("pfet", None),
    "second": ("pfet", "load"),
    "second_load": ("nfet", None),
    "pullup": ("pfet", None),
    "buffer": ("pfet", "load"),
    "buffer_sink": ("nfet", "bias"),
    "buffer_follower": ("nfet", None),
    "follower": ("nfet", None),
    "follower_bias": ("nfet", "bias"),
}


@dataclass(frozen=True)
class Loop:
    vref: float
    devices: dict
    bias_current: float
    divider_width: float
    segment_length: float
    r1_segments: int
    r2_segments: int
    capacitors: dict
    load_capacitance: float
    i_lo: float
    i_hi: float
    unit_current: float
    cout: designs.OutputCapacitor | None = None
    drive: designs.Drive | None = None

    @property
    def vout(self) -> float:
        return self.vref * (self.r1_segments + self.r2_segments) / self.r2_segments


def _section(data: dict, name: str) -> dict:
    section = data.get(name)
    if not isinstance(section, dict):
        raise designs.DesignError(f"design has no [{name}] table")
    return section


def loop(data: dict) -> Loop:
    """The proportional loop's sizing from a design file's tables."""
    ea = _section(data, "ea")
    finger = designs.number(ea, "finger_um", "ea")
    devices = {}
    for name, (kind, reference) in EA_DEVICES.items():
        length = devices[reference].length if reference else None
        devices[name] = _transistor(ea.get(name), f"ea.{name}", kind, finger, length)
    if devices["input"].fingers % 2:
        raise designs.DesignError("[ea.input] fingers must be even, because each input device is drawn in two halves")
    divider = _section(data, "divider")
    compensation = _section(data, "compensation")
    capacitors = {name: designs.number(compensation, f"{name}_side_um", "compensation") for name in ("cm1", "cm2", "cm3")}
    window = _section(data, "window")
    load = _section(data, "load")
    result = Loop(
        vref=designs.number(ea, "vref_v", "ea"),
        devices=devices,
        bias_current=designs.number(ea["bias"], "current_ua", "ea.bias") * 1e-6,
        divider_width=designs.number(divider, "width_um", "divider"),
        segment_length=designs.number(divider, "segment_length_um", "divider"),
        r1_segments=designs.number(divider, "r1_segments", "divider", int),
        r2_segments=designs.number(divider, "r2_segments", "divider", int),
        capacitors=capacitors,
        load_capacitance=designs.number(load, "capacitance_pf", "load") * 1e-12,
        i_lo=designs.number(window, "i_lo_ma", "window") * 1e-3,
        i_hi=designs.number(window, "i_hi_ma", "window") * 1e-3,
        unit_current=designs.number(window, "unit_ma", "window") * 1e-3,
        cout=designs.output_capacitor(data) if "cout" in data else None,
        drive=designs.drive(data) if "drive" in ea else None,
    )
    if result.i_hi <= result.i_lo:
        raise designs.DesignError("[window] i_hi_ma must be above i_lo_ma")
    return result


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    passives: str
    process: str = "tt"
    res: str = "typical"
    cap: str = "typical"


PASSIVE_SECTIONS = {
    ("typical", "typical"): "tt",
    ("high", "high"): "hh",
    ("low", "low"): "ll",
    ("high", "low"): "hl",
    ("low", "high"): "lh",
}


def corner_entry(entry, where) -> Corner:
    """A [[corner]] table of a specification or sign-off file."""
    try:
        name, process = entry["name"], entry["process"]
        res, cap = entry.get("res", "typical"), entry.get("cap", "typical")
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
        passives = PASSIVE_SECTIONS[(res, cap)]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"{where}: corner {entry!r} is not readable") from error
    if not isinstance(name, str) or process not in spice.PROCESSES or not (math.isfinite(vdd) and math.isfinite(temp)):
        raise ModelError(f"{where}: corner {entry!r} is not readable")
    return Corner(name, vdd, temp, passives, process, res, cap)


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    """Every corner that has device tables, with the supply and passives of the specification.

    Corners that the specification does not name run at 3.3 V with
    typical resistors and capacitors.
    """
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the specification's corners from {limits}: {error}") from error
    named = {found.name: found for found in (corner_entry(entry, limits) for entry in spec.get("corner", []))}
    result = {}
    for name, (process, temp) in tables.CORNERS.items():
        found = named.get(name, Corner(name, 3.3, temp, "tt", process))
        if (found.process, found.temp) != (process, temp):
            raise ModelError(f"corner {name} is {found.process} at {found.temp:g} C in {limits}, the tables have {process} at {temp:g} C")
        result[name] = found
    return result


def _corner_entries(path: Path, root: Path, reading: tuple = ()) -> list[tuple[Path, object]]:
    """Corner entries of a sign-off file, those of the files it includes first."""
    path = Path(path)
    if path.resolve() in reading:
        raise ModelError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read the corners of {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path} is not valid TOML: {error}") from error

    # Read the included files, given from the project's root
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise ModelError(f"{path}: include must be a path or a list of paths")
    entries = []
    for item in included:
        entries += _corner_entries(Path(root) / item, root, reading + (path.resolve(),))

    # Add the file's own corners
    own = data.get("corner", [])
    if not isinstance(own, list):
        raise ModelError(f"{path}: corner must be a list of [[corner]] tables")
    return entries + [(path, entry) for entry in own]


def signoff_corners(config: Path = SIGNOFF, root: Path = ROOT) -> dict[str, Corner]:
    """Every corner of a sign-off file and of the files it includes, in the order read.

    Unlike corners(), a corner here needs no device tables. Included
    files add up as they do for signoff, so a name given twice is refused.
    """
    result = {}
    for path, entry in _corner_entries(config, root):
        found = corner_entry(entry, path)
        if found.name in result:
            raise ModelError(f"{path}: corner {found.name} is named twice")
        result[found.name] = found
    return result


_tables: dict = {}


def _table(device: str, corner: str, folder: Path):
    """Device tables, loaded once for each process."""
    key = (device, corner, str(Path(folder).resolve()))
    if key not in _tables:
        _tables[key] = tables.load(device, corner, folder)
    return _tables[key]


# Passives measured through the kit's models

RESISTOR = "sky130_fd_pr__res_xhigh_po"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
_passives_cache: dict = {}


# Sides of the two square MIM capacitors from which the capacitance law is fitted, um
LAW_SIDES = (10.0, 40.0)


def passives_deck(sizing: Loop, corner: Corner) -> str:
    segments = sizing.r1_segments + sizing.r2_segments
    lines = [
        f"passives of the loop at {corner.name}",
        f".lib {spice.model_lib()} {corner.passives}",
        f".temp {corner.temp:g}",
        f"vtop n0 0 {sizing.vout:.6g}",
    ]

    # Divider as a string of equal segments, fb after the R1 segments
    nodes = [f"n{index}" for index in range(segments)] + ["0"]
    nodes[sizing.r1_segments] = "fb"
    for index in range(segments):
        lines.append(
            f"xr{index} {nodes[index]} {nodes[index + 1]} 0 {RESISTOR} w={sizing.divider_width:g} l={sizing.segment_length:g}"
        )

    # Two square capacitors, each on its own AC source
    for number, side in enumerate(LAW_SIDES):
        lines.append(f"vc{number} c{number} 0 dc 0 ac 1")
        lines.append(f"xc{number} c{number} 0 {CAPACITOR} w={side:g} l={side:g}")

    # One gate tile of the block's output capacitance at VOUT
    cout = sizing.cout
    if cout:
        lines.append(f"vm m 0 dc {sizing.vout:.6g} ac 1")
        lines.append(f"xm 0 m 0 0 {NFET} w={cout.mos_width:g} l={cout.mos_length:g} nf={cout.mos_fingers}")
    omega = 2 * math.pi * 1e6
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        f"let r1 = ({sizing.vout:.6g} - v(fb)) / (-i(vtop))",
        "let r2 = v(fb) / (-i(vtop))",
        'echo "r1 = $&r1"',
        'echo "r2 = $&r2"',
        "ac lin 1 1e6 1e6",
    ]
    for number in range(len(LAW_SIDES)):
        lines.append(f"let c{number} = -imag(i(vc{number})) / {omega:.10g}")
        lines.append(f'echo "c{number} = $&c{number}"')
    if cout:
        lines.append(f"let cm = -imag(i(vm)) / {omega:.10g}")
        lines.append('echo "cm = $&cm"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(law: tuple[float, float], side: float) -> float:
    """A square MIM capacitor of the given side, from the root of C linear in the side."""
    slope, offset = law
    root = slope * side + offset
    if side <= 0 or root <= 0:
        raise ModelError(f"a MIM capacitor of side {side:g} um has no positive capacitance")
    return root**2


def passives(sizing: Loop, corner: Corner, work: Path) -> dict[str, float]:
    """R1, R2 and Cm1 to Cm3 at a corner, from one ngspice run for each divider and corner.

    The kit's MIM capacitor is an area capacitance of the drawn sides
    plus a fixed bias, so the root of C is linear in the side of a
    square, and two sizes fix it.
    """
    cout = sizing.cout
    tile = (cout.mos_width, cout.mos_length, cout.mos_fingers) if cout else None
    key = (sizing.divider_width, sizing.segment_length, sizing.r1_segments, sizing.r2_segments, sizing.vout, tile, corner)
    if key not in _passives_cache:
        values = spice.run(passives_deck(sizing, corner), Path(work) / f"passives_{corner.name}")
        names = ("r1", "r2", "c0", "c1") + (("cm",) if cout else ())
        figures = dict(zip(names, spice.need(values, *names)))
        bad = [name for name, value in figures.items() if not value > 0]
        if bad:
            raise spice.SpiceError(f"the passives deck gave non-positive {', '.join(bad)}")
        small, large = LAW_SIDES
        slope = (math.sqrt(figures["c1"]) - math.sqrt(figures["c0"])) / (large - small)
        _passives_cache[key] = (figures["r1"], figures["r2"], (slope, math.sqrt(figures["c0"]) - slope * small),
                                figures.get("cm", 0.0))
    r1, r2, law, gate = _passives_cache[key]
    result = {"r1": r1, "r2": r2}
    result.update({name: capacitance(law, side) for name, side in sizing.capacitors.items()})
    result["cout"] = cout.tiles * (gate + capacitance(law, cout.mim_side)) if cout else 0.0
    return result


# The loop at one corner and load

@dataclass(frozen=True)
class Point:
    corner: str
    iload: float
    vdd: float
    elements: Elements
    sources: tuple
    biases: dict
    mpa_current: float
    units_on: int
    mirror_error: float = 0.0
    drive_current: float = 0.0


def share(sizing: Loop, iload: float, divider_current: float, array: bool = True) -> tuple[float, int]:
    """MPA's current and the units on after a slow rise to the load.

    The controller adds one unit while MPA carries more than I_hi, so MPA
    ends between I_hi less one unit and I_hi. With the array off MPA
    carries the whole load.
    """
    if iload < 0:
        raise ModelError(f"load current must not be negative, got {iload!r} A")
    if not array:
        return iload + divider_current, 0
    units = max(0, math.ceil((iload - sizing.i_hi) / sizing.unit_current - 1e-12))
    return iload - units * sizing.unit_current + divider_current, units


def operating_point(data: dict, corner_name: str, iload: float, *, folder: Path = tables.TABLES,
                    limits: Path = LIMITS, work: Path = ROOT / "build/model", units: bool = True,
                    vdd: float | None = None) -> Point:
    """Small-signal elements and noise sources of the loop at a corner and load, at the corner's supply or at vdd."""
    known = corners(limits)
    if corner_name not in known:
        raise TableError(f"corner {corner_name!r} has no device tables; the tables hold {', '.join(known)}")
    corner = known[corner_name]
    if vdd is not None:
        corner = replace(corner, vdd=vdd)
    sizing = loop(data)
    array = designs.pass_array(data)
    nfet = _table("nfet", corner.name, folder)
    pfet = _table("pfet", corner.name, folder)
    table = {"nfet": nfet, "pfet": pfet}
    device = sizing.devices
    vin, vout = corner.vdd, sizing.vout
    measured = passives(sizing, corner, work)
    r1, r2 = measured["r1"], measured["r2"]

    for name, kind in (("nfet", nfet), ("pfet", pfet)):
        if not math.isclose(kind.width, device["bias"].finger):
            raise ModelError(f"the {name} tables are swept at W = {kind.width:g} um, the design's fingers are {device['bias'].finger:g} um")

    def at_current(name: str, current: float, vds: float, vsb: float = 0.0) -> Bias:
        part = device[name]
        return bias(table[part.device], part.width, part.length, current, vds, vsb)

    def at_vgs(name: str, vgs: float, vds: float, vsb: float = 0.0) -> Bias:
        part = device[name]
        return bias(table[part.device], part.width, part.length, 0.0, vds, vsb, vgs=vgs)

    def diode(name: str, current: float) -> Bias:
        vds = 1.0
        for _ in range(4):
            found = at_current(name, current, vds)
            vds = found.vgs
        return found

    # Bias diode MB, and the bleeder MBL that mirrors it at VOUT
    reference = diode("bias", sizing.bias_current)
    drive = sizing.drive
    bleeder = None
    if drive:
        bleeder = bias(nfet, drive.bleeder_fingers * device["bias"].finger, device["bias"].length, 0.0, vout,
                       vgs=reference.vgs)

    # Pass devices: MPA takes the rest of the load, and each unit on its share
    mpa_current, units_on = share(sizing, iload, vout / (r1 + r2) + (bleeder.current if bleeder else 0.0), units)
    if units_on > array.units:
        raise ModelError(f"a load of {iload:g} A needs {units_on} units on, the array has {array.units}")
    mpa = bias(pfet, array.mpa_width, array.length, mpa_current, vin - vout)
    off = bias(pfet, array.unit_width * (array.units - units_on), array.length, 0.0, vin - vout, vgs=0.0)
    on = [bias(pfet, array.unit_width, array.length, sizing.unit_current, vin - vout) for _ in range(units_on)]
    vga = vin - mpa.vgs

    # Tail, with its VDS found from the pair's VGS
    tail = 0.3
    for _ in range(5):
        tail_device = at_vgs("tail", reference.vgs, max(tail, 0.05))
        half = tail_device.current / 2
        load = diode("load", half)
        v1 = vin - load.vgs
        pair = at_current("input", half, max(v1 - tail, 0.05), tail)
        tail = sizing.vref - pair.vgs
    if tail <= 0:
        raise ModelError(f"the input pair needs VGS {pair.vgs:.3f} V, above VREF, at {corner.name}")

    # Second stage M09 and the pull-up mirror the loads onto V_GA, and M11 sinks both
    second = at_vgs("second", load.vgs, vin - vga)
    pullup = at_vgs("pullup", load.vgs, vin - vga)
    second_load = at_current("second_load", second.current + pullup.current, vga)

    # The loop offsets the two sides until M10 feeds M12 what makes M11 sink both
    m12 = at_vgs("second_load", second_load.vgs, second_load.vgs)
    m10 = at_current("second", m12.current, vin - second_load.vgs)
    mirror_error = m10.vgs - second.vgs

    # Current buffer: MCB sinks MC1's mirrored current and what is left runs in follower MC2
    node = 0.5 * vout
    for _ in range(8):
        buffer = at_vgs("buffer", load.vgs, vin - node)
        buffer_sink = at_vgs("buffer_sink", reference.vgs, node)
        rest = buffer_sink.current - buffer.current
        if rest <= 0:
            raise ModelError(f"MC2 gets no current at {corner.name}: MCB sinks {buffer_sink.current * 1e6:.3g} uA, "
                             f"MC1 sources {buffer.current * 1e6:.3g} uA")
        buffer_follower = at_current("buffer_follower", rest, vin - node, node)
        node = 0.5 * node + 0.5 * (vout - buffer_follower.vgs)
    if node <= 0:
        raise ModelError(f"the buffer's follower needs VGS {buffer_follower.vgs:.3f} V, above VOUT, at {corner.name}")

    # Follower MC3 into Cm3, biased by MC4
    follower_node = 0.5 * vout
    for _ in range(6):
        follower_bias = at_vgs("follower_bias", reference.vgs, follower_node)
        follower = at_current("follower", follower_bias.current, vin - follower_node, follower_node)
        follower_node = vout - follower.vgs
    if follower_node <= 0:
        raise ModelError(f"the follower needs VGS {follower.vgs:.3f} V, above VOUT, at {corner.name}")

    # The first stage's output is the difference of its two sides, and M01's
    # Cgd sees half of it, so half of Cgd goes with the Miller term. VFB
    # drives the pair from one side, and the tail follows at half its swing,
    # so only half of Cgs loads VFB.
    pass_gds = mpa["gds"] + off["gds"] + sum(unit["gds"] for unit in on)
    pass_cdd = mpa["cdd"] - mpa["cgd"] + off["cdd"] + sum(unit["cdd"] for unit in on)

    # The drive rests at balance, so it adds only its sense gates on v1 and its
    # idle output devices on V_GA, and the bleeder its drain at VOUT
    sense_cgg = drive_cdd = drive_current = 0.0
    if drive:
        sense = bias(pfet, drive.sense_share * device["load"].width, load.length, 0.0, load.vgs, vgs=load.vgs)
        sense_cgg = (2 + drive.threshold) * sense["cgg"] / 2
        drive_current = (2 + drive.threshold) * sense.current
        up = bias(pfet, drive.output_width * drive.up_ratio, drive.output_length, 0.0, vin - vga, vgs=0.0)
        down = bias(nfet, drive.down_output_width * drive.down_ratio, drive.down_output_length, 0.0, vga, vgs=0.0)
        hold = bias(pfet, drive.hold_width, 0.5, 0.0, vin - vga, vgs=0.0)
        drive_cdd = up["cdd"] + down["cdd"] + hold["cdd"]
        pass_gds += bleeder["gds"]
        pass_cdd += bleeder["cdd"]
    elements = Elements(
        gm1=pair["gm"],
        ro1=1 / (pair["gds"] + load["gds"] + load["gm"]),
        co1=pair["cdd"] - pair["cgd"] + load["cgg"] + load["cdd"] - 2 * load["cgd"] + second["cgg"]
        + buffer["cgg"] / 2 + pullup["cgg"] / 2 + sense_cgg,
        ci1=pair["cgg"] - pair["cgs"] / 2 - pair["cgd"] / 2,
        cgd1=pair["cgd"] / 2,
        gm2=(second["gm"] + m10["gm"] - pullup["gm"]) / 2,
        ro2=1 / (second["gds"] + second_load["gds"] + pullup["gds"]),
        co2=mpa["cgg"] - mpa["cgd"] + second["cdd"] + second_load["cdd"] + pullup["cdd"] + drive_cdd,
        gmp=mpa["gm"],
        ro=1 / pass_gds,
        co=sizing.load_capacitance + measured["cout"] + pass_cdd + follower["cgg"] + buffer_follower["cgg"],
        cgdp=mpa["cgd"],
        gm3=buffer["gm"] / 2,
        ro3=1 / (buffer_follower["gm"] + buffer_follower["gmb"] + buffer_follower["gds"] + buffer["gds"] + buffer_sink["gds"]),
        co3=buffer_follower["cgs"] + buffer["cdd"] + buffer_sink["cdd"],
        cm1=measured["cm1"],
        cm2=measured["cm2"],
        cm3=measured["cm3"],
        gm4=follower["gm"],
        ro4=1 / (follower["gm"] + follower["gmb"] + follower["gds"] + follower_bias["gds"]),
        r1=r1,
        r2=r2,
        gm3_out=buffer_follower["gm"],
    )

    # Noise currents, both halves of each differential pair and of the second stage's mirror
    temperature = corner.temp + 273.15
    sources = [
        pair.noise("input pair", "v1", count=2),
        load.noise("first-stage load", "v1", count=2),
        second.noise("second stage", "ga", count=2),
        second_load.noise("second stage", "ga", count=2),
        pullup.noise("second stage", "ga"),
        buffer.noise("compensation", "x"),
        buffer_follower.noise("compensation", "x"),
        buffer_sink.noise("compensation", "x"),
        follower.noise("compensation", "y"),
        follower_bias.noise("compensation", "y"),
        mpa.noise("pass devices", "out"),
        *[unit.noise("pass devices", "out") for unit in on],
        *([bleeder.noise("bleeder", "out")] if bleeder else []),
        Source("divider", "out", "fb", 4 * BOLTZMANN * temperature / r1),
        Source("divider", "fb", "0", 4 * BOLTZMANN * temperature / r2),
    ]
    biases = {"mpa": mpa, "bias": reference, "tail": tail_device, "input": pair, "load": load,
              **({"bleeder": bleeder} if bleeder else {}),
              "second": second, "second_load": second_load,
              "pullup": pullup, "buffer": buffer, "buffer_follower": buffer_follower, "buffer_sink": buffer_sink,
              "follower": follower, "follower_bias": follower_bias}
    return Point(corner.name, iload, vin, elements, tuple(sources), biases, mpa_current, units_on,
                 mirror_error, drive_current)


# Results

@dataclass(frozen=True)
class Result:
    """Figures of one case.

    ugf, phase_margin, crossings and flat are those of the loop gain at
    VOUT (probe_gain), which the loop bench also measures. ugf_v1 and
    phase_margin_v1 are those of the break at the first stage's output
    (loop_gain), which leaves the buffer's local loop closed and so can
    show far more margin.
    """

    point: Point
    formulas: dict
    dc_gain: float
    ugf: float
    phase_margin: float
    crossings: int
    flat: tuple
    ugf_v1: float
    phase_margin_v1: float
    poles: np.ndarray
    zeros: np.ndarray
    noise: dict
    noise_total: float
    assumptions: list


OFFSET_LIMIT = 0.010
HEADROOM = 0.2
AMPLIFIER = ("tail", "input", "load", "second", "second_load", "pullup", "buffer", "buffer_sink", "buffer_follower",
             "follower", "follower_bias")


def systematic_offset(point: Point) -> float:
    """VOUT's error from the pull-up's share, which the first stage must make up."""
    e = point.elements
    return abs(point.mirror_error) / (e.gm1 * e.ro1) * (e.r1 + e.r2) / e.r2


def bias_checks(point: Point) -> list[Assumption]:
    """Checks of the operating point that the formulas take for granted."""
    name, least = min(((name, point.biases[name].vds) for name in AMPLIFIER), key=lambda item: item[1])
    return [
        Assumption(f"systematic offset at VOUT within {OFFSET_LIMIT * 1e3:g} mV", systematic_offset(point) / OFFSET_LIMIT, 1.0),
        Assumption(f"VDS of every amplifier device at least {HEADROOM:g} V (least: {name})", HEADROOM / least, 1.0),
    ]


def analyse(point: Point) -> Result:
    e = point.elements
    gain = dc_gain(e)
    if not math.isclose(gain, -a_dc(e), rel_tol=1e-6):
        raise ModelError(f"the network's DC loop gain {gain:.6g} disagrees with eq. (2), {-a_dc(e):.6g}")
    found = crossing(e, probe_gain)
    broken = crossing(e, loop_gain)
    poles, zeros = poles_and_zeros(e)
    frequency = noise_frequencies()
    groups = output_noise(e, list(point.sources), frequency)
    noise = {group: integrated(frequency, density) for group, density in groups.items()}
    total = integrated(frequency, sum(groups.values()))
    return Result(point, formulas(e), gain, found.ugf, found.phase_margin, found.crossings, found.flat,
                  broken.ugf, broken.phase_margin, poles, zeros, noise, total, assumptions(e) + bias_checks(point))


def worst(results: list[Result], figure: str, sense: str) -> Result:
    """The result whose figure is least (sense min) or greatest (sense max)."""
    if sense not in ("min", "max"):
        raise ModelError(f"sense must be min or max, got {sense!r}")
    if not results:
        raise ModelError("no results to compare")
    values = [getattr(result, figure) for result in results]
    if any(not math.isfinite(value) for value in values):
        raise ModelError(f"a result has no finite {figure}")
    pick = min if sense == "min" else max
    return pick(results, key=lambda result: getattr(result, figure))


# Bound on the stages' gain at zero load

# Factors of the second stage's width searched, and the bisection's relative step
BOUND_BRACKET = (0.05, 20.0)
BOUND_TOLERANCE = 1e-3


def stage_product(e: Elements) -> float:
    """A1 Gm2, the first stage's gain times the second stage's transconductance, in S."""
    return e.gm1 * e.ro1 * e.gm2


def widen_second_stage(point: Point, factor: float) -> Elements:
    """The point's elements with M09 to M12 widened by factor at the same current density.

    Gm2 scales by exactly factor, and so do the second stage's share of
    the conductance and capacitance on V_GA and M09's gate on v1. MPU
    keeps its width, and because Gm2 is net of MPU's gm, a real change of
    fingers moves Gm2 a little more (0.4 % from two fingers to three).
    """
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise ModelError(f"the second stage's factor must be a positive number, got {factor!r}")
    e = point.elements
    second, second_load = point.biases["second"], point.biases["second_load"]
    added = factor - 1
    return replace(
        e,
        gm2=factor * e.gm2,
        ro2=1 / (1 / e.ro2 + added * (second["gds"] + second_load["gds"])),
        co2=e.co2 + added * (second["cdd"] + second_load["cdd"]),
        co1=e.co1 + added * second["cgg"],
    )


def largest_factor(margin, limit: float, bracket: tuple[float, float] = BOUND_BRACKET,
                   tolerance: float = BOUND_TOLERANCE) -> float:
    """The largest factor in the bracket whose margin(factor) is at least limit.

    The margin must hold at the bracket's low end and fail at its high
    end, and the search takes it to fall as the factor rises. It halves
    the bracket on a log scale until its ends are within tolerance.
    """
    low, high = bracket
    if not (0 < low < high and math.isfinite(high)):
        raise ModelError(f"the bracket must run from a positive factor up to a larger one, got {bracket!r}")
    if not tolerance > 0:
        raise ModelError(f"the tolerance must be positive, got {tolerance!r}")

    def holds(factor: float) -> bool:
        value = margin(factor)
        if not math.isfinite(value):
            raise ModelError(f"the margin at factor {factor:.4g} is not a finite number: {value!r}")
        return value >= limit

    # Check that the bracket holds a crossing
    if not holds(low):
        raise ModelError(f"the margin is already below {limit:g} deg at factor {low:g}, the bracket's low end")
    if holds(high):
        raise ModelError(f"the margin is still {limit:g} deg or more at factor {high:g}, the bracket's high end")

    # Bisect on a log scale
    while high > low * (1 + tolerance):
        middle = math.sqrt(low * high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


@dataclass(frozen=True)
class Bound:
    """A1 Gm2 as sized and the largest that keeps the phase margin at VOUT at limit, in S and deg."""

    point: Point
    sized: float
    margin: float
    largest: float
    limit: float

    @property
    def ratio(self) -> float:
        return self.largest / self.sized


def gain_bound(point: Point, limit: float, bracket: tuple[float, float] = BOUND_BRACKET,
               tolerance: float = BOUND_TOLERANCE) -> Bound:
    """A1 Gm2 of the point and the largest for which the margin at VOUT stays at limit or above.

    Only the second stage is widened, so A1, the compensation and the
    output pole stay as sized.
    """

    def margin(factor: float) -> float:
        return crossing(widen_second_stage(point, factor), probe_gain).phase_margin

    sized = stage_product(point.elements)
    factor = largest_factor(margin, limit, bracket, tolerance)
    return Bound(point, sized, margin(1.0), factor * sized, limit)


def zero_load_margin(limits: Path = LIMITS) -> float:
    """The least phase margin at zero load that the specification allows, deg."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
        rows = {row["name"]: row for row in spec.get("spec", [])}
        return float(rows["phase_margin_zero_load"]["min"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"cannot read the zero-load phase margin row from {limits}: {error!r}") from error


def bound_table(bounds: list[Bound]) -> str:
    limit = bounds[0].limit
    lines = [
        f"| Corner | A1 Gm2 as sized | Margin as sized | A1 Gm2 at {limit:g} deg | Ratio |",
        "|---|---|---|---|---|",
    ]
    for bound in bounds:
        lines.append(f"| {bound.point.corner} | {bound.sized * 1e6:.2f} uS | {bound.margin:.1f} deg "
                     f"| {bound.largest * 1e6:.2f} uS | {bound.ratio:.2f} |")
    return "\n".join(lines) + "\n"


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)a?$", re.I)


def current(text: str) -> float:
    """A current in amperes from text such as 0.1m, 50mA or 1e-4."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a current: {text!r}")
    return float(match.group(1)) * SI[match.group(2).lower()]


# Spice netlist of the same network, for a second simulation

def spice_netlist(e: Elements, title: str = "small-signal loop of cuyrail model", *, closed: bool = False,
                  noisy: tuple[str, ...] = ("r1", "r2")) -> str:
    """The network as an ngspice deck, with the loop broken as in branches() or closed.

    With the loop broken, v(v1) is -T(s) for the 1 V AC source on node
    in. Only the resistors named in noisy add noise.
    """
    lines = [title, "vin in 0 dc 0 ac 1"]
    for item in branches(e, closed):
        if item.kind == "G":
            # ngspice drives the current from its first node to its second
            lines.append(f"g{item.name} 0 {item.node} {item.other} 0 {item.value:.12g}")
        elif item.kind == "R" and item.name not in noisy:
            lines.append(f"r{item.name} {item.node} {item.other} {item.value:.12g} noisy=0")
        else:
            lines.append(f"{item.kind.lower()}{item.name} {item.node} {item.other} {item.value:.12g}")
    return "\n".join(lines) + "\n"


# Report

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def engineering(value: float, unit: str) -> str:
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def case(point: Point) -> str:
    return f"{point.corner}, load {engineering(point.iload, 'A')}"


def _hertz(value) -> str:
    value = complex(value) / (2 * math.pi)
    if value.imag == 0:
        return engineering(value.real, "Hz")
    return f"{engineering(value.real, 'Hz')} {'+-'[value.imag < 0]} j{engineering(abs(value.imag), 'Hz')}"


def report(result: Result, source: str | Path = "") -> str:
    point = result.point
    values = result.formulas
    lines = [
        f"model: {source} at {point.corner}, VIN {point.vdd:g} V, load {engineering(point.iload, 'A')} "
        f"(MPA {engineering(point.mpa_current, 'A')}, {point.units_on} unit{'' if point.units_on == 1 else 's'} on)",
        "",
        "| Figure | Formula | Whole network |",
        "|---|---|---|",
        f"| A_DC | {20 * math.log10(abs(values['a_dc'])):.1f} dB, sign {'-' if values['a_dc'] < 0 else '+'} "
        f"| {20 * math.log10(abs(result.dc_gain)):.1f} dB |",
    ]
    for name in (*POLES, *ZEROS):
        lines.append(f"| {name} | {_hertz(values[name])} | |")
    lines += [
        f"| UGF at VOUT | | {engineering(result.ugf, 'Hz')} |",
        f"| phase margin at VOUT | | {result.phase_margin:.1f} deg |",
        f"| noise, {NOISE_BAND[0]:g} Hz to {engineering(NOISE_BAND[1], 'Hz')} | | {result.noise_total * 1e6:.1f} uVrms |",
        "",
        f"Break at the first stage's output (v1): UGF {engineering(result.ugf_v1, 'Hz')}, "
        f"phase margin {result.phase_margin_v1:.1f} deg",
        "Poles of the whole network: " + ", ".join(_hertz(value) for value in result.poles),
        "Zeros of the whole network: " + ", ".join(_hertz(value) for value in result.zeros),
        "Noise by source: " + ", ".join(f"{group} {value * 1e6:.1f} uVrms" for group, value in result.noise.items()),
    ]
    if result.crossings > 1:
        lines.append(f"The loop gain at VOUT crosses 0 dB {result.crossings} times, and the margin is the least of them.")
    low, high = result.flat
    if high > 10 * low:
        lines.append(f"The loop gain at VOUT stays within {FLAT_DB:g} dB of 0 dB from {engineering(low, 'Hz')} to "
                     f"{engineering(high, 'Hz')}, so the UGF is poorly defined.")
    broken = [item for item in result.assumptions if not item.holds]
    lines.append("")
    if broken:
        lines.append("Assumptions that do not hold:")
        lines += [f"  {item.name}: ratio {item.ratio:.3g}, limit {item.limit:g}" for item in broken]
    else:
        lines.append("Every assumption holds.")
    return "\n".join(lines) + "\n"


def plot(result: Result, folder: Path) -> list[Path]:
    """A Bode plot of the loop gain and the output noise density, as PNG files."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = result.point
    stem = f"{point.corner}_{engineering(point.iload, 'A').replace(' ', '')}"
    e = point.elements

    frequency = np.logspace(0, 10, 1001)
    probed = probe_gain(e, frequency)
    broken = loop_gain(e, frequency)
    reference = formula_gain(e, frequency)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    curves = ((probed, "whole network, at VOUT", "-"), (broken, "whole network, broken at v1", "-."),
              (reference, "eq. (1) from the formulas", "--"))
    for values, label, style in curves:
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(values)), style, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(values))), style, label=label)
    magnitude.axhline(0, color="gray", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend()
    phase.axhline(-180, color="gray", linewidth=0.5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"loop gain at VOUT, {case(point)}: UGF {engineering(result.ugf, 'Hz')}, "
                        f"margin {result.phase_margin:.0f} deg")
    bode = folder / f"bode_{stem}.png"
    figure.tight_layout()
    figure.savefig(bode, dpi=90)
    plt.close(figure)

    frequency = noise_frequencies(50)
    groups = output_noise(e, list(point.sources), frequency)
    figure, axes = plt.subplots(figsize=(7, 4))
    for group, density in groups.items():
        if np.any(density > 0):
            axes.loglog(frequency, np.sqrt(density) * 1e9, label=group)
    axes.loglog(frequency, np.sqrt(sum(groups.values())) * 1e9, "k", label="total")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"output noise at {case(point)}: {result.noise_total * 1e6:.1f} uVrms")
    axes.legend(fontsize="small")
    noise = folder / f"noise_{stem}.png"
    figure.tight_layout()
    figure.savefig(noise, dpi=90)
    plt.close(figure)
    return [bode, noise]
