"""Netlists from templates"""

from pathlib import Path

import jinja2

from . import design as designs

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


CELLS = {"hldo_pass": (designs.pass_array, hldo_pass_values)}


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
