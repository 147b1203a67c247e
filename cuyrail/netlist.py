"""Netlists from templates"""

from pathlib import Path

import jinja2

from . import design as designs
from . import model

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


def hldo_pass_values(array: designs.PassArray) -> dict:
    return {
        "length": f"{array.length:g}",
        "mpa_width": f"{array.mpa_width:g}",
        "mpa_fingers": array.mpa_fingers,
        "unit_width": f"{array.unit_width:g}",
        "unit_fingers": array.unit_fingers,
        "units": array.units,
    }


NFET = model.NFET
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_WIDTH = 0.42


def _size(device, fingers: int | None = None) -> str:
    """Instance parameters of a device drawn in fingers, or of the one narrow device."""
    if device.narrow:
        if device.narrow < MIN_WIDTH - 1e-9:
            raise designs.DesignError(f"a device of {device.narrow:g} um is below the {MIN_WIDTH:g} um minimum width")
        return f"w={device.narrow:g} l={device.length:g}"
    count = device.fingers if fingers is None else fingers
    return f"w={count * device.finger:g} l={device.length:g} nf={count}"


def hldo_ea_values(design: dict) -> dict:
    sizing = model.loop(design)
    device = sizing.devices
    values = {
        "n": NFET,
        "p": PFET,
        "mim": model.CAPACITOR,
        "bias_current": f"{sizing.bias_current * 1e6:g}",
        "input_half": _size(device["input"], device["input"].fingers // 2),
    }
    values.update({name: _size(part) for name, part in device.items()})
    values.update(drive_values(designs.drive(design), device["load"], device["bias"]))
    values.update({f"{name}_side": f"{side:g}" for name, side in sizing.capacitors.items()})
    return values


def drive_values(drive: designs.Drive, load, bias) -> dict:
    """The drive's sense devices are a share of the first stage's load at its length, so that they mirror its branches."""
    def size(width, length):
        return f"w={width:g} l={length:g}"

    sense = drive.sense_share * load.width
    if sense < MIN_WIDTH - 1e-9:
        raise designs.DesignError(f"the drive's sense devices of {sense:g} um are below the {MIN_WIDTH:g} um minimum width")
    return {
        "threshold": f"{drive.threshold:g}",
        "down_threshold": f"{drive.down_threshold:g}",
        "sense": size(sense, load.length),
        "sense_threshold": size(sense * drive.threshold, load.length),
        "mirror": size(drive.mirror_width, drive.mirror_length),
        "mirror_threshold": size(drive.mirror_width * drive.down_threshold, drive.mirror_length),
        "output": size(drive.output_width, drive.output_length),
        "output_up": size(drive.output_width * drive.up_ratio, drive.output_length),
        "down_diode": size(drive.down_output_width, drive.down_output_length),
        "output_down": size(drive.down_output_width * drive.down_ratio, drive.down_output_length),
        "hold_width": f"{drive.hold_width:g}",
        "bleeder": f"w={drive.bleeder_fingers * bias.finger:g} l={bias.length:g} nf={drive.bleeder_fingers}",
    }


def hldo_fb_values(design: dict) -> dict:
    sizing = model.loop(design)
    segments = sizing.r1_segments + sizing.r2_segments
    nodes = ["vout"] + [f"n{k}" for k in range(1, segments)] + ["vss"]
    nodes[sizing.r1_segments] = "vfb"
    return {
        "segments": segments,
        "nodes": nodes,
        "resistor": model.RESISTOR,
        "mim": model.CAPACITOR,
        "width": f"{sizing.divider_width:g}",
        "length": f"{sizing.segment_length:g}",
        "cm2_side": f"{sizing.capacitors['cm2']:g}",
    }


def hldo_cout_values(cout: designs.OutputCapacitor) -> dict:
    return {
        "n": NFET,
        "mim": model.CAPACITOR,
        "tiles": cout.tiles,
        "mos_width": f"{cout.mos_width:g}",
        "mos_length": f"{cout.mos_length:g}",
        "mos_fingers": cout.mos_fingers,
        "mim_side": f"{cout.mim_side:g}",
    }


def hldo_stc_values(stc: designs.SpikeConverter) -> dict:
    def units(count: int) -> str:
        size = f"w={count * stc.unit_width:g} l={stc.unit_length:g}"
        return size + (f" nf={count}" if count > 1 else "")

    def size(width: float, length: float) -> str:
        return f"w={width:g} l={length:g}"

    values = {
        "n": NFET,
        "p": PFET,
        "mim": model.CAPACITOR,
        "resistor": model.RESISTOR,
        "capacitor_side": f"{stc.capacitor_side:g}",
        "unit": units(1),
        "damping": size(stc.damping_width, stc.damping_length),
        "gate_n": size(stc.gate_nfet_width, stc.gate_length),
        "gate_p": size(stc.gate_pfet_width, stc.gate_length),
        "booster_n": size(stc.booster_nfet_width, stc.booster_length),
        "booster_p": size(stc.booster_pfet_width, stc.booster_length),
        "stage_n": size(stc.stage_nfet_width, stc.stage_length),
        "stage_p": size(stc.stage_pfet_width, stc.stage_length),
        "clamp_n": size(stc.clamp_nfet_width, stc.clamp_length),
        "clamp_p": size(stc.clamp_pfet_width, stc.clamp_length),
    }
    for name in ("sense", "hold", "fire", "boost"):
        values[f"{name}_n"] = values[f"{name}_p"] = units(getattr(stc, f"{name}_units"))
    return values


def hldo_values(array: designs.PassArray) -> dict:
    return {"units": array.units, "open": False}


def hldo_open_values(array: designs.PassArray) -> dict:
    return {"units": array.units}


def _whole(design: dict) -> dict:
    return design


CELLS = {
    "hldo_pass": (designs.pass_array, hldo_pass_values),
    "hldo_ea": (_whole, hldo_ea_values),
    "hldo_fb": (_whole, hldo_fb_values),
    "hldo_cout": (designs.output_capacitor, hldo_cout_values),
    "hldo_stc": (designs.spike_converter, hldo_stc_values),
    "hldo": (designs.pass_array, hldo_values),
    "hldo_open": (designs.pass_array, hldo_open_values),
}


def render(cell: str, design: dict, templates: Path = TEMPLATES) -> str:
    if cell not in CELLS:
        raise designs.DesignError(f"no netlist template for cell {cell}")
    section, values = CELLS[cell]
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(templates),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(**values(section(design)))


def write(cell: str, design_path: Path, out_dir: Path) -> Path:
    text = render(cell, designs.load(design_path))
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.write_text(text)
    return target
