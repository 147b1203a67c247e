"""Fast path model"""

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


SETTING = {"step_ma": [9.0, 12.0], "period_ns": [1.2, 1.3], "threshold_mv_ns": [12.0, 16.0], "cout_pf": 150.0,
           "counter_bits": 5, "reversals": 2, "cut_level_ma": 0.1}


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


def _trace(dip: float, rise: float, late: float = 0.0):
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=2.1e-6)
    time = np.linspace(0, 2.1e-6, 2101)
    vout = np.full_like(time, 1.8)
    vout[(time > 30e-9) & (time < 40e-9)] = 1.8 - dip
    vout[(time > 50e-9) & (time < 60e-9)] = 1.8 + rise
    trace = fastpath.Trace(list(time), list(vout))
    steps = [20e-9 + late] if late else []
    return fastpath.judge(case, "tt", "slow", trace, 1.8, steps, 1, 5, False, 0.0)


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
        outcome = fastpath.judge(case, "tt", "slow", fastpath.Trace(list(time), list(vout)), 1.8, [], 0, 5, False, 0.0)
        assert any("peak" in text for text in outcome.failures) == fails


def test_settling_and_counter_limits():
    print("judging settling and a full counter")
    case = fastpath.Case("probe", ((0, 0.0), (20e-9, 0.0)), end=2.1e-6)
    time = np.linspace(0, 2.1e-6, 2101)
    vout = np.full_like(time, 1.8)
    vout[time > 2.0e-6] = 1.8 - 0.019
    outcome = fastpath.judge(case, "tt", "slow", fastpath.Trace(list(time), list(vout)), 1.8, [], 31, 5, True, 0.0)
    assert any("settling" in text for text in outcome.failures)
    assert any("counter" in text for text in outcome.failures)
    short = fastpath.judge(replace(case, end=1e-6), "tt", "slow", fastpath.Trace(list(time[:1000]), list(vout[:1000])),
                           1.8, [], 0, 5, False, 0.0)
    assert any("judged over" in text for text in short.failures)


def test_tables_without_corners_fail(tmp_path):
    print("tables without corner sections")
    path = tmp_path / "empty.toml"
    path.write_text("# nothing\n")
    for reader in (fastpath.detectors, fastpath.drive_curves):
        with pytest.raises(fastpath.FastPathError, match="no \\[corner.NAME\\]"):
            reader(path)
