#!/usr/bin/env python3
"""Drive study of hldo_ea"""

import argparse
import math
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cuyrail import bench, resim, spice  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
JOBS = 3

# Bench levels (V, A)
VREF = 1.2
VOUT = 1.8
IBIAS = 1e-6
CURRENT_LOW = 0.1e-3
CURRENT_HIGH = 8e-3
IDLE_SUPPLIES = (3.0, 3.6)

# Sweep of VFB - VREF (V)
OFFSET_SPAN = 0.1
OFFSET_STEP = 0.005
OFFSET_TOLERANCE = 1e-6

# Step on VFB and the drive current that counts as a response (V, s, A)
STEP = 0.03
STEP_DELAY = 100e-9
STEP_RISE = 1e-9
STEP_SPAN = 5e-6
DRIVE_LEVEL = 10e-6

# Sweep step of the pass device's gate (V)
GATE_STEP = 1e-3

# The kit reports a conducting device's drain current as positive for pFETs and nFETs alike, and
# the sums below rely on that, so a clearly negative current stops the study.
SIGN_TOLERANCE = 1e-9

DEVICES = {
    "mu1": "xmu1.msky130_fd_pr__pfet_g5v0d10v5",
    "mu2": "xmu2.msky130_fd_pr__pfet_g5v0d10v5",
    "mn1": "xmn1.msky130_fd_pr__pfet_g5v0d10v5",
    "mu4": "xmu4.msky130_fd_pr__pfet_g5v0d10v5",
    "mn4": "xmn4.msky130_fd_pr__nfet_g5v0d10v5",
}


class StudyError(Exception):
    pass


def current_of(device: str) -> str:
    return f"@m.xea.{DEVICES[device]}[id]"


def say(text: str) -> None:
    print(f"drive_study: {text}", flush=True)


# Figures of the sampled runs

def vector(values, name: str) -> np.ndarray:
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"the {name} holds a value that is not a number") from error


def gate_level(gate, current, level: float) -> float:
    """Highest gate voltage at which the pass device carries level, interpolated in the sweep."""
    gate, current = vector(gate, "gate sweep"), vector(current, "gate sweep")
    if gate.ndim != 1 or len(gate) < 2 or gate.shape != current.shape:
        raise StudyError("the gate sweep needs two or more points with a current at each")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise StudyError("the gate sweep holds a value that is not finite")

    # Order the sweep by rising gate voltage
    order = np.argsort(gate, kind="stable")
    gate, current = gate[order], current[order]
    if np.any(np.diff(gate) <= 0):
        raise StudyError("the gate sweep repeats a gate voltage")

    # Take the last point at or above the level, which must have one below it above
    above = np.nonzero(current >= level)[0]
    if len(above) == 0:
        raise StudyError(f"the pass device never carries {level:g} A in the sweep (largest {current.max():.4g} A)")
    last = above[-1]
    if last == len(gate) - 1:
        raise StudyError(f"the pass device carries {level:g} A already at the top of the sweep ({gate[-1]:.4g} V)")

    # Interpolate between it and the next point
    low, high = current[last], current[last + 1]
    return float(gate[last] + (gate[last + 1] - gate[last]) * (low - level) / (low - high))


@dataclass(frozen=True)
class Reach:
    delay: float | None
    largest: float


def reach(time_points, current, level: float, start: float) -> Reach:
    """Delay from start until current first reaches level, interpolated, with the largest current after start."""
    time_points, current = vector(time_points, "waveform"), vector(current, "waveform")
    if time_points.ndim != 1 or len(time_points) < 2 or time_points.shape != current.shape:
        raise StudyError("the waveform needs two or more points with a current at each")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(current))):
        raise StudyError("the waveform holds a value that is not finite")
    if np.any(np.diff(time_points) <= 0):
        raise StudyError("the waveform's times do not rise")

    # Keep the samples from the start on
    after = np.nonzero(time_points >= start)[0]
    if len(after) < 2:
        raise StudyError(f"the waveform ends before {start:g} s")
    largest = float(current[after].max())

    # Find the first sample at the level and interpolate back to the one before
    hits = after[current[after] >= level]
    if len(hits) == 0:
        return Reach(None, largest)
    first = hits[0]
    if first == after[0]:
        return Reach(float(time_points[first] - start), largest)
    before = first - 1
    fraction = (level - current[before]) / (current[first] - current[before])
    moment = time_points[before] + fraction * (time_points[first] - time_points[before])
    return Reach(float(max(moment, start) - start), largest)


def offsets_on_grid(offsets, expected, tolerance: float = OFFSET_TOLERANCE) -> np.ndarray:
    """The sweep's VFB - VREF, refused unless it lands on the expected points."""
    offsets, expected = vector(offsets, "VFB sweep"), vector(expected, "VFB sweep")
    if offsets.shape != expected.shape or np.any(np.abs(offsets - expected) > tolerance):
        raise StudyError(f"the VFB sweep has {len(offsets)} points that are not the {len(expected)} expected")
    return expected


def check_signs(label: str, **currents) -> None:
    for name, values in currents.items():
        lowest = float(np.min(values))
        if lowest < -SIGN_TOLERANCE:
            raise StudyError(f"{label}: the {name.upper()} current is {lowest:.3g} A, and the study expects it positive")


# Decks

def offset_grid() -> np.ndarray:
    count = round(2 * OFFSET_SPAN / OFFSET_STEP)
    return np.linspace(-OFFSET_SPAN, OFFSET_SPAN, count + 1)


def kit(corner: str) -> str:
    found = resim.corner_of(corner)
    return resim.header(found.process, found.res, found.cap, found.temp).rstrip("\n")


def pass_deck(corner: str, netlists: Path, supplies: list[float]) -> str:
    """DC sweeps of MPA's gate with VOUT held, one for each supply."""
    lines = [
        f"drive study: MPA gate sweep at {corner}",
        kit(corner),
        f".include {netlists / 'hldo_pass.spice'}",
        f"vvin vin 0 {supplies[0]:g}",
        f"vout vout 0 {VOUT:g}",
        f"vga ga 0 {supplies[0]:g}",
        "xpass vin vout 0 ga " + " ".join(["vin"] * 30) + " hldo_pass",
        ".control",
        "set num_threads=1",
    ]
    for number, supply in enumerate(supplies):
        lines += [
            f"alter @vvin[dc] = {supply:g}",
            f"dc vga {supply:g} 0 -{GATE_STEP:g}",
            f"wrdata gate_{number}.txt i(vout)",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def amplifier_deck(corner: str, netlists: Path, supply: float, levels: dict[str, float],
                   idle_levels: dict[float, float]) -> str:
    """hldo_ea on its own, with V_GA and VOUT held: VFB sweeps, VFB steps and idle points."""
    devices = " ".join(current_of(device) for device in DEVICES)
    drive = f"{current_of('mu4')} {current_of('mn4')}"
    pulse = f"{STEP_DELAY:g} {STEP_RISE:g} {STEP_RISE:g} {2 * STEP_SPAN:g} {4 * STEP_SPAN:g}"
    stop = STEP_DELAY + STEP_SPAN
    lines = [
        f"drive study: hldo_ea with V_GA held at {corner}",
        kit(corner),
        f".include {netlists / 'hldo_ea.spice'}",
        f"vvin vin 0 {supply:g}",
        f"vout vout 0 {VOUT:g}",
        f"vref vref 0 {VREF:g}",
        f"vbase base 0 {VREF:g}",
        f"vstep vfb base dc 0 pulse(0 {STEP:g} {pulse})",
        f"ibias vin ibias {IBIAS:g}",
        f"vga ga 0 {levels['low']:.6f}",
        "xea vin 0 vref vfb vout ga ibias vin hldo_ea",
        ".control",
        "set num_threads=1",
        f"save i(vga) i(vvin) i(vout) {devices}",
    ]
    for name, level in levels.items():
        lines += [
            f"alter @vga[dc] = {level:.6f}",
            f"dc vbase {VREF - OFFSET_SPAN:g} {VREF + OFFSET_SPAN:g} {OFFSET_STEP:g}",
            f"wrdata sweep_{name}.txt i(vga) {drive}",
        ]
    lines += [
        f"alter @vga[dc] = {levels['low']:.6f}",
        f"tran {STEP_RISE:g} {stop:g}",
        f"wrdata step_up.txt {drive}",
        f"alter @vstep[pulse] = [ 0 {-STEP:g} {pulse} ]",
        f"tran {STEP_RISE:g} {stop:g}",
        f"wrdata step_down.txt {drive}",
    ]
    for number, (idle_supply, level) in enumerate(idle_levels.items()):
        lines += [
            f"alter @vvin[dc] = {idle_supply:g}",
            f"alter @vga[dc] = {level:.6f}",
            "op",
            f"let idle{number}_vin = -i(vvin)",
            f"let idle{number}_ga = i(vga)",
            f"print idle{number}_vin idle{number}_ga",
        ]
        for device in DEVICES:
            lines += [f"let idle{number}_{device} = {current_of(device)}", f"print idle{number}_{device}"]
    return "\n".join(lines + [".endc", ".end", ""])


# Runs

@dataclass
class Result:
    corner: str
    supply: float
    temp: float
    levels: dict
    idle_levels: dict
    offsets: np.ndarray
    into_ga: dict
    drive: dict
    amplifier_idle: dict
    drive_idle: dict
    pull_up: Reach
    pull_down: Reach


def read_run_file(folder: Path, name: str, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """Scale and count vectors of a wrdata file in the run folder; a DC sweep's scale may fall."""
    try:
        rows = bench.read_columns(folder / name, 2 * count)
    except bench.BenchError as error:
        raise StudyError(str(error)) from error
    scale = rows[:, 0]
    if any(not np.array_equal(rows[:, column], scale) for column in range(2, 2 * count, 2)):
        raise StudyError(f"{folder / name} holds vectors on different scales")
    return scale, [rows[:, column] for column in range(1, 2 * count, 2)]


def run_deck(deck: str, folder: Path) -> dict[str, float]:
    try:
        return spice.run(deck, folder)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from error


def study_corner(corner: str, netlists: Path, work: Path) -> Result:
    found = resim.corner_of(corner)
    supply = found.vdd
    supplies = [supply] + [level for level in IDLE_SUPPLIES if level != supply]

    # Find MPA's gate levels at each supply
    say(f"{corner}: sweeping MPA's gate at VIN {', '.join(f'{level:.1f}' for level in supplies)} V")
    folder = work / corner / "pass"
    run_deck(pass_deck(corner, netlists, supplies), folder)
    lows = {}
    levels = {}
    for number, level in enumerate(supplies):
        gate, (current,) = read_run_file(folder, f"gate_{number}.txt", 1)
        lows[level] = gate_level(gate, current, CURRENT_LOW)
        if number == 0:
            levels = {"low": lows[level], "high": gate_level(gate, current, CURRENT_HIGH)}
    say(f"{corner}: V_GA {levels['low']:.4f} V at {CURRENT_LOW * 1e3:g} mA, "
        f"{levels['high']:.4f} V at {CURRENT_HIGH * 1e3:g} mA (VIN {supply:.1f} V)")
    idle_levels = {level: lows[level] for level in IDLE_SUPPLIES}

    # Run the amplifier's sweeps, steps and idle points
    say(f"{corner}: running hldo_ea with V_GA held")
    folder = work / corner / "amplifier"
    values = run_deck(amplifier_deck(corner, netlists, supply, levels, idle_levels), folder)

    # Read the VFB sweeps
    expected = offset_grid()
    into_ga, drive = {}, {}
    for name in levels:
        scale, (total, up, down) = read_run_file(folder, f"sweep_{name}.txt", 3)
        offsets_on_grid(scale - VREF, expected)
        check_signs(f"{corner} sweep at the {name} level", mu4=up, mn4=down)
        into_ga[name] = total
        drive[name] = up - down

    # Read the steps
    steps = {}
    for name, column in (("up", 0), ("down", 1)):
        moments, currents = read_run_file(folder, f"step_{name}.txt", 2)
        check_signs(f"{corner} step {name}", mu4=currents[0], mn4=currents[1])
        steps[name] = reach(moments, currents[column], DRIVE_LEVEL, STEP_DELAY)

    # Sum the idle currents
    amplifier_idle, drive_idle = {}, {}
    for number, level in enumerate(IDLE_SUPPLIES):
        names = [f"idle{number}_vin"] + [f"idle{number}_{device}" for device in DEVICES]
        try:
            figures = spice.need(values, *names)
        except spice.SpiceError as error:
            raise StudyError(f"{corner}: {error}") from error
        check_signs(f"{corner} idle at {level:g} V", **dict(zip(DEVICES, figures[1:])))
        amplifier_idle[level] = figures[0] - IBIAS
        drive_idle[level] = sum(figures[1:])

    say(f"{corner}: idle {', '.join(f'{amplifier_idle[level] * 1e6:.3g} uA at {level:.1f} V' for level in IDLE_SUPPLIES)}, "
        f"step up {delay_text(steps['up'])}, step down {delay_text(steps['down'])}")
    return Result(corner, supply, found.temp, levels, idle_levels, expected, into_ga, drive,
                  amplifier_idle, drive_idle, steps["up"], steps["down"])


# Report

def microamperes(value: float) -> str:
    if not math.isfinite(value):
        raise StudyError(f"a figure is {value}, which the report does not take")
    return f"{value * 1e6:#.3g}".rstrip(".")


def delay_text(found: Reach) -> str:
    if found.delay is None:
        return f"not reached (largest {microamperes(found.largest)} uA)"
    if not math.isfinite(found.delay):
        raise StudyError("a step delay is not finite")
    return f"{found.delay * 1e9:.3g} ns"


def report(results: list[Result]) -> str:
    lines = [
        "Generated by scripts/drive_study.py. Rerun the script rather than editing this file.",
        "",
        "# Drive study of hldo_ea",
        "",
        "hldo_ea moves V_GA through its class-A main path and through the dead-band drive beside it, in which XMU4 "
        "pulls V_GA up and XMN4 pulls it down. "
        "The tables give the current into V_GA as VFB moves away from VREF, so you can see how hard the amplifier "
        "pulls the gate of MPA back. "
        f"The amplifier runs on its own with VOUT held at {VOUT:g} V, VREF at {VREF:g} V, a {IBIAS * 1e6:g} uA reference "
        "current from VIN into ibias and bias_ok tied to VIN. "
        "V_GA is held by a source at the level where MPA carries "
        f"{CURRENT_LOW * 1e3:g} mA or {CURRENT_HIGH * 1e3:g} mA with VOUT at {VOUT:g} V and VIN at the corner's supply. "
        "A positive current flows into V_GA and raises it. "
        "The total is the current into the V_GA source, and the drive is the XMU4 current less the XMN4 current, "
        "so the difference between the two is the main path's share.",
        "",
    ]

    # Tabulate the sweeps
    for result in results:
        lines += [
            f"## {result.corner}",
            "",
            f"At {result.corner} (VIN {result.supply:.1f} V, {result.temp:g} C), MPA carries {CURRENT_LOW * 1e3:g} mA at "
            f"V_GA = {result.levels['low']:.4f} V and {CURRENT_HIGH * 1e3:g} mA at V_GA = {result.levels['high']:.4f} V.",
            "",
            f"| VFB - VREF (mV) | Into V_GA at {CURRENT_LOW * 1e3:g} mA (uA) | Into V_GA at {CURRENT_HIGH * 1e3:g} mA (uA) "
            f"| Drive at {CURRENT_LOW * 1e3:g} mA (uA) | Drive at {CURRENT_HIGH * 1e3:g} mA (uA) |",
            "|---:|---:|---:|---:|---:|",
        ]
        for index, offset in enumerate(result.offsets):
            cells = [f"{offset * 1e3:+.0f}" if round(offset * 1e3) else "0"]
            cells += [microamperes(result.into_ga[name][index]) for name in ("low", "high")]
            cells += [microamperes(result.drive[name][index]) for name in ("low", "high")]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

    # Tabulate the idle currents and step delays
    held = " and ".join(f"{level:.1f} V" for level in IDLE_SUPPLIES)
    lines += [
        "## Idle currents and step response",
        "",
        "The idle currents are taken at VFB = VREF with V_GA at the level where MPA carries "
        f"{CURRENT_LOW * 1e3:g} mA at that supply (given below for {held}). "
        f"The amplifier's current is drawn from VIN and leaves out the {IBIAS * 1e6:g} uA reference current. "
        "The drive's current is the sum of the XMU1, XMU2, XMN1, XMU4 and XMN4 drain currents. "
        f"The delays run from the start of a {STEP * 1e3:g} mV step on VFB ({STEP_RISE * 1e9:g} ns rise, from balance, "
        f"V_GA at the {CURRENT_LOW * 1e3:g} mA level of the corner's supply) until XMU4 (step up) or XMN4 (step down) "
        f"carries {DRIVE_LEVEL * 1e6:g} uA, within {STEP_SPAN * 1e6:g} us. "
        "Where the level is not reached, the largest current of the run is given.",
        "",
    ]
    header = ["Corner"]
    header += [f"Amplifier at {level:.1f} V (uA)" for level in IDLE_SUPPLIES]
    header += [f"Drive at {level:.1f} V (uA)" for level in IDLE_SUPPLIES]
    header += [f"V_GA at {level:.1f} V (V)" for level in IDLE_SUPPLIES]
    header += [f"XMU4 to {DRIVE_LEVEL * 1e6:g} uA after +{STEP * 1e3:g} mV",
               f"XMN4 to {DRIVE_LEVEL * 1e6:g} uA after -{STEP * 1e3:g} mV"]
    lines += ["| " + " | ".join(header) + " |",
              "|---|" + "---:|" * (3 * len(IDLE_SUPPLIES)) + "---|---|"]
    for result in results:
        cells = [result.corner]
        cells += [microamperes(result.amplifier_idle[level]) for level in IDLE_SUPPLIES]
        cells += [microamperes(result.drive_idle[level]) for level in IDLE_SUPPLIES]
        cells += [f"{result.idle_levels[level]:.4f}" for level in IDLE_SUPPLIES]
        cells += [delay_text(result.pull_up), delay_text(result.pull_down)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def check_netlists(folder: Path) -> None:
    for cell in ("hldo_ea", "hldo_pass"):
        if not (folder / f"{cell}.spice").is_file():
            raise StudyError(f"netlist {folder / (cell + '.spice')} is missing; run make netlist in {ROOT} first")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "doc/drive_study_tables.md")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/netlist", help="folder of the rendered netlists")
    parser.add_argument("--work", type=Path, help="folder for the run folders (default: a temporary folder)")
    args = parser.parse_args()
    start = time.monotonic()

    try:
        netlists = args.netlist.resolve()
        check_netlists(netlists)

        # Run the corners three at a time, each deck after the other
        with tempfile.TemporaryDirectory(prefix="drive_study_") as scratch:
            work = (args.work or Path(scratch)).resolve()
            say(f"corners {', '.join(args.corner)}, run folders in {work}")
            with ThreadPoolExecutor(max_workers=JOBS) as pool:
                futures = [pool.submit(study_corner, corner, netlists, work) for corner in args.corner]
                results = [future.result() for future in futures]

        # Write the tables
        text = report(results)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except (StudyError, resim.ResimError, spice.SpiceError) as error:
        print(f"drive_study: error: {error}", file=sys.stderr)
        if args.work is None:
            print("drive_study: rerun with --work FOLDER to keep the run folders", file=sys.stderr)
        return 1

    say(f"wrote {args.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
