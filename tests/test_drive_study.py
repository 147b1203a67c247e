"""Drive study figures"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/drive_study.py"


def load_script():
    spec = importlib.util.spec_from_file_location("drive_study", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load_script()

NS = 1e-9
UA = 1e-6


# Time to a drive level

def test_reach_just_past_the_level():
    print("check: a current peaking 10 nA above 10 uA reaches it, interpolated between samples")
    found = study.reach([0, 1 * NS, 2 * NS, 3 * NS], [0, 5 * UA, 10.01 * UA, 9 * UA], 10 * UA, 0)
    assert found.delay == pytest.approx(1.998 * NS, abs=1e-3 * NS)
    assert found.largest == pytest.approx(10.01 * UA, abs=1e-12)


def test_reach_just_short_of_the_level():
    print("check: a current peaking 10 nA below 10 uA is not reached, and the peak is kept as a number")
    found = study.reach([0, 1 * NS, 2 * NS, 3 * NS], [0, 5 * UA, 9.99 * UA, 9 * UA], 10 * UA, 0)
    assert found.delay is None
    assert found.largest == pytest.approx(9.99 * UA, abs=1e-12)
    assert study.delay_text(found) == "not reached (largest 9.99 uA)"


def test_reach_takes_the_first_crossing():
    print("check: of two crossings the earlier one is taken")
    time_points = [0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    found = study.reach(time_points, [0, 20 * UA, 0, 40 * UA, 0], 10 * UA, 0)
    assert found.delay == pytest.approx(0.5 * NS, abs=1e-6 * NS)
    found = study.reach(time_points, [0, 0, 40 * UA, 0, 20 * UA], 10 * UA, 0)
    assert found.delay == pytest.approx(1.25 * NS, abs=1e-6 * NS)


def test_reach_largest_in_both_orders():
    print("check: the largest current is picked whichever comes first")
    time_points = [0, 1 * NS, 2 * NS]
    assert study.reach(time_points, [1 * UA, 3 * UA, 2 * UA], 10 * UA, 0).largest == pytest.approx(3 * UA, abs=1e-12)
    assert study.reach(time_points, [3 * UA, 1 * UA, 2 * UA], 10 * UA, 0).largest == pytest.approx(3 * UA, abs=1e-12)


def test_reach_counts_from_the_start():
    print("check: the current before the step is left out and the delay runs from the step")
    time_points = [0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    found = study.reach(time_points, [50 * UA, 0, 0, 20 * UA, 0], 10 * UA, 2 * NS)
    assert found.delay == pytest.approx(0.5 * NS, abs=1e-6 * NS)
    assert found.largest == pytest.approx(20 * UA, abs=1e-12)


@pytest.mark.parametrize("time_points, current", [
    ([0, 1 * NS], [0]),
    ([0, 1 * NS, 2 * NS], [0, math.nan, 1 * UA]),
    ([0, 2 * NS, 1 * NS], [0, 1 * UA, 2 * UA]),
    ([0], [0]),
    ([0, 1 * NS, 2 * NS], [0, "garbled", 1 * UA]),
])
def test_reach_refuses_bad_waveforms(time_points, current):
    print(f"check: the waveform {time_points} / {current} is refused")
    with pytest.raises(study.StudyError):
        study.reach(time_points, current, 10 * UA, 0)


def test_reach_refuses_a_waveform_that_ends_before_the_step():
    print("check: a waveform that ends before the step is refused")
    with pytest.raises(study.StudyError, match="ends before"):
        study.reach([0, 1 * NS, 2 * NS], [0, 0, 0], 10 * UA, 5 * NS)


# Gate level of the pass device

def sweep():
    gate = np.array([2.0, 2.1, 2.2, 2.3, 2.4])
    return gate, np.array([8e-3, 4e-3, 1e-3, 0.2e-3, 0.05e-3])


def test_gate_level_interpolates():
    print("check: 0.1 mA lies 2/3 of the way from 2.3 V to 2.4 V")
    gate, current = sweep()
    assert study.gate_level(gate, current, 0.1e-3) == pytest.approx(2.3 + 0.1 * (0.1 / 0.15), abs=1e-9)


def test_gate_level_just_inside_and_just_outside():
    print("check: a level just at the sweep's largest current is found, one just above it is refused")
    gate, current = sweep()
    assert study.gate_level(gate, current, 8e-3) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(study.StudyError, match="never carries"):
        study.gate_level(gate, current, 8.001e-3)
    print("check: a level just below the smallest current is refused as not bracketed")
    with pytest.raises(study.StudyError, match="top of the sweep"):
        study.gate_level(gate, current, 0.0499e-3)


def test_gate_level_in_both_orders():
    print("check: a falling sweep gives the same level as a rising one")
    gate, current = sweep()
    rising = study.gate_level(gate, current, 2e-3)
    falling = study.gate_level(gate[::-1], current[::-1], 2e-3)
    assert falling == pytest.approx(rising, abs=1e-12)
    assert rising == pytest.approx(2.1 + 0.1 * (2 / 3), abs=1e-9)


def test_gate_level_takes_the_highest_gate():
    print("check: a current that crosses twice gives the crossing at the higher gate voltage")
    gate = np.array([2.0, 2.1, 2.2, 2.3])
    assert study.gate_level(gate, [2e-3, 0.5e-3, 2e-3, 0.5e-3], 1e-3) == pytest.approx(2.2 + 0.1 / 1.5, abs=1e-9)
    assert study.gate_level(gate, [0.5e-3, 2e-3, 0.5e-3, 0.2e-3], 1e-3) == pytest.approx(2.1 + 0.1 / 1.5, abs=1e-9)


@pytest.mark.parametrize("gate, current", [
    ([2.0, 2.1], [1e-3]),
    ([2.0], [1e-3]),
    ([2.0, 2.0, 2.1], [2e-3, 1e-3, 0]),
    ([2.0, 2.1, 2.2], [2e-3, math.inf, 0]),
    ([2.0, 2.1, 2.2], [2e-3, None, 0]),
])
def test_gate_level_refuses_bad_sweeps(gate, current):
    print(f"check: the sweep {gate} / {current} is refused")
    with pytest.raises(study.StudyError):
        study.gate_level(gate, current, 0.5e-3)


# Files that ngspice writes

def write_run_file(folder, text):
    (folder / "run.txt").write_text(text)
    return folder


def test_run_file_two_vectors(tmp_path):
    write_run_file(tmp_path, " 1.0 2.0 1.0 3.0 \n 2.0 4.0 2.0 5.0 \n")
    scale, (first, second) = study.read_run_file(tmp_path, "run.txt", 2)
    assert list(scale) == pytest.approx([1.0, 2.0], abs=1e-12)
    assert list(first) == pytest.approx([2.0, 4.0], abs=1e-12)
    assert list(second) == pytest.approx([3.0, 5.0], abs=1e-12)


@pytest.mark.parametrize("text", [" 1.0 2.0\n 2.0 garbled\n", " 1.0 2.0\n 2.0 4.0 5.0\n", " 1.0 2.0\n",
                                  " 1.0 2.0\n 2.0 nan\n", " 1.0 2.0 1.0 3.0\n 2.0 4.0 2.5 5.0\n"])
def test_run_file_refused(tmp_path, text):
    print(f"check: {text!r} is refused as a StudyError")
    write_run_file(tmp_path, text)
    with pytest.raises(study.StudyError):
        study.read_run_file(tmp_path, "run.txt", 2 if text.count(" ") > 6 else 1)


def test_run_file_missing(tmp_path):
    print("check: a missing file is refused")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_run_file(tmp_path, "absent.txt", 1)


def test_offsets_on_grid():
    print("check: the VFB sweep must land on the 41 points from -100 to +100 mV")
    grid = study.offset_grid()
    assert len(grid) == 41
    assert grid[0] == pytest.approx(-0.1, abs=1e-12) and grid[-1] == pytest.approx(0.1, abs=1e-12)
    assert study.offsets_on_grid(grid + 1e-9, grid)[20] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(study.StudyError):
        study.offsets_on_grid(grid[:-1], grid)
    with pytest.raises(study.StudyError):
        study.offsets_on_grid(grid + 1e-4, grid)


# Report figures

def test_figures_are_never_blank():
    print("check: a small current keeps its digits and a missing one is refused")
    assert study.microamperes(3.28e-10) == "0.000328"
    assert study.microamperes(-6e-6) == "-6.00"
    assert study.microamperes(1.2e-4) == "120"
    with pytest.raises(study.StudyError):
        study.microamperes(math.nan)
    assert study.delay_text(study.Reach(412e-9, 12e-6)) == "412 ns"


def test_missing_netlist(tmp_path):
    print("check: a folder without the netlists is refused with the command that makes them")
    with pytest.raises(study.StudyError, match="make netlist"):
        study.check_netlists(tmp_path)
    (tmp_path / "hldo_ea.spice").write_text("* hldo_ea\n")
    with pytest.raises(study.StudyError, match="hldo_pass"):
        study.check_netlists(tmp_path)


def test_report_has_every_figure():
    print("check: the report starts with the generated line and has a number in every cell")
    grid = study.offset_grid()
    currents = {"low": grid * 1e-4, "high": grid * 2e-4}
    result = study.Result("tt", 3.3, 27.0, {"low": 2.4854, "high": 2.2044}, {3.0: 2.1782, 3.6: 2.7922}, grid,
                          currents, currents, {3.0: 19.2e-6, 3.6: 19.3e-6}, {3.0: 0.79e-6, 3.6: 0.83e-6},
                          study.Reach(None, 1.83e-6), study.Reach(412e-9, 12e-6))
    text = study.report([result])
    lines = text.splitlines()
    assert lines[0].startswith("Generated by scripts/drive_study.py")
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| VFB") and not line.startswith("| Corner")]
    assert len(rows) == len(grid) + 1
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert all(cells), row
    assert "| -100 | -10.0 | -20.0 |" in text
    assert "not reached (largest 1.83 uA) | 412 ns |" in text


def test_run_file_with_a_falling_scale(tmp_path):
    print("check: a DC sweep written from its top down is read in its own order")
    write_run_file(tmp_path, " 3.0 1e-3 \n 2.5 2e-3 \n 2.0 4e-3 \n")
    scale, (current,) = study.read_run_file(tmp_path, "run.txt", 1)
    assert list(scale) == pytest.approx([3.0, 2.5, 2.0], abs=1e-12)
    assert study.gate_level(scale, current, 3e-3) == pytest.approx(2.25, abs=1e-9)
