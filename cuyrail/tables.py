"""Device tables"""

import datetime
import json
import math
import os
import subprocess
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    polarity: int


DEVICES = {
    "nfet": Device("sky130_fd_pr__nfet_g5v0d10v5", 1),
    "pfet": Device("sky130_fd_pr__pfet_g5v0d10v5", -1),
}

# Process section and temperature of each corner
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_hot": ("ss", 125.0),
    "ff_cold": ("ff", -40.0),
    "sf": ("sf", 27.0),
    "fs": ("fs", 27.0),
}

# Stored quantities with their units. A pfet's currents and voltages are
# magnitudes, and the noise figures are amplitude densities, as ngspice
# reports them.
QUANTITIES = {
    "id": "A",
    "gm": "S",
    "gds": "S",
    "gmb": "S",
    "vth": "V",
    "cgg": "F",
    "cgs": "F",
    "cgd": "F",
    "cdd": "F",
    "thermal": "A/rtHz",
    "flicker": "A/rtHz",
    "flicker_exponent": "",
}

# Quantities that are positive everywhere, interpolated on a log scale.
# gm and gmb can be slightly negative at VGS = 0, where junction leakage
# dominates, so they are interpolated as a ratio to ID instead.
POSITIVE = ("id", "gds", "thermal", "flicker")
RATIO = ("gm", "gmb")

# BSIM4's thermal noise model returns NaN for the nfet in deep triode at high
# VGS. Those points are kept as NaN and counted in the record, and a lookup
# that reaches one fails.
MAY_BE_MISSING = ("thermal",)

AXES = ("length", "vgs", "vds", "vsb")

# Frequency of the small-signal run and the two flicker points, Hz
AC_FREQUENCY = 1e6
FLICKER_LOW = 1.0
FLICKER_HIGH = 10.0


@dataclass(frozen=True)
class Grid:
    length: tuple[float, ...]
    vgs: tuple[float, ...]
    vds: tuple[float, ...]
    vsb: tuple[float, ...]
    width: float = 10.0

    def axes(self) -> dict[str, np.ndarray]:
        return {name: np.array(getattr(self, name)) for name in AXES}


GRID = Grid(
    length=(0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0),
    vgs=tuple(round(0.025 * step, 4) for step in range(145)),
    vds=(0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 0.9, 1.2, 1.5, 1.9, 2.4, 3.0, 3.6),
    vsb=tuple(round(0.1 * step, 4) for step in range(13)),
)


def file_name(device: str, corner: str) -> str:
    return f"{device}_{corner}.npz"


def _check_names(device: str, corner: str) -> None:
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the tables hold {', '.join(CORNERS)}")


# Sweep decks


def _volts(value: float) -> str:
    return f"{value:.6g}"


def sweep_deck(device: str, corner: str, grid: Grid, vsb: float) -> str:
    """One deck that steps VDS and VGS at one VSB for every length.

    Each length has three copies of the device with the same bias. The
    gate, drain and bulk copies each carry the AC source on that terminal,
    so one AC point gives every terminal derivative. The drain currents of
    the gate copies are summed by current-controlled sources into the node
    out, whose noise is split by device in the noise summary.
    """
    _check_names(device, corner)
    model = DEVICES[device].model
    sign = DEVICES[device].polarity
    process, temp = CORNERS[corner]
    lines = [
        f"table sweep of {model} at {corner}",
        spice.header(process, temp).rstrip("\n"),
        "vg g 0 0",
        "vd d 0 0",
        f"vb b 0 {_volts(-sign * vsb)}",
    ]

    # Add three copies of each length and the sum of the gate copies' drain currents
    node = "out"
    for index, length in enumerate(grid.length):
        for copy in "gdb":
            for terminal in "gdb":
                ac = " ac 1" if terminal == copy else ""
                lines.append(f"v{terminal}{copy}{index} {terminal}{copy}{index} {terminal} dc 0{ac}")
            lines.append(
                f"x{copy}{index} d{copy}{index} g{copy}{index} 0 b{copy}{index} {model} "
                f"w={grid.width:g} l={length:g} nf=1"
            )
        following = f"sum{index}" if index < len(grid.length) - 1 else "0"
        lines.append(f"hsum{index} {node} {following} vdg{index} 1")
        node = following

    # Step the bias and print one row for each analysis
    omega = 2 * math.pi * AC_FREQUENCY
    lines += [".control", "set num_threads=1"]
    lines.append("foreach vds " + " ".join(_volts(sign * value) for value in grid.vds))
    lines.append("alter vd dc = $vds")
    lines.append("foreach vgs " + " ".join(_volts(sign * value) for value in grid.vgs))
    lines.append("alter vg dc = $vgs")

    lines.append("op")
    printed = []
    for index in range(len(grid.length)):
        instance = f"m.xg{index}.m{model}"
        lines.append(f"let id{index} = {-sign} * i(vdg{index})")
        lines.append(f"let vth{index} = @{instance}[vth]")
        printed += [f"$&id{index}", f"$&vth{index}"]
    lines.append(f'echo "op $vds $vgs {" ".join(printed)}"')

    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    printed = []
    for index in range(len(grid.length)):
        lines += [
            f"let gm{index} = -real(i(vdg{index}))",
            f"let gds{index} = -real(i(vdd{index}))",
            f"let gmb{index} = -real(i(vdb{index}))",
            f"let cgg{index} = -imag(i(vgg{index})) / {omega:.10g}",
            f"let cgd{index} = imag(i(vgd{index})) / {omega:.10g}",
            f"let cgb{index} = imag(i(vgb{index})) / {omega:.10g}",
            f"let cdd{index} = -imag(i(vdd{index})) / {omega:.10g}",
        ]
        printed += [f"$&{name}{index}" for name in ("gm", "gds", "gmb", "cgg", "cgd", "cgb", "cdd")]
    lines.append(f'echo "ac $vds $vgs {" ".join(printed)}"')

    lines.append(f"noise v(out) vgg0 lin 2 {FLICKER_LOW:g} {FLICKER_HIGH:g} 1")
    lines.append("setplot noise1")
    printed = []
    for index in range(len(grid.length)):
        source = f"onoise.m.xg{index}.m{model}"
        lines += [
            f"let thermal{index} = {source}.id[0]",
            f"let flicker{index} = {source}.1overf[0]",
            f"let flicker_high{index} = {source}.1overf[1]",
        ]
        printed += [f"$&thermal{index}", f"$&flicker{index}", f"$&flicker_high{index}"]
    lines.append(f'echo "noise $vds $vgs {" ".join(printed)}"')

    lines += ["destroy all", "end", "end", ".endc", ".end", ""]
    return "\n".join(lines)


ROW_FIELDS = {"op": 2, "ac": 7, "noise": 3}


def parse_sweep(text: str, device: str, grid: Grid) -> dict[str, np.ndarray]:
    """Arrays of shape (length, vgs, vds) from one VSB's sweep output."""
    sign = DEVICES[device].polarity
    vds_index = {_volts(sign * value): k for k, value in enumerate(grid.vds)}
    vgs_index = {_volts(sign * value): k for k, value in enumerate(grid.vgs)}
    lengths = len(grid.length)
    shape = (lengths, len(grid.vgs), len(grid.vds))
    raw = {kind: np.full(shape + (count,), np.nan) for kind, count in ROW_FIELDS.items()}
    seen = {kind: np.zeros(shape[1:], dtype=int) for kind in ROW_FIELDS}

    # Read every row of ours
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ROW_FIELDS:
            continue
        kind = words[0]
        count = ROW_FIELDS[kind]
        if len(words) != 3 + count * lengths:
            raise TableError(f"sweep row has {len(words)} fields, expected {3 + count * lengths}: {line[:80]}")
        try:
            column = vds_index[words[1]]
            row = vgs_index[words[2]]
            values = np.array([float(word) for word in words[3:]])
        except (KeyError, ValueError) as error:
            raise TableError(f"sweep row does not parse: {line[:80]}") from error
        raw[kind][:, row, column, :] = values.reshape(lengths, count)
        seen[kind][row, column] += 1

    # Check that each bias point came exactly once
    for kind, counts in seen.items():
        if not np.all(counts == 1):
            missing = int(np.sum(counts == 0))
            raise TableError(f"sweep output has {missing} bias points without a {kind} row, or repeated rows")

    op, ac, noise = raw["op"], raw["ac"], raw["noise"]
    arrays = {
        "id": op[..., 0],
        "vth": op[..., 1],
        "gm": ac[..., 0],
        "gds": ac[..., 1],
        "gmb": ac[..., 2],
        "cgg": ac[..., 3],
        "cgd": ac[..., 4],
        "cgs": ac[..., 3] - ac[..., 4] - ac[..., 5],
        "cdd": ac[..., 6],
        "thermal": noise[..., 0],
        "flicker": noise[..., 1],
    }
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = noise[..., 1] / noise[..., 2]
    arrays["flicker_exponent"] = 2 * np.log10(ratio) / math.log10(FLICKER_HIGH / FLICKER_LOW)
    return arrays


# Running the sweep


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    vsb_index: int


def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spice.SpiceError(f"ngspice --version failed: {error}") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise spice.SpiceError("ngspice --version printed no version")


def record(device: str, corner: str, grid: Grid, version: str, library: Path, date: str) -> dict:
    process, temp = CORNERS[corner]
    return {
        "generator": "cuyrail tables",
        "device": device,
        "model": DEVICES[device].model,
        "corner": corner,
        "section": process,
        "temp": temp,
        "library": str(library.relative_to(spice.kit_root().parent)),
        "ngspice": version,
        "date": date,
        "width_um": grid.width,
        "grid": {name: list(getattr(grid, name)) for name in AXES},
        "quantities": QUANTITIES,
        "ac_frequency_hz": AC_FREQUENCY,
        "flicker_points_hz": [FLICKER_LOW, FLICKER_HIGH],
    }


def _run_job(job: Job, grid: Grid, work: Path, timeout: int) -> dict[str, np.ndarray]:
    vsb = grid.vsb[job.vsb_index]
    deck = sweep_deck(job.device, job.corner, grid, vsb)
    folder = work / f"{job.device}_{job.corner}_vsb{job.vsb_index}"
    text = spice.execute(deck, folder, timeout)
    return parse_sweep(text, job.device, grid)


def sweep(
    devices: list[str],
    corners: list[str],
    grid: Grid = GRID,
    out: Path = TABLES,
    work: Path = ROOT / "build/tables",
    workers: int | None = None,
    timeout: int = 3600,
) -> list[Path]:
    """Sweep every device at every corner and write one table file for each.

    The files are written only once every run has finished, so a failed
    sweep leaves the tables that were there before.
    """
    for device in devices:
        for corner in corners:
            _check_names(device, corner)
    _check_axes("the grid", grid.axes())
    version = ngspice_version()
    library = spice.model_lib()
    date = datetime.date.today().isoformat()
    workers = workers or len(os.sched_getaffinity(0))
    jobs = [Job(d, c, k) for d in devices for c in corners for k in range(len(grid.vsb))]
    print(f"tables: {len(jobs)} runs of {len(grid.length)} lengths on {workers} workers")

    # Collect each table's VSB slices as the runs finish
    start = time.monotonic()
    parts: dict[tuple[str, str], dict[int, dict]] = {}
    finished = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_job, job, grid, work, timeout): job for job in jobs}
        try:
            for future in as_completed(futures):
                job = futures[future]
                key = (job.device, job.corner)
                parts.setdefault(key, {})[job.vsb_index] = future.result()
                if len(parts[key]) == len(grid.vsb):
                    finished.append(key)
                    elapsed = time.monotonic() - start
                    print(f"tables: {job.device} {job.corner} swept ({len(finished)} of {len(devices) * len(corners)}) at {elapsed:.0f} s")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # Write the tables
    written = []
    for device, corner in finished:
        slices = parts[(device, corner)]
        arrays = {name: np.stack([slices[k][name] for k in range(len(grid.vsb))], axis=-1) for name in QUANTITIES}
        info = record(device, corner, grid, version, library, date)
        info["missing"] = {name: int(np.sum(np.isnan(arrays[name]))) for name in MAY_BE_MISSING}
        written.append(write(out, info, arrays))
    return written


# Table files


def write(out: Path, info: dict, arrays: dict[str, np.ndarray]) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / file_name(info["device"], info["corner"])
    grid = info["grid"]
    _validate(path, info, {name: np.asarray(grid[name]) for name in AXES}, arrays)
    np.savez_compressed(
        path,
        record=np.array(json.dumps(info)),
        **{f"axis_{name}": np.asarray(grid[name], dtype=np.float64) for name in AXES},
        **{name: _rounded(arrays[name]) for name in QUANTITIES},
    )
    return path


def _rounded(values: np.ndarray) -> np.ndarray:
    """float32 with 12 mantissa bits kept (relative error below 1.3e-4).

    The dropped bits are below ngspice's own tolerance, and the zeros
    they leave roughly halve the compressed file.
    """
    bits = np.asarray(values, dtype=np.float32).view(np.uint32)
    drop = 23 - 12
    kept = ((bits + np.uint32(1 << (drop - 1))) >> np.uint32(drop)) << np.uint32(drop)
    return np.where(np.isnan(values), np.float32(np.nan), kept.view(np.float32))


def _check_axes(where, axes: dict[str, np.ndarray]) -> None:
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) == 0 or not np.all(np.isfinite(axis)):
            raise TableError(f"{where}: axis {name} is empty or not finite")
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"{where}: axis {name} is not increasing")


def _validate(path: Path, info: dict, axes: dict[str, np.ndarray], arrays: dict[str, np.ndarray]) -> None:
    _check_axes(path, axes)
    shape = tuple(len(axes[name]) for name in AXES)
    for name in QUANTITIES:
        if name not in arrays:
            raise TableError(f"{path}: no {name} array")
        values = arrays[name]
        if values.shape != shape:
            raise TableError(f"{path}: {name} has shape {values.shape}, expected {shape}")
        known = ~np.isnan(values) if name in MAY_BE_MISSING else np.ones(values.shape, dtype=bool)
        if not np.all(np.isfinite(values[known])):
            raise TableError(f"{path}: {name} holds values that are not finite")
        if name in POSITIVE and not np.all(values[known] > 0):
            raise TableError(f"{path}: {name} holds values that are not positive")
        missing = int(np.sum(~known))
        if missing != info.get("missing", {}).get(name, 0):
            raise TableError(f"{path}: {name} has {missing} missing points, the record says otherwise")
    if not isinstance(info.get("width_um"), (int, float)) or info["width_um"] <= 0:
        raise TableError(f"{path}: the record gives no width")


@dataclass
class Table:
    device: str
    corner: str
    info: dict
    axes: dict[str, np.ndarray]
    data: dict[str, np.ndarray]
    transformed: dict[str, np.ndarray] = field(default_factory=dict, repr=False, compare=False)

    @property
    def width(self) -> float:
        return float(self.info["width_um"])


def read(path: Path) -> Table:
    """Read one table file, failing on anything missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table file {path} not found")
    try:
        with np.load(path, allow_pickle=False) as stored:
            contents = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table file: {error}") from error
    try:
        info = json.loads(str(contents["record"]))
        axes = {name: contents[f"axis_{name}"] for name in AXES}
    except (KeyError, ValueError) as error:
        raise TableError(f"{path} has no readable record or axes: {error}") from error
    if not isinstance(info, dict) or info.get("generator") != "cuyrail tables":
        raise TableError(f"{path} was not written by cuyrail tables")
    absent = [key for key in ("device", "corner", "width_um", "grid") if key not in info]
    if absent or not isinstance(info["grid"], dict) or any(name not in info["grid"] for name in AXES):
        raise TableError(f"{path}: the record lacks {', '.join(absent) or 'part of the grid'}")
    _check_names(info["device"], info["corner"])
    _validate(path, info, axes, contents)
    for name, axis in axes.items():
        if not np.allclose(axis, info["grid"][name]):
            raise TableError(f"{path}: axis {name} differs from the record")
    return Table(info["device"], info["corner"], info, axes, {name: contents[name].astype(np.float64) for name in QUANTITIES})


def load(device: str, corner: str, folder: Path = TABLES) -> Table:
    _check_names(device, corner)
    table = read(Path(folder) / file_name(device, corner))
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{folder}/{file_name(device, corner)} holds {table.device} at {table.corner}")
    return table


# Plots

PLOT_LENGTHS = (0.5, 1.0, 4.0)
PLOT_VDS = 1.9
STYLES = ("-", "--", ":")


def plot(folder: Path, out: Path, devices: list[str], corners: list[str]) -> list[Path]:
    """gm/ID plots of each device with every corner on one figure."""
    try:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError as error:
        raise TableError("plots need matplotlib (pip install -e .[plot])") from error

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        figure, (left, middle, right) = pyplot.subplots(1, 3, figsize=(13, 4.2), layout="constrained")
        for colour, corner in enumerate(corners):
            table = load(device, corner, folder)
            lengths = [length for length in PLOT_LENGTHS if length in table.axes["length"]]
            column = int(np.argmin(np.abs(table.axes["vds"] - PLOT_VDS)))
            vds = table.axes["vds"][column]
            for style, length in zip(STYLES, lengths):
                row = int(np.flatnonzero(table.axes["length"] == length)[0])
                # Plot the branch above the gm/ID peak, where a design point lies
                ratio = table.data["gm"][row, :, column, 0] / table.data["id"][row, :, column, 0]
                peak = int(np.argmax(ratio))
                data = {name: table.data[name][row, peak:, column, 0] for name in ("id", "gm", "gds", "flicker")}
                gm_id = data["gm"] / data["id"]
                coefficient = data["flicker"] ** 2 / data["gm"] ** 2 * table.width * length
                label = f"{corner}, L {length:g} um"
                options = {"color": f"C{colour}", "linestyle": style, "linewidth": 1.2}
                left.semilogx(data["id"] / table.width, gm_id, label=label, **options)
                middle.plot(gm_id, data["gm"] / data["gds"], **options)
                right.semilogy(gm_id, coefficient, **options)

        left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
        middle.set(xlabel="gm/ID (1/V)", ylabel="gm ro", yscale="log")
        right.set(xlabel="gm/ID (1/V)", ylabel="gate-referred flicker x W L at 1 Hz (V2 um2/Hz)")
        for axes in (left, middle, right):
            axes.grid(True, which="both", linewidth=0.3)
        figure.legend(loc="outside right center", fontsize=7)
        figure.suptitle(f"{DEVICES[device].model}, VDS {vds:g} V, VSB 0 V, W {table.width:g} um")
        path = out / f"{device}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written
