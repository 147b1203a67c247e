"""Layout generators"""

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import design as designs

# Finger geometry of Magic's sky130_fd_pr__pfet_g5v0d10v5 generator at
# L = 0.5 um, in um from the guard ring's centre line (row origin).
FINGER_LENGTH = 0.5
PITCH = 0.79
STRIP0 = 0.67
RING_EXTRA_X = 1.34
RING_EXTRA_Y = 1.67
STRIP_Y0 = 0.655
PAD_Y0 = 0.86
PAD_Y1 = 1.09
PAD_HALF = 0.23
WELL_OUT = 0.475

# Floorplan in um
ROW_GAP = 0.95
STRAP_MARGIN = 0.2
STRAP_GAP = 0.6
TRUNK_WIDTH = 10.0
TRUNK_SPACE = 1.5
GATE_TRUNK_WIDTH = 1.0
PTAP_SPACE = 1.5
PTAP_HALF = 0.25
STUB_OUT = 2.5

# DC current density of the sky130_fd_sc_hd technology LEF, mA/um at Tj 90 C
DC_DENSITY = {"met2": 2.8, "met3": 6.8, "met4": 6.8}


class LayoutError(Exception):
    pass


def _um(value: float) -> str:
    grid = round(value / 0.005) * 0.005
    return f"{grid:.3f}um"


@dataclass
class Tcl:
    lines: list[str] = field(default_factory=list)

    def add(self, line: str) -> None:
        self.lines.append(line)

    def box(self, x0: float, y0: float, x1: float, y1: float) -> None:
        lo_x, hi_x = sorted((x0, x1))
        lo_y, hi_y = sorted((y0, y1))
        self.add(f"box {_um(lo_x)} {_um(lo_y)} {_um(hi_x)} {_um(hi_y)}")

    def paint(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")

    def port(self, name: str, layer: str, x0, y0, x1, y1, index: int) -> None:
        self.box(x0, y0, x1, y1)
        self.add(f"label {name} c {layer}")
        self.add(f"port make {index}")
        self.add("port class inout")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


@dataclass
class Row:
    """One guarded row of fingers; flip puts the gate contacts at the bottom."""

    x: float
    y: float
    fingers: int
    finger: float
    flip: bool

    @property
    def width(self) -> float:
        return self.fingers * PITCH + RING_EXTRA_X

    @property
    def height(self) -> float:
        return self.finger + RING_EXTRA_Y

    def ly(self, local: float) -> float:
        return self.y + (self.height - local if self.flip else local)

    def strip_x(self, k: int) -> float:
        return self.x + STRIP0 + PITCH * k

    def gate_x(self, k: int) -> float:
        return self.x + STRIP0 + PITCH * (k + 0.5)

    def straps(self) -> tuple[tuple[float, float], tuple[float, float]]:
        """Drain and source strap spans in local y."""
        low = STRIP_Y0 + STRAP_MARGIN
        high = STRIP_Y0 + self.finger - STRAP_MARGIN
        half = (high - low - STRAP_GAP) / 2
        return (low, low + half), (high - half, high)

    def pad_span(self) -> tuple[float, float]:
        return self.ly(self.finger + PAD_Y0), self.ly(self.finger + PAD_Y1)

    def outer(self) -> float:
        """Local y just outside the gate side of the well."""
        return self.height + WELL_OUT


def capacity(array: designs.PassArray) -> dict[str, float]:
    """DC current each supply path can carry, in mA."""
    row = Row(0.0, 0.0, array.fingers_per_row, array.finger, flip=False)
    drain, _ = row.straps()
    strap = drain[1] - drain[0]
    return {
        "trunk": TRUNK_WIDTH * DC_DENSITY["met4"],
        "strap": strap * (DC_DENSITY["met2"] + DC_DENSITY["met3"]),
    }


def _device(tcl: Tcl, row: Row, name: str, length: float) -> None:
    top, bottom = (0, 1) if row.flip else (1, 0)
    tcl.box(row.x, row.y, row.x, row.y)
    tcl.add(
        f"magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 {name} "
        f"w {row.finger:g} l {length:g} nf {row.fingers} m 1 guard 1 "
        f"topc {top} botc {bottom} full_metal 1"
    )


def _straps(tcl: Tcl, row: Row, left: float, right: float) -> None:
    """Drain strap to the left trunk, source strap to the right trunk, ring tie."""
    drain, source = row.straps()
    first, last = row.strip_x(0), row.strip_x(row.fingers)
    for (y0, y1), own, reach in ((drain, 0, left), (source, 1, right)):
        g0, g1 = sorted((row.ly(y0), row.ly(y1)))
        lo, hi = (reach, last + 0.2) if own == 0 else (first - 0.2, reach)
        tcl.paint("m2", lo, g0, hi, g1)
        tcl.paint("m3", lo, g0, hi, g1)
        for k in range(row.fingers + 1):
            x = row.strip_x(k)
            if k % 2 == own:
                tcl.paint("via1", x - 0.13, g0 + 0.1, x + 0.13, g1 - 0.1)
            else:
                tcl.paint("via2", x - 0.16, g0 + 0.1, x + 0.16, g1 - 0.1)

    y0, y1 = sorted((row.ly(source[0]), row.ly(source[1])))
    ring = row.x + row.width
    middle = (y0 + y1) / 2
    tcl.paint("m1", ring - 0.16, y0, ring + 0.16, y1)
    tcl.paint("mcon", ring - 0.085, y0 + 0.1, ring + 0.085, middle - 0.2)
    tcl.paint("via1", ring - 0.13, middle + 0.2, ring + 0.13, y1 - 0.1)


def _trunk_vias(tcl: Tcl, row: Row, vout: tuple, vin: tuple) -> None:
    drain, source = row.straps()
    for (y0, y1), (x0, x1) in ((drain, vout), (source, vin)):
        g0, g1 = sorted((row.ly(y0), row.ly(y1)))
        tcl.paint("via3", x0 + 0.2, g0 + 0.2, x1 - 0.2, g1 - 0.2)


def _ptap_ring(tcl: Tcl, x0: float, y0: float, x1: float, y1: float) -> None:
    sides = ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1))

    # Widen the tap first: the kit's 0.17 um ring gives HVI below its 0.6 um width.
    for a0, b0, a1, b1 in sides:
        tcl.paint("mvpsd", a0 - PTAP_HALF, b0 - PTAP_HALF, a1 + PTAP_HALF, b1 + PTAP_HALF)
    tcl.box(x0, y0, x1, y1)
    tcl.add("sky130::mvsubconn_guard_draw")

    # Metal 1 over the ring
    for a0, b0, a1, b1 in sides:
        tcl.paint("m1", a0 - 0.115, b0 - 0.115, a1 + 0.115, b1 + 0.115)
        if b0 == b1:
            tcl.paint("mcon", a0 + 0.3, b0 - 0.085, a1 - 0.3, b1 + 0.085)
        else:
            tcl.paint("mcon", a0 - 0.085, b0 + 0.3, a1 + 0.085, b1 - 0.3)


def hldo_pass(array: designs.PassArray) -> str:
    """Magic Tcl for hldo_pass: unit rows at top and bottom, MPA rows between."""
    if abs(array.length - FINGER_LENGTH) > 1e-9:
        raise LayoutError(
            f"the pass array's finger geometry is set for L = {FINGER_LENGTH} um, "
            f"not {array.length} um"
        )
    tcl = Tcl()
    tcl.add("drc off")
    tcl.add("snap internal")
    tcl.add("load hldo_pass -silent")

    # Row stack, bottom unit row flipped
    unit_row = array.units_per_row * array.unit_fingers
    counts = [unit_row] + array.mpa_rows + [unit_row]
    rows = []
    y = 0.0
    for index, fingers in enumerate(counts):
        row = Row(0.0, y, fingers, array.finger, flip=(index == 0))
        rows.append(row)
        y += row.height + ROW_GAP
    top = rows[-1].y + rows[-1].height
    right = max(row.width for row in rows)

    # Trunks
    vout = (-TRUNK_SPACE - TRUNK_WIDTH, -TRUNK_SPACE)
    vin = (right + TRUNK_SPACE, right + TRUNK_SPACE + TRUNK_WIDTH)
    gate = (vout[0] - TRUNK_SPACE - GATE_TRUNK_WIDTH, vout[0] - TRUNK_SPACE)

    # Devices, straps and trunk vias
    for index, row in enumerate(rows):
        _device(tcl, row, f"xrow{index}", array.length)
    for row in rows:
        _straps(tcl, row, vout[0], vin[1])
        _trunk_vias(tcl, row, vout, vin)
    bottom_edge = rows[0].y - WELL_OUT
    top_edge = top + WELL_OUT
    tcl.paint("m4", vout[0], bottom_edge, vout[1], top_edge)
    tcl.paint("m4", vin[0], bottom_edge, vin[1], top_edge)

    # MPA gate bars to the gate trunk
    for row in rows[1:-1]:
        y0, y1 = row.pad_span()
        tcl.paint("m1", gate[0], y0, row.gate_x(row.fingers - 1) + PAD_HALF, y1)
    mpa_top = rows[-2].pad_span()
    tcl.paint("m1", gate[0], rows[1].y, gate[1], max(mpa_top))

    # Unit gate bars and stubs, even units at the bottom
    ptap = (
        gate[0] - PTAP_SPACE,
        bottom_edge - PTAP_SPACE,
        vin[1] + PTAP_SPACE,
        top_edge + PTAP_SPACE,
    )
    stubs = []
    for unit in range(array.units):
        row = rows[0] if unit % 2 == 0 else rows[-1]
        slot = unit // 2
        k0 = slot * array.unit_fingers
        k1 = k0 + array.unit_fingers - 1
        y0, y1 = row.pad_span()
        tcl.paint("m1", row.gate_x(k0) - PAD_HALF, y0, row.gate_x(k1) + PAD_HALF, y1)
        centre = (row.gate_x(k0) + row.gate_x(k1)) / 2
        sign = -1 if row.flip else 1
        bar = y0 if sign > 0 else y1
        reach = row.ly(row.outer())
        tcl.paint("m1", centre - 0.2, bar, centre + 0.2, reach + sign * 0.6)
        tcl.paint("via1", centre - 0.15, reach + sign * 0.1, centre + 0.15, reach + sign * 0.5)
        end = (ptap[1] if sign < 0 else ptap[3]) + sign * STUB_OUT
        tcl.paint("m2", centre - 0.2, reach, centre + 0.2, end)
        stubs.append((unit, centre, end, sign))

    # Substrate ring on vss
    _ptap_ring(tcl, *ptap)

    # Ports, in the schematic's order; supply pins at mid-height to halve the trunks' drop
    index = 1
    middle = (bottom_edge + top_edge) / 2
    tcl.port("vin", "m4", vin[0], middle - 1.0, vin[1], middle + 1.0, index)
    index += 1
    tcl.port("vout", "m4", vout[0], middle - 1.0, vout[1], middle + 1.0, index)
    index += 1
    tcl.port("vss", "m1", ptap[0] - 0.115, ptap[3] - 0.115, ptap[0] + 10.0, ptap[3] + 0.115, index)
    index += 1
    tcl.port("ga", "m1", gate[0], rows[1].y, gate[1], rows[1].y + 2.0, index)
    for unit, centre, end, sign in stubs:
        index += 1
        tcl.port(f"g{unit}", "m2", centre - 0.2, end - sign * 1.0, centre + 0.2, end, index)

    tcl.add("select top cell")
    tcl.add("gds write $gds_out")
    tcl.add("quit -noprompt")
    return tcl.text()


def magic_rc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    rc = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"Magic start-up file not found: {rc}")
    return rc


def run_magic(script: Path, gds: Path, workdir: Path) -> None:
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    workdir.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    log = workdir / f"{script.stem}.log"
    wrapper = workdir / f"{script.stem}.run.tcl"
    wrapper.write_text(f"set gds_out {gds.resolve()}\nsource {script.resolve()}\n")
    if gds.exists():
        gds.unlink()
    with log.open("w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(wrapper.name)],
            cwd=workdir,
            stdout=handle,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            timeout=900,
        )
    text = log.read_text()
    if result.returncode != 0 or not gds.is_file():
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if line.startswith("Error"):
            raise LayoutError(f"magic reported '{line.strip()}' on {script}, see {log}")


GENERATORS = {"hldo_pass": (designs.pass_array, hldo_pass)}


def build(cell: str, design_path: Path, script_dir: Path, gds_dir: Path) -> Path:
    if cell not in GENERATORS:
        raise LayoutError(f"no layout generator for cell {cell}")
    section, generator = GENERATORS[cell]
    script = script_dir / f"{cell}.tcl"
    script_dir.mkdir(parents=True, exist_ok=True)
    script.write_text(generator(section(designs.load(design_path))))
    gds = gds_dir / f"{cell}.gds"
    run_magic(script, gds, script_dir)
    return gds
