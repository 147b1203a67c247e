"""Figures of the regulator's benches"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

# The specification's output, and how far from it a bench may start
TARGET = 1.8
REGULATION = 0.1

# Settling bands as shares of the target
STARTUP_BAND = 0.02
STEP_BAND = 0.01

# A step's settled level is taken from the last part of its window, which must be flat to a share of the band
TAIL_SHARE = 0.2
TAIL_FLATNESS = 0.25

# The drive on V_GA is on above DRIVE_ON and off again below DRIVE_OFF (A), and a switching
# in the last LATE seconds of a hold means that the drive has not come to rest
DRIVE_ON = 0.5e-6
DRIVE_OFF = 0.25e-6
LATE = 5e-6

# VOUT's rest ripple is its peak-to-peak over the last REST_WINDOW of each hold, and a hold must
# last REST_HOLD or more after its edge so that the settling tail is not taken for ripple
REST_WINDOW = 5e-6
REST_HOLD = 40e-6


class BenchError(Exception):
    pass


# Reading what a run wrote

def read_columns(path: Path, columns: int) -> np.ndarray:
    """Rows of a wrdata file, which repeats the scale before every vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} does not hold {columns} finite columns over two rows or more")
    return rows


def waveforms(path: Path, count: int) -> tuple[np.ndarray, ...]:
    """Time and count vectors of a transient's wrdata file, at rising times."""
    rows = read_columns(path, 2 * count)
    time = rows[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(rows[:, column], time):
            raise BenchError(f"{path} holds vectors on different time scales")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path} has times that do not rise")
    return (time, *(rows[:, column] for column in range(1, 2 * count, 2)))


def printed(path: Path) -> dict[str, float]:
    """Every 'name = value' line of a run's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from error
    try:
        return spice.values(text)
    except spice.SpiceError as error:
        raise BenchError(f"{path}: {error}") from error


def regulated(values: dict[str, float], name: str = "vout_op_v") -> float:
    """The operating point's VOUT, refused when the loop is out of regulation."""
    if name not in values:
        raise BenchError(f"the run printed no {name}")
    level = values[name]
    if not math.isfinite(level) or abs(level - TARGET) > REGULATION:
        raise BenchError(f"{name} = {level:.4g} V: the loop is not in regulation at {TARGET:g} V")
    return level


# Loop gain

@dataclass(frozen=True)
class Loop:
    a_dc_db: float
    ugf: float
    phase_margin: float
    crossings: int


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
        raise BenchError("the loop gain needs two or more points at rising, finite frequencies")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise BenchError("the loop gain has a point that is not finite or is zero")
    if magnitude[0] <= 1:
        raise BenchError(f"the loop gain is below 1 at {frequency[0]:g} Hz, so it has no unity-gain frequency")
    if magnitude[-1] >= 1:
        raise BenchError(f"the loop gain is still 1 or more at {frequency[-1]:g} Hz")
    if gain[0].real <= 0:
        raise BenchError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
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


def loop_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and loop gain from the two injections of the loop bench."""
    voltage = read_columns(Path(folder) / "voltage.txt", 4)
    current = read_columns(Path(folder) / "current.txt", 4)
    if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9, atol=0):
        raise BenchError("the two injections were swept at different frequencies")
    gain = double_injection(voltage[:, 1] + 1j * voltage[:, 3], current[:, 1] + 1j * current[:, 3])
    return voltage[:, 0], gain


def loop_result(folder: Path) -> Loop:
    """The loop bench's figures, refused when its operating point is out of regulation."""
    regulated(printed(Path(folder) / "run.log"))
    return loop_figures(*loop_gain(folder))


def loop(folder: Path) -> dict[str, float]:
    found = loop_result(folder)
    return {"pm_deg": found.phase_margin, "ugf_hz": found.ugf, "adc_db": found.a_dc_db,
            "crossings": float(found.crossings)}


# Transients

def edges(time: np.ndarray, stimulus: np.ndarray) -> list[tuple[float, float]]:
    """Start and end of each stretch where the stimulus moves."""
    scale = max(float(np.ptp(stimulus)), 1e-30)
    moving = np.abs(np.diff(stimulus)) > 1e-6 * scale
    found = []
    index = 0
    while index < len(moving):
        if moving[index]:
            end = index
            while end + 1 < len(moving) and moving[end + 1]:
                end += 1
            found.append((float(time[index]), float(time[end + 1])))
            index = end + 1
        else:
            index += 1
    if not found:
        raise BenchError("the stimulus never moves")
    return found


def level_at(time: np.ndarray, values: np.ndarray, moment: float) -> float:
    return float(np.interp(moment, time, values))


def deviation(time: np.ndarray, vout: np.ndarray, start: float, reference: float, end: float = math.inf) -> float:
    """Largest distance of VOUT from the reference from start to end, V."""
    keep = (time >= start) & (time <= end)
    if not np.any(keep):
        raise BenchError(f"no sample lies between {start:g} s and {end:g} s")
    return float(np.max(np.abs(vout[keep] - reference)))


@dataclass(frozen=True)
class Settling:
    seconds: float
    settled: bool


def settling(time: np.ndarray, vout: np.ndarray, start: float, center: float, band: float) -> Settling:
    """Time from start until VOUT stays within center ± band.

    When VOUT is still outside the band at the last sample, the time to
    the end of the run is a lower bound and settled is false.
    """
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise BenchError(f"the run ends before {start:g} s")
    time, vout = time[after], vout[after]
    outside = np.abs(vout - center) > band
    if outside[-1]:
        return Settling(float(time[-1] - start), False)
    if not np.any(outside):
        return Settling(0.0, True)
    last = int(np.nonzero(outside)[0][-1])

    # Interpolate the last exit from the band
    edge = center + math.copysign(band, vout[last] - center)
    share = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return Settling(float(time[last] + share * (time[last + 1] - time[last]) - start), True)


def settled_level(time: np.ndarray, vout: np.ndarray, start: float, band: float) -> float | None:
    """VOUT's final level, or None while its last part still moves by more than a share of the band."""
    tail = time >= time[-1] - TAIL_SHARE * (time[-1] - start)
    if np.ptp(vout[tail]) > TAIL_FLATNESS * band:
        return None
    return float(np.mean(vout[tail]))


# Switchings of the drive on V_GA

def drive_states(up: np.ndarray, down: np.ndarray) -> np.ndarray:
    """+1 while the drive pulls V_GA up, -1 while it pulls down and 0 while it rests, with hysteresis."""
    up, down = np.abs(np.asarray(up, dtype=float)), np.abs(np.asarray(down, dtype=float))
    states = np.zeros(len(up), dtype=int)
    state = 0
    for index, (rise, fall) in enumerate(zip(up, down)):
        if max(rise, fall) >= DRIVE_ON:
            state = 1 if rise >= fall else -1
        elif state == 1 and rise < DRIVE_OFF or state == -1 and fall < DRIVE_OFF:
            state = 0
        states[index] = state
    return states


def switch_times(time: np.ndarray, up: np.ndarray, down: np.ndarray) -> np.ndarray:
    """Times at which the drive starts to pull, from rest or from the other direction."""
    states = drive_states(up, down)
    starts = np.nonzero((states[1:] != 0) & (states[1:] != states[:-1]))[0] + 1
    if states[0] != 0:
        starts = np.concatenate(([0], starts))
    return np.asarray(time)[starts]


def drive(folder: Path, moves: list[tuple[float, float]], end: float) -> dict[str, float]:
    """How often the drive switches after the first edge, and how often in the last LATE of each hold.

    The holds are the stretch before the first edge and each stretch from
    an edge's end to the next edge or to the end of the run.
    """
    time, up, down = waveforms(Path(folder) / "drive.txt", 2)
    if time[0] > moves[0][0] or time[-1] < end:
        raise BenchError("the drive's currents do not cover the stimulus")
    starts = switch_times(time, up, down)
    holds = [start for start, _ in moves] + [end]
    late = sum(int(np.count_nonzero((starts > hold - LATE) & (starts <= hold))) for hold in holds)
    return {"drive_switchings": float(np.count_nonzero(starts >= moves[0][0])), "drive_late_switchings": float(late)}


def lasts(start: float, stop: float) -> bool:
    # Take a hold short by a part in 1e9 as long enough, because sample times carry rounding
    return stop - start >= REST_HOLD * (1 - 1e-9)


def rest_ripple(time: np.ndarray, vout: np.ndarray, moves: list[tuple[float, float]], end: float) -> float:
    """Largest peak-to-peak of VOUT over the last REST_WINDOW of each hold, mV.

    A hold runs from the end of an edge to the start of the next edge or
    to the end of the run. The stretch before the first edge is a hold
    too, when it lasts REST_HOLD or more.
    """
    starts = [finish for _, finish in moves]
    stops = [start for start, _ in moves[1:]] + [end]
    holds = list(zip(starts, stops))
    if lasts(float(time[0]), moves[0][0]):
        holds.insert(0, (float(time[0]), moves[0][0]))
    largest = 0.0
    for start, stop in holds:
        if not lasts(start, stop):
            raise BenchError(f"the hold from {start * 1e6:.4g} to {stop * 1e6:.4g} us is shorter than "
                             f"{REST_HOLD * 1e6:g} us, so its rest ripple cannot be judged")

        # Interpolate both ends of the window, so that it spans exactly REST_WINDOW on any time grid
        opening = stop - REST_WINDOW
        inside = (time > opening) & (time < stop)
        levels = np.concatenate(([level_at(time, vout, opening), level_at(time, vout, stop)], vout[inside]))
        largest = max(largest, float(np.ptp(levels)))
    return largest * 1e3


def step(folder: Path, name: str = "load.txt") -> dict[str, float]:
    """Deviation and settling of VOUT after one step of the load."""
    time, control, vout = waveforms(Path(folder) / name, 2)
    moves = edges(time, control)
    start, _ = moves[0]
    before = level_at(time, vout, start)
    regulated({"vout_before_v": before}, "vout_before_v")
    band = STEP_BAND * TARGET
    final = settled_level(time, vout, start, band)
    if final is None:
        found = Settling(float(time[-1] - start), False)
    else:
        found = settling(time, vout, start, final, band)
    return {"deviation_mv": deviation(time, vout, start, before) * 1e3, "settle_us": found.seconds * 1e6,
            "settled": float(found.settled), "rest_ripple_mv": rest_ripple(time, vout, moves, float(time[-1])),
            **drive(folder, moves, float(time[-1]))}


def line(folder: Path) -> dict[str, float]:
    """Largest deviation of VOUT from its level before the first VIN edge."""
    time, vin, vout = waveforms(Path(folder) / "line.txt", 2)
    found = edges(time, vin)
    if len(found) != 2:
        raise BenchError(f"the line bench has {len(found)} VIN edges, not two")
    reference = level_at(time, vout, found[0][0])
    regulated({"vout_before_v": reference}, "vout_before_v")
    rise = deviation(time, vout, found[0][0], reference, found[1][0])
    fall = deviation(time, vout, found[1][0], reference)
    return {"deviation_mv": max(rise, fall) * 1e3, "rise_deviation_mv": rise * 1e3, "fall_deviation_mv": fall * 1e3,
            "rest_ripple_mv": rest_ripple(time, vout, found, float(time[-1])), **drive(folder, found, float(time[-1]))}


def startup(folder: Path) -> dict[str, float]:
    """Overshoot above the target, time from the end of the VIN ramp until VOUT stays within 2 %, and rest ripple."""
    time, vin, vout = waveforms(Path(folder) / "startup.txt", 2)
    found = edges(time, vin)
    if len(found) != 1:
        raise BenchError(f"the startup bench has {len(found)} VIN ramps, not one")
    _, end = found[0]
    peak = float(np.max(vout))
    settle = settling(time, vout, end, TARGET, STARTUP_BAND * TARGET)
    return {"overshoot_pct": max(0.0, peak / TARGET - 1) * 100, "peak_v": peak, "settle_us": settle.seconds * 1e6,
            "settled": float(settle.settled), "rest_ripple_mv": rest_ripple(time, vout, found, float(time[-1]))}


FIGURES = {"loop": loop, "line": line, "startup": startup, "step_mpa": step, "release_mpa": step}


def figures(name: str, folder: Path) -> dict[str, float]:
    if name not in FIGURES:
        raise BenchError(f"no figures for bench {name!r}; known: {', '.join(FIGURES)}")
    return FIGURES[name](Path(folder))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m cuyrail.bench", description="print a bench's figures from its run folder")
    parser.add_argument("name", help=", ".join(FIGURES))
    parser.add_argument("--dir", type=Path, default=None, help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(args.name, Path(folder))
    except BenchError as error:
        print(f"bench: {args.name}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
