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


# Solver messages fail a run, as they void a run of the sign-off command

def echoed(*lines):
    body = "\n".join(f'echo "{line}"' for line in lines)
    return f"echoes\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\necho \"vb = 1\"\n.endc\n.end\n"


@pytest.mark.parametrize("lines, message", [
    (("Warning: singular matrix:  check node xdut.xfb.n4",), "singular matrix"),
    (("Error: 5.19742e+198, 2 out of range for ^", "    in line b.xdut.xfb.xr5.brbody"), "out of range"),
    (("Error: no such vector vx",), "no such vector"),
])
def test_solver_messages_fail(tmp_path, lines, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(echoed(*lines), tmp_path / "run")
    print(f"spice: {message!r} fails the run")


def test_garbled_value_fails():
    print("spice: 'vb = 1.8.0' in a run's output")
    with pytest.raises(spice.SpiceError, match="cannot read the value"):
        spice.values("va = 1\nvb = 1.8.0\n")
    assert spice.values("va = 1\nother text\nvb = -2.5e-3\n") == {"va": 1.0, "vb": -2.5e-3}
