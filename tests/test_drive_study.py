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


def test_netlists_come_from_the_design(tmp_path):
    print("check: the study renders hldo_ea and hldo_pass from the design it quotes")
    folder = study.render_netlists(study.ROOT / "design/hldo.toml", tmp_path / "netlist")
    thresholds = study.threshold_of(study.ROOT / "design/hldo.toml")
    text = (folder / "hldo_ea.spice").read_text()
    assert f"{thresholds.up:g} pulling up and {thresholds.down:g} pulling down" in text
    assert (folder / "hldo_pass.spice").is_file()


def test_missing_or_garbled_design_renders_nothing(tmp_path):
    print("check: a missing or garbled design is refused before any deck runs")
    with pytest.raises(study.StudyError):
        study.render_netlists(tmp_path / "missing.toml", tmp_path / "netlist")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[ea\n")
    with pytest.raises(study.StudyError):
        study.render_netlists(garbled, tmp_path / "netlist")


def test_report_has_every_figure():
    print("check: the report starts with the generated line and has a number in every cell")
    grid = study.offset_grid()
    currents = {"low": grid * 1e-4, "high": grid * 2e-4}
    rests = [
        rest(3.0, "low", offset=0.26e-3, feedback=1.005, pull_down=0.0556e-9, down_edge=-28e-3, up_edge=24e-3),
        rest(3.0, "high", feedback=0.975),
        rest(3.6, "low", feedback=1.037, pull_up=0.132e-12),
        rest(3.6, "high", feedback=1.021, up_edge=None),
    ]
    result = study.Result("tt", 3.3, 27.0, {"low": 2.4854, "high": 2.2044}, {3.0: 2.1782, 3.6: 2.7922}, grid,
                          currents, currents, {3.0: 19.2e-6, 3.6: 19.3e-6}, {3.0: 0.79e-6, 3.6: 0.83e-6},
                          study.Reach(None, 1.83e-6), study.Reach(412e-9, 12e-6), rests)
    text = study.report([result], study.Thresholds(1.5, 1.25))
    lines = text.splitlines()
    assert lines[0].startswith("Generated by scripts/drive_study.py")
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| VFB") and not line.startswith("| Corner")]
    assert len(rows) == len(grid) + 1 + len(rests) + 2
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert all(cells), row
    assert "| -100 | -10.0 | -20.0 |" in text
    assert "not reached (largest 1.83 uA) | 412 ns |" in text

    print("check: the balance rows give the ratio, the rest currents in nA and the band at VFB and at VOUT")
    assert "| tt | 3.0 | 0.1 | 2.1782 | +0.26 | 1.005 | 0.100 | 0.0556 | -28.0 | +24.0 | -42.0 to +36.0 |" in text
    assert "| tt | 3.6 | 8 | 2.1782 | +0.00 | 1.021 | 0.100 | 0.100 | -30.0 | beyond +100 | -45.0 to beyond +150 |" in text
    print("check: the margin rows take each side's worst of both loads, with a ratio below 1 where XM03 always leads")
    assert "| tt | 3.0 | 1.005 | 1.49 | 1.026 | 1.22 | 0.100 | 0.100 |" in text
    assert "| tt | 3.6 | 1.037 | 1.45 | 0.979 | 1.28 | 0.100 | 0.100 |" in text
    print("check: the text names both thresholds")
    assert "threshold_ratio (1.5) times XM04" in text
    assert "down_threshold_ratio (1.25) times XM03" in text


# Balance and dead band

MV = 1e-3
NA = 1e-9


def rest(supply, load, offset=0.0, feedback=1.0, pull_up=0.1e-9, pull_down=0.1e-9, down_edge=-30e-3, up_edge=30e-3):
    return study.Rest(supply, load, 2.1782, offset, feedback * UA, 1.0 * UA, pull_up, pull_down, down_edge, up_edge)


def test_balance_point_interpolates():
    print("check: a current from -3 to +5 nA over -2 to +2 mV passes zero at -0.5 mV")
    offsets = np.array([-2, -1, 0, 1, 2]) * MV
    assert study.balance_point(offsets, np.array([-3, -1, 1, 3, 5]) * NA) == pytest.approx(-0.5 * MV, abs=1e-12)
    print("check: a sample exactly at zero is the balance")
    assert study.balance_point(offsets, np.array([-3, -1, 0, 3, 5]) * NA) == pytest.approx(0.0, abs=1e-12)
    print("check: a crossing in the last interval is found")
    assert study.balance_point(offsets, np.array([-4, -3, -2, -1, 3]) * NA) == pytest.approx(1.25 * MV, abs=1e-12)


@pytest.mark.parametrize("into_ga, message", [
    ([-3, -2, -1, -0.5, -0.1], "does not rise through zero"),
    ([3, 1, -1, -3, -5], "does not rise through zero"),
    ([-3, 1, -1, 3, 5], "3 times"),
    ([-3, -1, math.nan, 3, 5], "not finite"),
    ([-3, -1, "garbled", 3, 5], "not a number"),
    ([-3, -1, 1, 3], "a value at each"),
])
def test_balance_point_refuses(into_ga, message):
    print(f"check: the V_GA sweep {into_ga} is refused ({message})")
    with pytest.raises(study.StudyError, match=message):
        study.balance_point(np.array([-2, -1, 0, 1, 2]) * MV, [value * NA if isinstance(value, (int, float)) else value
                                                             for value in into_ga])


def test_balance_point_refuses_offsets_that_do_not_rise():
    print("check: a sweep whose offsets repeat is refused")
    with pytest.raises(study.StudyError, match="do not rise"):
        study.balance_point(np.array([-2, -1, -1, 1, 2]) * MV, np.array([-3, -1, 1, 3, 5]) * NA)


BAND = np.array([-3, -2, -1, 0, 1, 2, 3]) * MV
UP = np.array([0, 0, 0, 0.001, 0.2, 0.6, 1.0]) * UA
DOWN = np.array([1.0, 0.6, 0.2, 0.001, 0, 0, 0]) * UA


def test_band_edges_interpolate():
    print("check: 0.5 uA lies 3/4 of the way from 1 to 2 mV on the up side and from -1 to -2 mV on the down side")
    assert study.band_edge(BAND, UP, 0.5 * UA, 0.0, 1) == pytest.approx(1.75 * MV, abs=1e-12)
    assert study.band_edge(BAND, DOWN, 0.5 * UA, 0.0, -1) == pytest.approx(-1.75 * MV, abs=1e-12)
    print("check: a balance between samples starts the walk from its own interpolated current")
    assert study.band_edge(BAND, UP, 0.5 * UA, 1.5 * MV, 1) == pytest.approx(1.75 * MV, abs=1e-12)
    assert study.band_edge(BAND, UP, 0.1 * UA, 0.25 * MV, 1) == pytest.approx(0.099 / 0.199 * MV, abs=1e-12)


def test_band_edge_just_at_and_just_short_of_the_level():
    print("check: a current that reaches the level exactly at a sample has its edge there")
    assert study.band_edge(BAND, UP, 0.6 * UA, 0.0, 1) == pytest.approx(2 * MV, abs=1e-12)
    print("check: a current that peaks just below the level has no edge, and the text says so")
    assert study.band_edge(BAND, UP, 1.001 * UA, 0.0, 1) is None
    assert study.edge_text(None, 1) == "beyond +100"
    assert study.edge_text(None, -1, 1.5) == "beyond -150"
    print("check: a current at the level at the balance closes the band there")
    assert study.band_edge(BAND, UP, 0.001 * UA, 0.0, 1) == pytest.approx(0.0, abs=1e-15)


def test_band_edge_looks_only_outward():
    print("check: current on the far side of the balance does not make an edge")
    assert study.band_edge(BAND, DOWN, 0.5 * UA, 0.0, 1) is None
    assert study.band_edge(BAND, UP, 0.5 * UA, 0.0, -1) is None


@pytest.mark.parametrize("current, start, direction, message", [
    (UP, 4 * MV, 1, "outside the sweep"),
    (UP, math.nan, 1, "outside the sweep"),
    (UP, 0.0, 0, "not 0"),
    (np.where(BAND > 0, math.nan, 0.0), 0.0, 1, "not finite"),
    (UP[:-1], 0.0, 1, "a value at each"),
])
def test_band_edge_refuses(current, start, direction, message):
    print(f"check: a band edge from {start} in direction {direction} is refused ({message})")
    with pytest.raises(study.StudyError, match=message):
        study.band_edge(BAND, current, 0.5 * UA, start, direction)


def test_imbalance_and_margin():
    print("check: the ratio is XM03's current over XM04's")
    assert study.imbalance(1.1 * UA, 1.0 * UA) == pytest.approx(1.1, abs=1e-12)

    print("check: of 1.1 and 0.8 the pull-up side takes 1.1 and the pull-down side 1.25, in either order")
    for ratios in ([1.1, 0.8], [0.8, 1.1]):
        assert study.worst_imbalance(ratios, "up") == pytest.approx(1.1, abs=1e-12)
        assert study.worst_imbalance(ratios, "down") == pytest.approx(1.25, abs=1e-12)

    print("check: the pull-up margin is threshold_ratio over the largest XM03/XM04")
    assert study.band_margin(1.5, [1.2, 0.9], "up") == pytest.approx(1.25, abs=1e-12)
    assert study.band_margin(1.5, [0.9, 1.2], "up") == pytest.approx(1.25, abs=1e-12)
    assert study.band_margin(1.5, [1.0], "up") == pytest.approx(1.5, abs=1e-12)

    print("check: the pull-down margin is down_threshold_ratio over the largest XM04/XM03")
    assert study.band_margin(1.25, [1.2, 0.9], "down") == pytest.approx(1.125, abs=1e-12)
    assert study.band_margin(1.25, [0.9, 1.2], "down") == pytest.approx(1.125, abs=1e-12)
    assert study.band_margin(1.25, [1.0], "down") == pytest.approx(1.25, abs=1e-12)

    print("check: where XM03 leads at every balance, the pull-down margin exceeds its threshold")
    assert study.worst_imbalance([1.151, 1.123], "down") == pytest.approx(1 / 1.123, abs=1e-12)
    assert study.band_margin(1.25, [1.151, 1.123], "down") == pytest.approx(1.25 * 1.123, abs=1e-12)


@pytest.mark.parametrize("threshold, side, ratio", [(1.5, "up", 1.5), (1.25, "down", 1 / 1.25)])
def test_margin_just_either_side_of_the_threshold(threshold, side, ratio):
    print(f"check: a balance 0.1 % inside {threshold} on the {side} side keeps a margin above 1, "
          "and one 0.1 % past it falls below 1")
    inside = ratio * 0.999 if side == "up" else ratio / 0.999
    beyond = ratio * 1.001 if side == "up" else ratio / 1.001
    assert study.band_margin(threshold, [1.0, inside], side) == pytest.approx(1 / 0.999, abs=1e-9)
    assert study.band_margin(threshold, [beyond, 1.0], side) == pytest.approx(1 / 1.001, abs=1e-9)
    assert study.band_margin(threshold, [beyond, 1.0], side) < 1 < study.band_margin(threshold, [1.0, inside], side)
    print(f"check: a threshold just above 1 on the {side} side is taken, and 1 itself is refused")
    assert study.band_margin(1.001, [1.0], side) == pytest.approx(1.001, abs=1e-12)
    with pytest.raises(study.StudyError, match="above 1"):
        study.band_margin(1.0, [1.0], side)


@pytest.mark.parametrize("feedback, reference", [
    (0.0, 1 * UA), (1 * UA, 0.0), (-1 * UA, 1 * UA), (math.nan, 1 * UA), ("garbled", 1 * UA), (1 * UA, None),
])
def test_imbalance_refuses(feedback, reference):
    print(f"check: branch currents {feedback!r} and {reference!r} are refused")
    with pytest.raises(study.StudyError):
        study.imbalance(feedback, reference)


@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("ratios", [[], [1.1, 0.0], [1.1, -0.9], [1.1, math.nan], [1.1, "garbled"], [[1.1, 0.9]]])
def test_worst_imbalance_refuses(ratios, side):
    print(f"check: the imbalances {ratios!r} are refused on the {side} side")
    with pytest.raises(study.StudyError):
        study.worst_imbalance(ratios, side)


def test_worst_imbalance_refuses_an_unknown_side():
    print("check: a side other than up or down is refused")
    with pytest.raises(study.StudyError, match="up or down"):
        study.worst_imbalance([1.1], "both")


@pytest.mark.parametrize("side, key", [("up", "threshold_ratio"), ("down", "down_threshold_ratio")])
@pytest.mark.parametrize("threshold", [1.0, 0.8, math.nan, math.inf, None, "garbled", True])
def test_margin_refuses_a_threshold_that_acts_at_balance(threshold, side, key):
    print(f"check: {key} {threshold!r} is refused and named")
    with pytest.raises(study.StudyError, match=f"^{key} .* above 1"):
        study.band_margin(threshold, [1.1], side)


def test_summaries_take_the_worst_of_both_loads():
    print("check: each supply keeps both sides' worst imbalances and the largest rest currents of its loads, "
          "in either order")
    first = rest(3.0, "low", feedback=1.1, pull_up=2 * NA, pull_down=40 * NA)
    second = rest(3.0, "high", feedback=0.8, pull_up=5 * NA, pull_down=30 * NA)
    other = rest(3.6, "low", feedback=1.05, pull_up=1 * NA, pull_down=1 * NA)
    for order in ([first, second, other], [second, first, other]):
        found = study.summaries(order, study.Thresholds(1.5, 1.25))
        assert [summary.supply for summary in found] == [3.0, 3.6]
        assert found[0].up_worst == pytest.approx(1.1, abs=1e-12)
        assert found[0].up_margin == pytest.approx(1.5 / 1.1, abs=1e-12)
        assert found[0].down_worst == pytest.approx(1.25, abs=1e-12)
        assert found[0].down_margin == pytest.approx(1.0, abs=1e-12)
        assert found[0].pull_up == pytest.approx(5 * NA, abs=1e-18)
        assert found[0].pull_down == pytest.approx(40 * NA, abs=1e-18)
        assert found[1].up_worst == pytest.approx(1.05, abs=1e-12)
        assert found[1].down_worst == pytest.approx(1 / 1.05, abs=1e-12)
        assert found[1].down_margin == pytest.approx(1.25 * 1.05, abs=1e-12)


def test_rest_line_gives_both_margins():
    print("check: the progress line of a balance gives the margin of each side")
    line = study.rest_text(rest(3.0, "low", feedback=1.1), study.Thresholds(1.5, 1.25))
    assert "XM03/XM04 1.100 (margin 1.36 up, 1.38 down)" in line


def test_window_is_the_band_at_vout():
    print("check: the VOUT window is the band scaled by VOUT / VREF = 1.5")
    assert study.window_text(rest(3.0, "low", down_edge=-20 * MV, up_edge=10 * MV)) == "-30.0 to +15.0"
    assert study.nanoamperes(42.1e-9) == "42.1"
    assert study.nanoamperes(7.39e-11) == "0.0739"
    with pytest.raises(study.StudyError):
        study.nanoamperes(math.nan)


# Figures of the balance deck

FINE = study.offset_grid(study.BAND_STEP)
SWEPT_UP = np.clip(FINE - 20 * MV, 0, None) * 1e-4
SWEPT_DOWN = np.clip(-FINE - 25 * MV, 0, None) * 1e-4


def printed(**changes):
    values = {"rest0_low_offset": 6.73e-3, "rest0_low_ga": 1e-14, "rest0_low_m03": 1.036e-6, "rest0_low_m04": 0.937e-6,
              "rest0_low_mu4": 7.4e-11, "rest0_low_mn4": 4.21e-8}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def rest_of(values, swept=6.73e-3):
    return study.rest_of(values, "rest0_low", 3.0, "low", 2.2928, swept, FINE, SWEPT_UP, SWEPT_DOWN)


def test_rest_of_a_balance():
    print("check: the printed balance gives the ratio, the rest currents and both band edges")
    found = rest_of(printed())
    assert found.offset == pytest.approx(6.73e-3, abs=1e-12)
    assert found.ratio == pytest.approx(1.036 / 0.937, abs=1e-9)
    assert found.pull_down == pytest.approx(4.21e-8, abs=1e-15)
    assert found.up_edge == pytest.approx(25 * MV, abs=1e-9)
    assert found.down_edge == pytest.approx(-30 * MV, abs=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"rest0_low_mn4": None}, "printed no rest0_low_mn4"),
    ({"rest0_low_ga": 0.2e-9}, "still flows into V_GA"),
    ({"rest0_low_ga": math.nan}, "still flows into V_GA"),
    ({"rest0_low_offset": -96482.6}, "in the operating point"),
    ({"rest0_low_offset": 6.73e-3 + 0.21e-3}, "in the operating point"),
    ({"rest0_low_mu4": -1e-6}, "expects it positive"),
    ({"rest0_low_m04": 0.0}, "not a positive number"),
])
def test_rest_of_refuses(changes, message):
    print(f"check: a balance with {changes} is refused ({message})")
    with pytest.raises(study.StudyError, match=message):
        rest_of(printed(**changes))


def test_balance_deck_closes_the_loop_at_each_estimate():
    print("check: the balance deck sets each estimate before its operating point and reads every branch")
    corner = study.model.Corner("sf_hot", 3.0, 125.0, "tt", "sf")
    levels = {3.0: {"low": 2.2928, "high": 1.9427}, 3.6: {"low": 2.9, "high": 2.5}}
    guesses = {(3.0, "low"): 6.7e-3, (3.0, "high"): 5.1e-3, (3.6, "low"): 9.5e-3, (3.6, "high"): 7.8e-3}
    deck = study.balance_deck(corner, Path("/netlists"), levels, guesses)
    lines = deck.splitlines()
    assert lines[0] == "drive study: hldo_ea at balance at sf_hot"
    assert "hbalance vfb guess vga -1e+07" in lines
    assert deck.count("\nop\n") == 4
    for value in guesses.values():
        assert f"alter @vguess[dc] = {value:.9g}" in lines
    assert lines.index("alter @vguess[dc] = 0.0095") < lines.index("let rest1_low_offset = v(vfb) - v(vref)")
    assert "let rest1_high_m03 = @m.xea.xm03.msky130_fd_pr__pfet_g5v0d10v5[id]" in lines


# Corners of the sign-off file

def test_signoff_corners_include_the_limits_file():
    print("check: the study's corners are the limits file's three and the two of signoff/hldo.toml, in that order")
    known = study.signoff_corners()
    assert list(known) == ["tt", "ss_hot", "ff_cold", "sf_hot", "ff_hot"]
    assert (known["sf_hot"].process, known["sf_hot"].vdd, known["sf_hot"].temp, known["sf_hot"].passives) == ("sf", 3.0, 125.0, "tt")
    assert (known["ff_hot"].process, known["ff_hot"].vdd, known["ff_hot"].temp, known["ff_hot"].passives) == ("ff", 3.6, 125.0, "ll")
    assert (known["ss_hot"].res, known["ss_hot"].cap) == ("high", "high")
    print("check: the model's own corners still come from the limits file and the device tables alone")
    assert "sf_hot" not in study.model.corners()


def write_signoff(folder, text, limits=None):
    (folder / "signoff").mkdir(exist_ok=True)
    if limits is not None:
        (folder / "signoff/limits.toml").write_text(limits)
    path = folder / "signoff/config.toml"
    path.write_text(text)
    return path


LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
"""

HOT = """
[[corner]]
name = "sf_hot"
process = "sf"
vdd = 3.0
temp = 125
"""


def test_signoff_corners_of_a_file_of_its_own(tmp_path):
    path = write_signoff(tmp_path, 'include = ["signoff/limits.toml"]\n' + HOT, LIMITS)
    print("check: an include given as a list is read from the root, ahead of the file's own corners")
    assert list(study.model.signoff_corners(path, tmp_path)) == ["tt", "sf_hot"]
    print("check: a file with no include has its own corners only")
    assert list(study.model.signoff_corners(write_signoff(tmp_path, HOT), tmp_path)) == ["sf_hot"]


@pytest.mark.parametrize("text, limits, message", [
    ('include = "signoff/absent.toml"\n' + HOT, None, "cannot read"),
    ('include = "signoff/limits.toml"\n' + HOT.replace("sf_hot", "tt"), LIMITS, "named twice"),
    ('include = "signoff/config.toml"\n' + HOT, None, "includes itself"),
    ("include = 3\n" + HOT, None, "include must be"),
    ('include = "signoff/limits.toml"\n' + HOT, "[[corner]\ngarbled", "not valid TOML"),
    (HOT.replace("vdd = 3.0\n", ""), None, "not readable"),
    (HOT.replace("3.0", '"garbled"'), None, "not readable"),
    (HOT.replace('"sf"', '"xx"'), None, "not readable"),
    (HOT.replace("temp = 125", 'temp = 125\nres = "high"'), None, "not readable"),
    (HOT.replace("temp = 125", "temp = nan"), None, "not readable"),
    ('corner = "sf_hot"\n', None, "list of"),
    ("[[corner]\n", None, "not valid TOML"),
])
def test_signoff_corners_refused(tmp_path, text, limits, message):
    print(f"check: a sign-off file is refused ({message})")
    path = write_signoff(tmp_path, text, limits)
    with pytest.raises(study.model.ModelError, match=message):
        study.model.signoff_corners(path, tmp_path)


def test_study_refuses_a_missing_signoff_file(tmp_path):
    print("check: the study reports a missing sign-off file as its own error")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.signoff_corners(tmp_path / "absent.toml")


def test_chosen_corners():
    known = study.signoff_corners()
    print("check: no names runs every corner, and names run in the order given, once each")
    assert [corner.name for corner in study.chosen_corners(known, None, Path("hldo.toml"))] == list(known)
    assert [corner.name for corner in study.chosen_corners(known, ["ff_hot", "tt", "ff_hot"], Path("hldo.toml"))] == ["ff_hot", "tt"]
    print("check: a corner that the file does not hold is refused with the ones it does")
    with pytest.raises(study.StudyError, match="sf is not in hldo.toml, which has tt, ss_hot"):
        study.chosen_corners(known, ["tt", "sf"], Path("hldo.toml"))


DESIGN = study.ROOT / "design/hldo.toml"


def test_threshold_of_the_design(tmp_path):
    print("check: both thresholds are read from the design")
    drive = study.designs.drive(study.designs.load(DESIGN))
    found = study.threshold_of(DESIGN)
    assert found == study.Thresholds(drive.threshold, drive.down_threshold)
    assert found.up > 1 and found.down > 1

    print("check: a missing or garbled design is refused")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.threshold_of(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[ea\n")
    with pytest.raises(study.StudyError, match="not valid TOML"):
        study.threshold_of(tmp_path / "garbled.toml")


@pytest.mark.parametrize("line, message", [
    (None, "has no down_threshold_ratio"),
    ('down_threshold_ratio = "garbled"', "down_threshold_ratio is not a number"),
    ("down_threshold_ratio = 1.0", "down_threshold_ratio = 1.0 must be above 1"),
])
def test_threshold_of_a_design_without_a_pull_down_threshold(tmp_path, line, message):
    print(f"check: a design with {line or 'no down_threshold_ratio'} is refused")

    # Copy the design with its pull-down threshold dropped or replaced
    lines = [text for text in DESIGN.read_text().splitlines() if not text.startswith("down_threshold_ratio")]
    if line is not None:
        index = next(number for number, text in enumerate(lines) if text.startswith("threshold_ratio"))
        lines.insert(index + 1, line)
    path = tmp_path / "design.toml"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(study.StudyError, match=message):
        study.threshold_of(path)


def test_run_file_with_a_falling_scale(tmp_path):
    print("check: a DC sweep written from its top down is read in its own order")
    write_run_file(tmp_path, " 3.0 1e-3 \n 2.5 2e-3 \n 2.0 4e-3 \n")
    scale, (current,) = study.read_run_file(tmp_path, "run.txt", 1)
    assert list(scale) == pytest.approx([3.0, 2.5, 2.0], abs=1e-12)
    assert study.gate_level(scale, current, 3e-3) == pytest.approx(2.25, abs=1e-9)
