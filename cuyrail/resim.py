"""Re-simulation of the proportional loop in ngspice"""

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench as benches
from . import model, netlist, spice
from .bench import BenchError

ROOT = model.ROOT
BENCHES = ROOT / "benches"
CELLS = ("hldo", "hldo_open", "hldo_ea", "hldo_fb", "hldo_pass", "hldo_cout")

# Headroom ramp of VIN from the corner's supply, as the headroom deck runs it: the level it ends at (V), then the hold and the ramp (s)
HEADROOM_RAMP = (1.7, 50e-6, 20e-3)
SANE = 0.05

# Benches whose figures come from the run folder, each with a deck of its name
TRANSIENTS = ("line", "startup", "step_mpa", "release_mpa")


class ResimError(Exception):
    pass


@dataclass
class Bench:
    """What a re-simulation runs at each corner."""

    loop_loads: tuple[float, ...]
    noise_load: float
    headroom_loads: tuple[float, ...]
    transients: tuple[str, ...] = ()


@dataclass
class Figures:
    corner: str
    vdd: float
    ea_current: float = math.nan
    loop: dict = field(default_factory=dict)
    noise: float = math.nan
    headroom: dict = field(default_factory=dict)
    transients: dict = field(default_factory=dict)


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


# Decks of the benches

def bench_deck(name: str, corner: str, parameters: dict[str, float], folder: Path, limits: Path = model.LIMITS,
               benches: Path = BENCHES) -> str:
    """A bench deck of benches/ with the kit header, the parameters and the written netlists put in.

    The sign-off command supplies the same parts when it runs the deck.
    """
    found = corner_of(corner, limits)
    path = Path(benches) / f"hldo_{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ResimError(f"cannot read bench deck {path}: {error.strerror}") from error
    title, _, body = text.partition("\n")
    if not title.strip() or not body.strip():
        raise ResimError(f"bench deck {path} has no title line or no body")
    values = {"vdd": found.vdd, **parameters}
    lines = [
        f"{title.strip()} at {corner}, in the sizing's re-simulation",
        header(found.process, found.res, found.cap, found.temp).rstrip("\n"),
        ".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()),
    ]
    lines += [f".include {Path(folder) / 'netlist' / (cell + '.spice')}" for cell in CELLS]
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


# Figures of the headroom ramp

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


def headroom(rows: np.ndarray, load: float, corner: str, vout_low: float) -> Headroom:
    """The ramp's figures, refused where the divider is not physical or the ramp stopped early."""
    stop, hold, _ = HEADROOM_RAMP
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
    return headroom_figures(vin[keep], level[keep], vout_low)


# Runs

def write_netlists(data: dict, folder: Path) -> None:
    target = Path(folder) / "netlist"
    target.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (target / f"{cell}.spice").write_text(netlist.render(cell, data))


def run_bench(name: str, corner: str, parameters: dict[str, float], folder: Path, work: Path,
              limits: Path = model.LIMITS) -> dict[str, float]:
    """One bench deck in its own folder, with what it printed."""
    if work.exists():
        shutil.rmtree(work)
    text = bench_deck(name, corner, parameters, folder, limits)
    try:
        values = spice.run(text, work)
    except spice.SpiceError as error:
        raise ResimError(f"{name} at {corner}: {error}") from error
    (work / "run.log").write_text((work / "deck.log").read_text())
    return values


def run_corner(data: dict, corner: str, bench: Bench, folder: Path, limits: Path = model.LIMITS,
               vout_low: float = 1.764) -> Figures:
    """Every figure of the re-simulation at one corner, each bench in its own folder."""
    work = Path(folder) / corner
    figures = Figures(corner, corner_of(corner, limits).vdd)
    try:
        # Loop gain, and the amplifier's current at the first load
        for number, load in enumerate(bench.loop_loads):
            place = work / f"loop_{number}"
            values = run_bench("loop", corner, {"iload": load}, folder, place, limits)
            figures.loop[load] = benches.loop_result(place)
            if number == 0:
                figures.ea_current = spice.need(values, "ea_current_ua")[0] * 1e-6

        # Output noise
        values = run_bench("noise", corner, {}, folder, work / "noise", limits)
        benches.regulated(values)
        figures.noise = spice.need(values, "vn_uvrms")[0] * 1e-6

        # VOUT against a falling VIN
        for number, load in enumerate(bench.headroom_loads):
            place = work / f"headroom_{number}"
            run_bench("headroom", corner, {"iload": load}, folder, place, limits)
            rows = benches.read_columns(place / "headroom.txt", 6)
            figures.headroom[load] = headroom(rows, load, corner, vout_low)

        # Line step, start-up and MPA's own steps
        for name in bench.transients:
            if name not in TRANSIENTS:
                raise ResimError(f"no bench deck for the transient {name!r}")
            place = work / name
            run_bench(name, corner, {}, folder, place, limits)
            figures.transients[name] = benches.figures(name, place)
    except (BenchError, spice.SpiceError) as error:
        raise ResimError(f"at {corner}: {error}") from error
    return figures


def run(data: dict, corners: list[str], bench: Bench, folder: Path, jobs: int = 1,
        limits: Path = model.LIMITS, vout_low: float = 1.764) -> dict[str, Figures]:
    """The re-simulation at every corner, jobs corners at a time."""
    folder = Path(folder).resolve()
    write_netlists(data, folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(run_corner, data, corner, bench, folder, limits, vout_low) for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}
