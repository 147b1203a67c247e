"""Re-simulation decks and headroom"""

import math
import re
import tomllib

import numpy as np
import pytest

from cuyrail import design, model, netlist, resim, spice

DESIGN = model.ROOT / "design/hldo.toml"
BENCHES = model.ROOT / "benches"
CLAMPS = BENCHES / "hldo_clamps.spice"
CLAMPS_LINE = ".include $ROOT/benches/hldo_clamps.spice"

# Decks that the re-simulation runs, with the parameters that it gives each besides vdd
GIVEN = {"loop": {"iload"}, "noise": set(), "headroom": {"iload"}, **{deck: set() for deck in resim.TRANSIENTS}}

# Decks that start from the regulated state rather than from VIN at zero
STARTS_REGULATED = set(GIVEN) - {"startup"}


@pytest.fixture(scope="module")
def data():
    return design.load(DESIGN)


def corner_entries():
    return {entry["name"]: entry for entry in tomllib.loads(model.LIMITS.read_text())["corner"]}


SUFFIXES = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A number of a deck with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[gkmunpf])?", word.lower())
    assert match, word
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_text(name):
    return (BENCHES / f"hldo_{name}.sp").read_text()


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, lower case, comments left out."""
    lines = [line.lower().split() for line in text.splitlines()]
    start = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", name])
    end = next(index for index, words in enumerate(lines) if index > start and words[:1] == [".ends"])
    body = [words for words in lines[start + 1:end] if words and not words[0].startswith("*")]
    return lines[start][2:], body


# Headroom figures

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


# Headroom ramp as the deck writes it

def ramp_rows(vdd=3.3):
    """Rows of the headroom deck's file, time and VIN, time and VOUT, time and VFB, VIN falling in 10 mV steps."""
    stop, hold, length = resim.HEADROOM_RAMP
    steps = round((vdd - stop) / 0.01)
    time = np.concatenate(([0.0, hold / 2], hold + np.linspace(0.0, length, steps + 1)))
    vin = np.interp(time, [0.0, hold, hold + length], [vdd, vdd, stop])
    vout = np.minimum(vin - 0.2, 1.8)
    vfb = vout * 1.2 / 1.8
    return np.column_stack([time, vin, time, vout, time, vfb])


def test_headroom_of_a_ramp():
    rows = ramp_rows()
    found = resim.headroom(rows, 0.05, "tt", 1.764)

    # The ramp falls, so it is taken in rising VIN; 1.97 V is the first point of the 10 mV steps with VOUT at 1.764 V or more
    print(f"resim: ramp regulating from VIN {found.vin_regulating:.4f} V, VOUT max {found.vout_max:.4f} V")
    assert found.vin_regulating == pytest.approx(1.97, rel=1e-9, abs=0)
    assert found.vout_max == pytest.approx(1.8, rel=1e-9, abs=0)


# Point of the ramp that is changed, at VIN 2.5 V
CHANGED = 2.5

NOT_PHYSICAL = {
    "vfb below ground": (5, -resim.SANE - 0.01, True),
    "vfb just above the bound below ground": (5, -resim.SANE + 0.01, False),
    "vout above vin": (3, CHANGED + resim.SANE + 0.01, True),
    "vout just below the bound above vin": (3, CHANGED + resim.SANE - 0.01, False),
    "vfb above vout": (5, 1.81, True),
}


@pytest.mark.parametrize("case", NOT_PHYSICAL)
def test_headroom_of_a_ramp_that_is_not_physical(case):
    column, level, refused = NOT_PHYSICAL[case]
    rows = ramp_rows()
    index = int(np.argmin(np.abs(rows[:, 1] - CHANGED)))
    assert rows[index, 1] == pytest.approx(CHANGED, rel=1e-9, abs=0)
    rows[index, column] = level
    print(f"resim: {case}, column {column} at {level:.3f} V at VIN {rows[index, 1]:.3f} V")
    if refused:
        with pytest.raises(resim.ResimError, match=r"the headroom ramp at 0.05 A at ss_hot is not physical at VIN 2.5 V"):
            resim.headroom(rows, 0.05, "ss_hot", 1.764)
    else:
        resim.headroom(rows, 0.05, "ss_hot", 1.764)


@pytest.mark.parametrize("lowest, refused", [(resim.HEADROOM_RAMP[0] + resim.SANE + 0.01, True),
                                             (resim.HEADROOM_RAMP[0] + resim.SANE - 0.01, False)])
def test_headroom_of_a_ramp_that_stopped_early(lowest, refused):
    rows = ramp_rows()
    rows = rows[rows[:, 1] >= lowest - 1e-9]
    print(f"resim: ramp stopped at VIN {rows[:, 1].min():.3f} V")
    if refused:
        with pytest.raises(resim.ResimError, match=f"the headroom ramp at 0 A at tt stopped at VIN {lowest:.4g} V"):
            resim.headroom(rows, 0.0, "tt", 1.764)
    else:
        assert resim.headroom(rows, 0.0, "tt", 1.764).vin_regulating == pytest.approx(1.97, rel=1e-9, abs=0)


def test_headroom_deck_runs_the_ramp_of_the_figures():
    stop, hold, length = resim.HEADROOM_RAMP
    text = deck_text("headroom")
    match = re.search(r"^vvin vin 0 pwl\(([^)]*)\)$", text, re.M)
    assert match
    words = match.group(1).split()
    print(f"resim: headroom ramp {words}")
    assert words[1] == words[3] == "{vdd}"
    points = [spice_number(words[index]) for index in (0, 2, 4, 5)]
    assert points == pytest.approx([0.0, hold, hold + length, stop], rel=1e-9, abs=1e-15)

    # Check that the run ends with the ramp, and that VIN, VOUT and VFB are written in the order that the figures read
    run = re.search(r"^tran (\S+) (\S+)", text, re.M)
    assert spice_number(run.group(2)) == pytest.approx(hold + length, rel=1e-9, abs=0)
    assert re.search(r"^wrdata headroom\.txt v\(vin\) v\(vout\) v\(xdut\.vfb\)$", text, re.M)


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


# Bench decks

@pytest.mark.parametrize("corner", sorted(corner_entries()))
def test_bench_deck_title_header_and_parameters(corner, tmp_path):
    entry = corner_entries()[corner]
    text = resim.bench_deck("loop", corner, {"iload": 0.05}, tmp_path)
    lines = text.splitlines()
    title = deck_text("loop").splitlines()[0].strip()
    print(f"resim: {lines[0]!r}")
    assert lines[0] == f"{title} at {corner}, in the sizing's re-simulation"

    # Kit header of the corner's process and passive sections, right after the title
    header = resim.header(entry["process"], entry.get("res", "typical"), entry.get("cap", "typical"), entry["temp"])
    header_lines = header.rstrip("\n").splitlines()
    assert lines[1:1 + len(header_lines)] == header_lines

    # The corner's supply and the given load
    words = lines[1 + len(header_lines)].split()
    assert words[0] == ".param"
    values = dict(word.split("=") for word in words[1:])
    print(f"resim: {lines[1 + len(header_lines)]!r}")
    assert sorted(values) == ["iload", "vdd"]
    assert float(values["vdd"]) == pytest.approx(entry["vdd"], rel=1e-9, abs=0)
    assert float(values["iload"]) == pytest.approx(0.05, rel=1e-9, abs=0)


def test_bench_deck_without_parameters_gives_the_supply(tmp_path):
    text = resim.bench_deck("noise", "ff_cold", {}, tmp_path)
    line = next(line for line in text.splitlines() if line.startswith(".param vdd="))
    assert line.split() == [".param", f"vdd={corner_entries()['ff_cold']['vdd']:g}"]


def test_bench_deck_includes_every_cell_from_the_folder(tmp_path):
    lines = resim.bench_deck("headroom", "tt", {"iload": 0.0}, tmp_path).splitlines()
    included = [line.split(maxsplit=1)[1] for line in lines if line.startswith(".include ") and "/netlist/" in line]
    print(f"resim: netlists included {included}")
    assert included == [str(tmp_path / "netlist" / f"{cell}.spice") for cell in resim.CELLS]


def test_every_cell_of_the_top_is_written(data):
    _, elements = subcircuit(netlist.render("hldo", data), "hldo")
    cells = {words[-1] for words in elements if words[0].startswith("x")}
    print(f"resim: hldo holds {sorted(cells)}")
    assert cells <= set(resim.CELLS)
    assert "hldo" in resim.CELLS


def test_bench_deck_body_with_the_root_put_in(tmp_path):
    text = resim.bench_deck("line", "tt", {}, tmp_path)
    body = deck_text("line").partition("\n")[2]
    assert "$ROOT" in body
    assert "$ROOT" not in text
    assert text.endswith(body.replace("$ROOT", str(model.ROOT)))
    assert f".include {model.ROOT}/benches/hldo_clamps.spice" in text.splitlines()


def test_bench_deck_unknown_corner(tmp_path):
    with pytest.raises(resim.ResimError, match="corner 'nokit' is not in"):
        resim.bench_deck("loop", "nokit", {}, tmp_path)


def test_bench_deck_missing(tmp_path):
    with pytest.raises(resim.ResimError, match=r"cannot read bench deck .*hldo_loop\.sp"):
        resim.bench_deck("loop", "tt", {}, tmp_path, benches=tmp_path / "benches")


@pytest.mark.parametrize("text", ["hldo loop gain\n", "hldo loop gain\n\n  \n", "hldo loop gain", "\nvvin vin 0 3.3\n.end\n"],
                         ids=["title", "title and blank lines", "title without newline", "blank title"])
def test_bench_deck_without_a_title_or_a_body(tmp_path, text):
    (tmp_path / "hldo_loop.sp").write_text(text)
    with pytest.raises(resim.ResimError, match="has no title line or no body"):
        resim.bench_deck("loop", "tt", {}, tmp_path, benches=tmp_path)


@pytest.mark.parametrize("name", sorted(GIVEN))
def test_bench_deck_that_the_resimulation_runs(name, tmp_path):
    path = BENCHES / f"hldo_{name}.sp"
    assert path.is_file(), path
    lines = [line.strip() for line in path.read_text().splitlines()]

    # One thread, and the clamps
    controls = [index for index, line in enumerate(lines) if line == ".control"]
    assert len(controls) == 1
    assert lines[controls[0] + 1] == "set num_threads=1"
    assert lines.count(CLAMPS_LINE) == 1

    # The device under test as the clamps name it
    assert any(re.fullmatch(r"xdut .* hldo(_open)?", line) for line in lines), name

    # Each parameter that the re-simulation gives is used, and the deck uses no other besides vdd
    used = set(re.findall(r"\{(\w+)\}", path.read_text())) - {"vdd"}
    print(f"resim: {name} uses {sorted(used)}, the re-simulation gives {sorted(GIVEN[name])}")
    assert used == GIVEN[name]
    resim.bench_deck(name, "tt", {key: 0.0 for key in GIVEN[name]}, tmp_path)


def test_transients_run_their_own_decks():
    assert sorted(resim.TRANSIENTS) == ["line", "release_mpa", "startup", "step_mpa"]
    for deck in resim.TRANSIENTS:
        assert (BENCHES / f"hldo_{deck}.sp").is_file(), deck


def kit_body():
    """Body nodes of the kit's divider resistor."""
    text = (spice.model_lib().parent / "continuous/models_resistors.spice").read_text()
    _, elements = subcircuit(text, model.RESISTOR)
    body = next(words for words in elements if words[0] == "rbody")
    return body[1:3]


def test_clamps_cover_the_divider_bodies_of_the_committed_design(data):
    segments = data["divider"]["r1_segments"] + data["divider"]["r2_segments"]

    # Instance names from the written netlists, and the body nodes from the kit
    _, top = subcircuit(netlist.render("hldo", data), "hldo")
    divider = next(words[0] for words in top if words[-1] == "hldo_fb")
    _, elements = subcircuit(netlist.render("hldo_fb", data), "hldo_fb")
    resistors = [words[0] for words in elements if words[-3] == model.RESISTOR]
    ends = kit_body()
    assert (divider, ends) == ("xfb", ["t1", "t2"])
    assert resistors == [f"xr{index}" for index in range(segments)]
    bodies = sorted(f"xdut.{divider}.{resistor}.{end}" for resistor in resistors for end in ends)

    # One diode from ground and one to VIN on each body node, reverse-biased in every real state
    lines = [line.lower().split() for line in CLAMPS.read_text().splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    diodes = [words for words in lines if words[0].startswith("d")]
    print(f"resim: {segments} segments, {len(diodes)} clamp diodes")
    assert len({words[0] for words in diodes}) == len(diodes)
    assert all(len(words) == 4 and words[3] == "dclamp" for words in diodes)
    low = sorted(words[2] for words in diodes if words[1] == "0")
    high = sorted(words[1] for words in diodes if words[2] == "vin")
    assert low == bodies
    assert high == bodies
    assert len(diodes) == 2 * len(bodies)
    assert [words[:3] for words in lines if words[0] == ".model"] == [[".model", "dclamp", "d"]]
    assert {words[0] for words in lines} <= {".model"} | {words[0] for words in diodes}


def test_clamps_of_another_divider_would_differ(data):
    changed = dict(data, divider=dict(data["divider"], r1_segments=3, r2_segments=5))
    _, elements = subcircuit(netlist.render("hldo_fb", changed), "hldo_fb")
    resistors = {words[0] for words in elements if words[-3] == model.RESISTOR}
    clamped = set(re.findall(r"xdut\.xfb\.(xr\d+)\.t[12]", CLAMPS.read_text().lower()))
    print(f"resim: 8 segments give {sorted(resistors)}, the clamps cover {sorted(clamped)}")
    assert resistors != clamped


def test_loop_bench_opens_the_top_cell_and_nothing_else(data):
    ports, top = subcircuit(netlist.render("hldo", data), "hldo")
    opened_ports, opened = subcircuit(netlist.render("hldo_open", data), "hldo_open")

    # The sense side as a port of its own
    assert sorted(opened_ports) == sorted(ports + ["vsense"])

    # The amplifier and the divider see the sense net in place of VOUT
    expected = {}
    for words in top:
        cell = words[-1]
        nodes = words[1:-1]
        if cell in ("hldo_ea", "hldo_fb"):
            nodes = ["vsense" if node == "vout" else node for node in nodes]
        expected[words[0]] = [*nodes, cell]
    found = {words[0]: words[1:] for words in opened}
    print(f"resim: hldo_open holds {sorted(found)}, hldo {sorted(expected)}")
    assert len(found) == len(opened)
    assert found == expected

    # The loop deck runs the written stand-in, each port on the net of its name
    text = deck_text("loop")
    assert ".subckt" not in text.lower()
    assert "hldo_open" in resim.CELLS
    nets = re.search(r"^xdut (.*) hldo_open$", text, re.M).group(1).split()
    # The bench ties bias_ok to VIN, the bias being valid from the start
    tied = {"vss": "0", "bias_ok": "vin"}
    assert dict(zip(opened_ports, nets, strict=True)) == {port: tied.get(port, port) for port in opened_ports}


def test_regulated_start_of_the_committed_design(data):
    sizing = model.loop(data)
    for name in sorted(STARTS_REGULATED):
        text = deck_text(name)
        lines = re.findall(r"^\.nodeset (.*)$", text, re.M)
        assert len(lines) == 1, name
        levels = {node: float(level) for node, level in re.findall(r"v\(([\w.]+)\)=(\S+)", lines[0])}
        print(f"resim: {name} starts at {levels}")
        assert levels["vout"] == pytest.approx(sizing.vout, rel=1e-9, abs=0)
        assert levels["xdut.vfb"] == pytest.approx(sizing.vref, rel=1e-9, abs=0)
        assert set(levels) == ({"vout", "vsense", "xdut.vfb"} if name == "loop" else {"vout", "xdut.vfb"})
        if name == "loop":
            assert levels["vsense"] == pytest.approx(sizing.vout, rel=1e-9, abs=0)
    assert ".nodeset" not in deck_text("startup")


def test_bench_elements_of_the_committed_design(data):
    sizing = model.loop(data)
    for name in sorted(GIVEN):
        text = deck_text(name).lower()

        # Reference, the amplifier's reference current and the load capacitance
        vref = re.search(r"^vref vref 0 (?:dc )?(\S+)", text, re.M)
        assert spice_number(vref.group(1)) == pytest.approx(sizing.vref, rel=1e-9, abs=0), name
        bias = re.search(r"^ibias vin ibias (\S+)$", text, re.M) or re.search(r"^bbias vin ibias i = (\S+) \*", text, re.M)
        assert spice_number(bias.group(1)) == pytest.approx(sizing.bias_current, rel=1e-9, abs=0), name
        load = re.search(r"^cload vout 0 (\S+)$", text, re.M)
        assert spice_number(load.group(1)) == pytest.approx(sizing.load_capacitance, rel=1e-9, abs=0), name
        print(f"resim: {name} at VREF {vref.group(1)}, bias {bias.group(1)}, load {load.group(1)}")


def test_noise_deck_band():
    match = re.search(r"^noise v\(vout\) vref dec (\S+) (\S+) (\S+)$", deck_text("noise"), re.M)
    assert match
    band = (spice_number(match.group(2)), spice_number(match.group(3)))
    print(f"resim: noise band {band}")
    assert band == pytest.approx(model.NOISE_BAND, rel=1e-9, abs=0)
