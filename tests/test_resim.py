"""Re-simulation figures and deck"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cuyrail import design, model, resim

DESIGN = model.ROOT / "design/hldo.toml"


def grid(low=1.0, high=1e9):
    """Frequencies at the deck's points per decade."""
    decades = round(math.log10(high / low))
    return np.logspace(math.log10(low), math.log10(high), decades * resim.AC_POINTS_PER_DECADE + 1)


def single_pole(frequency, gain=1e3, pole=100.0):
    return gain / (1 + 1j * frequency / pole)


# Loop figures

def test_single_pole():
    frequency = grid()
    found = resim.loop_figures(frequency, single_pole(frequency))

    # |T| = 1 at p * sqrt(A^2 - 1), where the phase is -atan(sqrt(A^2 - 1))
    root = math.sqrt(1e3**2 - 1)
    ugf = 100.0 * root
    margin = 180.0 - math.degrees(math.atan(root))
    print(f"resim: single pole, UGF {found.ugf:.6g} Hz against {ugf:.6g}, margin {found.phase_margin:.4f} deg")
    assert found.ugf == pytest.approx(ugf, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(margin, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(90.0, rel=5e-3, abs=0)
    assert found.a_dc_db == pytest.approx(60.0, rel=5e-3, abs=0)
    assert found.crossings == 1


def test_two_poles():
    frequency = grid()
    gain, first, second = 1e4, 10.0, 1e5
    found = resim.loop_figures(frequency, gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second)))

    # Solve (1 + u / p1^2)(1 + u / p2^2) = A^2 for u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180.0 - math.degrees(math.atan(ugf / first)) - math.degrees(math.atan(ugf / second))
    print(f"resim: two poles, UGF {found.ugf:.6g} Hz against {ugf:.6g}, "
          f"margin {found.phase_margin:.3f} deg against {margin:.3f}")
    assert found.ugf == pytest.approx(ugf, rel=5e-3, abs=0)
    assert found.phase_margin == pytest.approx(margin, rel=5e-3, abs=0)
    assert found.crossings == 1


def test_three_crossings_take_the_least_margin():
    frequency = grid()
    decade = np.log10(frequency)

    # Gain in dB and phase in degrees, both straight in log f between grid points
    level = np.interp(decade, [0, 3, 5, 9], [44.3, -15.7, 24.3, -55.7])
    phase = np.interp(decade, [0, 2, 4, 6, 9], [-10, -100, -150, -120, -210])
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    found = resim.loop_figures(frequency, gain)

    # 0 dB at 10^2.215, 10^3.785 and 10^6.215 Hz, with margins 74.625, 35.375 and 53.55 deg
    margins = [180 - 100 - 50 * 0.215 / 2, 180 - 100 - 50 * 1.785 / 2, 180 - 120 - 90 * 0.215 / 3]
    print(f"resim: three crossings, margins {margins}, found {found.phase_margin:.4f} deg at UGF {found.ugf:.6g} Hz")
    assert found.crossings == 3
    assert found.ugf == pytest.approx(10**6.215, rel=1e-9, abs=0)
    assert found.phase_margin == pytest.approx(min(margins), rel=1e-9, abs=0)
    assert found.phase_margin < margins[-1]
    assert found.a_dc_db == pytest.approx(44.3, rel=1e-9, abs=0)


def test_gain_just_above_one_at_the_first_point_is_taken():
    frequency = grid()

    # A pole at 1 Hz divides the gain by sqrt(2) at the first point
    gain = single_pole(frequency, gain=1.001 * math.sqrt(2), pole=1.0)
    found = resim.loop_figures(frequency, gain)
    print(f"resim: gain {abs(gain[0]):.4f} at 1 Hz crosses at {found.ugf:.5g} Hz")
    assert found.crossings == 1
    assert frequency[0] < found.ugf < frequency[1]


def test_gain_just_below_one_at_the_first_point():
    frequency = grid()
    gain = single_pole(frequency, gain=0.999 * math.sqrt(2), pole=1.0)
    with pytest.raises(resim.ResimError, match="below 1 at 1 Hz"):
        resim.loop_figures(frequency, gain)


def last_pole(scale):
    """Pole that puts a gain of 1000 at scale at 1 GHz."""
    return 1e9 / math.sqrt((1e3 / scale) ** 2 - 1)


def test_gain_still_one_at_the_last_point():
    frequency = grid()
    gain = single_pole(frequency, gain=1e3, pole=last_pole(1.001))
    print(f"resim: gain at the last point {abs(gain[-1]):.6f}")
    with pytest.raises(resim.ResimError, match="still 1 or more at 1e\\+09 Hz"):
        resim.loop_figures(frequency, gain)


def test_gain_just_below_one_at_the_last_point_is_taken():
    frequency = grid()
    gain = single_pole(frequency, gain=1e3, pole=last_pole(0.999))
    found = resim.loop_figures(frequency, gain)
    print(f"resim: gain at the last point {abs(gain[-1]):.6f}, UGF {found.ugf:.6g} Hz")
    assert frequency[-2] < found.ugf < frequency[-1]


def test_frequencies_not_rising():
    frequency = grid()
    frequency[100] = frequency[99]
    with pytest.raises(resim.ResimError, match="rising, finite frequencies"):
        resim.loop_figures(frequency, single_pole(frequency))


def test_unequal_lengths():
    frequency = grid()
    with pytest.raises(resim.ResimError, match="rising, finite frequencies"):
        resim.loop_figures(frequency, single_pole(frequency)[:-1])


@pytest.mark.parametrize("value", [math.nan, 0.0], ids=["nan", "zero"])
def test_gain_not_finite_or_zero(value):
    frequency = grid()
    gain = single_pole(frequency)
    gain[200] = value
    with pytest.raises(resim.ResimError, match="not finite or is zero"):
        resim.loop_figures(frequency, gain)


def test_nan_frequency():
    frequency = grid()
    gain = single_pole(frequency)
    frequency[300] = math.nan
    with pytest.raises(resim.ResimError):
        resim.loop_figures(frequency, gain)


@pytest.mark.parametrize("angle, refused", [(-90.01, True), (-89.99, False)])
def test_sign_at_the_lowest_frequency(angle, refused):
    frequency = grid()

    # Turn the gain so its first point lies just past or just short of -90 deg
    gain = single_pole(frequency)
    gain = gain * np.exp(1j * (math.radians(angle) - np.angle(gain[0])))
    print(f"resim: first point at {math.degrees(np.angle(gain[0])):.3f} deg, real part {gain[0].real:.4g}")
    if refused:
        with pytest.raises(resim.ResimError, match="not positive at the lowest frequency"):
            resim.loop_figures(frequency, gain)
    else:
        assert resim.loop_figures(frequency, gain).crossings == 1


# Double injection

def injections(gm, rin, ro, cin, co, frequency):
    """Both injections into a unilateral loop, solved by hand.

    A transconductance takes gm * v(s) out of node out, Yin loads node s
    and Yo loads node out, and the probe joins out to s.
    """
    s = 2j * math.pi * frequency
    yin = 1 / rin + s * cin
    yo = 1 / ro + s * co
    total = gm + yin + yo

    # Voltage injection, v(out) - v(s) = 1: KCL at out gives -gm vs - Yo vout - Yin vs = 0
    sense = -yo / total
    out = sense + 1
    voltage_ratio = -out / sense

    # Current injection, 1 A into s with v(out) = v(s) = 1 / (gm + Yin + Yo); the probe carries Yin v - 1
    through = yin / total - 1
    return voltage_ratio, through, gm / (yin + yo)


def test_double_injection_gives_the_return_ratio():
    frequency = grid()
    gm, rin, ro = 2e-3, 5e5, 2e4
    voltage_ratio, through, expected = injections(gm, rin, ro, 1e-12, 1e-10, frequency)
    gain = resim.double_injection(voltage_ratio, through)
    parallel = ro * rin / (ro + rin)
    print(f"resim: double injection at DC {gain[0].real:.6g}, gm (Ro || Rin) {gm * parallel:.6g}")
    assert gain[0].real == pytest.approx(gm * parallel, rel=1e-6, abs=0)
    assert gain == pytest.approx(expected, rel=1e-9, abs=0)

    # Check at DC exactly, where the loop is gm (Ro || Rin)
    voltage_ratio, through, _ = injections(gm, rin, ro, 0.0, 0.0, np.zeros(1))
    dc = resim.double_injection(voltage_ratio, through)
    assert dc[0] == pytest.approx(gm * parallel, rel=1e-9, abs=0)

    # Check that neither injection alone is the loop gain
    assert abs(voltage_ratio[0] / dc[0] - 1) > 1e-3
    assert abs(-through[0] / (1 + through[0]) / dc[0] - 1) > 1e-3


def test_double_injection_of_positive_feedback():
    gm, rin, ro = -2e-5, 5e5, 2e4
    voltage_ratio, through, _ = injections(gm, rin, ro, 0.0, 0.0, np.zeros(1))
    dc = resim.double_injection(voltage_ratio, through)
    print(f"resim: double injection with the sign swapped {dc[0].real:.6g}")
    assert dc[0].real < 0
    assert dc[0] == pytest.approx(gm * ro * rin / (ro + rin), rel=1e-9, abs=0)


# Headroom

def ramp():
    return np.linspace(1.7, 3.3, 161)


def test_headroom_regulates_from_a_known_vin():
    vin = ramp()
    vout = np.minimum(vin - 0.2, 1.8)
    found = resim.headroom_figures(vin, vout, 1.764)

    # VOUT = VIN - 0.2 V reaches 1.764 V at VIN 1.964 V, and the next point of the 10 mV ramp is 1.97 V
    print(f"resim: regulating from VIN {found.vin_regulating:.4f} V, VOUT max {found.vout_max:.4f} V")
    assert found.vin_regulating == pytest.approx(1.97, rel=1e-9, abs=0)
    assert found.vout_max == pytest.approx(1.8, rel=1e-9, abs=0)


def test_headroom_after_a_later_dip():
    vin = ramp()
    vout = np.minimum(vin - 0.2, 1.8)
    vout[(vin > 2.495) & (vin < 2.525)] = 1.75
    found = resim.headroom_figures(vin, vout, 1.764)
    print(f"resim: regulating from VIN {found.vin_regulating:.4f} V after the dip at 2.5 to 2.52 V")
    assert found.vin_regulating == pytest.approx(2.53, rel=1e-9, abs=0)


def test_headroom_that_never_regulates():
    vin = ramp()
    found = resim.headroom_figures(vin, np.minimum(vin - 0.2, 1.76), 1.764)
    assert found.vin_regulating == math.inf
    assert found.vout_max == pytest.approx(1.76, rel=1e-9, abs=0)


def test_headroom_regulating_over_the_whole_ramp():
    vin = ramp()
    found = resim.headroom_figures(vin, np.full_like(vin, 1.8), 1.764)
    assert found.vin_regulating == pytest.approx(vin[0], rel=1e-9, abs=0)


def test_headroom_vout_max_above_the_window():
    vin = ramp()
    vout = np.minimum(vin - 0.2, 1.8)
    vout[150] = 1.85
    assert resim.headroom_figures(vin, vout, 1.764).vout_max == pytest.approx(1.85, rel=1e-9, abs=0)


@pytest.mark.parametrize("case", ["falling", "unequal", "one point", "nan vout"])
def test_headroom_refusals(case):
    vin = ramp()
    vout = np.minimum(vin - 0.2, 1.8)
    if case == "falling":
        vin = vin[::-1].copy()
    elif case == "unequal":
        vout = vout[:-1]
    elif case == "one point":
        vin, vout = vin[:1], vout[:1]
    else:
        vout[80] = math.nan
    with pytest.raises(resim.ResimError, match="two or more finite points at rising VIN"):
        resim.headroom_figures(vin, vout, 1.764)


def test_headroom_refuses_nan_vin():
    vin = ramp()
    vout = np.minimum(vin - 0.2, 1.8)
    vin[50] = math.nan
    with pytest.raises(resim.ResimError):
        resim.headroom_figures(vin, vout, 1.764)


# Written data

def test_read_columns(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1 3\n 2 4 2 5\n")
    assert resim.read_columns(path, 4).shape == (2, 4)


def test_read_columns_wrong_count(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1\n 2 4 2\n")
    with pytest.raises(resim.ResimError, match="does not hold 4 finite columns"):
        resim.read_columns(path, 4)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(resim.ResimError, match="cannot read"):
        resim.read_columns(tmp_path / "voltage_0.txt", 4)


def test_read_columns_garbled_line(tmp_path):
    path = tmp_path / "voltage_0.txt"
    path.write_text(" 1 2 1 3\n 2 4 x 5\n 3 6 3 7\n")
    with pytest.raises(resim.ResimError, match="cannot read"):
        resim.read_columns(path, 4)


# Kit header

def test_header_unknown_process():
    with pytest.raises(resim.ResimError, match="unknown process corner 'nokit'"):
        resim.header("nokit", "typical", "typical", 27)


@pytest.mark.parametrize("res, cap", [("nokit", "typical"), ("typical", "nokit")])
def test_header_unknown_section(res, cap):
    with pytest.raises(resim.ResimError, match="must be one of"):
        resim.header("tt", res, cap, 27)


def test_header_ss_with_high_passives():
    text = resim.header("ss", "high", "high", 125)
    includes = [line.split(maxsplit=1)[1] for line in text.splitlines() if line.startswith(".include ")]
    print(f"resim: ss header with {len(includes)} includes")
    for part in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_high.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice", "corners/ss.spice"):
        assert any(line.endswith("/" + part) for line in includes), part
    assert not re.search(r"_tt\.|_nom\.|typical", text)
    assert ".temp 125" in text.splitlines()


# Deck

@pytest.fixture(scope="module")
def data():
    return design.load(DESIGN)


BENCH = resim.Bench(loop_loads=(0.0, 2e-3, 0.03), noise_load=7e-3, headroom_loads=(0.0, 0.02))


@pytest.fixture()
def deck(data, tmp_path):
    resim.write_netlists(data, tmp_path)
    return resim.deck(data, "tt", BENCH, tmp_path)


def node_levels(line):
    assert line.startswith(".nodeset ")
    return {name: float(level) for name, level in re.findall(r"v\(([\w.]+)\)=(\S+)", line)}


def test_deck_includes_the_written_netlists(deck, tmp_path):
    included = [line.split()[1] for line in deck.splitlines() if line.startswith(".include ") and "netlist" in line]
    assert included == [str(tmp_path / "netlist" / f"{cell}.spice") for cell in resim.CELLS]
    assert all(Path(path).is_file() for path in included)


def test_deck_bias_source_is_a_bench_element(deck, data):
    lines = deck.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("ibias "))
    name, plus, minus, value = lines[index].split()
    print(f"resim: bias source {lines[index]!r}")
    assert (plus, minus) == ("vin", "ibias")
    assert float(value) == pytest.approx(data["ea"]["bias"]["current_ua"] * 1e-6, rel=1e-9, abs=0)
    assert lines[index - 1].startswith("*")
    assert "ideal" in lines[index - 1] and "bench element" in lines[index - 1]


def test_deck_probe_sources(deck):
    lines = deck.splitlines()
    assert "vprobe vout vsense dc 0 ac 0" in lines
    assert "iprobe 0 vsense dc 0 ac 0" in lines
    assert "xfb vsense vfb 0 hldo_fb" in lines
    assert "let ratio = -v(vout) / v(vsense)" in lines
    assert "let through_re = real(i(vprobe))" in lines


def test_deck_runs_every_load_of_the_bench(deck):
    loads = [float(value) for value in re.findall(r"^alter @vctrl\[dc\] = (\S+)$", deck, re.M)]
    print(f"resim: loads in the deck {loads}")
    assert loads == pytest.approx([*BENCH.loop_loads, BENCH.noise_load, *BENCH.headroom_loads], rel=1e-9, abs=0)
    for number in range(len(BENCH.loop_loads)):
        assert f"wrdata voltage_{number}.txt ratio_re ratio_im" in deck
        assert f"wrdata current_{number}.txt through_re through_im" in deck
    for number in range(len(BENCH.headroom_loads)):
        assert f"wrdata headroom_{number}.txt v(vin) v(vout) v(vfb)" in deck
    assert f"wrdata voltage_{len(BENCH.loop_loads)}.txt" not in deck
    assert f"wrdata headroom_{len(BENCH.headroom_loads)}.txt" not in deck


def test_deck_noise_band(deck):
    lines = [line for line in deck.splitlines() if line.startswith("noise ")]
    assert len(lines) == 1
    words = lines[0].split()
    print(f"resim: noise line {lines[0]!r}")
    assert words[1:4] == ["v(vout)", "vref", "dec"]
    assert float(words[5]) == pytest.approx(10.0, rel=1e-9, abs=0)
    assert float(words[6]) == pytest.approx(1e5, rel=1e-9, abs=0)


def test_deck_headroom_ramp(deck):
    limits = tomllib.loads(model.LIMITS.read_text())
    vdd = next(float(entry["vdd"]) for entry in limits["corner"] if entry["name"] == "tt")
    stop, hold, length = resim.HEADROOM_RAMP
    match = re.search(r"^alter @vvin\[pwl\] = \[ ([^\]]*) \]$", deck, re.M)
    assert match
    points = [float(value) for value in match.group(1).split()]
    print(f"resim: VIN ramp {points}")
    assert points == pytest.approx([0.0, vdd, hold, vdd, hold + length, stop], rel=1e-9, abs=0)
    assert stop < vdd
    transients = re.findall(r"^tran \S+ (\S+) ", deck, re.M)
    assert [float(end) for end in transients] == pytest.approx([hold + length] * len(BENCH.headroom_loads), rel=1e-9, abs=0)

    # Check that the ramp is set after the noise run, so the supply is flat for the small-signal runs
    assert deck.index("alter @vvin[pwl]") > deck.index("noise v(vout)")


def test_deck_runs_one_thread(deck):
    control = deck.splitlines().index(".control")
    assert deck.splitlines()[control + 1] == "set num_threads=1"


def test_deck_nodeset(deck, data, tmp_path):
    sizing = model.loop(data)
    levels = node_levels(next(line for line in deck.splitlines() if line.startswith(".nodeset ")))

    # Every internal node of the written divider, in order from VOUT
    divider = (tmp_path / "netlist" / "hldo_fb.spice").read_text()
    internal = sorted({int(number) for number in re.findall(r"\bn(\d+)\b", divider)})
    segments = sizing.r1_segments + sizing.r2_segments
    print(f"resim: nodeset {levels}")
    assert levels["vfb"] == pytest.approx(sizing.vref, rel=1e-9, abs=0)
    assert levels["vout"] == pytest.approx(sizing.vout, rel=1e-9, abs=0)
    assert levels["vsense"] == pytest.approx(sizing.vout, rel=1e-9, abs=0)
    assert sorted(name for name in levels if name.startswith("xfb.")) == sorted(f"xfb.n{index}" for index in internal)
    for index in internal:
        assert levels[f"xfb.n{index}"] == pytest.approx(sizing.vout * (segments - index) / segments, rel=5e-4, abs=0)


def test_nodeset_of_another_divider(data):
    changed = dict(data, divider=dict(data["divider"], r1_segments=3, r2_segments=5))
    sizing = model.loop(changed)
    levels = node_levels(resim.nodeset(sizing))

    # VOUT = 1.2 V * 8 / 5, and n3 is VFB
    print(f"resim: nodeset for 3 and 5 segments {levels}")
    assert levels["vout"] == pytest.approx(sizing.vref * 8 / 5, rel=5e-4, abs=0)
    assert levels["vfb"] == pytest.approx(sizing.vref, rel=1e-9, abs=0)
    assert sorted(levels) == sorted(["vout", "vsense", "vfb"] + [f"xfb.n{index}" for index in (1, 2, 4, 5, 6, 7)])
    for index in (1, 2, 4, 5, 6, 7):
        assert levels[f"xfb.n{index}"] == pytest.approx(sizing.vout * (8 - index) / 8, rel=5e-4, abs=0)


def test_deck_unknown_corner(data, tmp_path):
    resim.write_netlists(data, tmp_path)
    with pytest.raises(resim.ResimError, match="corner 'nokit' is not in"):
        resim.deck(data, "nokit", BENCH, tmp_path)


def test_deck_clamps_every_divider_node(deck, data):
    sizing = model.loop(data)
    nodes = set(resim.divider_levels(sizing))
    low = {line.split()[2] for line in deck.splitlines() if line.startswith("dlow")}
    high = {line.split()[1] for line in deck.splitlines() if line.startswith("dhigh")}
    print(f"resim: clamps on {sorted(low)}")

    # Reverse-biased between ground and VIN, so the diodes pass no current in any real state
    assert low == nodes and high == nodes
    assert all(line.split()[1] == "0" for line in deck.splitlines() if line.startswith("dlow"))
    assert all(line.split()[2] == "vin" for line in deck.splitlines() if line.startswith("dhigh"))
    assert ".model dclamp d is=1e-18 cjo=0 n=1" in deck
