"""Dropout current of MPA: direct ngspice run against a hand calculation"""

from pathlib import Path

from cuyrail import design, netlist, spice
from direct import header

ROOT = Path(__file__).parent.parent
VSG, VSD = 2.064, 0.3


def harness(array: design.PassArray, vin: float, vout: float, ga: float) -> str:
    """hldo_pass with its supplies, MPA's gate and every unit gate at VIN."""
    units = " ".join(f"g{n}" for n in range(array.units))
    gates = "".join(f"vg{n} g{n} vin 0\n" for n in range(array.units))
    return (
        netlist.render("hldo_pass", design.load(ROOT / "design/hldo.toml"))
        + f"vvin vin 0 {vin}\nvvout vout 0 {vout}\nvga ga 0 {ga}\n"
        + gates
        + f"xdut vin vout 0 ga {units} hldo_pass\n"
    )


def square_law(workdir: Path, finger: float, length: float) -> tuple[float, float]:
    """Threshold and k = u Cox W/L of one finger from two saturation points."""
    deck = (
        "one finger of sky130_fd_pr__pfet_g5v0d10v5 in saturation\n"
        + header("tt", 27)
        + f"vs s 0 3.3\nvg g 0 1.8\nvd d 0 0\n"
        f"xm d g s s sky130_fd_pr__pfet_g5v0d10v5 w={finger:g} l={length:g} nf=1\n"
        ".control\nset num_threads=1\n"
        "alter vg dc = 1.8\nop\nlet low = i(vd)\nprint low\n"
        "alter vg dc = 1.3\nop\nlet high = i(vd)\nprint high\n"
        ".endc\n.end\n"
    )
    low, high = spice.need(spice.run(deck, workdir), "low", "high")
    root_low, root_high = low**0.5, high**0.5
    slope = (root_high - root_low) / 0.5
    vth = 1.5 - root_low / slope
    return vth, 2 * slope**2


def test_dropout_current_hand_calculation(tmp_path):
    array = design.pass_array(design.load(ROOT / "design/hldo.toml"))
    print(f"hand calculation: sweeping one {array.finger:g} um finger at tt")
    vth, k = square_law(tmp_path / "finger", array.finger, array.length)
    hand = array.mpa_fingers * k * ((VSG - vth) * VSD - VSD**2 / 2) * 1e3

    print("hand calculation: MPA of the schematic at the dropout point")
    deck = (
        "hldo_pass MPA at the dropout point\n"
        + header("tt", 27)
        + harness(array, VSG, VSG - VSD, 0)
        + ".control\nset num_threads=1\nop\nlet mpa_ma = i(vvout) * 1e3\nprint mpa_ma\n.endc\n.end\n"
    )
    (simulated,) = spice.need(spice.run(deck, tmp_path / "pass"), "mpa_ma")
    print(f"hand calculation: Vth {vth:.3f} V, k {k * 1e6:.1f} uA/V2 a finger")
    print(f"hand calculation: {hand:.1f} mA from the square law, {simulated:.1f} mA simulated")
    assert 0.5 < vth < 1.2
    assert 0.8 < simulated / hand < 1.25


def test_mpa_gate_at_50ma(tmp_path):
    """MPA alone reaches 50 mA at VOUT 1.8 V before its gate reaches ground."""
    array = design.pass_array(design.load(ROOT / "design/hldo.toml"))
    for process, temp, supply in (("tt", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6)):
        deck = (
            "MPA gate sweep at VOUT 1.8 V\n"
            + header(process, temp)
            + harness(array, supply, 1.8, supply)
            + ".control\nset num_threads=1\n"
            f"dc vga {supply} 0 -0.005\nlet impa = i(vvout)\n"
            "meas dc vga_50ma find v(ga) when impa=0.05 cross=1\n"
            ".endc\n.end\n"
        )
        (gate,) = spice.need(spice.run(deck, tmp_path / process), "vga_50ma")
        print(f"MPA gate sweep: {process} {temp} C VIN {supply} V: V_GA {gate:.3f} V at 50 mA")
        assert 0 < gate < supply
