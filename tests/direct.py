"""Direct ngspice run of one device at one bias"""

import math
from pathlib import Path

from cuyrail import resim, spice, tables

STEP = 0.005
NOISE_HIGH = 1e10


def header(process: str, temp: float) -> str:
    """The kit's section for a process corner, included part by part.

    These are the same parameter lines and model files as the combined
    library's .lib section, but ngspice reads the whole library with all its
    sections for a .lib line, which takes about 4 s of every short run.
    """
    return resim.header(process, "typical", "typical", temp)


def run(device: str, corner: str, length: float, vgs: float, vds: float, vsb: float, workdir: Path) -> dict:
    """ID, gm and gds by DC differences and noise from the total output spectrum.

    This deck shares nothing with the sweep but the model: one device, tight
    tolerances, conductances from DC steps of the terminal voltages and
    noise from the whole output spectrum rather than the noise summary.
    """
    model = tables.DEVICES[device].model
    sign = tables.DEVICES[device].polarity
    process, temp = tables.CORNERS[corner]
    deck = [
        f"direct check of {model}",
        header(process, temp).rstrip("\n"),
        ".option reltol=1e-7 abstol=1e-16 vntol=1e-10",
        f"vg g 0 {sign * vgs:.6f}",
        f"vd d 0 {sign * vds:.6f}",
        f"vb b 0 {-sign * vsb:.6f}",
        "vin gate g dc 0 ac 1",
        "vsense drain d dc 0",
        f"x1 drain gate 0 b {model} w={tables.GRID.width:g} l={length:g} nf=1",
        "hout out 0 vsense 1",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]

    # Step each terminal voltage by half a step either way
    for name, source, base in (("id", None, None), ("gp", "vg", vgs + STEP / 2), ("gn", "vg", vgs - STEP / 2),
                               ("dp", "vd", vds + STEP / 2), ("dn", "vd", vds - STEP / 2)):
        if source:
            deck.append(f"alter {source} dc = {sign * base:.6f}")
        deck += ["op", f"let {name} = {-sign} * i(vsense)", f"print {name}"]
        if source:
            restore = vgs if source == "vg" else vds
            deck.append(f"alter {source} dc = {sign * restore:.6f}")

    deck += [
        "destroy all",
        "op",
        f"noise v(out) vin dec 1 1 {NOISE_HIGH:g}",
        "setplot noise1",
        "let low = onoise_spectrum[0]",
        "let mid = onoise_spectrum[1]",
        f"let high = onoise_spectrum[{round(math.log10(NOISE_HIGH))}]",
        "print low",
        "print mid",
        "print high",
        ".endc",
        ".end",
        "",
    ]
    values = spice.run("\n".join(deck), workdir)
    current, gate_up, gate_down, drain_up, drain_down, low, mid, high = spice.need(
        values, "id", "gp", "gn", "dp", "dn", "low", "mid", "high"
    )
    return {
        "id": current,
        "gm": (gate_up - gate_down) / STEP,
        "gds": (drain_up - drain_down) / STEP,
        "flicker": math.sqrt(low**2 - high**2),
        "thermal": high,
        "flicker_exponent": math.log10((low**2 - high**2) / (mid**2 - high**2)),
    }
