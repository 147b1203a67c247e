"""STC latency figures"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from cuyrail import design, fastpath, netlist

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/stc_latency.py"

# MIM capacitance per area, fF/um2, and the reference current, uA
MIM_DENSITY = 2.0
REFERENCE = 1.0

# Band around the hand threshold that the measured one must lie in
BAND = 0.3


def load_script():
    spec = importlib.util.spec_from_file_location("stc_latency", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stc = load_script()

NS = 1e-9


# Crossing times

def test_crossing_just_after_a_sample():
    print("check: a crossing 1 % past a sample is interpolated just after it")
    found = stc.crossing([0, 1 * NS, 2 * NS, 3 * NS], [0, 1.0, 101.0, 101.0], 2.0, 0)
    assert found == pytest.approx(1.01 * NS, abs=1e-6 * NS)


def test_crossing_just_before_a_sample():
    print("check: a crossing 1 % before a sample is interpolated just before it")
    found = stc.crossing([0, 1 * NS, 2 * NS, 3 * NS], [0, 0, 99.0, 100.0], 98.01, 0)
    assert found == pytest.approx(1.99 * NS, abs=1e-6 * NS)


def test_crossing_of_a_falling_output():
    print("check: a falling crossing is found with rising=False")
    found = stc.crossing([0, 1 * NS, 2 * NS], [3.3, 3.3, 0.0], 1.65, 0, rising=False)
    assert found == pytest.approx(1.5 * NS, abs=1e-6 * NS)


def test_ramp_that_never_fires():
    print("check: an output that stays low gives no latency, not a zero")
    times = np.linspace(0, 100 * NS, 101)
    delay = stc.fire_time(times, np.full(101, 0.2), 3.3, 50 * NS)
    assert delay is None


def test_latency_runs_from_the_ramp_start():
    print("check: the latency counts from the ramp start to the output crossing half the supply")
    times = np.linspace(0, 100 * NS, 101)
    output = np.where(times > 60.5 * NS, 3.3, 0.0)
    assert stc.fire_time(times, output, 3.3, 50 * NS) == pytest.approx(10.5 * NS, abs=1e-3 * NS)


def test_fired_at_rest_fails():
    print("check: an output high before the ramp starts is refused as a fire at rest")
    times = np.linspace(0, 100 * NS, 101)
    output = np.where((times > 10 * NS) & (times < 20 * NS), 3.3, 0.0)
    with pytest.raises(stc.StcError, match="fired at rest"):
        stc.fire_time(times, output, 3.3, 50 * NS)


def test_release_that_never_comes_fails():
    print("check: an output that stays high after the ramp is refused")
    times = np.linspace(0, 100 * NS, 101)
    with pytest.raises(stc.StcError, match="never releases"):
        stc.release_time(times, np.full(101, 3.3), 3.3, 50 * NS)


def test_release_time():
    print("check: the release counts from the ramp's end to the output falling through half the supply")
    times = np.linspace(0, 100 * NS, 101)
    output = np.where(times < 57.5 * NS, 3.3, 0.0)
    assert stc.release_time(times, output, 3.3, 50 * NS) == pytest.approx(7.5 * NS, abs=1e-3 * NS)


def test_edges_against_a_moving_supply():
    print("check: edges are counted against half of a moving supply, a high start counting as one")
    times = np.linspace(0, 10, 11)
    supply = np.linspace(0, 3.3, 11)
    assert stc.edges(times, np.zeros(11), supply, 5) == 0
    assert stc.edges(times, supply, supply, 5) == 1
    output = np.array([0, 0, 0, 0, 0, 0, 3, 3, 0, 0, 0], dtype=float)
    assert stc.edges(times, output, supply, 5) == 2


# Threshold bisection

@pytest.mark.parametrize("first, second", [(2.0, 40.0), (40.0, 2.0)])
def test_bisection_picks_the_firing_side(first, second):
    print(f"check: the bisection from {first:g} and {second:g} returns the lowest firing slope")
    found = stc.bisect(lambda slope: slope >= 11.3, first, second, 0.25)
    assert 11.3 <= found <= 11.3 + 0.25


def test_bisection_refuses_a_bad_bracket():
    print("check: a bracket whose ends both fire, or neither, is refused")
    with pytest.raises(stc.StcError):
        stc.bisect(lambda slope: True, 2, 40)
    with pytest.raises(stc.StcError):
        stc.bisect(lambda slope: False, 40, 2)


# Waveform files

def test_missing_wrdata_file_fails(tmp_path):
    print("check: a missing wrdata file fails")
    with pytest.raises(stc.StcError):
        stc.read_waveforms(tmp_path / "waves.txt", 4)


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2 0 3 0 4\n1e-9 1 1e-9 garbled 1e-9 3 1e-9 4\n",
    "0 1 0 2 0 3\n1e-9 1 1e-9 2 1e-9 3\n",
    "0 1 0 2 0 3 0 4\n",
])
def test_garbled_wrdata_file_fails(tmp_path, text):
    print(f"check: the wrdata text {text[:30]!r} fails")
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(stc.StcError):
        stc.read_waveforms(path, 4)


def test_repeated_breakpoint_is_dropped(tmp_path):
    print("check: a time printed twice at a breakpoint is read once, and a falling time still fails")
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2 0 3 0 4\n1e-9 1 1e-9 2 1e-9 3 1e-9 4\n1e-9 1 1e-9 2 1e-9 3 1e-9 4\n2e-9 5 2e-9 6 2e-9 7 2e-9 8\n")
    times, *_ = stc.read_waveforms(path, 4)
    assert list(times) == [0, 1e-9, 2e-9]
    path.write_text("0 1 0 2 0 3 0 4\n2e-9 1 2e-9 2 2e-9 3 2e-9 4\n1e-9 1 1e-9 2 1e-9 3 1e-9 4\n")
    with pytest.raises(stc.StcError, match="do not rise"):
        stc.read_waveforms(path, 4)


# Slope-rate prediction

def test_prediction_of_a_flat_latency():
    print("check: with a flat 2 ns latency a slope rate fires 2 ns after it crosses the threshold")
    moment = stc.predicted_fire(10.0, [1.0, 50.0], [2.0, 2.0], 5.0)
    assert moment == pytest.approx(2.0 + 2.0, abs=0.01)


# Table

def direction(threshold):
    found = stc.Direction(threshold, [1.0, 5.0, 20.0], [8.0, 4.0, 2.0], 6.5)
    found.rates = {1.0: (20.0, 21.0), 3.0: (9.0, 9.5)}
    return found


def test_table_is_read_by_the_fast_path(tmp_path):
    print("check: the written table is read back by cuyrail.fastpath.detectors")
    where = stc.Corner("tt", "tt", "typical", "typical", 27.0, 3.3)
    result = stc.Result(where, 11.4e-6, {"falling": direction(12.5), "rising": direction(11.0)},
                        {"stch": 0, "stcl": 0}, {"stch": 0, "stcl": 0})
    path = tmp_path / "latency.toml"
    path.write_text(stc.table_text([result]))
    assert path.read_text().startswith("# Generated by scripts/stc_latency.py")
    found = fastpath.detectors(path)
    assert found["tt"]["falling"].threshold == pytest.approx(12.5)
    assert found["tt"]["rising"].release == pytest.approx(6.5)
    assert found["tt"]["rising"].delay(3.0) == pytest.approx(6.0)


def test_committed_table_is_read_by_the_fast_path():
    print("check: tables/hldo_stc_latency.toml has the three corners")
    found = fastpath.detectors(ROOT / "tables/hldo_stc_latency.toml")
    assert set(found) == {"tt", "ss_hot", "ff_cold"}


# Threshold against a hand calculation

def test_threshold_matches_the_threshold_current(tmp_path):
    sizes = design.spike_converter(design.load(ROOT / "design/hldo.toml"))
    current = (sizes.hold_units + sizes.fire_units - sizes.sense_units) * REFERENCE * 1e-6
    capacitance = MIM_DENSITY * 1e-15 * sizes.capacitor_side ** 2
    expected = current / capacitance * 1e-6
    print(f"check: hand threshold {expected:.3g} mV/ns from {current * 1e6:g} uA on {capacitance * 1e15:.0f} fF")

    # Measure the falling threshold at tt by bisection. The bracket is the band itself, because a threshold
    # outside it already fails at the bracket's ends and the slow ramps far below it need not run.
    cell = netlist.render("hldo_stc", design.load(ROOT / "design/hldo.toml"))
    runner = stc.Runner(cell, tmp_path)
    where = stc.corner("tt")
    found = stc.bisect(lambda slope: runner.ramp(where, "falling", slope) is not None,
                       (1 - BAND) * expected, (1 + BAND) * expected, 0.5)
    print(f"check: measured falling threshold {found:.3g} mV/ns in {runner.count} runs")
    assert abs(found / expected - 1) < BAND


# Netlist

def test_netlist_ports_and_devices():
    print("check: hldo_stc has its ports and only kit devices")
    text = netlist.render("hldo_stc", design.load(ROOT / "design/hldo.toml"))
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["hldo_stc", "vin", "vss", "vout", "ibias", "re_stc", "stch", "stcl"]
    kit = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1",
           "sky130_fd_pr__res_xhigh_po"}
    body = [line for line in text.splitlines() if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    for line in body:
        assert line.startswith("X"), f"not a kit instance: {line}"
        model = next(word for word in line.split() if word.startswith("sky130"))
        assert model in kit
        assert " m=" not in line
        for word in line.split():
            if word.startswith("l="):
                assert float(word[2:]) >= 0.5, line


@pytest.mark.parametrize("change, message", [
    ({"sense_units": None}, "has no sense_units"),
    ({"stage_length_um": 0.35}, "0.5 um minimum"),
    ({"common_gate_nfet_width_um": 0.3}, "0.42 um minimum width"),
    ({"hold_units": "four"}, "not a number"),
    ({"hold_units": 2}, "never releases"),
    ({"fire_units": 2.5}, "whole number"),
])
def test_garbled_section_fails(change, message):
    print(f"check: [stc] with {change} fails with {message!r}")
    data = design.load(ROOT / "design/hldo.toml")
    for key, value in change.items():
        if value is None:
            del data["stc"][key]
        else:
            data["stc"][key] = value
    with pytest.raises(design.DesignError, match=message):
        netlist.render("hldo_stc", data)


def test_missing_section_fails():
    print("check: a design without [stc] fails")
    data = design.load(ROOT / "design/hldo.toml")
    del data["stc"]
    with pytest.raises(design.DesignError, match=r"no \[stc\] table"):
        netlist.render("hldo_stc", data)
