"""Guard-ring check on small built layouts"""

from pathlib import Path

import pytest

from cuyrail import cli, guard

from gdscase import build

CASES = Path(__file__).parent / "cases" / "guard"
NAMES = sorted(p.stem for p in CASES.glob("*.toml") if p.stem != "base")


@pytest.mark.parametrize("name", NAMES)
def test_case(name, tmp_path, capsys):
    gds = tmp_path / f"{name}.gds"
    spec = build(CASES / f"{name}.toml", gds)
    code = cli.main(["guard", str(gds)])
    out = capsys.readouterr().out
    print(out)
    if spec["expect"] == "pass":
        assert code == 0
        assert "guard: pass" in out
    else:
        assert code == 1
        assert spec["expect"] in out


def test_missing_file(tmp_path, capsys):
    code = cli.main(["guard", str(tmp_path / "absent.gds")])
    assert code == 2
    assert "no GDS file" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file" * 20)
    code = cli.main(["guard", str(gds)])
    assert code == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_file(tmp_path, capsys):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert cli.main(["guard", str(gds)]) == 2


def test_wrong_cell(tmp_path):
    gds = tmp_path / "good.gds"
    build(CASES / "good.toml", gds)
    with pytest.raises(guard.GuardError, match="no cell"):
        guard.check(gds, cell_name="nocell")
