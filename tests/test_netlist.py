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
