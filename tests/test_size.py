"""Sizing search"""

import copy
import dataclasses
import math
import re
import tomllib

import pytest

from cuyrail import bench, cli, design, model, resim, size

SPEC = model.ROOT / "specs/hldo.toml"
DESIGN = model.ROOT / "design/hldo.toml"


@pytest.fixture(scope="module")
def spec():
    return size.load_spec(SPEC)


@pytest.fixture(scope="module")
def base():
    return design.load(DESIGN)


def limit_rows():
    """The locked file, and its rows with the sign-off configuration's own."""
    locked = tomllib.loads((model.ROOT / "signoff/hldo.limits.toml").read_text())
    own = tomllib.loads((model.ROOT / "signoff/hldo.toml").read_text())
    return locked, {row["name"]: row for row in locked["spec"] + own["spec"]}


# Units of the limits file that the specification keeps in base units
UNITS = {"uVrms": 1e-6, "mV": 1e-3}


# Specification

def test_load_spec_takes_the_limits_file(spec):
    locked, rows = limit_rows()
    names = tomllib.loads(SPEC.read_text())["rows"]
    assert spec.limits == (model.ROOT / "signoff/hldo.limits.toml").resolve()
    assert spec.base == DESIGN.resolve()
    assert spec.corners == tuple(entry["name"] for entry in locked["corner"])

    # Phase margin rows and their loads
    assert [row.name for row in spec.phase_margin] == names["phase_margin"]
    for row in spec.phase_margin:
        locked_row = rows[row.name]
        loads = locked_row["at"]["iload"]
        loads = loads if isinstance(loads, list) else [loads]
        print(f"size: {row.name} at least {row.limit:g} deg at {row.loads} A")
        assert row.sense == "min"
        assert row.limit == locked_row["min"]
        assert row.loads == tuple(float(load) for load in loads)

    # Noise and the output window with the dropout
    noise = rows[names["noise"]]
    assert spec.noise.name == names["noise"]
    assert spec.noise.limit == pytest.approx(noise["max"] * UNITS[noise["unit"]], rel=1e-12, abs=0)
    dropout = rows[names["dropout"]]
    assert spec.dropout == pytest.approx(dropout["max"] * UNITS[dropout["unit"]], rel=1e-12, abs=0)
    assert spec.vout_low == rows[names["vout_low"]]["min"]
    assert spec.vout_high == rows[names["vout_high"]]["max"]
    print(f"size: noise {spec.noise.limit * 1e6:g} uVrms, dropout {spec.dropout * 1e3:g} mV")

    # Transient rows, from the locked file and from the configuration's own rows
    assert names["transients"]
    assert [row.name for row in spec.transients] == names["transients"]
    for row in spec.transients:
        source = rows[row.name]
        sense = "min" if "min" in source else "max"
        print(f"size: {row.name} {sense} {row.limit:g} {source['unit']} on {row.figure}")
        assert (row.figure, row.sense, row.limit, row.loads) == (source["figure"], sense, source[sense], ())
    locked_names = {row["name"] for row in locked["spec"]}
    assert any(row.name in locked_names for row in spec.transients)
    assert any(row.name not in locked_names for row in spec.transients)


def test_bench_of_the_specification(spec):
    found = size.bench(spec)
    print(f"size: {found}")
    assert found.transients == ("line", "startup", "step_mpa", "release_mpa")
    assert set(found.transients) <= set(resim.TRANSIENTS)
    assert found.loop_loads == (0.0, 1e-4, 0.05)
    assert found.headroom_loads == spec.headroom_loads


def test_noise_deck_runs_at_the_noise_load(spec):
    text = (model.ROOT / "benches/hldo_noise.sp").read_text()
    loads = re.findall(r"^iload vout 0 (\S+)m$", text, re.M)
    print(f"size: noise deck at {loads} mA, specification at {spec.noise_load * 1e3:g} mA")

    # The re-simulation gives the noise deck no load, so the deck's own must be the specification's
    assert len(loads) == 1
    assert float(loads[0]) * 1e-3 == pytest.approx(spec.noise_load, rel=1e-12, abs=0)


def test_load_spec_takes_the_budget(spec):
    budget = tomllib.loads(SPEC.read_text())["budget"]
    assert spec.noise_load == pytest.approx(budget["noise_load_ma"] * 1e-3, rel=1e-12, abs=0)
    assert spec.ea_current == pytest.approx(budget["ea_current_ua"] * 1e-6, rel=1e-12, abs=0)
    assert spec.headroom_vin == budget["headroom_vin_v"]
    assert spec.headroom_loads == pytest.approx([load * 1e-3 for load in budget["headroom_loads_ma"]], rel=1e-12, abs=0)


def variant(tmp_path, old="", new=""):
    """The specification with one piece of text replaced, written where its paths still hold."""
    text = SPEC.read_text()
    assert old in text, old
    text = text.replace(old, new, 1)
    text = text.replace('"../', f'"{SPEC.parent.parent}/')
    path = tmp_path / "hldo.toml"
    path.write_text(text)
    return path


def test_variant_without_a_change_loads(tmp_path, spec):
    assert size.load_spec(variant(tmp_path)).phase_margin == spec.phase_margin


def test_load_spec_missing_file(tmp_path):
    with pytest.raises(size.SizeError, match="cannot read specification .*nokit.toml"):
        size.load_spec(tmp_path / "nokit.toml")


def test_load_spec_garbled(tmp_path):
    path = tmp_path / "hldo.toml"
    path.write_text('limits = "../signoff/hldo.limits.toml"\n[rows\nphase_margin = ["phase_margin"]\n')
    with pytest.raises(size.SizeError, match="is not valid TOML"):
        size.load_spec(path)


REFUSALS = {
    "missing variable": ("tail_fingers = [2, 16]\n", "", r"\[ranges\] tail_fingers must be a list of numbers"),
    "unknown variable": ("[ranges]\n", "[ranges]\nnokit_fingers = [1, 2]\n", r"unknown variables: nokit_fingers"),
    "low above high": ("load_fingers = [1, 6]", "load_fingers = [6, 1]",
                       r"\[ranges\] load_fingers must be \[low, high\] with 0 < low <= high"),
    "short length": ("follower_length_um = [0.5, 1.0, 2.0]", "follower_length_um = [0.45, 1.0, 2.0]",
                     r"\[ranges\] follower_length_um holds a length below the 0.5 um minimum"),
    "unknown row": ('phase_margin = ["phase_margin", "phase_margin_zero_load"]', 'phase_margin = ["phase_margin", "nokit"]',
                    r"has no row 'nokit'"),
    "no phase margin row": ('phase_margin = ["phase_margin", "phase_margin_zero_load"]', "phase_margin = []",
                            r"\[rows\] names no phase_margin row"),
    "missing limits": ('limits = "../signoff/hldo.limits.toml"', 'limits = "nokit.limits.toml"',
                       r"cannot read the limits .*nokit.limits.toml"),
    "missing config": ('config = "../signoff/hldo.toml"', 'config = "nokit.toml"',
                       r"cannot read the sign-off configuration .*nokit.toml"),
    "config not named": ('config = "../signoff/hldo.toml"\n', "", r"must name the config file"),
    "config not a path": ('config = "../signoff/hldo.toml"', "config = 1", r"must name the config file"),
    "unknown transient row": ('"release_mpa_settling"]', '"nokit"]', r"has no row 'nokit'"),
    "transient bench not run": ('"release_mpa_settling"]', '"release_mpa_settling", "psrr"]',
                                r"row 'psrr' needs bench 'psrr', which the re-simulation does not run"),
    "transient row of a locked bench not run": ('"release_mpa_settling"]', '"release_mpa_settling", "settling"]',
                                                r"row 'settling' needs bench 'load', which the re-simulation does not run"),
    "noise load": ("noise_load_ma = 10.0", 'noise_load_ma = "10"', r"noise_load_ma must be a number, got '10'"),
    "amplifier current": ("ea_current_ua = 35.0", "ea_current_ua = true", r"ea_current_ua must be a number, got True"),
    "capacitor ratio": ("cm2_over_ci1 = 2.0", "cm2_over_ci1 = nan", r"cm2_over_ci1 must be a number, got nan"),
    "headroom vin": ("headroom_vin_v = 1.95", 'headroom_vin_v = "1.95"', r"headroom_vin_v must be a number"),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_load_spec_refusals(tmp_path, case):
    old, new, message = REFUSALS[case]
    with pytest.raises(size.SizeError, match=message):
        size.load_spec(variant(tmp_path, old, new))


def test_load_spec_headroom_loads_not_numbers(tmp_path):
    path = variant(tmp_path, "headroom_loads_ma = [0.0, 50.0]", 'headroom_loads_ma = ["0", 50.0]')
    with pytest.raises(size.SizeError, match="headroom_loads_ma"):
        size.load_spec(path)


def configuration(tmp_path, text):
    """The specification with its configuration replaced by text."""
    (tmp_path / "config.toml").write_text(text)
    return variant(tmp_path, 'config = "../signoff/hldo.toml"', f'config = "{tmp_path / "config.toml"}"')


def test_load_spec_config_not_toml(tmp_path):
    path = configuration(tmp_path, '[[spec]\nname = "line_step"\n')
    with pytest.raises(size.SizeError, match=r"cannot read the sign-off configuration .*config.toml"):
        size.load_spec(path)


def own_rows():
    return (model.ROOT / "signoff/hldo.toml").read_text()


def test_load_spec_configuration_row_whose_figure_names_no_bench(tmp_path):
    text = own_rows().replace('figure = "step_mpa.settle_us"', 'figure = "settle_us"', 1)
    with pytest.raises(size.SizeError, match=r"row 'step_mpa_settling' has no figure of the form BENCH.NAME"):
        size.load_spec(configuration(tmp_path, text))


def test_load_spec_configuration_row_of_a_bench_not_run(tmp_path):
    text = own_rows().replace('figure = "step_mpa.settle_us"', 'figure = "static.settle_us"', 1)
    with pytest.raises(size.SizeError, match=r"row 'step_mpa_settling' needs bench 'static', which the re-simulation"):
        size.load_spec(configuration(tmp_path, text))


def test_load_spec_configuration_without_its_rows(tmp_path):
    text = own_rows().replace('name = "step_mpa_settling"', 'name = "nokit_settling"', 1)
    with pytest.raises(size.SizeError, match=r"has no row 'step_mpa_settling'"):
        size.load_spec(configuration(tmp_path, text))


def test_load_spec_configuration_cannot_loosen_a_locked_row(tmp_path):
    text = own_rows() + '\n[[spec]]\nname = "line_step"\nfigure = "line.deviation_mv"\nmax = 600\nunit = "mV"\n'
    with pytest.raises(size.SizeError, match="'line_step' is given twice") as caught:
        size.load_spec(configuration(tmp_path, text))
    print(f"size: refused: {caught.value}")


# Candidate sizing

def middle(spec):
    values = {}
    for name, kind in size.VARIABLES.items():
        bounds = spec.ranges[name]
        if kind == "whole":
            values[name] = (bounds[0] + bounds[1]) // 2
        elif kind == "choice":
            values[name] = bounds[len(bounds) // 2]
        else:
            values[name] = (bounds[0] + bounds[1]) / 2
    return values


# Device of the model that each searched whole number and length sets
FINGERS = {
    "load_fingers": "load", "tail_fingers": "tail", "second_fingers": "second",
    "second_load_fingers": "second_load", "buffer_fingers": "buffer", "buffer_sink_fingers": "buffer_sink",
    "buffer_follower_fingers": "buffer_follower", "follower_fingers": "follower",
    "follower_bias_fingers": "follower_bias",
}
LENGTHS = {
    "input_length_um": ["input"], "load_length_um": ["load", "second", "buffer"],
    "bias_length_um": ["bias", "tail", "buffer_sink", "follower_bias"],
    "second_load_length_um": ["second_load"], "buffer_follower_length_um": ["buffer_follower"],
    "follower_length_um": ["follower"],
}


def test_sizing_puts_each_value_where_the_model_reads_it(spec, base):
    values = middle(spec)
    before = copy.deepcopy(base)
    sizing = model.loop(size.sizing(base, values))
    devices = sizing.devices
    print(f"size: mid-range sizing, input {devices['input'].fingers} fingers of {devices['input'].length:g} um")
    assert base == before
    assert set(FINGERS) | set(LENGTHS) | {"input_halves", "cm1_side_um", "cm2_side_um", "cm3_side_um"} == set(size.VARIABLES)
    assert devices["input"].fingers == 2 * values["input_halves"]
    for name, device in FINGERS.items():
        assert devices[device].fingers == values[name], name
    for name, parts in LENGTHS.items():
        for device in parts:
            assert devices[device].length == values[name], (name, device)
    for name in ("cm1", "cm2", "cm3"):
        assert sizing.capacitors[name] == pytest.approx(values[f"{name}_side_um"], rel=1e-9, abs=0)

    # Check that the fixed parts stay as the base has them
    fixed = model.loop(base)
    assert devices["bias"].fingers == fixed.devices["bias"].fingers
    assert devices["pullup"] == fixed.devices["pullup"]
    assert (sizing.vref, sizing.bias_current, sizing.r1_segments, sizing.r2_segments) == \
        (fixed.vref, fixed.bias_current, fixed.r1_segments, fixed.r2_segments)


# Small made-up sizing for the area by hand
SMALL = {
    "input_halves": 1, "input_length_um": 2.0, "load_fingers": 1, "load_length_um": 1.0,
    "tail_fingers": 2, "bias_length_um": 4.0, "second_fingers": 1, "second_load_fingers": 1,
    "second_load_length_um": 2.0, "buffer_fingers": 1, "buffer_sink_fingers": 2, "buffer_follower_fingers": 1,
    "buffer_follower_length_um": 0.5, "follower_fingers": 1, "follower_length_um": 0.5, "follower_bias_fingers": 1,
    "cm1_side_um": 20.0, "cm2_side_um": 20.0, "cm3_side_um": 2.0,
}


def test_area_by_hand(base):
    data = copy.deepcopy(base)
    data["ea"]["bias"]["fingers"] = 1
    data["ea"]["pullup"] = {"width_um": 0.5, "length_um": 4.0}
    found = size.area(size.sizing(data, SMALL))

    # Gates in um2 of 10 um fingers: the input pair's four halves and two dummies 3 * 20 * 2,
    # loads 2 * 10 * 1, tail 20 * 4, bias 10 * 4, second stage 2 * 10 * 1, its loads 2 * 10 * 2,
    # pull-up 0.5 * 4, buffer 10 * 1, its sink 20 * 4, its follower 10 * 0.5, follower 10 * 0.5, its bias 10 * 4
    gates = 120 + 20 + 80 + 40 + 20 + 40 + 2 + 10 + 80 + 5 + 5 + 40
    plates = 20**2 + 20**2 + 2**2
    print(f"size: area {found:g} um2 against {gates} + {plates} by hand")
    assert found == pytest.approx(gates + plates, rel=1e-12, abs=0)


# Judging a re-simulation

def inside(row):
    """A figure comfortably inside a row."""
    return row.limit / 2 if row.sense == "max" else row.limit * 2


def transients(spec, value=inside):
    """Figures of every transient bench, each row's at value(row)."""
    found = {}
    for row in spec.transients:
        name, figure = row.figure.split(".")
        found.setdefault(name, {})[figure] = value(row)
    return found


def passing(spec):
    """Figures at every corner comfortably inside every row."""
    figures = {}
    for corner in spec.corners:
        loop = {load: bench.Loop(60.0, 1e6, row.limit + 10, 1) for row in spec.phase_margin for load in row.loads}
        headroom = {}
        for load in spec.headroom_loads:
            needed = spec.headroom_vin if load == 0 else spec.vout_low + spec.dropout
            headroom[load] = resim.Headroom((spec.vout_low + spec.vout_high) / 2, needed - 0.1)
        figures[corner] = resim.Figures(corner, 3.3, ea_current=spec.ea_current / 2, loop=loop, noise=spec.noise.limit / 2,
                                        headroom=headroom, transients=transients(spec))
    return figures


def test_judge_passes_a_good_set(spec):
    assert size.judge(spec, passing(spec)) == []


def judged(spec, corner, change):
    figures = passing(spec)
    change(figures[corner])
    misses = size.judge(spec, figures)
    print(f"size: {[miss.text for miss in misses] if misses else 'no miss'}")
    return misses


STEP = 1e-6


def assert_one_miss(misses, past, row, start):
    """Exactly one miss of the row that begins with start when past, and none inside."""
    if past:
        assert len(misses) == 1
        assert misses[0].row == row
        assert misses[0].text.startswith(start)
    else:
        assert misses == []


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_phase_margin_at_each_row_and_load(spec, past):
    for corner in spec.corners:
        for row in spec.phase_margin:
            for load in row.loads:
                margin = row.limit - 0.01 if past else row.limit + 0.01

                def change(found):
                    found.loop[load] = dataclasses.replace(found.loop[load], phase_margin=margin)

                assert_one_miss(judged(spec, corner, change), past, row.name, f"{row.name} at {corner}, {load * 1e3:g} mA")


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_noise_and_current(spec, past):
    factor = 1 + STEP if past else 1 - STEP
    for corner in spec.corners:
        misses = judged(spec, corner, lambda found: setattr(found, "noise", spec.noise.limit * factor))
        assert [(miss.row, miss.text.split(":")[0]) for miss in misses] == \
            ([(spec.noise.name, f"{spec.noise.name} at {corner}")] if past else [])
        misses = judged(spec, corner, lambda found: setattr(found, "ea_current", spec.ea_current * factor))
        assert [(miss.row, miss.text.split(":")[0]) for miss in misses] == \
            ([("amplifier current", f"amplifier current at {corner}")] if past else [])


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_vout_max_in_the_headroom(spec, past):
    level = spec.vout_high + (STEP if past else -STEP)
    for corner in spec.corners:
        for load in spec.headroom_loads:

            def change(found):
                found.headroom[load] = dataclasses.replace(found.headroom[load], vout_max=level)

            assert_one_miss(judged(spec, corner, change), past, "headroom", f"headroom at {corner}, {load * 1e3:g} mA: VOUT reaches")


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_judge_regulating_vin(spec, past):
    assert 0.0 in spec.headroom_loads and len(spec.headroom_loads) == 2
    for corner in spec.corners:
        for load in spec.headroom_loads:

            # Against headroom_vin_v at zero load and against vout_low plus dropout under load
            needed = spec.headroom_vin if load == 0 else spec.vout_low + spec.dropout
            vin = needed + (STEP if past else -STEP)

            def change(found):
                found.headroom[load] = dataclasses.replace(found.headroom[load], vin_regulating=vin)

            misses = judged(spec, corner, change)
            assert_one_miss(misses, past, "headroom", f"headroom at {corner}, {load * 1e3:g} mA: VOUT below")
            assert not past or f"limit {needed:.3f} V" in misses[0].text


def test_judge_never_regulating(spec):
    load = max(spec.headroom_loads)

    def change(found):
        found.headroom[load] = resim.Headroom(spec.vout_low / 2, math.inf)

    misses = judged(spec, spec.corners[0], change)
    assert len(misses) == 1
    assert misses[0].row == "headroom"
    assert "VOUT below" in misses[0].text


def set_figure(row, value):
    name, figure = row.figure.split(".")
    return lambda found: found.transients[name].__setitem__(figure, value)


@pytest.mark.parametrize("past", [True, False], ids=["past", "at the limit"])
def test_judge_each_transient_row_at_its_limit(spec, past):
    assert all(row.sense == "max" for row in spec.transients)
    for corner in spec.corners:
        for row in spec.transients:
            value = row.limit + 0.01 if past else row.limit
            misses = judged(spec, corner, set_figure(row, value))
            assert_one_miss(misses, past, row.name, f"{row.name} at {corner}: {row.figure.split('.')[1]} {value:.4g}, at most")


def test_judge_line_step_just_past_a_maximum(spec):
    row = next(row for row in spec.transients if row.name == "line_step")
    assert (row.limit, row.sense, row.figure) == (60.0, "max", "line.deviation_mv")
    assert size.judge(spec, {"tt": passing(spec)["tt"]}) == []
    assert judged(spec, "tt", set_figure(row, 60.0)) == []
    misses = judged(spec, "tt", set_figure(row, 60.01))
    assert misses == [size.Miss("line_step", "line_step at tt: deviation_mv 60.01, at most 60")]


def test_judge_line_step_just_past_a_minimum(spec):
    row = size.Row("line_step", 60.0, "min", figure="line.deviation_mv")
    changed = dataclasses.replace(spec, transients=(row,))
    assert judged(changed, "ss_hot", set_figure(row, 60.0)) == []
    misses = judged(changed, "ss_hot", set_figure(row, 59.99))
    assert misses == [size.Miss("line_step", "line_step at ss_hot: deviation_mv 59.99, at least 60")]


@pytest.mark.parametrize("sense", ["max", "min"])
def test_judge_transient_figure_that_is_not_a_number(spec, sense):
    row = size.Row("line_step", 60.0, sense, figure="line.deviation_mv")
    changed = dataclasses.replace(spec, transients=(row,))
    misses = judged(changed, "ff_cold", set_figure(row, math.nan))
    assert [miss.row for miss in misses] == ["line_step"]


def test_judge_transient_figure_that_the_bench_does_not_give(spec):
    row = size.Row("line_step", 60.0, "max", figure="line.nokit_mv")
    changed = dataclasses.replace(spec, transients=(row,))
    figures = passing(spec)
    assert "nokit_mv" not in figures["tt"].transients["line"]
    with pytest.raises(size.SizeError, match="nokit_mv"):
        size.judge(changed, figures)


# Re-simulation failure

def misses_of(*rows, corner="tt"):
    return [size.Miss(row, f"{row} at {corner}: made up") for row in rows]


def test_resimulation_failure_names_the_common_rows_in_both_orders():
    first = misses_of("startup_time", "line_step", "noise") + misses_of("startup_time", corner="ss_hot")
    second = misses_of("phase_margin", "line_step", corner="ff_cold") + misses_of("startup_time")
    for order in ([first, second], [second, first]):
        text = size.resimulation_failure([(None, None, misses) for misses in order])
        lines = text.splitlines()
        print(f"size: {lines[0]}")
        assert lines[0] == ("no candidate passed the re-simulation in ngspice; rows that no candidate met: "
                            "line_step, startup_time")
        assert lines[1:] == [f"  candidate {number + 1}: " + "; ".join(miss.text for miss in misses)
                             for number, misses in enumerate(order)]


def test_resimulation_failure_without_a_common_row():
    text = size.resimulation_failure([(None, None, misses_of("line_step")), (None, None, misses_of("noise"))])
    assert text.splitlines()[0].endswith("rows that no candidate met: none alone, but no candidate met them all")
    assert text.splitlines()[1:] == ["  candidate 1: line_step at tt: made up", "  candidate 2: noise at tt: made up"]


def test_resimulation_failure_of_one_candidate():
    text = size.resimulation_failure([(None, None, misses_of("startup_overshoot", "line_step"))])
    assert text.splitlines()[0].endswith("rows that no candidate met: line_step, startup_overshoot")


# Rows that no evaluation met

def evaluation(misses, cost=1000.0):
    return size.Evaluation(values={}, data={}, cost=cost, misses=dict(misses))


def test_unmet_in_both_orders():
    wide = evaluation({"noise": 0.2, "phase_margin": 0.5, "amplifier current": 0.1})
    narrow = evaluation({"phase_margin": 0.1, "noise": 0.01})
    assert size.unmet([wide, narrow]) == ["noise", "phase_margin"]
    assert size.unmet([narrow, wide]) == ["noise", "phase_margin"]


def test_unmet_leaves_out_a_row_that_one_met():
    assert size.unmet([evaluation({"noise": 0.2}), evaluation({"phase_margin": 0.5})]) == []
    assert size.unmet([evaluation({"noise": 0.2}), evaluation({})]) == []
    assert size.unmet([evaluation({"noise": 0.2})]) == ["noise"]


def test_unmet_skips_a_sizing_that_the_model_could_not_evaluate():
    failed = evaluation({"model": 10.0})
    assert size.unmet([failed, evaluation({"noise": 0.2})]) == ["noise"]
    assert size.unmet([evaluation({"noise": 0.2}), failed]) == ["noise"]
    assert size.unmet([failed, failed]) == ["model"]
    assert size.unmet([]) == []


# Score of an evaluation

def costliest(spec, base):
    """Highest cost that a feasible sizing can have: every range at its top and the whole current budget."""
    top = {name: max(spec.ranges[name]) for name in size.VARIABLES}
    return size.area(size.sizing(base, top)) + spec.current_weight * spec.ea_current * 1e6


def test_score_of_a_feasible_evaluation():
    assert size.score(evaluation({}, cost=1234.5)) == 1234.5


def test_score_of_one_degree_short_is_above_every_feasible_cost(spec, base):
    highest = costliest(spec, base)
    short = size.score(evaluation({"phase_margin": 1.0 / 10}, cost=0.0))
    print(f"size: costliest feasible {highest:.0f}, one degree short of margin scores {short:.0f}")
    assert short > highest


def test_score_of_any_miss_is_above_every_feasible_cost(spec, base):
    highest = costliest(spec, base)
    short = size.score(evaluation({"noise": 1e-3}, cost=highest / 2))
    print(f"size: costliest feasible {highest:.0f}, a 0.1 % noise miss scores {short:.0f}")
    assert short > highest


@pytest.mark.parametrize("cost", [math.inf, math.nan])
def test_score_of_a_cost_that_is_not_finite(cost):
    found = size.score(evaluation({"model": 10.0}, cost=cost))
    print(f"size: score {found:g} for cost {cost}")
    assert math.isfinite(found)
    assert found > size.score(evaluation({"model": 10.0}, cost=1e5))
    assert math.isfinite(size.score(evaluation({}, cost=cost)))


# Design file

def outcome(spec, base, headroom_loads=None):
    """A hand-built outcome with figures at every corner."""
    headroom_loads = spec.headroom_loads if headroom_loads is None else headroom_loads
    predicted, figures = {}, {}
    for number, corner in enumerate(spec.corners):
        loop = {}
        for row in spec.phase_margin:
            for load in row.loads:
                predicted[(corner, row.name, load)] = 60.25 + number
                loop[load] = bench.Loop(70.0, 2e6, 55.5 + number, 1)
        predicted[(corner, spec.noise.name, spec.noise_load)] = 101.5e-6
        headroom = {load: resim.Headroom(1.8125, 1.905) for load in headroom_loads}
        moving = transients(spec, lambda row: row.limit / 4 + 0.123456)
        figures[corner] = resim.Figures(corner, 3.3, ea_current=20.5e-6, loop=loop, noise=110.25e-6, headroom=headroom,
                                        transients=moving)
    chosen = size.Evaluation(values={}, data=copy.deepcopy(base), cost=5000.0, area=3000.0, current=10e-6,
                             figures=predicted)
    return size.Outcome(chosen, figures, evaluations=80, spice_runs=3, seconds=1.0, tried=[])


def test_write(spec, base, tmp_path):
    path = size.write(spec, outcome(spec, base), tmp_path / "hldo.toml")
    text = path.read_text()
    written = tomllib.loads(text)
    print(f"size: wrote {len(text.splitlines())} lines, first {text.splitlines()[0]!r}")
    assert text.splitlines()[0].startswith("# Generated by cuyrail size")

    # Check that the sizing reads back unchanged and that the model takes it
    assert {key: value for key, value in written.items() if key != "figures"} == {key: value for key, value in base.items() if key != "figures"}
    model.loop(written)

    # Model and ngspice figures side by side at every corner
    assert sorted(written["figures"]) == sorted(spec.corners)
    for number, corner in enumerate(spec.corners):
        table = written["figures"][corner]
        for key in ("phase_margin_0p1ma_deg", "phase_margin_50ma_deg", "phase_margin_zero_load_0ma_deg"):
            assert table[key] == {"model": 60.25 + number, "ngspice": 55.5 + number}, key
        assert table["noise_uvrms"] == {"model": 101.5, "ngspice": 110.25}
        assert table["amplifier_current_ua"] == 20.5
        assert table["regulating_from_vin_50ma_v"] == 1.905
        assert table["vout_max_0ma_v"] == 1.8125

        # Each transient row's figure as BENCH_NAME
        for row in spec.transients:
            key = row.figure.replace(".", "_")
            assert table[key] == pytest.approx(round(row.limit / 4 + 0.123456, 4), rel=0, abs=0), key
        assert {"line_deviation_mv", "startup_overshoot_pct", "startup_settle_us", "step_mpa_settle_us",
                "release_mpa_settle_us"} <= set(table)


def test_write_a_headroom_load_below_a_milliampere(spec, base, tmp_path):
    loads = (0.0, 0.5e-3)
    changed = dataclasses.replace(spec, headroom_loads=loads)
    path = size.write(changed, outcome(changed, base, loads), tmp_path / "hldo.toml")
    for corner, table in tomllib.loads(path.read_text())["figures"].items():
        nested = [key for key, value in table.items() if isinstance(value, dict) and set(value) != size.PAIR]
        assert nested == [], corner


def test_runs_count_each_deck_and_load():
    found = resim.Bench((0.0, 1e-4, 0.05), 10e-3, (0.0, 0.05), ("line", "startup", "step_mpa", "release_mpa"))
    print(f"size: {size.runs(found)} ngspice runs at each corner")
    assert size.runs(found) == 10
    assert size.runs(resim.Bench((0.0,), 10e-3, ())) == 2


# Reduced runs of the command

def test_command_on_some_corners_writes_no_design_file(spec, base, tmp_path, monkeypatch, capsys):
    # Stand in for the search, and keep the specification that the command hands it
    handed = []

    def passed(given, work, say=print):
        handed.append(given)
        return outcome(given, base)

    monkeypatch.setattr(size, "size", passed)
    out = tmp_path / "hldo.toml"
    status = cli.main(["size", str(SPEC), "--corner", "ff_cold", "tt", "--candidates", "2", "--refine-evaluations", "3",
                       "--out", str(out)])
    print(f"size: {capsys.readouterr().out.strip()}")
    assert status == 0
    assert (handed[0].corners, handed[0].candidates, handed[0].refine_evaluations) == (("tt", "ff_cold"), 2, 3)
    assert not out.exists()

    # Every corner, given in another order, writes the file as a run without the option does
    status = cli.main(["size", str(SPEC), "--corner", *reversed(spec.corners), "--out", str(out)])
    assert status == 0
    assert handed[1].corners == spec.corners
    assert sorted(tomllib.loads(out.read_text())["figures"]) == sorted(spec.corners)


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    status = cli.main(["size", str(SPEC), "--corner", "tt", "nokit", "--work", str(tmp_path / "work"),
                       "--out", str(tmp_path / "hldo.toml")])
    error = capsys.readouterr().err
    print(f"size: {error.strip()}")
    assert status == 2
    assert "no corner nokit" in error
    assert not (tmp_path / "hldo.toml").exists()


@pytest.mark.parametrize("option, value, message", [
    ("--candidates", "0", "--candidates must be at least 1, got 0"),
    ("--refine-evaluations", "-1", "--refine-evaluations must be at least 0, got -1"),
])
def test_command_refuses_a_count_below_its_least(tmp_path, capsys, option, value, message):
    status = cli.main(["size", str(SPEC), option, value, "--work", str(tmp_path / "work"), "--out", str(tmp_path / "hldo.toml")])
    error = capsys.readouterr().err
    print(f"size: {error.strip()}")
    assert status == 2
    assert message in error
    assert not (tmp_path / "hldo.toml").exists()
