"""Batch ngspice runner"""

import pytest

from cuyrail import spice

DIVIDER = "divider\nv1 a 0 3\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"


def test_values(tmp_path):
    values = spice.run(DIVIDER, tmp_path)
    assert values["vb"] == pytest.approx(2.0)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("garbled\nr1 a\n.control\nop\nprint v(zz)\n.endc\n.end\n", tmp_path)


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="printed no vc"):
        spice.need({"vb": 2.0}, "vb", "vc")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path)


def test_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="not on this machine"):
        spice.header("tt", 27)


def test_unknown_corner():
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.header("xx", 27)


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.model_lib()


# Messages that the re-simulation tolerates, echoed by a deck so that the log holds them

def echoed(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"echoes\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\necho \"vb = 1\"\n.endc\n.end\n"


def test_singular_warning_fails_unless_tolerated(tmp_path):
    from cuyrail import resim

    deck = echoed("Warning: singular matrix:  check node xfb.n4")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(deck, tmp_path / "strict")
    assert spice.run(deck, tmp_path / "tolerant", tolerate=resim.TOLERATED)["vb"] == 1.0


def test_resistor_overflow_is_tolerated_only_in_the_divider(tmp_path):
    from cuyrail import resim

    divider = echoed("Error: 5.19742e+198, 2 out of range for ^", "    in line b.xfb.xr5.brbody")
    assert spice.run(divider, tmp_path / "divider", tolerate=resim.TOLERATED)["vb"] == 1.0

    # The same message from another element, or any other error, still fails
    elsewhere = echoed("Error: 5.19742e+198, 2 out of range for ^", "    in line b.xea.xm01a.brbody")
    with pytest.raises(spice.SpiceError, match="out of range"):
        spice.run(elsewhere, tmp_path / "elsewhere", tolerate=resim.TOLERATED)
    other = echoed("Error: no such vector vx")
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(other, tmp_path / "other", tolerate=resim.TOLERATED)
