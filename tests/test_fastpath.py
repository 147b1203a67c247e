"""Fast path model"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cuyrail import design as designs
from cuyrail import fastpath

CASES = Path(__file__).parent / "cases/fastpath"
LATENCY = CASES / "latency.toml"


def test_latency_table_reads():
    print("reading the test latency table")
    found = fastpath.detectors(LATENCY)["tt"]
    assert found["falling"].threshold == pytest.approx(14.0, abs=0)
    assert found["falling"].delay(16.0) == pytest.approx(1.9, abs=1e-12)
    assert found["rising"].delay(1000.0) == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("falling_latency_ns = [6.0, 3.0, 1.9, 1.5]", "falling_latency_ns = [6.0, 3.0, 1.9]"), "differ"),
    (lambda text: text.replace("[1.0, 4.0, 16.0, 64.0]\nfalling", "[4.0, 1.0, 16.0, 64.0]\nfalling"), "rise"),
    (lambda text: text.replace("rising_release_ns = 1.0", ""), "rising_release_ns"),
    (lambda text: text.replace("[6.0, 3.0, 1.9, 1.5]\nrising", "[6.0, 0.0, 1.9, 1.5]\nrising"), "positive"),
    (lambda text: text.replace("= 14.0", "= nan", 1), "positive"),
    (lambda text: text + "\n[broken", "TOML"),
])
def test_garbled_latency_table_fails(tmp_path, change, message):
    print(f"garbled latency table: {message}")
    path = tmp_path / "latency.toml"
    path.write_text(change(LATENCY.read_text()))
    with pytest.raises(fastpath.FastPathError, match=message):
        fastpath.detectors(path)


def test_missing_tables_fail(tmp_path):
    print("missing latency and drive tables")
    with pytest.raises(fastpath.FastPathError, match="cannot read"):
        fastpath.detectors(tmp_path / "none.toml")
    with pytest.raises(fastpath.FastPathError, match="cannot read"):
        fastpath.drive_curves(tmp_path / "none.toml")


def test_committed_drive_table_has_the_corners():
    print("reading the committed drive table")
    curves = fastpath.drive_curves()
    assert set(fastpath.CORNERS) <= set(curves)
    assert curves["tt"].at(-0.1) < 0 < curves["tt"].at(0.1)


SETTING = {"step_ma": [9.0, 12.0], "period_ns": [1.2, 1.3], "threshold_mv_ns": [12.0, 16.0], "clock_ns": [4.0, 8.0],
           "cout_pf": 150.0, "counter_bits": 6, "reversals": 3, "fine_after_reversals": 1, "cut_level_ma": 0.1, "residual_ma": 0.25}


def test_setting_reads_and_rejects():
    print("reading [fastpath] settings")
    chosen = fastpath.setting({"fastpath": dict(SETTING)})
    assert chosen.step.end("low") == pytest.approx(9e-3, abs=1e-15)
    assert chosen.period.end("high") == pytest.approx(1.3e-9, abs=1e-21)
    with pytest.raises(designs.DesignError, match="no \\[fastpath\\]"):
        fastpath.setting({})
    with pytest.raises(designs.DesignError, match="low <= high"):
        fastpath.setting({"fastpath": {**SETTING, "step_ma": [12.0, 9.0]}})
    with pytest.raises(designs.DesignError, match="pair"):
        fastpath.setting({"fastpath": {**SETTING, "period_ns": [1.2]}})
    with pytest.raises(designs.DesignError, match="cout_pf"):
        fastpath.setting({"fastpath": {key: value for key, value in SETTING.items() if key != "cout_pf"}})
    with pytest.raises(designs.DesignError, match="4.0 ns"):
        fastpath.setting({"fastpath": {**SETTING, "clock_ns": [3.9, 8.0]}})
    assert fastpath.setting({"fastpath": {**SETTING, "clock_ns": [4.0, 8.0]}}).clock.end("high") == pytest.approx(8e-9, abs=0)


def _trace(dip: float, rise: float, late: float = 0.0):
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=2.1e-6)
    time = np.linspace(0, 2.1e-6, 2101)
    vout = np.full_like(time, 1.8)
    vout[(time > 30e-9) & (time < 40e-9)] = 1.8 - dip
    vout[(time > 50e-9) & (time < 60e-9)] = 1.8 + rise
    steps = [20e-9 + late] if late else []
    return fastpath.judge(case, "tt", "slow", time, vout, 1.8, steps, 1, 5, False, 0.0)


@pytest.mark.parametrize("dip, rise, late, failed", [
    (0.2499, 0.0, 0.0, ""),
    (0.2501, 0.0, 0.0, "undershoot"),
    (0.0, 0.1799, 0.0, ""),
    (0.0, 0.1801, 0.0, "overshoot"),
    (0.0, 0.0, 39.9e-9, ""),
    (0.0, 0.0, 40.1e-9, "step at"),
])
def test_limits_just_inside_and_past(dip, rise, late, failed):
    print(f"judging a dip of {dip * 1e3:.1f} mV, a rise of {rise * 1e3:.1f} mV and a step at {late * 1e9:.1f} ns")
    outcome = _trace(dip, rise, late)
    if failed:
        assert any(failed in text for text in outcome.failures), outcome.failures
    else:
        assert outcome.failures == ()


def test_peak_limit_on_its_own():
    print("judging the 1.98 V peak")
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=2.1e-6)
    time = np.linspace(0, 2.1e-6, 2101)
    for top, fails in ((1.9799, False), (1.9801, True)):
        vout = np.full_like(time, 1.8)
        vout[(time > 30e-9) & (time < 40e-9)] = top
        outcome = fastpath.judge(case, "tt", "slow", time, vout, 1.8, [], 0, 5, False, 0.0)
        assert any("peak" in text for text in outcome.failures) == fails


def test_settling_and_counter_limits():
    print("judging settling against the settled level, an unsettled tail and a full counter")
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=3.02e-6)
    time = np.linspace(0, 3.02e-6, 3021)
    for leave, fails in ((1.99e-6, False), (2.01e-6, True)):
        vout = np.full_like(time, 1.79)
        vout[(time > 0.5e-6) & (time < 20e-9 + leave)] = 1.79 + 0.0181
        outcome = fastpath.judge(case, "tt", "slow", time, vout, 1.8, [], 31, 5, fails, 0.0)
        assert outcome.settled and outcome.settle == pytest.approx(leave, abs=2e-9)
        assert any("settling" in text for text in outcome.failures) == fails
        assert any("counter" in text for text in outcome.failures) == fails
    moving = 1.8 - 0.04 * time / time[-1]
    unsettled = fastpath.judge(case, "tt", "slow", time, moving, 1.8, [], 0, 5, False, 0.0)
    assert not unsettled.settled and any("not settled" in text for text in unsettled.failures)
    short = fastpath.judge(replace(case, end=1e-6), "tt", "slow", time[:1000], np.full(1000, 1.8), 1.8, [], 0, 5, False, 0.0)
    assert any("judged over" in text for text in short.failures)


def test_garbled_record_fails():
    print("judging a record with a gap or a number missing")
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=3.02e-6)
    time = np.linspace(0, 3.02e-6, 3021)
    vout = np.full_like(time, 1.8)
    vout[100] = np.nan
    with pytest.raises(fastpath.FastPathError, match="no usable"):
        fastpath.judge(case, "tt", "slow", time, vout, 1.8, [], 0, 5, False, 0.0)
    with pytest.raises(fastpath.FastPathError, match="no usable"):
        fastpath.judge(case, "tt", "slow", time, vout[:-1], 1.8, [], 0, 5, False, 0.0)
    with pytest.raises(fastpath.FastPathError, match="before its event"):
        fastpath.judge(case, "tt", "slow", time[:10], np.full(10, 1.8), 1.8, [], 0, 5, False, 0.0)


def test_tables_without_corners_fail(tmp_path):
    print("tables without corner sections")
    path = tmp_path / "empty.toml"
    path.write_text("# nothing\n")
    for reader in (fastpath.detectors, fastpath.drive_curves):
        with pytest.raises(fastpath.FastPathError, match="no \\[corner.NAME\\]"):
            reader(path)


# Runs of the model at tt on the committed design, with the test latency table

DESIGN = Path(__file__).resolve().parent.parent / "design/hldo.toml"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    work = tmp_path_factory.mktemp("fastpath")
    data = designs.load(DESIGN)
    corners = fastpath.model.corners()

    def simulate(name, end, setting=None, detector=None, vdd=None, finish=None, trace_every=0.0, points=None):
        corner = corners["tt"] if vdd is None else replace(corners["tt"], vdd=vdd)
        found = detector or fastpath.detectors(LATENCY)["tt"]
        inputs = fastpath.Inputs(data, corner, found, fastpath.drive_curves()["tt"], work=work)
        case = fastpath.cases()[name]
        case = replace(case, end=finish or case.end, points=points or case.points)
        chosen = fastpath.setting({"fastpath": {**SETTING, **(setting or {})}})
        return fastpath.simulate(case, inputs, chosen, end, trace_every=trace_every)

    return simulate


def test_peak_before_the_event_is_judged():
    print("judging a peak that comes before the event")
    case = fastpath.Case("probe", ((0, 0.0), (40e-9, 0.0)), end=3.04e-6, event=40e-9)
    time = np.linspace(0, 3.04e-6, 3041)
    vout = np.full_like(time, 1.8)
    vout[(time > 30e-9) & (time < 35e-9)] = 2.0
    outcome = fastpath.judge(case, "tt", "slow", time, vout, 1.8, [], 0, 5, False, 0.0)
    assert any("peak" in text for text in outcome.failures)
    vout[(time > 30e-9) & (time < 35e-9)] = 1.5
    outcome = fastpath.judge(case, "tt", "slow", time, vout, 1.8, [], 0, 5, False, 0.0)
    assert any("undershoot" in text for text in outcome.failures)


def test_cut_stops_at_v_off(run):
    print("release from 50 mA at the fast end: the cut fires and leaves V_GA at V_OFF")
    outcome, _ = run("release_lo", "fast", finish=200e-9)
    print(f"cuts {outcome.cuts}, V_GA over V_OFF {outcome.vga_peak_over_off * 1e3:.3f} mV")
    assert outcome.cuts >= 1
    assert outcome.vga_peak_over_off <= 1e-6


def test_figures_do_not_depend_on_the_trace(run):
    print("light step with every step traced and with a 20 ns trace")
    every, _ = run("light", "fast", finish=150e-9)
    thin, trace = run("light", "fast", finish=150e-9, trace_every=20e-9)
    assert len(trace.time) < 20
    assert (thin.undershoot, thin.peak, thin.settle) == (every.undershoot, every.peak, every.settle)


def test_devices_follow_the_supply():
    print("MPA's current at V_GA 2.3 V with VIN at 3.0 and 3.6 V")
    data = designs.load(DESIGN)
    tt = fastpath.model.corners()["tt"]
    low = fastpath.devices(data, replace(tt, vdd=3.0))
    high = fastpath.devices(data, replace(tt, vdd=3.6))
    assert low is not high
    assert (low.vin, high.vin) == (3.0, 3.6)
    at_low, at_high = low.mpa_current(2.3, 1.8)[0], high.mpa_current(2.3, 1.8)[0]
    print(f"{at_low * 1e3:.3f} mA and {at_high * 1e3:.3f} mA")
    assert at_high > 10e-3 > at_low


def test_operating_point_takes_the_supply(run):
    print("the amplifier's operating point at tt with VIN 3.6 V")
    data = designs.load(DESIGN)
    point = fastpath.model.operating_point(data, "tt", 0.1e-3, units=False, vdd=3.6, work=Path("build/model"))
    assert point.vdd == 3.6


@pytest.mark.parametrize("where, load, expected", [
    ("i_lo", 50e-3, (2.5e-3, 4.75e-3)),
    ("i_hi", 50e-3, (5.75e-3, 8.0e-3)),
])
def test_start_count_puts_mpa_in_its_window(where, load, expected):
    print(f"start of MPA at {where} under {load * 1e3:.0f} mA")
    case = fastpath.Case("probe", ((0, load),), mpa=where)
    count = fastpath.start_count(case, load, 0.02e-3, 2.25e-3, (2.5e-3, 8e-3))
    mpa = load + 0.02e-3 - count * 2.25e-3
    assert expected[0] <= mpa <= expected[1] + 1e-12


def test_case_start_reaches_the_run(run):
    print("release from 50 mA with MPA at I_lo and at I_hi")
    low, _ = run("release_lo", "slow", finish=40e-9)
    high, _ = run("release_hi", "slow", finish=40e-9)
    print(f"I_lo start {low.start_mpa * 1e3:.2f} mA with {low.start_count} units, "
          f"I_hi start {high.start_mpa * 1e3:.2f} mA with {high.start_count} units")
    assert 2.5e-3 <= low.start_mpa < 2.5e-3 + 12e-3 / 4
    assert 8e-3 - 12e-3 / 4 < high.start_mpa <= 8e-3
    assert low.start_count > high.start_count
    with pytest.raises(fastpath.FastPathError, match="i_lo or i_hi"):
        fastpath.Case("probe", ((0, 0.0),), mpa="middle")


def test_measured_threshold_is_used(run):
    print("undershoot at the cell's end with the table's threshold and with one out of reach")
    detector = fastpath.detectors(LATENCY)["tt"]
    deaf = {"falling": replace(detector["falling"], threshold=1000.0), "rising": detector["rising"]}
    heard, _ = run("undershoot", "cell", finish=60e-9)
    unheard, _ = run("undershoot", "cell", finish=60e-9, detector=deaf)
    print(f"{heard.steps} steps with the table's threshold, {unheard.steps} with 1000 mV/ns")
    assert heard.steps > 0 and unheard.steps == 0


def test_compensator_never_raises_mpa():
    print("cup at MPA below, near and above the cut's level; cdn adds")
    assert fastpath.compensated(0.05e-3, -2e-3, 0.1e-3) == pytest.approx(0.05e-3, abs=0)
    assert fastpath.compensated(1e-3, -2e-3, 0.1e-3) == pytest.approx(0.1e-3, abs=0)
    assert fastpath.compensated(5e-3, -2e-3, 0.1e-3) == pytest.approx(3e-3, abs=1e-15)
    assert fastpath.compensated(1e-3, 2e-3, 0.1e-3) == pytest.approx(3e-3, abs=1e-15)


def test_slow_end_runs_the_slowest_clock(run):
    print("the slow end clocks the controller at 8 ns, the fast end at 4 ns")
    slow, _ = run("light", "slow", finish=60e-9)
    fast, _ = run("light", "fast", finish=60e-9)
    assert (slow.clock, fast.clock) == (pytest.approx(8e-9, abs=0), pytest.approx(4e-9, abs=0))


def test_no_empty_round_after_a_clear(run):
    print("light step at the slow end: every commit round finds steps in its bank")
    outcome, _ = run("light", "slow", finish=300e-9)
    print(f"{outcome.steps} steps, {outcome.empty_rounds} empty rounds")
    assert outcome.steps > 0
    assert outcome.empty_rounds == 0


# Hand cases

def test_no_response_follows_the_ramp(run):
    print("undershoot with a detector that never fires: 2.5 t^2 pC on the capacitance at VOUT")
    outcome, trace = run("undershoot", "slow", setting={"threshold_mv_ns": [1000.0, 1000.0]}, finish=24e-9)
    time = np.array(trace.time)
    vout = np.array(trace.vout)
    dip = 1.8 - float(np.interp(24e-9, time, vout))
    hand = 2.5e-12 * 4.0 ** 2 / outcome.capacitance
    print(f"model {dip * 1e3:.1f} mV, hand {hand * 1e3:.1f} mV on {outcome.capacitance * 1e12:.1f} pF")
    assert outcome.steps == 0
    assert dip == pytest.approx(hand, rel=0.03)


def test_one_step_of_known_latency(run):
    print("one 9 mA step 1.5 ns after the slope crosses 10 mV/ns")
    latency = 1.5
    flat = fastpath.Detector(10.0, np.array([0.1, 1000.0]), np.array([latency, latency]), 1.0)
    detector = {"falling": flat, "rising": replace(flat, threshold=1000.0)}
    setting = {"threshold_mv_ns": [10.0, 10.0], "period_ns": [1000.0, 1000.0], "step_ma": [9.0, 9.0]}
    outcome, trace = run("undershoot", "slow", setting=setting, detector=detector, finish=27e-9)
    capacitance = outcome.capacitance
    assert outcome.steps == 1

    # The slope 5 mA/ns * t / C reaches the threshold, and the step fires one latency later
    crossing = 10.0 * capacitance * 1e12 / 5000.0
    fired = crossing + latency
    at = fired + 2.0
    spent = 9.0 * (2.0 - fastpath.GATE_TIME * 1e9 * (1 - math.exp(-2.0 / (fastpath.GATE_TIME * 1e9))))
    hand = (2.5 * at ** 2 - spent) * 1e-12 / capacitance
    dip = 1.8 - float(np.interp(20e-9 + at * 1e-9, np.array(trace.time), np.array(trace.vout)))
    print(f"fired at {fired:.2f} ns into the ramp; model {dip * 1e3:.1f} mV, hand {hand * 1e3:.1f} mV")
    assert dip == pytest.approx(hand, rel=0.05)


# Runs, worst picks and the design file's table

def _outcome(name="probe", **figures):
    values = {"undershoot": 0.1, "peak": 1.9, "overshoot": 0.1, "settle": 1e-6, "last_step": 10e-9, "largest_bank": 4}
    values.update(figures)
    return fastpath.Outcome(name, "tt", 3.3, "slow", values["undershoot"], values["peak"], values["overshoot"],
                            values["settle"], True, values["last_step"], 1, values["largest_bank"], False, 0.0, 0, 0,
                            0.0, 0, 4e-9, 256e-12, ())


@pytest.mark.parametrize("figure", ["undershoot", "peak", "settle", "last_step", "largest_bank"])
def test_worst_picks_the_greatest_in_both_orders(figure):
    print(f"worst {figure} of two unequal runs, given both ways round")
    low = _outcome("low", **{figure: 1.0})
    high = _outcome("high", **{figure: 2.0})
    assert fastpath.worst([low, high], figure).case == "high"
    assert fastpath.worst([high, low], figure).case == "high"
    with pytest.raises(fastpath.FastPathError, match="no runs"):
        fastpath.worst([], figure)


def test_excess_is_the_worst_share_past_a_limit():
    print("excess of runs inside and past their limits")
    inside = _outcome(undershoot=0.2)
    past = _outcome(undershoot=0.3)
    assert fastpath.excess([inside]) < 0
    assert fastpath.excess([inside, past]) == pytest.approx(0.3 / 0.25 - 1, abs=1e-12)
    assert fastpath.excess([past, inside]) == pytest.approx(0.3 / 0.25 - 1, abs=1e-12)


def test_counter_bits_hold_the_largest_bank():
    print("counter width for banks of 15, 16 and 31 units")
    assert fastpath.counter_bits([_outcome(largest_bank=15), _outcome(largest_bank=3)]) == 4
    assert fastpath.counter_bits([_outcome(largest_bank=3), _outcome(largest_bank=16)]) == 5
    assert fastpath.counter_bits([_outcome(largest_bank=31)]) == 5


def test_supplies_and_plan():
    print("supplies of each corner and a plan with a wrong corner, case or end")
    known = fastpath.model.corners()
    assert fastpath.supplies(known["tt"]) == (3.0, 3.6)
    assert fastpath.supplies(known["ss_hot"]) == (3.0,)
    assert fastpath.supplies(known["ff_cold"]) == (3.6,)
    runs = fastpath.plan(["tt", "ss_hot"], ["light"], ["slow", "fast"], known)
    assert len(runs) == 6
    for corner, case, end, message in ((["nokit"], ["light"], ["slow"], "no corner"), (["tt"], ["heavy"], ["slow"], "no case"),
                                       (["tt"], ["light"], ["middle"], "no end")):
        with pytest.raises(fastpath.FastPathError, match=message):
            fastpath.plan(corner, case, end, known)


def test_write_puts_the_table_in_the_design_file(tmp_path):
    print("writing a [fastpath] table twice into a copy of the design file")
    path = tmp_path / "hldo.toml"
    path.write_text(DESIGN.read_text())
    runs = [fastpath.Run("light", "tt", 3.0, "slow")]
    values = {**SETTING, "counter_bits": 5}
    sizing = fastpath.Sizing(values, [_outcome("light")], runs, 24)
    for _ in range(2):
        fastpath.write(path, sizing, LATENCY)

    # A later step that rewrites the file without the mark, as cuyrail size does
    path.write_text(path.read_text().replace(fastpath.MARK + "\n", ""))
    fastpath.write(path, sizing, LATENCY)
    text = path.read_text()
    assert text.count(fastpath.MARK) == 1
    data = designs.load(path)
    assert fastpath.setting(data).width == 5
    assert data["fastpath"]["meets_every_case"] is True
    assert data["cout"]["tiles"] == 36
    assert data["fastpath"]["figures"]["light tt 3 V slow"]["largest_bank"] == 4
    broken = tmp_path / "broken.toml"
    broken.write_text(DESIGN.read_text().replace("tiles = 36", "panes = 36"))
    with pytest.raises(designs.DesignError, match="no tiles"):
        fastpath.write(broken, sizing, LATENCY)


def test_command_fails_on_a_missing_latency_table(tmp_path, capsys):
    print("cuyrail fastpath with a latency table that is not there")
    from cuyrail import cli
    path = tmp_path / "hldo.toml"
    path.write_text(fastpath._without_fastpath(DESIGN.read_text()) + "\n[fastpath]\n" + "\n".join(
        f"{key} = {fastpath._toml(value)}" for key, value in SETTING.items()) + "\n")
    status = cli.main(["fastpath", str(path), "--case", "light", "--corner", "tt", "--end", "slow",
                       "--latency", str(tmp_path / "none.toml"), "--work", str(tmp_path / "work")])
    assert status == 2
    assert "cannot read" in capsys.readouterr().err


def test_scaled_detector():
    print("a detector at half its times, and a scale that is not positive")
    found = fastpath.detectors(LATENCY)["tt"]["falling"]
    half = found.scaled(0.5)
    assert half.delay(16.0) == pytest.approx(0.95, abs=1e-12)
    assert half.release == pytest.approx(0.5, abs=1e-12)
    assert half.threshold == found.threshold
    for factor in (0.0, -1.0, float("nan")):
        with pytest.raises(fastpath.FastPathError, match="positive"):
            found.scaled(factor)


def test_rank_counts_failed_runs_of_the_chosen_figures():
    print("ranking runs on the fast figures and on every figure")
    fine = _outcome()
    deep = _outcome(undershoot=0.26)
    slow = _outcome(settle=2.1e-6)
    assert fastpath.rank([fine, deep, slow], fastpath.FAST_FIGURES)[0] == 1
    assert fastpath.rank([slow, deep, fine])[0] == 2
    assert fastpath.rank([fine], fastpath.FAST_FIGURES) < fastpath.rank([deep], fastpath.FAST_FIGURES)
    assert fastpath.past(replace(fine, settled=False), "settle")


# The committed sizing

COMMITTED = ("release_lo ff_cold 3.6 V fast", "release_hi ff_cold 3.6 V cell")


@pytest.mark.parametrize("key", COMMITTED)
def test_committed_runs_repeat_their_figures(key, tmp_path):
    print(f"repeating the committed run {key}")
    data = designs.load(DESIGN)
    stored = data["fastpath"]["figures"][key]
    values = {name: data["fastpath"][name] for name in fastpath.KEYS}
    case, corner, vdd, _, end = key.split()
    run = fastpath.Run(case, corner, float(vdd), end)
    outcome = fastpath.evaluate(data, values, [run], fastpath.ROOT / data["fastpath"]["latency_table"], tmp_path)[0]
    print(f"undershoot {outcome.undershoot * 1e3:.1f} mV, peak {outcome.peak:.4f} V against the committed "
          f"{stored['undershoot_mv']} mV and {stored['peak_v']} V")
    assert round(outcome.undershoot * 1e3, 1) == pytest.approx(stored["undershoot_mv"], abs=0.11)
    assert round(outcome.peak, 4) == pytest.approx(stored["peak_v"], abs=2e-4)
    assert outcome.largest_bank == stored["largest_bank"]
    assert list(outcome.failures) == stored["failures"]


@pytest.mark.parametrize("order", [(0.26, 0.20), (0.20, 0.26)])
def test_sweep_keeps_the_better_candidate_in_both_orders(monkeypatch, order):
    print(f"a sweep over two candidates whose undershoots are {order[0]} and {order[1]} V")
    options = [{**SETTING, "cout_pf": 150.0}, {**SETTING, "cout_pf": 200.0}]
    dips = {150.0: order[0], 200.0: order[1]}
    monkeypatch.setattr(fastpath, "candidates", lambda: options)

    def evaluate(data, values, runs, latency, work, jobs=1, report=print, horizon=0.0, scale=1.0):
        return [_outcome(run.case, undershoot=dips[values["cout_pf"]], largest_bank=19) for run in runs]

    monkeypatch.setattr(fastpath, "evaluate", evaluate)
    runs = [fastpath.Run("undershoot", "tt", 3.0, "slow")]
    found = fastpath.sweep({}, runs, LATENCY, Path("unused"), report=lambda text: None)
    better = 150.0 if order[0] < order[1] else 200.0
    assert found.values["cout_pf"] == better
    assert found.values["counter_bits"] == 5
    assert found.screened == 2
    assert found.unmet == []


def test_command_fails_on_a_missing_or_garbled_design_file(tmp_path, capsys):
    print("cuyrail fastpath with a design file that is not there, and with one that is not TOML")
    from cuyrail import cli
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[fastpath\nstep_ma = [10, 13]\n")
    for path, message in ((tmp_path / "none.toml", "cannot read"), (garbled, "not valid TOML")):
        status = cli.main(["fastpath", str(path), "--case", "light", "--corner", "tt", "--end", "slow",
                           "--work", str(tmp_path / "work")])
        assert status == 2
        assert message in capsys.readouterr().err
