"""Table lookup in the gm/ID style"""

import math

import numpy as np

from .tables import AXES, POSITIVE, QUANTITIES, RATIO, Table, TableError

# Figures computed from the stored quantities
DERIVED = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gm_gds": "",
    "ft": "Hz",
    "flicker_coefficient": "V2 um2/Hz",
}

SENSES = ("min", "max")


class OutsideGrid(TableError):
    pass


def _coordinate(axis: str, values):
    # Device figures go roughly with 1/L, so lengths are spaced on a log scale
    return np.log(values) if axis == "length" else np.asarray(values, dtype=float)


def _stencil(table: Table, axis: str, query: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Indices and Lagrange weights of the (up to) four nearest grid points."""
    grid = table.axes[axis]
    if not np.all(np.isfinite(query)):
        raise OutsideGrid(f"{axis} is not a finite number")
    if axis == "length" and np.any(query <= 0):
        raise OutsideGrid(f"length must be positive, got {query.min():g} um")
    points = _coordinate(axis, grid)
    where = _coordinate(axis, query)
    span = points[-1] - points[0]
    tolerance = 1e-9 * (span if span > 0 else 1.0)
    low = where < points[0] - tolerance
    high = where > points[-1] + tolerance
    if np.any(low | high):
        bad = query[low | high][0]
        raise OutsideGrid(f"{axis} = {bad:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
    count = min(4, len(points))
    if count == 1:
        return np.zeros((len(query), 1), dtype=int), np.ones((len(query), 1))
    interval = np.clip(np.searchsorted(points, where, side="right") - 1, 0, len(points) - 2)
    first = np.clip(interval - (count // 2 - 1), 0, len(points) - count)
    indices = first[:, None] + np.arange(count)[None, :]
    nodes = points[indices]
    weights = np.ones_like(nodes)
    for j in range(count):
        for m in range(count):
            if m != j:
                weights[:, j] *= (where - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
    return indices, weights


def _transformed(table: Table, name: str) -> np.ndarray:
    if name not in table.transformed:
        data = table.data
        if name in POSITIVE:
            table.transformed[name] = np.log(data[name])
        elif name in RATIO:
            table.transformed[name] = data[name] / data["id"]
        else:
            table.transformed[name] = data[name]
    return table.transformed[name]


def _stencils(table: Table, point: dict[str, np.ndarray]) -> tuple:
    return tuple(_stencil(table, axis, point[axis]) for axis in AXES)


def _interpolate(table: Table, name: str, point: dict[str, np.ndarray], stencils=None) -> np.ndarray:
    if stencils is None:
        stencils = _stencils(table, point)
    (length, length_weight), (gate, gate_weight), (drain, drain_weight), (bulk, bulk_weight) = stencils
    values = _transformed(table, name)[
        length[:, :, None, None, None], gate[:, None, :, None, None], drain[:, None, None, :, None], bulk[:, None, None, None, :]
    ]
    result = np.einsum("nabcd,na,nb,nc,nd->n", values, length_weight, gate_weight, drain_weight, bulk_weight)
    if name in POSITIVE:
        return np.exp(result)
    if name in RATIO:
        return result * _interpolate(table, "id", point, stencils)
    return result


def _point(length, vgs, vds, vsb) -> tuple[dict[str, np.ndarray], tuple]:
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (length, vgs, vds, vsb)))
    shape = arrays[0].shape
    return {axis: array.ravel() for axis, array in zip(AXES, arrays)}, shape


def value(table: Table, name: str, length, vgs, vds, vsb=0.0):
    """A stored or derived quantity at (L in um, VGS, VDS, VSB in V)."""
    point, shape = _point(length, vgs, vds, vsb)
    if name in QUANTITIES:
        result = _interpolate(table, name, point)
    elif name == "id_w":
        result = _interpolate(table, "id", point) / table.width
    elif name == "gm_id":
        result = _interpolate(table, "gm", point) / _interpolate(table, "id", point)
    elif name == "gm_gds":
        result = _interpolate(table, "gm", point) / _interpolate(table, "gds", point)
    elif name == "ft":
        result = _interpolate(table, "gm", point) / (2 * math.pi * _interpolate(table, "cgg", point))
    elif name == "flicker_coefficient":
        # Gate-referred flicker density at 1 Hz times the gate area
        gm = _interpolate(table, "gm", point)
        result = _interpolate(table, "flicker", point) ** 2 / gm**2 * table.width * point["length"]
    else:
        raise TableError(f"unknown quantity {name!r}; known are {', '.join(list(QUANTITIES) + list(DERIVED))}")
    if np.any(np.isnan(result)):
        raise TableError(f"the model gives no {name} near this point of the {table.device} table at {table.corner}")
    result = result.reshape(shape)
    return float(result) if result.ndim == 0 else result


def stored(table: Table, names, length: float, vgs: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
    """Several stored quantities at one point, sharing the interpolation weights."""
    point, _ = _point(length, vgs, vds, vsb)
    stencils = _stencils(table, point)
    result = {}
    for name in names:
        if name not in QUANTITIES:
            raise TableError(f"{name!r} is not a stored quantity; stored are {', '.join(QUANTITIES)}")
        figure = _interpolate(table, name, point, stencils)
        if np.isnan(figure[0]):
            raise TableError(f"the model gives no {name} near this point of the {table.device} table at {table.corner}")
        result[name] = float(figure[0])
    return result


def vgs_for_gm_id(table: Table, gm_id: float, length: float, vds: float, vsb: float = 0.0) -> float:
    """The highest VGS at which gm/ID equals the target.

    Leakage can give gm/ID a second hump below the threshold, so the
    search starts from the top of VGS and keeps to the inversion branch.
    """
    if not gm_id > 0:
        raise OutsideGrid(f"gm/ID must be positive, got {gm_id!r}")
    grid = table.axes["vgs"]
    curve = value(table, "gm_id", length, grid, vds, vsb)
    where = f"at L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V"
    above = np.nonzero(curve > gm_id)[0]
    if len(above) == 0:
        raise OutsideGrid(f"gm/ID = {gm_id:g} /V is above the largest {curve.max():.3g} /V {where}")
    if above[-1] == len(grid) - 1:
        raise OutsideGrid(f"gm/ID = {gm_id:g} /V is below the smallest {curve[-1]:.3g} /V {where}")

    # Bisect on the interpolant between the two grid points around the target
    lower, upper = float(grid[above[-1]]), float(grid[above[-1] + 1])
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if value(table, "gm_id", length, middle, vds, vsb) > gm_id:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def vgs_for_id(table: Table, current: float, length: float, vds: float, vsb: float = 0.0) -> float:
    """VGS at which a device of the table's width carries the current."""
    grid = table.axes["vgs"]
    currents = value(table, "id", length, grid, vds, vsb)
    where = f"{table.device} at L {length:g} um, VDS {vds:.3g} V, VSB {vsb:.3g} V, {table.corner}"
    if current <= currents[0]:
        raise OutsideGrid(f"{current:.3g} A is below the leakage of the {where}")
    if current >= currents[-1]:
        raise OutsideGrid(f"{current:.3g} A is above the table's largest current for the {where}")
    step = int(np.nonzero(currents >= current)[0][0])
    lower, upper = float(grid[step - 1]), float(grid[step])

    # Narrow the step twice on a fine vector, then interpolate log(ID) linearly
    for _ in range(2):
        fine = np.linspace(lower, upper, SUBSTEPS + 1)
        found = value(table, "id", length, fine, vds, vsb)
        above = np.nonzero(found >= current)[0]
        index = int(above[0]) if len(above) else SUBSTEPS
        index = min(max(index, 1), SUBSTEPS)
        lower, upper = float(fine[index - 1]), float(fine[index])
        low_current, high_current = float(found[index - 1]), float(found[index])
    if not 0 < low_current < high_current:
        return 0.5 * (lower + upper)
    share = (math.log(current) - math.log(low_current)) / (math.log(high_current) - math.log(low_current))
    return lower + min(max(share, 0.0), 1.0) * (upper - lower)


SUBSTEPS = 64


def at_gm_id(table: Table, name: str, gm_id: float, length: float, vds: float, vsb: float = 0.0) -> float:
    vgs = vgs_for_gm_id(table, gm_id, length, vds, vsb)
    return value(table, name, length, vgs, vds, vsb)


def flicker_input(table: Table, gm_id: float, length: float, area: float, vds: float, vsb: float = 0.0) -> float:
    """Gate-referred flicker density at 1 Hz, V2/Hz, of a device of the given gate area in um2."""
    if not area > 0:
        raise TableError(f"gate area must be positive, got {area!r} um2")
    return at_gm_id(table, "flicker_coefficient", gm_id, length, vds, vsb) / area


def worst(tables: list[Table], name: str, sense: str, length: float, vds: float, vsb: float = 0.0, *, vgs=None, gm_id=None):
    """The corner whose figure is least (sense min) or greatest (sense max), with that figure."""
    if sense not in SENSES:
        raise TableError(f"sense must be min or max, got {sense!r}")
    if (vgs is None) == (gm_id is None):
        raise TableError("give exactly one of vgs and gm_id")
    if not tables:
        raise TableError("no tables to compare")
    devices = {table.device for table in tables}
    if len(devices) > 1:
        raise TableError(f"tables of more than one device: {', '.join(sorted(devices))}")

    figures = []
    for table in tables:
        if vgs is not None:
            figure = value(table, name, length, vgs, vds, vsb)
        else:
            figure = at_gm_id(table, name, gm_id, length, vds, vsb)
        figures.append((figure, table.corner))
    pick = min if sense == "min" else max
    figure, corner = pick(figures, key=lambda item: item[0])
    return corner, figure
