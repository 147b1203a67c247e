"""Small GDS layouts built from case files"""

import copy
import tomllib
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}


def _merge(base: dict, case: dict) -> dict:
    merged = copy.deepcopy(base)
    for key, value in case.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = _merge(merged[key], value)
        else:
            merged[key] = value
    for path in case.get("remove", []):
        group, name = path.split(".")
        del merged[group][name]
    return merged


def _box(layout: db.Layout, cell: db.Cell, layer: str, x0, y0, x1, y1) -> None:
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def _ring(layout, cell, ring: dict) -> None:
    x0, y0, x1, y1 = ring["box"]
    width = ring["width"]
    gap = ring.get("gap", 0.0)
    middle = (x0 + x1) / 2
    for layer in ring["layers"]:
        sides = [
            (x0, y0, x1, y0 + width),
            (x0, y0, x0 + width, y1),
            (x1 - width, y0, x1, y1),
        ]
        if ring.get("split"):
            # two C-shaped halves overlapping at the top and bottom
            sides = [
                (x0, y0, x0 + width, y1),
                (x0, y0, middle + width, y0 + width),
                (x0, y1 - width, middle + width, y1),
                (x1 - width, y0, x1, y1),
                (middle - width, y0, x1, y0 + width),
                (middle - width, y1 - width, x1, y1),
            ]
            for side in sides:
                _box(layout, cell, layer, *side)
            continue
        if gap:
            sides += [
                (x0, y1 - width, middle - gap / 2, y1),
                (middle + gap / 2, y1 - width, x1, y1),
            ]
        else:
            sides.append((x0, y1 - width, x1, y1))
        for side in sides:
            _box(layout, cell, layer, *side)


def _tie(layout, cell, tie: dict) -> None:
    """licon, li1, mcon and met1 on the ring at a point, with the label on met1."""
    x, y = tie["at"]
    for layer, half in (("licon", 0.085), ("li1", 0.15), ("mcon", 0.085), ("met1", 0.15)):
        _box(layout, cell, layer, x - half, y - half, x + half, y + half)
    if tie.get("label"):
        text = db.DText(tie["label"], db.DTrans(db.DVector(x, y)))
        cell.shapes(layout.layer(*LAYERS["met1_label"])).insert(text)


def build(case: Path, target: Path) -> dict:
    """Write the case's GDS and return the merged case."""
    base = tomllib.loads((case.parent / "base.toml").read_text())
    spec = _merge(base, tomllib.loads(case.read_text()))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("guard_case")
    for shape in spec.get("shape", {}).values():
        _box(layout, cell, shape["layer"], *shape["box"])
    for ring in spec.get("ring", {}).values():
        _ring(layout, cell, ring)
    for tie in spec.get("tie", {}).values():
        _tie(layout, cell, tie)
    layout.write(str(target))
    return spec
