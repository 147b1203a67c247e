"""Fast path undershoot in ngspice"""

import dataclasses
import time as clock
from pathlib import Path

import numpy as np
import pytest

from cuyrail import design as designs
from cuyrail import fastpath, model, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/hldo.toml"
LATENCY = Path(__file__).parent / "cases/fastpath/latency.toml"
SETTING = {"step_ma": [9.0, 12.0], "period_ns": [1.2, 1.3], "threshold_mv_ns": [8.0, 10.0], "clock_ns": [4.0, 8.0],
           "cout_pf": 150.0, "counter_bits": 6, "reversals": 3, "fine_after_reversals": 1, "cut_level_ma": 0.1,
           "residual_ma": 1.0}
END = 80e-9
MAX_STEP = 5e-12
AGREEMENT = 0.02
TOLERANCE = 1e-9


# Run the model

@dataclasses.dataclass
class Run:
    outcome: fastpath.Outcome
    trace: fastpath.Trace
    vout: float


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    print("running the model's undershoot case at tt")
    data = designs.load(DESIGN)
    chosen = fastpath.setting({"fastpath": SETTING})
    corner = model.corners()["tt"]
    detector = fastpath.detectors(LATENCY)["tt"]
    inputs = fastpath.Inputs(data, corner, detector, fastpath.drive_curves()["tt"],
                             work=tmp_path_factory.mktemp("model"))
    case = dataclasses.replace(fastpath.cases()["undershoot"], end=END)
    outcome, trace = fastpath.simulate(case, inputs, chosen, "slow")
    return Run(outcome, trace, model.loop(data).vout)


# Build the deck and read the figure

def corners(times: np.ndarray, values: np.ndarray, tolerance: float = TOLERANCE) -> list[int]:
    """Points to keep so that straight lines between them stay within tolerance of every point."""
    kept = [0]
    for k in range(1, len(times) - 1):
        start = kept[-1]
        span = slice(start + 1, k + 1)
        line = np.interp(times[span], (times[start], times[k + 1]), (values[start], values[k + 1]))
        if np.max(np.abs(values[span] - line)) > tolerance:
            kept.append(k)
    kept.append(len(times) - 1)
    return kept


def pwl(name: str, source: str, sink: str, times: np.ndarray, values: np.ndarray) -> str:
    keep = corners(times, values)
    points = "\n".join(f"+ {times[k]:.9e} {values[k]:.9e}" for k in keep)
    return f"{name} {source} {sink} pwl(\n{points})"


def deck(run: Run, capacitance: float, measure: bool = True) -> str:
    """One node with the model's capacitance and its currents as ideal sources."""
    trace = run.trace

    # The trace stamps a step's currents with the step's end, so move them back by one step
    times = np.concatenate(([0.0], np.asarray(trace.time[:-1]), [trace.time[-1]]))
    currents = {name: np.asarray(getattr(trace, name)) for name in ("mpa", "units", "load")}
    currents = {name: np.concatenate((values, values[-1:])) for name, values in currents.items()}
    rest = currents["mpa"][0] - currents["load"][0] - currents["units"][0]

    # Write the deck
    lines = [
        "* fast path undershoot from the model's currents",
        f"cout vout 0 {capacitance:.9e} ic={run.vout:.9f}",
        pwl("iload", "vout", "0", times, currents["load"]),
        pwl("impa", "0", "vout", times, currents["mpa"]),
        pwl("iunits", "0", "vout", times, currents["units"]),
        f"irest vout 0 dc {rest:.9e}",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP:g} {END:g} 0 {MAX_STEP:g} uic",
    ]

    # Measure the lowest VOUT
    if measure:
        lines += ["meas tran vmin min v(vout)", "print vmin"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def undershoot(values: dict[str, float], reference: float) -> float:
    (lowest,) = spice.need(values, "vmin")
    return reference - lowest


def agrees(figure: float, expected: float) -> bool:
    return abs(figure - expected) <= AGREEMENT * abs(expected)


def simulated(run: Run, capacitance: float, folder: Path) -> float:
    start = clock.time()
    found = undershoot(spice.run(deck(run, capacitance), folder), run.vout)
    print(f"ngspice took {clock.time() - start:.2f} s in {folder.name}")
    return found


# Compare the figures

def test_undershoot_agrees_with_ngspice(run, tmp_path):
    assert run.outcome.undershoot == pytest.approx(run.vout - min(run.trace.vout), abs=1e-12)
    print(f"model capacitance at VOUT {run.outcome.capacitance * 1e12:.2f} pF")
    model_figure = run.outcome.undershoot
    spice_figure = simulated(run, run.outcome.capacitance, tmp_path / "full")
    difference = (spice_figure - model_figure) / model_figure
    print(f"undershoot: model {model_figure * 1e3:.3f} mV, ngspice {spice_figure * 1e3:.3f} mV, "
          f"difference {difference * 100:+.2f} %")
    assert agrees(spice_figure, model_figure)


def test_halved_capacitance_misses(run, tmp_path):
    print("halving the capacitance at VOUT")
    figure = simulated(run, 0.5 * run.outcome.capacitance, tmp_path / "halved")
    print(f"undershoot with half the capacitance {figure * 1e3:.3f} mV")
    assert not agrees(figure, run.outcome.undershoot)


def test_missing_figure_fails(run, tmp_path):
    print("garbled and missing vmin")
    for text in ("", "vmin = \n", "vmin = 1.2.3\n", "vmax = 1.7\n"):
        with pytest.raises(spice.SpiceError):
            undershoot(spice.values(text), run.vout)

    print("deck without its measurement")
    with pytest.raises(spice.SpiceError, match="printed no vmin"):
        undershoot(spice.run(deck(run, run.outcome.capacitance, measure=False), tmp_path / "bare"), run.vout)
