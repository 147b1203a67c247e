"""Device tables"""

import dataclasses
import math

import numpy as np
import pytest

import direct
from cuyrail import cli, lookup, spice, tables

# Halfway between VGS steps and away from every VDS and VSB point, at a
# length of the grid
OFF_GRID = {
    "nfet": {"length": 1.0, "vgs": 1.2125, "vds": 1.3, "vsb": 0.45},
    "pfet": {"length": 2.0, "vgs": 1.4125, "vds": 1.65, "vsb": 0.45},
}

# The same bias between two lengths of the grid
BETWEEN_LENGTHS = {"nfet": 0.7, "pfet": 1.5}

# Moderate inversion with body bias, where gm was 2.3 % low at VSB 1.03 V
# on the grid with 0.3 V steps of VSB
BODY_BIAS = {"length": 2.0, "vgs": 0.987, "vds": 0.613}
BODY_VSB = (0.15, 0.45, 1.03, 1.05, 1.10)

SLICE_LENGTH = 1.0
RELATIVE = 0.02
DECIBELS = 1.0

# The fresh slice sweeps the ends and the middle of the grid's VSB, each in a deck of its own
SLICE_VSB = (0.0, 0.6, 1.2)


def decibels(ratio: float) -> float:
    return 20 * math.log10(ratio)


def test_committed_grid():
    grid = tables.GRID
    steps = np.diff(grid.vgs)
    print(f"grid: {len(grid.length)} lengths, {len(grid.vgs)} VGS, {len(grid.vds)} VDS, {len(grid.vsb)} VSB")
    assert grid.length == (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
    assert grid.vgs[0] == 0 and grid.vgs[-1] == pytest.approx(3.6, abs=0) and steps.max() <= 0.025 + 1e-9
    assert len(grid.vds) >= 8 and grid.vds[0] == 0.05 and grid.vds[-1] == 3.6
    assert {0.0, 0.6, 1.2} <= set(grid.vsb) and min(grid.vsb) == 0 and max(grid.vsb) == 1.2
    assert np.diff(grid.vsb).max() <= 0.1 + 1e-9


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", tables.CORNERS)
def test_committed_table(device, corner):
    table = tables.load(device, corner)
    process, temp = tables.CORNERS[corner]
    print(f"table {device} {corner}: {table.info['ngspice']}, {table.info['date']}, {table.info['missing']}")
    assert table.info["model"] == tables.DEVICES[device].model
    assert (table.info["section"], table.info["temp"]) == (process, temp)
    assert table.info["library"].endswith("libs.tech/combined/sky130.lib.spice")
    for axis in tables.AXES:
        assert np.allclose(table.axes[axis], getattr(tables.GRID, axis))

    # Check that thermal noise is missing only for the nfet in deep triode
    missing = np.argwhere(np.isnan(table.data["thermal"]))
    assert len(missing) == table.info["missing"]["thermal"]
    if device == "pfet":
        assert len(missing) == 0
    elif len(missing):
        assert table.axes["vds"][missing[:, 2]].max() <= 0.7
        assert table.axes["vgs"][missing[:, 1]].min() >= 1.8


def compare(device: str, corner: str, point: dict, workdir, noise=("flicker", "thermal")) -> list[str]:
    """Table against a direct run at one point; returns the figures that miss."""
    table = tables.load(device, corner)
    simulated = direct.run(device, corner, workdir=workdir, **point)
    where = f"{device} {corner} L {point['length']:g} VSB {point['vsb']:g}"
    misses = []
    for name in ("id", "gm", "gds"):
        looked_up = lookup.value(table, name, **point)
        error = looked_up / simulated[name] - 1
        print(f"second simulation {where} {name}: table {looked_up:.4e}, direct {simulated[name]:.4e} ({100 * error:+.2f} %)")
        if abs(error) > RELATIVE:
            misses.append(name)
    for name in noise:
        error = decibels(lookup.value(table, name, **point) / simulated[name])
        print(f"second simulation {where} {name}: {error:+.3f} dB")
        if abs(error) > DECIBELS:
            misses.append(name)
    return misses


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", tables.CORNERS)
def test_second_simulation(device, corner, tmp_path):
    assert compare(device, corner, OFF_GRID[device], tmp_path) == []


# Listed misses (tests/misses.md): the kit's binned models are not smooth
# between the lengths of the grid
BETWEEN_MISSES = {(device, corner) for device in tables.DEVICES for corner in tables.CORNERS} - {("nfet", "ss_hot")}


@pytest.mark.parametrize(
    "device, corner",
    [
        pytest.param(
            device,
            corner,
            marks=pytest.mark.xfail((device, corner) in BETWEEN_MISSES, reason="listed miss", strict=True),
        )
        for device in tables.DEVICES
        for corner in tables.CORNERS
    ],
)
def test_second_simulation_between_lengths(device, corner, tmp_path):
    point = dict(OFF_GRID[device], length=BETWEEN_LENGTHS[device])
    assert compare(device, corner, point, tmp_path) == []


@pytest.mark.parametrize("vsb", BODY_VSB)
def test_second_simulation_body_bias(vsb, tmp_path):
    point = dict(BODY_BIAS, vsb=vsb)
    assert compare("nfet", "tt", point, tmp_path, noise=()) == []


def test_plots(tmp_path):
    written = tables.plot(tables.TABLES, tmp_path, list(tables.DEVICES), list(tables.CORNERS))
    assert [path.name for path in written] == ["nfet.png", "pfet.png"]
    assert all(path.stat().st_size > 10_000 for path in written)


@pytest.fixture(scope="module")
def fresh_slice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice")
    grid = dataclasses.replace(tables.GRID, length=(SLICE_LENGTH,), vsb=SLICE_VSB)
    print(f"fresh slice: sweeping L {SLICE_LENGTH:g} um at tt, VSB {', '.join(f'{vsb:g}' for vsb in SLICE_VSB)} V")
    tables.sweep(list(tables.DEVICES), ["tt"], grid, out=folder / "tables", work=folder / "work")
    return folder / "tables"


@pytest.mark.parametrize("device", tables.DEVICES)
def test_fresh_slice(device, fresh_slice):
    fresh = tables.load(device, "tt", fresh_slice)
    committed = tables.load(device, "tt")
    index = tables.GRID.length.index(SLICE_LENGTH)
    bulk = [tables.GRID.vsb.index(vsb) for vsb in SLICE_VSB]
    assert np.allclose(fresh.axes["vsb"], SLICE_VSB)
    for name in tables.QUANTITIES:
        new = fresh.data[name][0]
        old = committed.data[name][index][..., bulk]
        known = ~np.isnan(old)
        assert np.array_equal(known, ~np.isnan(new)), name
        if name in ("thermal", "flicker"):
            worst = np.max(np.abs(20 * np.log10(new[known] / old[known])))
            print(f"fresh slice {device} {name}: worst {worst:.4f} dB")
            assert worst < DECIBELS
        else:
            scale = np.max(np.abs(old))
            worst = np.max(np.abs(new - old) / np.maximum(np.abs(old), 1e-6 * scale))
            print(f"fresh slice {device} {name}: worst {100 * worst:.4f} %")
            assert worst < RELATIVE


def test_unknown_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="not on this machine"):
        tables.sweep(["nfet"], ["tt"], tables.GRID, out=tmp_path / "out", work=tmp_path / "work")


@pytest.mark.parametrize("device, corner", [("nfet", "xx"), ("nokit_nfet", "tt")])
def test_unknown_names(device, corner, tmp_path):
    with pytest.raises(tables.TableError, match="unknown"):
        tables.load(device, corner)
    with pytest.raises(tables.TableError, match="unknown"):
        tables.sweep([device], [corner], tables.GRID, out=tmp_path / "out", work=tmp_path / "work")


def test_deck_has_one_thread_and_no_multiplier():
    deck = tables.sweep_deck("pfet", "tt", tables.GRID, 0.6)
    assert "set num_threads=1" in deck
    assert " m=" not in deck
    assert "vb b 0 0.6\n" in deck


def test_command_line_plots(tmp_path):
    assert cli.main(["tables", "--plots-only"]) == 2
    assert cli.main(["tables", "--plots-only", "--plots", str(tmp_path), "--devices", "pfet", "--corners", "tt"]) == 0
    assert (tmp_path / "pfet.png").is_file()
