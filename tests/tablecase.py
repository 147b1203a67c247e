"""Small tables with known contents"""

import numpy as np

from cuyrail import tables

AXES = {
    "length": np.array([0.5, 1.0, 2.0, 4.0]),
    "vgs": np.round(np.arange(0, 3.6001, 0.1), 4),
    "vds": np.array([0.05, 0.5, 1.0, 2.0, 3.6]),
    "vsb": np.array([0.0, 0.6, 1.2]),
}


def known(length, vgs, vds, vsb, scale=1.0) -> dict[str, np.ndarray]:
    """A smooth long-channel device whose every figure is known exactly.

    ID is a square-law-to-exponential blend, so gm/ID peaks in weak
    inversion and falls above it as in a real device.
    """
    slope, thermal_voltage = 1.4, 0.02585
    threshold = 0.8 + 0.2 * vsb
    beta = 2e-4 * scale / length
    x = (vgs - threshold) / (2 * slope * thermal_voltage)
    soft = np.log1p(np.exp(x))
    saturation = 1 + 0.05 * vds
    current = 2 * slope * beta * thermal_voltage**2 * soft**2 * saturation
    gm = 2 * beta * thermal_voltage * soft * (1 / (1 + np.exp(-x))) * saturation
    return {
        "id": current,
        "gm": gm,
        "gds": current * 0.05 / saturation,
        "gmb": 0.2 * gm,
        "vth": threshold + 0 * vgs,
        "cgg": 1e-14 * length + 1e-15 * vgs,
        "cgs": 7e-15 * length + 0 * vgs,
        "cgd": 2e-15 + 1e-16 * vds,
        "cdd": 3e-15 + 1e-16 * vds,
        "thermal": np.sqrt(4 * 1.38e-23 * 300 * gm),
        "flicker": np.sqrt(1e-24 * current**2 / length),
        "flicker_exponent": 0.9 + 0 * vgs,
    }


def arrays(scale=1.0) -> dict[str, np.ndarray]:
    grids = np.meshgrid(AXES["length"], AXES["vgs"], AXES["vds"], AXES["vsb"], indexing="ij")
    return known(*grids, scale=scale)


def info(device="nfet", corner="tt") -> dict:
    return {
        "generator": "cuyrail tables",
        "device": device,
        "corner": corner,
        "width_um": 10.0,
        "grid": {name: AXES[name].tolist() for name in tables.AXES},
        "missing": {"thermal": 0},
    }


def table(device="nfet", corner="tt", scale=1.0) -> tables.Table:
    return tables.Table(device, corner, info(device, corner), dict(AXES), arrays(scale))


def write(folder, device="nfet", corner="tt", scale=1.0):
    return tables.write(folder, info(device, corner), arrays(scale))
