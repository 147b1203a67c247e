"""Table lookup"""

import math

import numpy as np
import pytest

import tablecase
from cuyrail import lookup, tables

POINT = {"length": 1.3, "vgs": 1.234, "vds": 1.7, "vsb": 0.45}


def test_grid_points_return_stored_values():
    table = tablecase.table()
    for name in tables.QUANTITIES:
        stored = table.data[name][2, 12, 3, 1]
        found = lookup.value(table, name, 2.0, 1.2, 2.0, 0.6)
        assert found == pytest.approx(stored, rel=1e-9, abs=0), name


def test_cubics_are_exact():
    """Cubic in log L, VGS and VDS and quadratic in VSB is what the stencil reproduces."""

    def curve(length, vgs, vds, vsb):
        x = np.log(length)
        return -20 + 0.3 * x**3 - x + 2 * vgs**3 - vgs**2 + 0.1 * vds**3 + 0.5 * vsb**2 - vsb + vgs * vds * x

    table = tablecase.table()
    grids = np.meshgrid(*(tablecase.AXES[axis] for axis in tables.AXES), indexing="ij")
    table.data["id"] = np.exp(curve(*grids))
    table.data["cgg"] = curve(*grids)
    exact = curve(*(POINT[axis] for axis in tables.AXES))
    assert lookup.value(table, "id", **POINT) == pytest.approx(math.exp(exact), rel=1e-9, abs=0)
    assert lookup.value(table, "cgg", **POINT) == pytest.approx(exact, rel=1e-9, abs=0)


def test_off_grid_point_against_known_device():
    table = tablecase.table()
    exact = tablecase.known(*(np.float64(POINT[axis]) for axis in tables.AXES))
    for name in ("id", "gm", "gds", "cgg", "cgd", "flicker", "thermal"):
        found = lookup.value(table, name, **POINT)
        print(f"lookup {name}: {found:.5e} against {exact[name]:.5e}")
        assert found == pytest.approx(exact[name], rel=0.02, abs=0), name


def test_derived_figures():
    table = tablecase.table()
    exact = tablecase.known(*(np.float64(POINT[axis]) for axis in tables.AXES))
    gm, current = exact["gm"], exact["id"]
    assert lookup.value(table, "id_w", **POINT) == pytest.approx(current / 10.0, rel=0.02, abs=0)
    assert lookup.value(table, "gm_id", **POINT) == pytest.approx(gm / current, rel=0.02, abs=0)
    assert lookup.value(table, "gm_gds", **POINT) == pytest.approx(gm / exact["gds"], rel=0.02, abs=0)
    assert lookup.value(table, "ft", **POINT) == pytest.approx(gm / (2 * math.pi * exact["cgg"]), rel=0.02, abs=0)
    coefficient = exact["flicker"] ** 2 / gm**2 * 10.0 * POINT["length"]
    assert lookup.value(table, "flicker_coefficient", **POINT) == pytest.approx(coefficient, rel=0.04, abs=0)


def test_flicker_scales_with_area():
    table = tablecase.table()
    small = lookup.flicker_input(table, 10.0, 1.0, 20.0, 1.7)
    large = lookup.flicker_input(table, 10.0, 1.0, 80.0, 1.7)
    assert small == pytest.approx(4 * large, abs=0)


def test_gm_id_inversion():
    table = tablecase.table()
    for target in (5.0, 12.0, 20.0):
        vgs = lookup.vgs_for_gm_id(table, target, 1.3, 1.7, 0.45)
        found = lookup.value(table, "gm_id", 1.3, vgs, 1.7, 0.45)
        print(f"gm/ID {target:g} /V at VGS {vgs:.4f} V")
        assert found == pytest.approx(target, rel=1e-6, abs=0)
    assert lookup.at_gm_id(table, "id", 12.0, 1.3, 1.7, 0.45) == pytest.approx(
        lookup.value(table, "id", 1.3, lookup.vgs_for_gm_id(table, 12.0, 1.3, 1.7, 0.45), 1.7, 0.45)
    , abs=0)


def test_gm_id_hump_below_threshold():
    """A leakage hump near VGS = 0 must not capture the answer."""
    plain = lookup.vgs_for_gm_id(tablecase.table(), 25.0, 1.0, 1.7)
    table = tablecase.table()
    table.data["gm"][:, :2, :, :] *= 50
    table.data["gm"][:, 2:4, :, :] *= 0.5
    assert lookup.value(table, "gm_id", 1.0, 0.1, 1.7) > 25.0 > lookup.value(table, "gm_id", 1.0, 0.3, 1.7)
    found = lookup.vgs_for_gm_id(table, 25.0, 1.0, 1.7)
    print(f"gm/ID 25 /V at VGS {found:.4f} V with the hump, {plain:.4f} V without")
    assert found == pytest.approx(plain, abs=1e-9)


def test_not_a_number():
    with pytest.raises(lookup.OutsideGrid, match="vds is not a finite number"):
        lookup.value(tablecase.table(), "id", 1.0, 1.0, float("nan"))


@pytest.mark.parametrize("target, message", [(60.0, "above the largest"), (0.5, "below the smallest"), (0.0, "positive")])
def test_gm_id_out_of_reach(target, message):
    with pytest.raises(lookup.OutsideGrid, match=message):
        lookup.vgs_for_gm_id(tablecase.table(), target, 1.0, 1.7)


@pytest.mark.parametrize("axis", tables.AXES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_just_outside_the_grid(axis, end):
    table = tablecase.table()
    values = tablecase.AXES[axis]
    edge = values[0] if end == "low" else values[-1]
    step = -1e-6 if end == "low" else 1e-6
    point = dict(POINT, **{axis: edge})
    lookup.value(table, "id", **point)
    point[axis] = edge + step
    with pytest.raises(lookup.OutsideGrid, match=axis):
        lookup.value(table, "id", **point)


def test_unknown_quantity():
    with pytest.raises(tables.TableError, match="unknown quantity"):
        lookup.value(tablecase.table(), "gain", **POINT)


def test_missing_thermal_point_fails():
    table = tablecase.table()
    table.data["thermal"][:, -1, 0, :] = np.nan
    lookup.value(table, "thermal", 1.0, 1.0, 2.0)
    with pytest.raises(tables.TableError, match="no thermal"):
        lookup.value(table, "thermal", 1.0, 3.55, 0.06)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    scales = {"tt": 1.0, "ss_hot": 0.7}
    candidates = [tablecase.table(corner=corner, scale=scales[corner]) for corner in order]
    corner, figure = lookup.worst(candidates, "gm", "min", 1.3, 1.7, vgs=1.5)
    assert corner == "ss_hot"
    assert figure == pytest.approx(lookup.value(tablecase.table(scale=0.7), "gm", 1.3, 1.5, 1.7), abs=0)
    corner, _ = lookup.worst(candidates, "gm", "max", 1.3, 1.7, vgs=1.5)
    assert corner == "tt"
    corner, _ = lookup.worst(candidates, "id_w", "min", 1.3, 1.7, gm_id=10.0)
    assert corner == "ss_hot"


def test_worst_needs_one_device_and_one_bias():
    nfet, pfet = tablecase.table("nfet"), tablecase.table("pfet", "ff_cold")
    with pytest.raises(tables.TableError, match="more than one device"):
        lookup.worst([nfet, pfet], "gm", "min", 1.0, 1.7, vgs=1.5)
    with pytest.raises(tables.TableError, match="exactly one"):
        lookup.worst([nfet], "gm", "min", 1.0, 1.7)
    with pytest.raises(tables.TableError, match="sense"):
        lookup.worst([nfet], "gm", "worst", 1.0, 1.7, vgs=1.5)


# Table files


def test_written_file_reads_back(tmp_path):
    tablecase.write(tmp_path)
    table = tables.load("nfet", "tt", tmp_path)
    assert table.width == 10.0
    assert np.allclose(table.data["gm"], tablecase.arrays()["gm"], rtol=2e-4, atol=0)


def test_missing_file(tmp_path):
    with pytest.raises(tables.TableError, match="not found"):
        tables.load("nfet", "ff_cold", tmp_path)


def test_truncated_file(tmp_path):
    path = tablecase.write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load("nfet", "tt", tmp_path)


def test_garbled_file(tmp_path):
    (tmp_path / "nfet_tt.npz").write_text("id gm gds\n1 2 3\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.load("nfet", "tt", tmp_path)


def test_file_of_another_corner(tmp_path):
    path = tablecase.write(tmp_path, corner="ss_hot")
    path.rename(tmp_path / "nfet_tt.npz")
    with pytest.raises(tables.TableError, match="holds nfet at ss_hot"):
        tables.load("nfet", "tt", tmp_path)


def _rewrite(path, **changes):
    with np.load(path) as stored:
        contents = {name: stored[name] for name in stored.files}
    contents.update(changes)
    for name in [name for name, value in changes.items() if value is None]:
        del contents[name]
    np.savez_compressed(path, **contents)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"gds": None}, "no gds"),
        ({"record": None}, "no readable record"),
        ({"record": np.array("{not json")}, "no readable record"),
        ({"record": np.array('{"generator": "cuyrail tables", "device": "nfet", "corner": "tt", "width_um": 10}')}, "lacks grid"),
        ({"record": np.array('{"generator": "cuyrail tables", "device": "nfet", "corner": "tt", "width_um": 10, "grid": {}}')}, "lacks part of the grid"),
        ({"cgg": np.zeros((2, 2, 2, 2), dtype=np.float32)}, "shape"),
        ({"axis_vgs": np.linspace(3.6, 0, 37)}, "not increasing"),
    ],
)
def test_damaged_file(tmp_path, change, message):
    path = tablecase.write(tmp_path)
    _rewrite(path, **change)
    with pytest.raises(tables.TableError, match=message):
        tables.load("nfet", "tt", tmp_path)


def test_not_finite_value(tmp_path):
    path = tablecase.write(tmp_path)
    gm = tablecase.arrays()["gm"].astype(np.float32)
    gm[1, 2, 3, 0] = np.nan
    _rewrite(path, gm=gm)
    with pytest.raises(tables.TableError, match="gm holds values that are not finite"):
        tables.load("nfet", "tt", tmp_path)


def test_thermal_gap_not_in_the_record(tmp_path):
    path = tablecase.write(tmp_path)
    thermal = tablecase.arrays()["thermal"].astype(np.float32)
    thermal[0, -1, 0, 0] = np.nan
    _rewrite(path, thermal=thermal)
    with pytest.raises(tables.TableError, match="missing points"):
        tables.load("nfet", "tt", tmp_path)


def test_negative_current(tmp_path):
    values = tablecase.arrays()
    values["id"][0, 0, 0, 0] = -1e-15
    with pytest.raises(tables.TableError, match="id holds values that are not positive"):
        tables.write(tmp_path, tablecase.info(), values)


# Sweep output


def _output(grid: tables.Grid, device="nfet") -> str:
    sign = tables.DEVICES[device].polarity
    rows = []
    for vds in grid.vds:
        for vgs in grid.vgs:
            a, b = tables._volts(sign * vds), tables._volts(sign * vgs)
            rows.append(f"op {a} {b} 1e-6 0.8")
            rows.append(f"ac {a} {b} 1e-5 1e-7 2e-6 1e-14 2e-15 3e-15 4e-15")
            rows.append(f"noise {a} {b} 1e-12 1e-9 3e-10")
    return "\n".join(rows)


SMALL = tables.Grid(length=(1.0,), vgs=(0.0, 1.0), vds=(0.5, 1.5), vsb=(0.0,))


def test_parse_sweep():
    arrays = tables.parse_sweep(_output(SMALL), "nfet", SMALL)
    assert arrays["gm"][0, 1, 1] == 1e-5
    assert arrays["cgs"][0, 0, 0] == pytest.approx(1e-14 - 2e-15 - 3e-15, abs=0)
    assert arrays["flicker_exponent"][0, 0, 0] == pytest.approx(2 * math.log10(1e-9 / 3e-10), abs=0)


def test_parse_sweep_pfet_signs():
    arrays = tables.parse_sweep(_output(SMALL, "pfet"), "pfet", SMALL)
    assert arrays["id"].shape == (1, 2, 2)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda text: text.replace("ac 0.5 1 1e-5", "ac 0.5 1 garbled", 1), "does not parse"),
        (lambda text: text.replace("noise 1.5 1 1e-12 1e-9 3e-10", "noise 1.5 1 1e-12 1e-9"), "fields"),
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("op 1.5 0 ")), "without a op row"),
        (lambda text: text + "\nop 0.5 0 1e-6 0.8", "repeated"),
        (lambda text: text.replace("op 1.5 1 ", "op 1.7 1 "), "does not parse"),
    ],
)
def test_parse_sweep_damaged(damage, message):
    text = _output(SMALL)
    with pytest.raises(tables.TableError, match=message):
        tables.parse_sweep(damage(text), "nfet", SMALL)
