"""Accuracy study of the device tables"""


import itertools
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import direct  # noqa: E402
from cuyrail import lookup, tables  # noqa: E402

SEED = 5
ON_GRID = (0.6, 1.0, 2.0, 4.0)
BETWEEN = (0.55, 0.7, 0.9, 1.5, 3.0, 6.0)
GATE = {"nfet": (1.2125, 1.6125, 2.5125), "pfet": (1.4125, 1.8125, 2.5125)}
DRAIN = (0.65, 1.35, 2.1, 3.3)
BULK = (0.0, 0.15, 0.45, 1.05)
FIGURES = ("id", "gm", "gds", "flicker", "thermal")


def points(count: int) -> list[tuple]:
    everything = [
        (device, corner, length, vgs, vds, vsb)
        for device in tables.DEVICES
        for corner in tables.CORNERS
        for vgs, vds, vsb in itertools.product(GATE[device], DRAIN, BULK)
        for length in ON_GRID + BETWEEN
    ]
    random.Random(SEED).shuffle(everything)
    return everything[:count]


def errors(item) -> tuple[str, dict[str, float]]:
    number, (device, corner, length, vgs, vds, vsb) = item
    simulated = direct.run(device, corner, length, vgs, vds, vsb, Path(f"build/accuracy/{number % 64}"))
    table = tables.load(device, corner)
    found = {}
    for name in FIGURES:
        try:
            value = lookup.value(table, name, length, vgs, vds, vsb)
        except tables.TableError:
            continue
        if name in ("flicker", "thermal"):
            found[name] = abs(20 * math.log10(value / simulated[name]))
        else:
            found[name] = abs(100 * (value / simulated[name] - 1))
    return ("on the grid's lengths" if length in ON_GRID else "between lengths"), found


def main() -> None:
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 800
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 8
    print(f"accuracy study: {count} points on {workers} workers, seed {SEED} (python3 tests/accuracy_study.py POINTS WORKERS)")
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(errors, enumerate(points(count))))

    # Print the spread for each group and figure
    for group in ("on the grid's lengths", "between lengths"):
        rows = [found for name, found in results if name == group]
        print(f"{group}: {len(rows)} points")
        for name in FIGURES:
            values = np.array([row[name] for row in rows if name in row])
            unit, bound = ("dB", 1.0) if name in ("flicker", "thermal") else ("%", 2.0)
            print(
                f"  {name:8s} median {np.median(values):.2f} {unit}, 90th percentile {np.percentile(values, 90):.2f} {unit}, "
                f"largest {values.max():.1f} {unit}, within {bound:g} {unit}: {int(np.sum(values <= bound))} of {len(values)}"
            )


if __name__ == "__main__":
    main()
