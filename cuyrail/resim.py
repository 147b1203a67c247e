"""Re-simulation of the proportional loop in ngspice"""

import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design as designs
from . import model, netlist, spice

CELLS = ("hldo_ea", "hldo_fb", "hldo_pass")
AC_POINTS_PER_DECADE = 40
AC_BAND = (1.0, 1e9)
# Headroom ramp of VIN from the corner's supply: the level it ends at (V), then the hold and the ramp (s)
HEADROOM_RAMP = (1.7, 50e-6, 20e-3)
REGULATION = 0.1
SANE = 0.05

# The kit's xhigh_po resistor squares its terminal voltage in a body term,
# which overflows in the DC solver's trial steps at low VIN and leaves a
# node singular for a step; gmin stepping recovers. A solve that does not
# recover still fails, and figures are held to the loop's regulation.
TOLERATED = (
    r"^Warning: singular matrix:  check nodes? [^\n]*$",
    r"^Error: [^\n]* out of range for [^\n]*\n\s*in line b\.xfb\.xr\d+\.brbody$",
)
NOISE_POINTS_PER_DECADE = 40


class ResimError(Exception):
    pass


@dataclass
class Bench:
    """What a re-simulation runs at each corner."""

    loop_loads: tuple[float, ...]
    noise_load: float
    headroom_loads: tuple[float, ...]


@dataclass
class Figures:
    corner: str
    vdd: float
    ea_current: float
    vout: float
    loop: dict = field(default_factory=dict)
    noise: float = math.nan
    headroom: dict = field(default_factory=dict)


# Kit header for a process with its resistor and capacitor section

LIB_FILES = {"high": "high", "low": "low", "typical": "nom"}
RESCAP = {"high": "high", "low": "low", "typical": "typical"}


def header(process: str, res: str, cap: str, temp: float) -> str:
    """Models of one process corner with the resistors and capacitors of another section.

    The combined library has no section that pairs the ss devices with
    high resistors and capacitors, so the deck includes its parts.
    """
    if process not in spice.PROCESSES:
        raise ResimError(f"unknown process corner {process!r}")
    if res not in LIB_FILES or cap not in LIB_FILES:
        raise ResimError(f"resistor and capacitor sections must be one of {', '.join(LIB_FILES)}, got {res!r} and {cap!r}")
    root = spice.model_lib().parent
    lines = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                           "process_mc_factor=1", "mismatch_factor=1")]
    parts = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{LIB_FILES[res]}.spice",
        f"continuous/parameters_cap_{LIB_FILES[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
    ]
    for part in parts:
        path = root / part
        if not path.is_file():
            raise ResimError(f"the kit has no {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def corner_of(name: str, limits: Path = model.LIMITS) -> model.Corner:
    """A corner of the specification with its process and passive sections."""
    try:
        known = model.corners(limits)
    except model.ModelError as error:
        raise ResimError(str(error)) from error
    if name not in known:
        raise ResimError(f"corner {name!r} is not in {limits} and has no device tables")
    return known[name]


# Deck

def divider_levels(sizing: model.Loop) -> dict[str, float]:
    """Each node of the divider at its share of VOUT."""
    segments = sizing.r1_segments + sizing.r2_segments
    levels = {"vfb": sizing.vref}
    for index in range(1, segments):
        if index != sizing.r1_segments:
            levels[f"xfb.n{index}"] = sizing.vout * (segments - index) / segments
    return levels


def nodeset(sizing: model.Loop) -> str:
    """Start the DC solver with VOUT regulated and the divider at its share of it."""
    levels = {"vout": sizing.vout, "vsense": sizing.vout, **divider_levels(sizing)}
    return ".nodeset " + " ".join(f"v({node})={level:.4g}" for node, level in levels.items())


def clamps(sizing: model.Loop) -> list[str]:
    """Bench diodes from each divider node to ground and to VIN.

    The kit's resistor turns negative with hundreds of volts across it,
    which gives the DC solver false solutions with VFB far below ground.
    The diodes stay reverse-biased whenever the divider sits between
    ground and VIN, so they leave every figure alone.
    """
    lines = ["* bench clamps that keep the DC solver off the kit resistor's false solutions"]
    for number, node in enumerate(divider_levels(sizing)):
        lines += [f"dlow{number} 0 {node} dclamp", f"dhigh{number} {node} vin dclamp"]
    lines.append(".model dclamp d is=1e-18 cjo=0 n=1")
    return lines


def deck(data: dict, corner: str, bench: Bench, folder: Path, limits: Path = model.LIMITS) -> str:
    """One deck that runs every figure of the re-simulation at a corner."""
    found = corner_of(corner, limits)
    vdd = found.vdd
    sizing = model.loop(data)
    array = designs.pass_array(data)
    gates = " ".join(["vin"] * array.units)
    lines = [
        f"re-simulation of the proportional loop at {corner}",
        header(found.process, found.res, found.cap, found.temp),
    ]
    for cell in CELLS:
        lines.append(f".include {folder / 'netlist' / (cell + '.spice')}")
    lines += [
        f"vvin vin 0 dc {vdd:g} pwl(0 {vdd:g} 1 {vdd:g})",
        f"vref vref 0 dc {sizing.vref:g} ac 0",
        "vea vin vinea 0",
        "* ideal reference current for the amplifier's bias diode, a bench element until hldo_bias exists",
        f"ibias vin ibias {sizing.bias_current:.6g}",
        "xea vinea 0 vref vfb vsense ga ibias hldo_ea",
        "xfb vsense vfb 0 hldo_fb",
        "* every unit's gate at VIN, so the array is off",
        f"xpass vin vout 0 ga {gates} hldo_pass",
        "* loop gain probe between VOUT and the sense side",
        "vprobe vout vsense dc 0 ac 0",
        "iprobe 0 vsense dc 0 ac 0",
        "* load current set by v(ctrl) in amperes; it fades below 0 V only to keep the DC solver off negative VOUT",
        "vctrl ctrl 0 dc 0",
        "bload vout 0 i = v(ctrl) * (1 - exp(-max(v(vout), -0.5) / 0.05))",
        f"cload vout 0 {sizing.load_capacitance:.6g}",
        *clamps(sizing),
        nodeset(sizing),
        ".control",
        "set num_threads=1",
        "op",
        'echo "ea_current = $&i(vea)"',
        'echo "vout = $&v(vout)"',
    ]

    # Loop gain by double injection at each load
    low, high = AC_BAND
    sweep = f"ac dec {AC_POINTS_PER_DECADE} {low:g} {high:g}"
    for number, load in enumerate(bench.loop_loads):
        lines += [
            f"alter @vctrl[dc] = {load:.6g}",
            "op",
            f'echo "vout_loop_{number} = $&v(vout)"',
            "alter @vprobe[acmag] = 1",
            "alter @iprobe[acmag] = 0",
            sweep,
            "let ratio = -v(vout) / v(vsense)",
            "let ratio_re = real(ratio)",
            "let ratio_im = imag(ratio)",
            f"wrdata voltage_{number}.txt ratio_re ratio_im",
            "alter @vprobe[acmag] = 0",
            "alter @iprobe[acmag] = 1",
            sweep,
            "let through_re = real(i(vprobe))",
            "let through_im = imag(i(vprobe))",
            f"wrdata current_{number}.txt through_re through_im",
        ]

    # Output noise with the loop closed
    lines += [
        f"alter @vctrl[dc] = {bench.noise_load:.6g}",
        "op",
        'echo "vout_noise = $&v(vout)"',
        f"noise v(vout) vref dec {NOISE_POINTS_PER_DECADE} {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}",
        'echo "noise = $&onoise_total"',
    ]

    # VOUT against VIN by a slow ramp from the regulated state, because
    # operating points at low VIN can land on the kit resistor's false solution
    stop, hold, ramp = HEADROOM_RAMP
    lines.append(f"alter @vvin[pwl] = [ 0 {vdd:g} {hold:g} {vdd:g} {hold + ramp:g} {stop:g} ]")
    for number, load in enumerate(bench.headroom_loads):
        lines += [
            f"alter @vctrl[dc] = {load:.6g}",
            f"tran {ramp / 400:g} {hold + ramp:g} 0 {ramp / 400:g}",
            f"wrdata headroom_{number}.txt v(vin) v(vout) v(vfb)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Figures from the written data

@dataclass(frozen=True)
class Loop:
    a_dc_db: float
    ugf: float
    phase_margin: float
    crossings: int


def read_columns(path: Path, columns: int) -> np.ndarray:
    """Rows of a wrdata file, which repeats the scale before every vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ResimError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ResimError(f"{path} does not hold {columns} finite columns over two rows or more")
    return rows


def double_injection(voltage_ratio: np.ndarray, through: np.ndarray) -> np.ndarray:
    """Loop gain from the voltage injection's -v(out)/v(sense) and the current injection's probe current.

    The probe current flows from VOUT to the sense side while 1 A is
    injected into the sense side.
    """
    current_ratio = -through / (1 + through)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_figures(frequency: np.ndarray, gain: np.ndarray) -> Loop:
    """A_DC, unity-gain frequency and phase margin of a sampled loop gain.

    The last crossing of 0 dB sets the UGF, and the least margin of all
    crossings is the phase margin, as in the model.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if (len(frequency) < 2 or len(frequency) != len(gain) or not np.all(np.isfinite(frequency))
            or np.any(np.diff(frequency) <= 0)):
        raise ResimError("the loop gain needs two or more points at rising, finite frequencies")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ResimError("the loop gain has a point that is not finite or is zero")
    if magnitude[0] <= 1:
        raise ResimError(f"the loop gain is below 1 at {frequency[0]:g} Hz, so it has no unity-gain frequency")
    if magnitude[-1] >= 1:
        raise ResimError(f"the loop gain is still 1 or more at {frequency[-1]:g} Hz")
    if gain[0].real <= 0:
        raise ResimError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    above = magnitude >= 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    frequencies, margins = [], []
    for edge in edges:
        share = level[edge] / (level[edge] - level[edge + 1])
        log_f = math.log(frequency[edge]) + share * (math.log(frequency[edge + 1]) - math.log(frequency[edge]))
        frequencies.append(math.exp(log_f))
        margins.append(180.0 + phase[edge] + share * (phase[edge + 1] - phase[edge]))
    return Loop(20 * math.log10(magnitude[0]), frequencies[-1], float(min(margins)), len(edges))


@dataclass(frozen=True)
class Headroom:
    vout_max: float
    vin_regulating: float


def headroom_figures(vin: np.ndarray, vout: np.ndarray, vout_low: float) -> Headroom:
    """Highest VOUT of the sweep, and the lowest VIN above which VOUT stays at vout_low or more."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if (len(vin) < 2 or len(vin) != len(vout) or not np.all(np.isfinite(vin)) or np.any(np.diff(vin) <= 0)
            or not np.all(np.isfinite(vout))):
        raise ResimError("the headroom sweep needs two or more finite points at rising VIN")
    low = np.nonzero(vout < vout_low)[0]
    if len(low) == 0:
        regulating = float(vin[0])
    elif low[-1] == len(vin) - 1:
        regulating = math.inf
    else:
        regulating = float(vin[low[-1] + 1])
    return Headroom(float(vout.max()), regulating)


# Runs

def write_netlists(data: dict, folder: Path) -> None:
    target = Path(folder) / "netlist"
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (target / f"{cell}.spice").write_text(netlist.render(cell, data))


def run_corner(data: dict, corner: str, bench: Bench, folder: Path, limits: Path = model.LIMITS,
               vout_low: float = 1.764) -> Figures:
    """Every figure of the re-simulation at one corner, in its own folder."""
    work = Path(folder) / corner
    if work.exists():
        shutil.rmtree(work)
    values = spice.run(deck(data, corner, bench, Path(folder), limits), work, tolerate=TOLERATED)
    ea_current, vout, noise = spice.need(values, "ea_current", "vout", "noise")

    # Every small-signal figure needs the loop in regulation at its load
    target = model.loop(data).vout
    names = ["vout", "vout_noise"] + [f"vout_loop_{number}" for number in range(len(bench.loop_loads))]
    for name, level in zip(names, spice.need(values, *names)):
        if abs(level - target) > REGULATION:
            raise ResimError(f"{name} = {level:.4g} V at {corner}: the loop is not in regulation at {target:g} V")
    figures = Figures(corner, corner_of(corner, limits).vdd, ea_current, vout, noise=noise)
    for number, load in enumerate(bench.loop_loads):
        voltage = read_columns(work / f"voltage_{number}.txt", 4)
        current = read_columns(work / f"current_{number}.txt", 4)
        if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9, atol=0):
            raise ResimError(f"the two injections at load {load:g} A were swept at different frequencies")
        gain = double_injection(voltage[:, 1] + 1j * voltage[:, 3], current[:, 1] + 1j * current[:, 3])
        figures.loop[load] = loop_figures(voltage[:, 0], gain)
    stop, hold, _ = HEADROOM_RAMP
    for number, load in enumerate(bench.headroom_loads):
        rows = read_columns(work / f"headroom_{number}.txt", 6)
        rows = rows[rows[:, 0] >= hold]
        vin, level, tap = rows[:, 1], rows[:, 3], rows[:, 5]
        wrong = np.nonzero(~((-SANE <= tap) & (tap <= level) & (level <= vin + SANE)))[0]
        if len(wrong):
            first = wrong[0]
            raise ResimError(f"the headroom ramp at {load:g} A at {corner} is not physical at VIN {vin[first]:.4g} V "
                             f"(VOUT {level[first]:.4g} V, VFB {tap[first]:.4g} V)")
        if vin.min() > stop + SANE:
            raise ResimError(f"the headroom ramp at {load:g} A at {corner} stopped at VIN {vin.min():.4g} V")
        order = np.argsort(vin, kind="stable")
        vin, level = vin[order], level[order]
        keep = np.concatenate(([True], np.diff(vin) > 0))
        figures.headroom[load] = headroom_figures(vin[keep], level[keep], vout_low)
    return figures


def run(data: dict, corners: list[str], bench: Bench, folder: Path, jobs: int = 1,
        limits: Path = model.LIMITS, vout_low: float = 1.764) -> dict[str, Figures]:
    """The re-simulation at every corner, jobs corners at a time."""
    folder = Path(folder).resolve()
    write_netlists(data, folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(run_corner, data, corner, bench, folder, limits, vout_low) for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}
