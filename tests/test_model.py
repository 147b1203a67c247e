"""Equation model of the loop"""

import copy
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cuyrail import cli, design, lookup, model, spice, tables

DESIGN = model.ROOT / "tests/cases/model/hand_sizing.toml"

# Round numbers for the hand calculation
ROUND = model.Elements(
    gm1=1e-4, ro1=1e6, co1=1e-14, ci1=1e-13, cgd1=0.0, gm2=1e-4, ro2=1e6, co2=2e-12, gmp=1e-2, ro=1e3, co=1e-10,
    cgdp=0.0, gm3=5e-5, ro3=1e4, co3=0.0, cm1=1e-12, cm2=1e-12, cm3=2e-14, gm4=1e-4, ro4=8e3, r1=4e5, r2=8e5,
)


@pytest.fixture(scope="module")
def data():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def light(data):
    print("model: design at ss_hot, 0.1 mA")
    return model.analyse(model.operating_point(data, "ss_hot", 1e-4))


@pytest.fixture(scope="module")
def heavy(data):
    print("model: design at tt, 50 mA")
    return model.analyse(model.operating_point(data, "tt", 50e-3))


# Hand calculation

def test_hand_calculation_of_a_dc_and_p1():
    # Ro at VOUT: 1 kohm parallel 1.2 Mohm = 999.17 ohm
    # A_DC = -(1e-4 * 1e6) * (1e-4 * 1e6) * (1e-2 * 999.17) * 800k / 1.2M = -66 611
    # Miller capacitance: 1 pF + 2 pF + 1 pF * 5e-5 * 1e-2 * 1e4 * 999.17 / 2 = 5.498 pF
    # p1 = -1 / (5.498 pF * 1 Mohm) = -181 880 rad/s
    values = model.formulas(ROUND)
    assert float(f"{values['a_dc']:.3g}") == -66600
    assert float(f"{values['p1']:.3g}") == -182000
    assert float(f"{values['p1'] / (2 * math.pi):.3g}") == -28900


def test_hand_calculation_of_the_dc_loop_gain():
    assert model.dc_gain(ROUND) == pytest.approx(66611, rel=1e-4, abs=0)


# Signs

def test_signs_of_the_formulas():
    values = model.formulas(ROUND)
    assert values["a_dc"] < 0
    for name in (*model.POLES, *model.ZEROS):
        assert values[name] < 0, name


def test_signs_of_the_whole_network(light):
    assert light.dc_gain > 0
    assert light.dc_gain == pytest.approx(-light.formulas["a_dc"], rel=1e-9, abs=0)
    assert np.all(np.real(light.poles) < 0)


def test_a_swapped_sense_in_the_network_fails(monkeypatch, data):
    point = model.operating_point(data, "tt", 1e-4)
    original = model.branches

    def swapped(e, closed=False):
        return [dataclasses.replace(item, value=-item.value) if item.name == "gm2" else item
                for item in original(e, closed)]

    monkeypatch.setattr(model, "branches", swapped)
    with pytest.raises(model.ModelError, match="disagrees with eq. \\(2\\)"):
        model.analyse(point)


# The formulas' T(s) against the whole network

def test_formula_gain_matches_the_network_where_the_assumptions_hold():
    # Separated poles, Cm1 small beside Co2, no gate-drain capacitances
    e = dataclasses.replace(ROUND, ro2=1e7, co1=1e-15, ci1=1e-15, cm2=2e-13, gm3=1e-3, ro3=500.0, gm4=1e-3, ro4=800.0)
    assert all(item.holds for item in model.assumptions(e) if "MPA" not in item.name)
    frequency = np.logspace(0, 7, 71)
    whole = model.loop_gain(e, frequency)
    reference = model.formula_gain(e, frequency)
    assert np.allclose(np.abs(whole / reference), 1, atol=0.03)
    assert np.allclose(np.angle(whole / reference, deg=True), 0, atol=2)


# Second simulation in ngspice

def spice_loop(e: model.Elements, work: Path) -> dict[str, float]:
    deck = model.spice_netlist(e) + "\n".join([
        ".control",
        "set num_threads=1",
        "tf v(v1) vin",
        "let adc = -transfer_function",
        'echo "adc = $&adc"',
        "ac dec 2000 1e-3 1e11",
        "meas ac ugf when vdb(v1)=0 fall=last",
        "let phase = 180 / pi * cph(-v(v1))",
        "meas ac phase_at_ugf find phase at=ugf",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, work)


@pytest.mark.parametrize("which", ["light", "heavy", "round"])
def test_loop_gain_against_ngspice(which, request, tmp_path):
    if which == "round":
        e = ROUND
        found = model.crossing(e)
        result = dict(dc=model.dc_gain(e), ugf=found.ugf, margin=found.phase_margin)
    else:
        analysed = request.getfixturevalue(which)
        e = analysed.point.elements
        result = dict(dc=analysed.dc_gain, ugf=analysed.ugf_v1, margin=analysed.phase_margin_v1)
    values = spice_loop(e, tmp_path)
    adc, ugf, phase = spice.need(values, "adc", "ugf", "phase_at_ugf")
    margin = 180 + phase
    print(f"model: {which}: A_DC {20 * math.log10(result['dc']):.3f} dB against {20 * math.log10(adc):.3f} dB, "
          f"UGF {result['ugf']:.5g} Hz against {ugf:.5g} Hz, margin {result['margin']:.2f} against {margin:.2f} deg")
    assert adc > 0
    assert abs(20 * math.log10(result["dc"] / adc)) < 0.1
    assert result["ugf"] == pytest.approx(ugf, rel=0.01, abs=0)
    assert abs(math.remainder(result["margin"] - margin, 360)) < 1


# Lines of the closed network that sense VOUT, moved to the probe's sense node
SENSE_LINES = ("rr1", "ccm2", "ggm3_2", "ggm4")


def probed_netlist(e: model.Elements) -> str:
    """The closed network with the sense side on node s and a double-injection probe from out to s."""
    lines = model.spice_netlist(e, closed=True).splitlines()
    deck, moved = [lines[0]], 0
    for line in lines[1:]:
        words = line.split()
        if words[0] == "vin":
            continue
        if words[0] in SENSE_LINES:
            words = ["s" if word == "out" else word for word in words]
            moved += 1
        deck.append(" ".join(words))
    assert moved == len(SENSE_LINES)
    deck += ["vprobe out s dc 0 ac 1", "iinj 0 s dc 0 ac 0"]
    return "\n".join(deck) + "\n"


def test_probe_gain_against_ngspice(tmp_path):
    # Inject a voltage, then a current, and combine the two ratios
    count = 7
    deck = [
        ".control",
        "set num_threads=1",
        "ac dec 1 100 1e8",
        "let tv = -v(out) / v(s)",
        "alter vprobe acmag=0",
        "alter iinj acmag=1",
        "ac dec 1 100 1e8",
        "let ti = -i(vprobe) / (1 + i(vprobe))",
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
        "let magnitude = mag(t)",
        "let phase = 180 / pi * ph(t)",
        "let hertz = real(frequency)",
    ]
    for number in range(count):
        for name, vector in (("f", "hertz"), ("mag", "magnitude"), ("phase", "phase")):
            deck += [f"let {name}{number} = {vector}[{number}]", f'echo "{name}{number} = $&{name}{number}"']
    deck += [".endc", ".end", ""]
    values = spice.run(probed_netlist(ROUND) + "\n".join(deck), tmp_path)

    # Compare magnitude and phase at each frequency of the sweep
    frequency = np.array(spice.need(values, *[f"f{number}" for number in range(count)]))
    found = model.probe_gain(ROUND, frequency)
    for number in range(count):
        magnitude, phase = spice.need(values, f"mag{number}", f"phase{number}")
        ours = np.angle(found[number], deg=True)
        print(f"model: probe at {frequency[number]:.3g} Hz: |T| {abs(found[number]):.6g} against {magnitude:.6g}, "
              f"phase {ours:.3f} against {phase:.3f} deg")
        assert abs(found[number]) == pytest.approx(magnitude, rel=1e-3, abs=0)
        assert abs(math.remainder(ours - phase, 360)) < 0.1


def test_probe_gain_meets_loop_gain_at_dc():
    # With Cm1 and Cm2 open the loop through VOUT is the only one
    probe = model.probe_gain(ROUND, 1e-6)
    broken = model.loop_gain(ROUND, 1e-6)
    print(f"model: DC loop gain {broken.real:.6g} broken at v1, {probe.real:.6g} probed at VOUT")
    assert probe.real == pytest.approx(broken.real, rel=0.005, abs=0)
    assert probe.real == pytest.approx(model.dc_gain(ROUND), rel=0.005, abs=0)


def test_probe_gain_of_a_single_loop_meets_loop_gain():
    # With the buffer and the follower all but gone one loop is left, and both breaks give its gain
    e = dataclasses.replace(ROUND, gm3=1e-12, gm3_out=1e-15, cm1=1e-18, gm4=1e-12, cm3=1e-18)
    frequency = np.logspace(0, 6, 13)
    assert np.allclose(model.probe_gain(e, frequency) / model.loop_gain(e, frequency), 1, rtol=0.01, atol=0)


@pytest.mark.parametrize("which", ["light", "heavy"])
def test_headline_is_the_probe_crossing(which, request):
    analysed = request.getfixturevalue(which)
    e = analysed.point.elements
    probed, broken = model.crossing(e, model.probe_gain), model.crossing(e, model.loop_gain)
    print(f"model: {which}: headline {analysed.phase_margin:.2f} deg at {analysed.ugf:.4g} Hz, probe at VOUT "
          f"{probed.phase_margin:.2f} deg, break at v1 {analysed.phase_margin_v1:.2f} deg against {broken.phase_margin:.2f}")
    assert analysed.phase_margin == pytest.approx(probed.phase_margin, abs=0)
    assert analysed.ugf == pytest.approx(probed.ugf, abs=0)
    assert analysed.crossings == probed.crossings
    assert analysed.flat == pytest.approx(probed.flat, abs=0)
    assert analysed.phase_margin_v1 == pytest.approx(broken.phase_margin, abs=0)
    assert analysed.ugf_v1 == pytest.approx(broken.ugf, abs=0)


def test_divider_noise_against_ngspice(heavy, tmp_path):
    e = heavy.point.elements
    deck = model.spice_netlist(e, closed=True) + "\n".join([
        ".control",
        "set num_threads=1",
        f"noise v(out) vin dec 200 {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}",
        "setplot noise2",
        'echo "total = $&onoise_total"',
        ".endc",
        ".end",
        "",
    ])
    (total,) = spice.need(spice.run(deck, tmp_path), "total")

    # The model's divider sources at ngspice's temperature
    sources = [model.Source("divider", "out", "fb", 4 * model.BOLTZMANN * 300.15 / e.r1),
               model.Source("divider", "fb", "0", 4 * model.BOLTZMANN * 300.15 / e.r2)]
    frequency = model.noise_frequencies()
    predicted = model.integrated(frequency, model.output_noise(e, sources, frequency)["divider"])
    print(f"model: divider noise {predicted * 1e6:.3f} uVrms, ngspice {total * 1e6:.3f} uVrms")
    assert predicted == pytest.approx(total, rel=0.01, abs=0)


# Noise by hand

def test_divider_noise_density_by_hand():
    # Inside the loop's bandwidth VOUT carries the divider's noise times 1 + R1/R2
    kt4 = 4 * model.BOLTZMANN * 300.0
    sources = [model.Source("divider", "out", "fb", kt4 / ROUND.r1), model.Source("divider", "fb", "0", kt4 / ROUND.r2)]
    density = model.output_noise(ROUND, sources, 1e3)["divider"][0]
    parallel = ROUND.r1 * ROUND.r2 / (ROUND.r1 + ROUND.r2)
    assert math.sqrt(density) == pytest.approx(math.sqrt(kt4 * parallel) * 1.5, rel=0.01, abs=0)


def test_input_noise_density_by_hand():
    # A current noise on the first stage's output refers to the input through Gm1
    source = model.Source("input pair", "v1", "0", 1e-24)
    density = model.output_noise(ROUND, [source], 1e3)["input pair"][0]
    assert math.sqrt(density) == pytest.approx(1e-12 / ROUND.gm1 * 1.5, rel=0.01, abs=0)


def test_integral_of_flicker_noise():
    frequency = model.noise_frequencies()
    assert model.integrated(frequency, 1e-12 / frequency) ** 2 == pytest.approx(1e-12 * math.log(1e4), rel=1e-4, abs=0)
    assert model.integrated(frequency, 1e-18 + 0 * frequency) ** 2 == pytest.approx(1e-18 * (1e5 - 10), rel=1e-9, abs=0)


def test_flicker_source_density():
    source = model.Source("input pair", "v1", "0", 1e-24, 1e-21, 0.9)
    assert source.density(100.0) == pytest.approx(1e-24 + 1e-21 / 100**0.9, abs=0)


# Operating points

def test_vgs_for_current_round_trip():
    nfet = tables.load("nfet", "tt")
    vgs = lookup.vgs_for_id(nfet, 2e-6, 1.0, 1.0, 0.0)
    assert model.bias(nfet, 10.0, 1.0, 2e-6, 1.0)["gm"] > 0
    assert lookup.value(nfet, "id", 1.0, vgs, 1.0, 0.0) == pytest.approx(2e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("current", [1e-16, 1.0])
def test_vgs_for_current_outside_the_table(current):
    nfet = tables.load("nfet", "tt")
    with pytest.raises(tables.TableError, match="leakage|largest"):
        lookup.vgs_for_id(nfet, current, 1.0, 1.0, 0.0)


def test_bias_scales_with_width():
    nfet = tables.load("nfet", "tt")
    narrow = model.bias(nfet, 10.0, 2.0, 1e-6, 1.0)
    wide = model.bias(nfet, 40.0, 2.0, 4e-6, 1.0)
    assert wide.vgs == pytest.approx(narrow.vgs, rel=1e-6, abs=0)
    for name in ("gm", "gds", "cgg", "cdd"):
        assert wide[name] == pytest.approx(4 * narrow[name], rel=1e-6, abs=0)
    assert wide["thermal"] == pytest.approx(2 * narrow["thermal"], rel=1e-6, abs=0)


def test_passives_at_tt_by_hand(data):
    # MIM at tt: 2.00 fF/um2 of area and 0.19 fF/um of perimeter in the kit's
    # typical section, on a side drawn 0.025 um short
    sizing = model.loop(data)
    measured = model.passives(sizing, model.corners()["tt"], model.ROOT / "build/model")
    for name, side in sizing.capacitors.items():
        drawn = side - 0.025
        hand = 2.00e-15 * drawn**2 + 0.19e-15 * 4 * drawn
        print(f"model: {name} {measured[name] * 1e12:.4g} pF, by hand {hand * 1e12:.4g} pF")
        assert measured[name] == pytest.approx(hand, rel=0.01, abs=0)

    # Equal segments divide exactly
    assert measured["r2"] / measured["r1"] == pytest.approx(sizing.r2_segments / sizing.r1_segments, rel=0.005, abs=0)
    assert sizing.vout == pytest.approx(1.8, rel=1e-12, abs=0)


def test_output_capacitance_at_tt_by_hand():
    # Each tile: the gate at Cox = 3.9 eps0 / 11.6 nm (the kit's toxe) over
    # W L, and a MIM capacitor by the hand law above
    committed = design.load(model.ROOT / "design/hldo.toml")
    sizing = model.loop(committed)
    cout = sizing.cout
    measured = model.passives(sizing, model.corners()["tt"], model.ROOT / "build/model")
    oxide = 3.9 * 8.854e-12 / 11.6e-9
    gate = oxide * cout.mos_width * cout.mos_length * 1e-12
    drawn = cout.mim_side - 0.025
    plate = 2.00e-15 * drawn**2 + 0.19e-15 * 4 * drawn
    hand = cout.tiles * (gate + plate)
    print(f"model: hldo_cout {measured['cout'] * 1e12:.1f} pF, by hand {hand * 1e12:.1f} pF")
    assert measured["cout"] == pytest.approx(hand, rel=0.05, abs=0)


def test_output_capacitance_reaches_the_output_node(data, monkeypatch):
    committed = design.load(model.ROOT / "design/hldo.toml")
    without = {name: table for name, table in committed.items() if name != "cout"}
    loaded = model.operating_point(committed, "tt", 0.0, units=False).elements.co
    bare = model.operating_point(without, "tt", 0.0, units=False).elements.co
    target = committed["fastpath"]["cout_pf"] * 1e-12
    print(f"model: Co {bare * 1e12:.1f} pF without hldo_cout, {loaded * 1e12:.1f} pF with it, "
          f"{target * 1e12:g} pF sized by the fast path")
    assert loaded - bare == pytest.approx(target, rel=0.05, abs=0)


def test_passives_reuse_the_law_for_new_sides(data, monkeypatch):
    sizing = model.loop(data)
    corner = model.corners()["tt"]
    first = model.passives(sizing, corner, model.ROOT / "build/model")

    # Refuse a second deck for other sides on the same divider and corner
    def refuse(*_):
        raise AssertionError("ngspice ran again for new capacitor sides")

    monkeypatch.setattr(model.spice, "run", refuse)
    larger = dataclasses.replace(sizing, capacitors={name: 2 * side for name, side in sizing.capacitors.items()})
    second = model.passives(larger, corner, model.ROOT / "build/model")
    assert second["r1"] == first["r1"] and second["r2"] == first["r2"]
    for name in sizing.capacitors:
        print(f"model: {name} {first[name] * 1e12:.4g} pF, at twice the side {second[name] * 1e12:.4g} pF")
        assert 3.5 < second[name] / first[name] < 4.5


def test_capacitance_law():
    # Fit a made-up law through 200 fF at the small side and 3.2 pF at the large one
    small, large = model.LAW_SIDES
    low, high = 200e-15, 3.2e-12
    slope = (math.sqrt(high) - math.sqrt(low)) / (large - small)
    law = (slope, math.sqrt(low) - slope * small)
    assert model.capacitance(law, small) == pytest.approx(low, rel=1e-12, abs=0)
    assert model.capacitance(law, large) == pytest.approx(high, rel=1e-12, abs=0)
    middle = 0.5 * (small + large)
    assert model.capacitance(law, middle) == pytest.approx(0.25 * (math.sqrt(low) + math.sqrt(high)) ** 2, rel=1e-12, abs=0)
    for side in (0.0, -10.0):
        with pytest.raises(model.ModelError, match="no positive capacitance"):
            model.capacitance(law, side)


def test_share_of_the_load(data):
    sizing = model.loop(data)
    assert model.share(sizing, 0.0, 1.5e-6) == (pytest.approx(1.5e-6, abs=0), 0)
    assert model.share(sizing, sizing.i_hi, 0.0)[1] == 0
    assert model.share(sizing, sizing.i_hi * 1.001, 0.0)[1] == 1
    current, units = model.share(sizing, 50e-3, 0.0)
    assert sizing.i_hi - sizing.unit_current < current <= sizing.i_hi
    assert units == math.ceil((50e-3 - sizing.i_hi) / sizing.unit_current)
    with pytest.raises(model.ModelError, match="negative"):
        model.share(sizing, -1e-3, 0.0)

    # Turn the array off, and MPA carries the whole load
    assert model.share(sizing, 50e-3, 1.5e-6, array=False) == (pytest.approx(50e-3 + 1.5e-6, rel=1e-12, abs=0), 0)


def test_operating_point_with_the_array_off(data):
    point = model.operating_point(data, "tt", 50e-3, units=False)
    e = point.elements
    print(f"model: array off at 50 mA: MPA {point.mpa_current * 1e3:.3f} mA, {point.units_on} units on")
    assert point.units_on == 0
    assert point.mpa_current == pytest.approx(50e-3 + 1.8 / (e.r1 + e.r2), rel=1e-9, abs=0)


def test_load_beyond_the_array(data):
    with pytest.raises(model.ModelError, match="units on"):
        model.operating_point(data, "tt", 0.2)


def test_mirrors_follow_the_reference(data):
    point = model.operating_point(data, "tt", 1e-4)
    device = model.loop(data).devices
    biases = point.biases
    reference = biases["bias"].current
    assert reference == pytest.approx(1e-6, rel=1e-4, abs=0)

    # Check MB's mirrors at its VGS against their finger ratio
    for name in ("tail", "buffer_sink", "follower_bias"):
        ratio = biases[name].current / reference
        print(f"model: {name} carries {ratio:.3f} times MB's current on {device[name].fingers} fingers")
        assert biases[name].vgs == biases["bias"].vgs
        assert ratio == pytest.approx(device[name].fingers, rel=0.05, abs=0)

    # Check the loads' mirrors against their finger ratio
    for name in ("second", "buffer"):
        ratio = device[name].fingers / device["load"].fingers
        assert biases[name].vgs == biases["load"].vgs
        assert biases[name].current == pytest.approx(ratio * biases["load"].current, rel=0.05, abs=0)

    # Balance the currents at each node
    assert biases["input"].current == pytest.approx(biases["tail"].current / 2, rel=1e-4, abs=0)
    assert biases["load"].current == pytest.approx(biases["input"].current, rel=1e-4, abs=0)
    assert biases["second_load"].current == pytest.approx(biases["second"].current + biases["pullup"].current,
                                                          rel=1e-4, abs=0)
    assert biases["buffer_follower"].current == pytest.approx(biases["buffer_sink"].current - biases["buffer"].current,
                                                              rel=1e-4, abs=0)
    assert biases["follower"].current == pytest.approx(biases["follower_bias"].current, rel=1e-4, abs=0)

    # Double the reference current
    doubled = model.operating_point(edited(data, "ea.bias.current_ua", 2.0), "tt", 1e-4)
    assert doubled.biases["tail"].current == pytest.approx(2 * biases["tail"].current, rel=0.05, abs=0)


def test_elements_from_the_biases(data):
    point = model.operating_point(data, "tt", 1e-4)
    e = point.elements
    pair, load, second = point.biases["input"], point.biases["load"], point.biases["second"]
    buffer, pullup, follower = point.biases["buffer"], point.biases["pullup"], point.biases["buffer_follower"]

    # Half of the pair's Cgs and Cgd leave Ci1, and Cgd1 is the other half of Cgd
    assert e.ci1 == pytest.approx(pair["cgg"] - pair["cgs"] / 2 - pair["cgd"] / 2, rel=1e-12, abs=0)
    assert e.cgd1 == pytest.approx(pair["cgd"] / 2, rel=1e-12, abs=0)

    # Add the diode load's own gate and the gates on the first stage's output
    gates = load["cgg"] - 2 * load["cgd"] + second["cgg"] + buffer["cgg"] / 2 + pullup["cgg"] / 2
    assert e.co1 == pytest.approx(pair["cdd"] - pair["cgd"] + load["cdd"] + gates, rel=1e-12, abs=0)
    assert e.ro1 == pytest.approx(1 / (pair["gds"] + load["gds"] + load["gm"]), rel=1e-12, abs=0)

    # MC1 senses one side of the first stage, and follower MC2 senses VOUT
    assert e.gm3 == pytest.approx(buffer["gm"] / 2, rel=1e-12, abs=0)
    assert e.gm3_out == pytest.approx(follower["gm"], rel=1e-12, abs=0)
    assert model.feedback_gm(e) == e.gm3_out


def test_mc2_needs_current(data):
    # Four MC1 fingers source more than one MCB finger sinks
    changed = edited(edited(data, "ea.buffer.fingers", 4), "ea.buffer_sink.fingers", 1)
    with pytest.raises(model.ModelError, match="MC2 gets no current"):
        model.operating_point(changed, "tt", 1e-4)


def test_fingers_must_match_the_tables(data):
    with pytest.raises(model.ModelError, match="swept at W = 10 um"):
        model.operating_point(edited(data, "ea.finger_um", 5.0), "tt", 1e-4)


# Assumptions, just either side of each limit

@pytest.mark.parametrize("name, field, base", [
    ("Cm2 much smaller than Co", "cm2", "co"),
    ("Ro4 much smaller than R1", "ro4", "r1"),
])
def test_much_smaller_just_past_the_limit(name, field, base):
    for factor, holds in ((0.099, True), (0.101, False)):
        e = dataclasses.replace(ROUND, **{field: factor * getattr(ROUND, base)})
        row = next(item for item in model.assumptions(e) if item.name == name)
        assert row.holds is holds, (name, factor)


def test_cm3_just_past_30_ff():
    for value, holds in ((29.9e-15, True), (30.1e-15, False)):
        row = next(item for item in model.assumptions(dataclasses.replace(ROUND, cm3=value))
                   if item.name == "Cm3 below 30 fF")
        assert row.holds is holds


def test_transconductance_from_vout_just_past_its_limit():
    half = ROUND.gm3 / 2
    assert model.feedback_gm(ROUND) == half
    for value, holds in ((1.249 * half, True), (1.251 * half, False), (half / 1.249, True), (half / 1.251, False)):
        e = dataclasses.replace(ROUND, gm3_out=value)
        assert model.feedback_gm(e) == value
        assert next(item.value for item in model.branches(e) if item.name == "gm3_2") == value
        row = next(item for item in model.assumptions(e) if item.name.startswith("transconductance from VOUT"))
        assert row.holds is holds, value


def test_ci1_counts_its_miller_term():
    e = dataclasses.replace(ROUND, ci1=1e-13, cgd1=1e-14)
    assert model.ci1_miller(e) == pytest.approx(1e-13 + 1e-14 * (1 + 100), abs=0)
    row = next(item for item in model.assumptions(e) if item.name == "Ci1 much smaller than Cm2")
    assert row.ratio == pytest.approx(1.11e-12 / 1e-12, abs=0)


def test_assumptions_report_on_the_design(light):
    text = model.report(light, DESIGN)
    assert "| A_DC |" in text and "| phase margin at VOUT |" in text
    for name in (*model.POLES, *model.ZEROS):
        assert f"| {name} |" in text
    broken = [item.name for item in light.assumptions if not item.holds]
    assert "Ci1 much smaller than Cm3" in broken
    assert "transconductance from VOUT into the buffer near Gm3/2" in broken
    for name in broken:
        assert name in text


def test_report_prints_both_breaks(light):
    # At ss_hot and 0.1 mA the break at v1 shows far more margin than the probe at VOUT
    text = model.report(light, DESIGN)
    print(text)
    headline = f"{light.phase_margin:.1f} deg"
    second = f"{light.phase_margin_v1:.1f} deg"
    assert headline != second
    assert light.phase_margin < light.phase_margin_v1
    assert f"| UGF at VOUT | | {model.engineering(light.ugf, 'Hz')} |" in text
    assert f"| phase margin at VOUT | | {headline} |" in text
    line = next(line for line in text.splitlines() if "(v1)" in line)
    assert line == (f"Break at the first stage's output (v1): UGF {model.engineering(light.ugf_v1, 'Hz')}, "
                    f"phase margin {second}")
    assert text.index("| phase margin at VOUT |") < text.index(line)


def point_with(mirror_error: float, least_vds: float, least: str = "pullup") -> model.Point:
    from types import SimpleNamespace

    biases = {name: SimpleNamespace(vds=1.0) for name in model.AMPLIFIER}
    biases[least] = SimpleNamespace(vds=least_vds)
    return model.Point("tt", 0.0, 3.3, ROUND, (), biases, 0.0, 0, mirror_error)


@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_offset_check_just_past_its_limit(factor, holds):
    # ROUND's first stage has a gain of 100 and its divider 1.5
    error = factor * model.OFFSET_LIMIT * 100 / 1.5
    point = point_with(error, 1.0)
    assert model.systematic_offset(point) == pytest.approx(abs(factor) * model.OFFSET_LIMIT, rel=1e-9, abs=0)
    row = model.bias_checks(point)[0]
    assert row.name == "systematic offset at VOUT within 10 mV"
    assert row.holds is holds


@pytest.mark.parametrize("vds, holds", [(0.201, True), (0.199, False)])
@pytest.mark.parametrize("least", ["tail", "pullup", "buffer_sink", "buffer_follower"])
def test_headroom_check_just_past_its_limit(vds, holds, least):
    row = model.bias_checks(point_with(0.0, vds, least))[1]
    assert row.holds is holds
    assert f"least: {least}" in row.name


def test_systematic_offset_of_the_design(data):
    # The design's offset at VOUT is about 1 mV
    point = model.operating_point(data, "tt", 1e-4)
    offset = model.systematic_offset(point)
    print(f"model: M10's VGS less M09's {point.mirror_error * 1e3:.2f} mV, offset at VOUT {offset * 1e3:.2f} mV")
    assert 0.6e-3 < offset < 2e-3
    assert model.bias_checks(point)[0].holds

    # Widen the pull-up to 4/4 um, which needs M10 well above M09
    wide = edited(edited(data, "ea.pullup.width_um", 4.0), "ea.pullup.length_um", 4.0)
    point = model.operating_point(wide, "tt", 1e-4)
    print(f"model: with a 4/4 um pull-up, offset at VOUT {model.systematic_offset(point) * 1e3:.1f} mV")
    assert point.mirror_error > 0
    assert not model.bias_checks(point)[0].holds


def test_mirror_error_counts_m12_at_its_own_vds(data):
    point = model.operating_point(data, "tt", 1e-4)
    nfet, pfet = tables.load("nfet", "tt"), tables.load("pfet", "tt")
    sink, second = point.biases["second_load"], point.biases["second"]

    # Diode M12 at M11's gate voltage sets M10's current
    m12 = model.bias(nfet, sink.width, sink.length, 0.0, sink.vgs, vgs=sink.vgs)
    m10 = model.bias(pfet, second.width, second.length, m12.current, point.vdd - sink.vgs)
    expected = m10.vgs - second.vgs
    print(f"model: mirror error {point.mirror_error * 1e3:.2f} mV, with M12 at its own VDS {expected * 1e3:.2f} mV")
    assert abs(point.mirror_error - expected) < 0.1e-3


# Worst case, unequal values in both orders

def fake(margin, noise, margin_v1=90.0):
    return model.Result(point=None, formulas={}, dc_gain=1.0, ugf=1.0, phase_margin=margin, crossings=1, flat=(1.0, 1.0),
                        ugf_v1=1.0, phase_margin_v1=margin_v1, poles=np.array([]), zeros=np.array([]), noise={},
                        noise_total=noise, assumptions=[])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    # The break at v1 ranks the two the other way round, so a pick by it would show
    low, high = fake(40.0, 2e-5, margin_v1=95.0), fake(60.0, 1e-5, margin_v1=70.0)
    results = [[low, high][index] for index in order]
    print(f"model: worst of margins {[item.phase_margin for item in results]} deg at VOUT, "
          f"{[item.phase_margin_v1 for item in results]} deg at v1")
    assert model.worst(results, "phase_margin", "min") is low
    assert model.worst(results, "phase_margin", "min").phase_margin == pytest.approx(40.0, abs=0)
    assert model.worst(results, "phase_margin", "max") is high
    assert model.worst(results, "phase_margin_v1", "min") is high
    assert model.worst(results, "noise_total", "max").noise_total == pytest.approx(2e-5, abs=0)


def test_worst_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.worst([], "phase_margin", "min")
    with pytest.raises(model.ModelError):
        model.worst([fake(40.0, 1e-5)], "phase_margin", "least")
    with pytest.raises(model.ModelError):
        model.worst([fake(float("nan"), 1e-5), fake(40.0, 1e-5)], "phase_margin", "min")


# Crossing

def test_no_crossing_fails():
    e = dataclasses.replace(ROUND, gm1=1e-9)
    with pytest.raises(model.ModelError, match="below 1"):
        model.crossing(e)


def test_crossing_of_a_single_pole():
    # T = 1000 / (1 + s / 2 pi 1 kHz) crosses at 1 MHz with 90 degrees of margin
    def gain(_, frequency):
        return 1000 / (1 + 1j * np.asarray(frequency) / 1e3)

    found = model.crossing(None, gain)
    assert found.ugf == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-6, abs=0)
    assert found.phase_margin == pytest.approx(90 + math.degrees(math.atan(1e3 / found.ugf)), rel=1e-6, abs=0)
    # Within 3 dB of 0 dB from 0.71 MHz to 1.41 MHz, on the sweep's points
    assert found.flat[0] == pytest.approx(1e6 / math.sqrt(2), rel=0.03, abs=0)
    assert found.flat[1] == pytest.approx(1e6 * math.sqrt(2), rel=0.03, abs=0)


def test_crossing_of_a_plateau():
    # Two poles and a zero that hold the gain at 0.9 between 10 kHz and 10 MHz
    def gain(_, frequency):
        s = 1j * np.asarray(frequency)
        return 1e4 * (1 + s / 1.1e4) / ((1 + s / 1) * (1 + s / 1e7))

    found = model.crossing(None, gain)
    assert found.flat[1] / found.flat[0] > 100


# Input errors

def test_currents_from_text():
    assert model.current("0.1m") == pytest.approx(1e-4, abs=0)
    assert model.current("50mA") == pytest.approx(0.05, abs=0)
    assert model.current("1e-4") == pytest.approx(1e-4, abs=0)
    assert model.current("2u") == pytest.approx(2e-6, abs=0)
    for text in ("", "m", "1x", "0.1 m", "fast"):
        with pytest.raises(model.ModelError):
            model.current(text)


def test_elements_refuse_zero_negative_and_nan():
    for value in (0.0, -1.0, float("nan")):
        with pytest.raises(model.ModelError):
            dataclasses.replace(ROUND, gm1=value)
    for name in ("cgd1", "gm3_out"):
        with pytest.raises(model.ModelError):
            dataclasses.replace(ROUND, **{name: -1e-15})
        assert getattr(dataclasses.replace(ROUND, **{name: 0.0}), name) == 0.0


def edited(data, path, value):
    import copy

    result = copy.deepcopy(data)
    where = result
    keys = path.split(".")
    for key in keys[:-1]:
        where = where[key]
    if value is None:
        del where[keys[-1]]
    else:
        where[keys[-1]] = value
    return result


@pytest.mark.parametrize("path, value, message", [
    ("ea.input.fingers", 0, "must be above"),
    ("ea.input.fingers", -20, "must be above"),
    ("ea.input.fingers", 20.5, "whole number"),
    ("ea.input.fingers", 21, "must be even"),
    ("ea.tail.fingers", None, "has no fingers"),
    ("ea.buffer_follower.fingers", None, "has no fingers"),
    ("ea.load.length_um", 0.35, "below the 0.5 um minimum"),
    ("ea.input.length_um", None, "has no length_um"),
    ("ea.tail.length_um", 8.0, "takes its reference's length"),
    ("ea.second.length_um", 4.0, "takes its reference's length"),
    ("ea.buffer.length_um", 4.0, "takes its reference's length"),
    ("ea.buffer_sink.length_um", 8.0, "takes its reference's length"),
    ("ea.follower_bias.length_um", 8.0, "takes its reference's length"),
    ("ea.pullup.width_um", 10.0, "below one 10 um finger"),
    ("ea.pullup.width_um", 25.0, "below one 10 um finger"),
    ("ea.pullup.width_um", None, "has no width_um"),
    ("ea.pullup.length_um", 0.35, "below the 0.5 um minimum"),
    ("ea.finger_um", None, "has no finger_um"),
    ("ea.bias.current_ua", 0.0, "must be above"),
    ("ea.bias.current_ua", None, "has no current_ua"),
    ("ea.bias", None, "no \\[ea.bias\\]"),
    ("divider.r1_segments", 1.5, "whole number"),
    ("compensation.cm1_side_um", -1.0, "must be above"),
    ("window.i_hi_ma", 1.0, "i_hi_ma must be above"),
    ("ea.follower", None, "no \\[ea.follower\\]"),
    ("divider", None, "no \\[divider\\]"),
])
def test_design_errors(data, path, value, message):
    with pytest.raises(design.DesignError, match=message):
        model.loop(edited(data, path, value))


def test_corner_without_tables(data):
    with pytest.raises(tables.TableError, match="no device tables"):
        model.operating_point(data, "ss_cold", 1e-4)


def test_missing_table_file(data, tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        model.operating_point(data, "tt", 1e-4, folder=tmp_path)


def test_unreadable_specification(data, tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.operating_point(data, "tt", 1e-4, limits=garbled)


def test_corner_that_disagrees_with_the_tables(data, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 3.0\ntemp = 100\n')
    with pytest.raises(model.ModelError, match="the tables have ss at 125 C"):
        model.operating_point(data, "ss_hot", 1e-4, limits=limits)


# Command line

def run_cli(capsys, *arguments):
    status = cli.main(["model", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_cli_table(capsys):
    status, out, _ = run_cli(capsys, DESIGN, "--corner", "ss_hot", "--iload", "0.1m")
    print(out)
    assert status == 0
    assert "at ss_hot, VIN 3 V, load 100 uA" in out
    assert re.search(r"\| UGF at VOUT \| \| [\d.]+ [kM]?Hz \|", out)
    assert re.search(r"\| phase margin at VOUT \| \| [\d.]+ deg \|", out)
    assert re.search(r"^Break at the first stage's output \(v1\): UGF [\d.]+ [kM]?Hz, phase margin [\d.]+ deg$", out, re.M)
    assert "Assumptions that do not hold:" in out or "Every assumption holds." in out


def test_cli_worst_and_plots(capsys, tmp_path):
    status, out, _ = run_cli(capsys, DESIGN, "--corner", "tt", "ff_cold", "--iload", "0.1m", "--plot", tmp_path)
    assert status == 0
    assert "least phase margin at VOUT:" in out and "most output noise:" in out

    # Check that the least margin is the least headline, not the least break at v1
    headlines = [float(value) for value in re.findall(r"\| phase margin at VOUT \| \| ([\d.]+) deg \|", out)]
    least = float(re.search(r"least phase margin at VOUT: ([\d.]+) deg", out).group(1))
    print(f"model: margins at VOUT {headlines} deg, least printed {least} deg")
    assert len(headlines) == 2
    assert least == pytest.approx(min(headlines), abs=0)
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "bode_ff_cold_100uA.png", "bode_tt_100uA.png", "noise_ff_cold_100uA.png", "noise_tt_100uA.png"]


@pytest.mark.parametrize("arguments, message", [
    (["nodesign.toml"], "cannot read design file"),
    ([DESIGN, "--corner", "nokit"], "has no device tables"),
    ([DESIGN, "--iload", "lots"], "not a current"),
])
def test_cli_errors(capsys, arguments, message):
    status, _, err = run_cli(capsys, *arguments)
    assert status == 2
    assert message in err


def test_cli_garbled_design(capsys, tmp_path):
    garbled = tmp_path / "hldo.toml"
    garbled.write_text("[ea\nvref_v = ")
    status, _, err = run_cli(capsys, garbled)
    assert status == 2
    assert "not valid TOML" in err


# The hand sizing against the specification's rows, as the model predicts them

def rows():
    import tomllib

    spec = tomllib.loads((model.ROOT / "signoff/hldo.limits.toml").read_text())
    found = {row["name"]: row for row in spec["spec"]}
    corners = [corner["name"] for corner in spec["corner"]]
    cases = []
    for name in ("phase_margin", "phase_margin_zero_load"):
        loads = found[name]["at"]["iload"]
        for load in loads if isinstance(loads, list) else [loads]:
            for corner in corners:
                cases.append(pytest.param(corner, float(load), found[name]["min"], id=f"{name}-{corner}-{load:g}"))
    return cases, found["noise"]["max"], corners


CASES, NOISE_LIMIT, CORNERS = rows()


# Margins of the model of this design, with the loop broken at v1 and probed at VOUT, deg
MARGINS = {
    ("tt", 0.0): (33.9, 32.8),
    ("tt", 1e-4): (110.4, 47.5),
    ("tt", 0.05): (141.2, 75.0),
    ("ss_hot", 0.0): (35.6, 34.3),
    ("ss_hot", 1e-4): (108.8, 47.1),
    ("ss_hot", 0.05): (130.6, 94.6),
    ("ff_cold", 0.0): (33.4, 32.3),
    ("ff_cold", 1e-4): (110.4, 48.3),
    ("ff_cold", 0.05): (142.0, 68.4),
}

# Output noise of the model of this design at 10 mA, uVrms
NOISE = {"tt": 31.4, "ss_hot": 37.0, "ff_cold": 27.0}


@pytest.mark.parametrize("corner, load, least", CASES)
def test_hand_sizing_phase_margin(data, corner, load, least):
    result = model.analyse(model.operating_point(data, corner, load))
    broken, probed = MARGINS[(corner, load)]
    print(f"model: {corner}, {load:g} A: margin {result.phase_margin:.1f} deg probed at VOUT (row {least:g} deg), "
          f"{result.phase_margin_v1:.1f} deg broken at v1, UGF {result.ugf:.4g} Hz at VOUT, {result.ugf_v1:.4g} Hz at v1")
    assert result.phase_margin == pytest.approx(probed, rel=0.2, abs=0)
    assert result.phase_margin_v1 == pytest.approx(broken, rel=0.2, abs=0)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_sizing_noise(data, corner):
    # The noise row's bench runs at 10 mA
    result = model.analyse(model.operating_point(data, corner, 10e-3))
    print(f"model: {corner}, 10 mA: {result.noise_total * 1e6:.1f} uVrms")
    assert result.noise_total * 1e6 == pytest.approx(NOISE[corner], rel=0.2, abs=0)
    assert result.noise_total * 1e6 <= NOISE_LIMIT


# The drive and the bleeder of the committed design

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bleeder_current_in_mpa_at_zero_load(corner):
    committed = design.load(model.ROOT / "design/hldo.toml")
    point = model.operating_point(committed, corner, 0.0, units=False)
    e = point.elements
    bleeder = point.biases["bleeder"].current
    divider = 1.8 / (e.r1 + e.r2)
    print(f"model: at {corner} the bleeder carries {bleeder * 1e6:.2f} uA, MPA {point.mpa_current * 1e6:.2f} uA")
    assert point.mpa_current == pytest.approx(divider + bleeder, rel=1e-9, abs=0)

    # The plan's line for a bleeder
    assert 5e-6 < bleeder <= 25e-6


def test_drive_adds_only_capacitance_at_balance():
    committed = design.load(model.ROOT / "design/hldo.toml")
    bare = copy.deepcopy(committed)
    del bare["ea"]["drive"], bare["ea"]["bleeder"]
    with_drive = model.operating_point(committed, "tt", 10e-3, units=False).elements
    without = model.operating_point(bare, "tt", 10e-3, units=False).elements
    changed = {name for name in vars(without) if getattr(with_drive, name) != getattr(without, name)}
    print(f"model: the drive and the bleeder change {sorted(changed)}; co1 {without.co1 * 1e15:.1f} to "
          f"{with_drive.co1 * 1e15:.1f} fF, co2 {without.co2 * 1e12:.3f} to {with_drive.co2 * 1e12:.3f} pF")
    assert with_drive.co1 > without.co1
    assert with_drive.co2 > without.co2

    # The bleeder's 10 to 25 uA beside 10 mA moves MPA's figures by a few percent at most
    assert with_drive.gm1 == without.gm1
    assert with_drive.gm2 == pytest.approx(without.gm2, rel=0.01, abs=0)
    assert with_drive.gmp == pytest.approx(without.gmp, rel=0.03, abs=0)


# Bound on A1 Gm2 at zero load

COMMITTED = model.ROOT / "design/hldo.toml"


@pytest.fixture(scope="module")
def idle():
    print("model: committed design at tt, zero load")
    return model.operating_point(design.load(COMMITTED), "tt", 0.0)


def falling(factor):
    # Made-up margin that crosses 45 deg at a factor of exactly 2
    return 75.0 - 15.0 * factor


def test_largest_factor_by_hand():
    found = model.largest_factor(falling, 45.0, (0.1, 10.0), 1e-4)
    print(f"model: made-up margin crosses 45 deg at 2, search gives {found:.6f}")
    assert 2 / (1 + 1e-4) <= found <= 2
    assert falling(found) >= 45
    assert falling(found * (1 + 2e-4)) < 45


@pytest.mark.parametrize("bracket, message", [
    ((1.999, 4.0), None),
    ((2.001, 4.0), "already below 45 deg at factor 2.001"),
    ((1.0, 2.001), None),
    ((1.0, 1.999), "still 45 deg or more at factor 1.999"),
])
def test_bracket_ends_just_past_the_limit(bracket, message):
    if message is None:
        found = model.largest_factor(falling, 45.0, bracket, 1e-5)
        print(f"model: bracket {bracket} gives {found:.6f}")
        assert found == pytest.approx(2, rel=2e-5, abs=0)
    else:
        with pytest.raises(model.ModelError, match=message):
            model.largest_factor(falling, 45.0, bracket)


@pytest.mark.parametrize("margin, message", [
    (lambda factor: 60.0, "still 45 deg or more"),
    (lambda factor: 30.0, "already below 45 deg"),
    (lambda factor: float("nan"), "not a finite number"),
])
def test_bracket_that_never_crosses(margin, message):
    with pytest.raises(model.ModelError, match=message):
        model.largest_factor(margin, 45.0, (0.1, 10.0))


@pytest.mark.parametrize("bracket, tolerance", [((0.0, 10.0), 1e-3), ((4.0, 1.0), 1e-3), ((1.0, math.inf), 1e-3),
                                                ((0.1, 10.0), 0.0)])
def test_bad_bracket_or_tolerance(bracket, tolerance):
    with pytest.raises(model.ModelError):
        model.largest_factor(falling, 45.0, bracket, tolerance)


def test_widening_matches_a_change_of_fingers(idle):
    assert model.widen_second_stage(idle, 1.0) == idle.elements
    for factor in (0.0, -1.0, math.nan, "2"):
        with pytest.raises(model.ModelError, match="must be a positive number"):
            model.widen_second_stage(idle, factor)

    # Three fingers and nine in the load against the committed two and six
    wider = edited(edited(design.load(COMMITTED), "ea.second.fingers", 3), "ea.second_load.fingers", 9)
    built = model.operating_point(wider, "tt", 0.0).elements
    widened = model.widen_second_stage(idle, 1.5)
    margins = [model.crossing(e, model.probe_gain).phase_margin for e in (built, widened)]
    print(f"model: three fingers give A1 Gm2 {model.stage_product(built) * 1e6:.3f} uS and {margins[0]:.2f} deg, "
          f"the widened two {model.stage_product(widened) * 1e6:.3f} uS and {margins[1]:.2f} deg")
    assert model.stage_product(widened) == pytest.approx(1.5 * model.stage_product(idle.elements), rel=1e-12, abs=0)
    assert model.stage_product(widened) == pytest.approx(model.stage_product(built), rel=0.01, abs=0)
    assert margins[1] == pytest.approx(margins[0], abs=0.5)


def test_gain_bound_of_the_committed_design(idle):
    bound = model.gain_bound(idle, 45.0)
    factor = bound.ratio
    below, above = (model.crossing(model.widen_second_stage(idle, value), model.probe_gain).phase_margin
                    for value in (factor, factor * (1 + 2 * model.BOUND_TOLERANCE)))
    print(f"model: A1 Gm2 {bound.sized * 1e6:.2f} uS at {bound.margin:.1f} deg, bound {bound.largest * 1e6:.2f} uS, "
          f"ratio {factor:.3f}; margins {below:.3f} and {above:.3f} deg either side")
    assert bound.sized == model.stage_product(idle.elements)
    assert bound.margin == model.crossing(idle.elements, model.probe_gain).phase_margin
    assert below >= 45 > above
    assert 1 < factor < model.BOUND_BRACKET[1]


def test_zero_load_margin_of_the_specification(tmp_path):
    assert model.zero_load_margin() == 45
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "phase_margin_zero_load"\nmin = "lots"\n')
    with pytest.raises(model.ModelError, match="cannot read the zero-load phase margin row"):
        model.zero_load_margin(garbled)


def test_cli_bound(capsys):
    status, out, _ = run_cli(capsys, COMMITTED, "--corner", "tt", "--iload", "0", "--bound")
    print(out)
    assert status == 0
    row = re.search(r"^\| tt \| ([\d.]+) uS \| ([\d.]+) deg \| ([\d.]+) uS \| ([\d.]+) \|$", out, re.M)
    assert row
    sized, margin, largest, ratio = map(float, row.groups())
    assert ratio == pytest.approx(largest / sized, abs=0.01)
    assert margin > 45


@pytest.mark.parametrize("text, message", [
    ("[ea\nvref_v = ", "not valid TOML"),
    (None, "\\[ea.second\\] fingers is not a number"),
])
def test_cli_bound_on_a_garbled_design(capsys, tmp_path, text, message):
    garbled = tmp_path / "hldo.toml"
    if text is None:
        text = COMMITTED.read_text().replace("[ea.second]\nfingers = 2", '[ea.second]\nfingers = "two"')
    garbled.write_text(text)
    status, out, err = run_cli(capsys, garbled, "--corner", "tt", "--iload", "0", "--bound")
    print(err)
    assert status == 2
    assert re.search(message, err)
    assert "Bound on A1 Gm2" not in out
