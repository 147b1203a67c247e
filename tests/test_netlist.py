"""Netlist templates"""

import re

import pytest

from cuyrail import design, netlist


def rendered():
    return netlist.render("hldo_pass", design.load("design/hldo.toml"))


def test_ports_in_order():
    header = next(line for line in rendered().splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[:4] == ["vin", "vout", "vss", "ga"]
    assert ports[4:] == [f"g{k}" for k in range(30)]


def test_devices():
    text = rendered()
    units = re.findall(r"^XU(\d+) vout g(\d+) vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4$", text, re.M)
    assert [(int(a), int(b)) for a, b in units] == [(k, k) for k in range(30)]
    assert re.search(r"^XMPA vout ga vin vin \S+ w=4200 l=0.5 nf=420$", text, re.M)


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", rendered())


def test_unknown_cell():
    with pytest.raises(design.DesignError, match="no netlist template"):
        netlist.render("nocell", {})


def test_write(tmp_path):
    path = netlist.write("hldo_pass", "design/hldo.toml", tmp_path)
    assert path.read_text() == rendered()


# Error amplifier and feedback network

HAND = "tests/cases/model/hand_sizing.toml"


def amplifier(path=HAND):
    # The hand sizing predates the drive, so it takes the committed design's
    data = design.load(path)
    committed = design.load("design/hldo.toml")
    for table in ("drive", "bleeder"):
        data["ea"].setdefault(table, committed["ea"][table])
    return netlist.render("hldo_ea", data)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = words[1:]
    return found


def test_amplifier_ports():
    header = next(line for line in amplifier().splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["hldo_ea", "vin", "vss", "vref", "vfb", "vout", "ga", "ibias", "bias_ok"]


def test_amplifier_input_pair_in_halves():
    text = amplifier()
    order = [line.split()[0] for line in text.splitlines() if re.match(r"X(M0[12][AB]|MD[12]) ", line)]
    print(f"netlist: input row {order}")

    # Common centroid along the row: dummy, A B B A, dummy
    assert order == ["XMD1", "XM01A", "XM02A", "XM02B", "XM01B", "XMD2"]
    found = devices(text)
    for name in ("XM01A", "XM01B"):
        assert found[name][:4] == ["v1a", "vfb", "tail", "vss"]
    for name in ("XM02A", "XM02B"):
        assert found[name][:4] == ["v1b", "vref", "tail", "vss"]
    assert "w=100 l=8 nf=10" in " ".join(found["XM01A"])


def test_amplifier_mirrors_share_their_gates():
    found = devices(amplifier())
    assert found["XM03"][:2] == ["v1a", "v1a"] and found["XM04"][:2] == ["v1b", "v1b"]
    assert found["XM09"][:3] == ["ga", "v1a", "vin"] and found["XM10"][:3] == ["n12", "v1b", "vin"]
    assert found["XM12"][:2] == ["n12", "n12"] and found["XM11"][:3] == ["ga", "n12", "vss"]
    assert found["XMPU"][:3] == ["ga", "v1b", "vin"]
    for name in ("XMT", "XMCB", "XMC4"):
        assert found[name][1] == "ibias"


def test_amplifier_fingers_of_the_tables_width():
    for name, words in devices(amplifier()).items():
        if "nf=" not in " ".join(words):
            continue
        width = float(re.search(r"w=([\d.]+)", " ".join(words)).group(1))
        fingers = int(re.search(r"nf=(\d+)", " ".join(words)).group(1))
        assert width == 10 * fingers, name


def test_amplifier_has_no_ideal_element_and_no_multiplier():
    text = amplifier()
    assert not re.search(r"\bm\s*=", text)
    assert not re.search(r"^[ivrcegfhbl]", text, re.M | re.I)


def test_amplifier_refuses_a_narrow_pullup(tmp_path):
    text = open(HAND).read().replace("[ea.pullup]\nwidth_um = 0.42", "[ea.pullup]\nwidth_um = 0.3")
    path = tmp_path / "narrow.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match="below the 0.42 um minimum"):
        amplifier(path)


def test_divider_segments_and_cm2():
    text = netlist.render("hldo_fb", design.load(HAND))
    resistors = re.findall(r"^XR\d+ (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po w=0.35 l=27$", text, re.M)
    print(f"netlist: divider {resistors}")
    assert resistors == [("vout", "n1"), ("n1", "vfb"), ("vfb", "n3"), ("n3", "n4"), ("n4", "n5"), ("n5", "vss")]
    assert re.search(r"^XCM2 vout vfb sky130_fd_pr__cap_mim_m3_1 w=66 l=66$", text, re.M)


# Output capacitance and the top cell

DESIGN = "design/hldo.toml"


def test_output_capacitor_tiles():
    text = netlist.render("hldo_cout", design.load(DESIGN))
    cout = design.output_capacitor(design.load(DESIGN))
    gates = re.findall(r"^XMC\d+ vss vout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=(\S+) l=(\S+) nf=(\d+)$", text, re.M)
    plates = re.findall(r"^XCC\d+ vout vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text, re.M)
    print(f"netlist: hldo_cout with {len(gates)} gate tiles and {len(plates)} MIM capacitors")
    assert len(gates) == len(plates) == cout.tiles == 36
    assert set(gates) == {("200", "4", "20")}
    assert set(plates) == {("30", "30")}
    assert not re.search(r"\bm\s*=", text)
    assert not re.search(r"^[ivrcegfhbl]", text, re.M | re.I)


def top(cell):
    text = netlist.render(cell, design.load(DESIGN))
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return header.split()[1:], devices(text)


def test_top_cell_holds_every_unit_off():
    ports, found = top("hldo")
    print(f"netlist: hldo ports {ports[1:]}")
    assert ports == ["hldo", "vin", "vss", "vout", "vref", "ibias", "bias_ok"]
    assert sorted(found) == ["XCOUT", "XEA", "XFB", "XPASS"]
    assert found["XPASS"][:4] == ["vin", "vout", "vss", "ga"]
    assert found["XPASS"][4:] == ["vin"] * 30 + ["hldo_pass"]
    assert found["XEA"] == ["vin", "vss", "vref", "vfb", "vout", "ga", "ibias", "bias_ok", "hldo_ea"]
    assert found["XFB"] == ["vout", "vfb", "vss", "hldo_fb"]
    assert found["XCOUT"] == ["vout", "vss", "hldo_cout"]


def test_open_top_cell_differs_only_in_the_sense_net():
    ports, closed = top("hldo")
    open_ports, opened = top("hldo_open")
    assert open_ports == ["hldo_open"] + ports[1:] + ["vsense"]
    assert sorted(opened) == sorted(closed)
    for name, words in closed.items():
        changed = [(a, b) for a, b in zip(words, opened[name]) if a != b]
        print(f"netlist: {name} differs in {changed}")
        if name in ("XEA", "XFB"):
            assert changed == [("vout", "vsense")]
        else:
            assert changed == []


# The drive on V_GA and the bleeder

def test_drive_devices_follow_the_design():
    data = design.load(DESIGN)
    drive = design.drive(data)
    found = devices(netlist.render("hldo_ea", data))
    load_length = data["ea"]["load"]["length_um"]
    sense = drive.sense_share * data["ea"]["load"]["fingers"] * data["ea"]["finger_um"]
    bias_length = data["ea"]["bias"]["length_um"]
    print(f"netlist: drive of {drive}, sense devices {sense:g} um wide")

    # Sense devices mirror the first stage's loads at their length
    assert found["XMU1"] == ["ns", "v1a", "vin", "vin", netlist.PFET, f"w={sense:g}", f"l={load_length:g}"]
    assert found["XMN1"][:2] == ["d", "v1b"]
    assert found["XMU2"][5] == f"w={sense * drive.threshold:g}"
    assert found["XMN2"][5] == f"w={drive.mirror_width * drive.down_threshold:g}"

    # Output devices in their ratios, and the hold and bleeder devices
    assert found["XMU4"][:2] == ["ga", "u"] and found["XMU4"][5] == f"w={drive.output_width * drive.up_ratio:g}"
    assert found["XMN4"][:2] == ["ga", "d"] and found["XMN4"][5] == f"w={drive.down_output_width * drive.down_ratio:g}"
    assert found["XMN4"][6] == f"l={drive.down_output_length:g}"
    assert found["XMN3"][5:7] == [f"w={drive.down_output_width:g}", f"l={drive.down_output_length:g}"]
    assert found["XMPO"][:4] == ["ga", "bias_ok", "vin", "vin"]
    assert found["XMXS"][:2] == ["x", "bias_okb"]
    assert found["XMBL"][:4] == ["vout", "ibias", "vss", "vss"]
    assert found["XMBL"][5:] == [f"w={drive.bleeder_fingers * 10:g}", f"l={bias_length:g}",
                                 f"nf={drive.bleeder_fingers}"]


def test_drive_sense_device_too_narrow():
    data = design.load(DESIGN)
    data["ea"]["drive"]["sense_share"] = 0.04
    data["ea"]["load"]["fingers"] = 1
    print("netlist: a sense share of 0.04 of a 10 um load")
    with pytest.raises(design.DesignError, match="below the 0.42 um minimum width"):
        netlist.render("hldo_ea", data)
    data["ea"]["drive"]["sense_share"] = 0.042
    netlist.render("hldo_ea", data)
