"""Pass array layout generator"""

import dataclasses

import klayout.db as db
import pytest

from cuyrail import design, layout

ARRAY = design.pass_array(design.load("design/hldo.toml"))


def test_rows_and_devices():
    tcl = layout.hldo_pass(ARRAY)
    devices = [line for line in tcl.splitlines() if line.startswith("magic::gencell")]
    assert len(devices) == len(ARRAY.mpa_rows) + 2
    assert sum(int(line.split(" nf ")[1].split()[0]) for line in devices) == (
        ARRAY.mpa_fingers + ARRAY.units * ARRAY.unit_fingers
    )


def test_every_port_labelled():
    tcl = layout.hldo_pass(ARRAY)
    labels = [line.split()[1] for line in tcl.splitlines() if line.startswith("label ")]
    assert labels == ["vin", "vout", "vss", "ga"] + [f"g{k}" for k in range(30)]


def test_metal_for_50_ma():
    capacity = layout.capacity(ARRAY)
    assert capacity["trunk"] >= 50
    # Units alternate between the two unit rows, so a row carries about half the load.
    assert capacity["strap"] >= 25 + 4


def test_other_length_refused():
    with pytest.raises(layout.LayoutError, match="L = 0.5"):
        layout.hldo_pass(dataclasses.replace(ARRAY, length=0.6))


def test_finger_geometry_matches_magic(tmp_path):
    """The strip and pad positions the generator assumes are where Magic draws them."""
    script = tmp_path / "finger.tcl"
    row = layout.Row(0.0, 0.0, 4, 10.0, flip=False)
    tcl = layout.Tcl()
    tcl.add("load finger -silent")
    layout._device(tcl, row, "xfinger", 0.5)
    tcl.add("select top cell")
    tcl.add("gds write $gds_out")
    tcl.add("quit -noprompt")
    script.write_text(tcl.text())
    gds = tmp_path / "finger.gds"
    layout.run_magic(script, gds, tmp_path)

    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    met1 = db.Region(top.begin_shapes_rec(drawn.layer(68, 20))).merged()
    boxes = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox().to_dtype(drawn.dbu) for p in met1.each()))
    strips = [b for b in boxes if b[3] - b[1] > 5]
    pads = [b for b in boxes if b[3] - b[1] < 1]
    assert [round((b[0] + b[2]) / 2, 3) for b in strips] == [round(row.strip_x(k), 3) for k in range(5)]
    assert all(b[1] == pytest.approx(layout.STRIP_Y0) for b in strips)
    assert [round((b[0] + b[2]) / 2, 3) for b in pads] == [round(row.gate_x(k), 3) for k in range(4)]
    assert all((b[1], b[3]) == pytest.approx(row.pad_span()) for b in pads)
    boundary = db.Region(top.begin_shapes_rec(drawn.layer(235, 4))).bbox().to_dtype(drawn.dbu)
    assert (boundary.width(), boundary.height()) == pytest.approx((row.width, row.height))
