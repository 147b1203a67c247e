"""Guard-ring check of the pass array"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# sky130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
CONDUCTORS = [
    ("li1", (67, 20), (67, 5)),
    ("met1", (68, 20), (68, 5)),
    ("met2", (69, 20), (69, 5)),
    ("met3", (70, 20), (70, 5)),
    ("met4", (71, 20), (71, 5)),
    ("met5", (72, 20), (72, 5)),
]
CUTS = [
    ("mcon", (67, 44), "li1", "met1"),
    ("via1", (68, 44), "met1", "met2"),
    ("via2", (69, 44), "met2", "met3"),
    ("via3", (70, 44), "met3", "met4"),
    ("via4", (71, 44), "met4", "met5"),
]


class GuardError(Exception):
    """The layout could not be read or checked."""


@dataclass
class Result:
    devices: int = 0
    rings: int = 0
    faults: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.devices > 0 and not self.faults


def _layer(layout: db.Layout, spec: tuple[int, int]) -> int:
    return layout.layer(*spec)


def _region(layout: db.Layout, cell: db.Cell, spec: tuple[int, int]) -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(layout, spec))).merged()


def _holes(polygon: db.Polygon) -> db.Region:
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def _read(path: Path, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise GuardError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"cannot read {path} as GDS: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GuardError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GuardError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    cell.flatten(True)
    return layout, cell


def _tap_nets(layout: db.Layout, cell: db.Cell) -> tuple[db.LayoutToNetlist, db.Region]:
    """Connectivity from tap through every metal, named by the labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    tap = l2n.make_layer(_layer(layout, TAP), "tap")
    licon = l2n.make_layer(_layer(layout, LICON), "licon")
    layers = {}
    for name, drawing, label in CONDUCTORS:
        layers[name] = l2n.make_layer(_layer(layout, drawing), name)
        text = l2n.make_text_layer(_layer(layout, label), f"{name}_label")
        l2n.connect(layers[name])
        l2n.connect(layers[name], text)
    l2n.connect(tap)
    l2n.connect(tap, licon)
    l2n.connect(licon, layers["li1"])
    for name, spec, lower, upper in CUTS:
        cut = l2n.make_layer(_layer(layout, spec), name)
        l2n.connect(cut)
        l2n.connect(cut, layers[lower])
        l2n.connect(cut, layers[upper])
    l2n.extract_netlist()
    return l2n, tap


def _ring_names(l2n: db.LayoutToNetlist, tap, ring: db.Polygon) -> set[str]:
    circuit = l2n.netlist().top_circuit()
    names = set()
    probe = db.Region(ring)
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, tap, True)
        if not shapes.interacting(probe).is_empty():
            names.add(net.name or "")
    return names


def _where(polygon: db.Polygon, dbu: float) -> str:
    box = polygon.bbox().to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})"


def check(
    path: str | Path,
    cell_name: str | None = None,
    well_net: str = "vin",
    substrate_net: str = "vss",
) -> Result:
    """Every pass device inside a closed n-tap ring on well_net, all inside a closed p-tap ring on substrate_net."""
    layout, cell = _read(Path(path), cell_name)
    dbu = layout.dbu
    nwell = _region(layout, cell, NWELL)
    tap = _region(layout, cell, TAP)
    gates = (_region(layout, cell, DIFF) & _region(layout, cell, POLY)).merged()
    devices = gates.inside(_region(layout, cell, PSDM)).inside(nwell)
    ntaps = (tap & _region(layout, cell, NSDM)).inside(nwell).merged()
    ptaps = (tap & _region(layout, cell, PSDM)).outside(nwell).merged()

    result = Result(devices=devices.count())
    if result.devices == 0:
        result.faults.append("no pass device (p-channel gate in an n-well) found")
        return result

    l2n, tap_layer = _tap_nets(layout, cell)

    # n-tap rings on the well net
    guarded = db.Region()
    for ring in ntaps.each():
        holes = _holes(ring)
        inside = devices.inside(holes)
        if inside.is_empty():
            continue
        names = _ring_names(l2n, tap_layer, ring)
        if names != {well_net}:
            found = ", ".join(sorted(n or "unnamed" for n in names)) or "no net"
            result.faults.append(
                f"n-tap ring at {_where(ring, dbu)} is on {found}, not on {well_net}"
            )
            continue
        result.rings += 1
        guarded += inside
    loose = devices - guarded
    if not loose.is_empty():
        first = next(iter(loose.each()))
        result.faults.append(
            f"{loose.count()} of {result.devices} pass gates lie in no closed n-tap ring "
            f"on {well_net}, the first at {_where(first, dbu)}"
        )

    # p-tap ring around the whole array
    enclosing = [ring for ring in ptaps.each() if (devices - devices.inside(_holes(ring))).is_empty()]
    if not enclosing:
        result.faults.append(f"no closed p-tap ring on {substrate_net} encloses every pass gate")
    else:
        names = set().union(*(_ring_names(l2n, tap_layer, ring) for ring in enclosing))
        if substrate_net not in names:
            found = ", ".join(sorted(n or "unnamed" for n in names))
            result.faults.append(f"the p-tap ring around the array is on {found}, not on {substrate_net}")
    return result
