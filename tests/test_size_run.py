"""Sizing runs in ngspice"""

import copy
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cuyrail import design, model, resim, size

ROOT = model.ROOT
SPEC = ROOT / "specs/hldo.toml"
HAND = ROOT / "tests/cases/model/hand_sizing.toml"
DESIGN = ROOT / "design/hldo.toml"
FAULT = ROOT / "tests/faults/model_margin.patch"

# The command's runs search, refine and re-simulate one candidate at tt only, because the full search takes
# far too long for every test run. It is run by hand with make size.
REDUCED = ("--candidates", "1", "--refine-evaluations", "4", "--corner", "tt", "--jobs", "1")


def small(spec, **changes):
    """A search of a few trials at tt only."""
    return dataclasses.replace(spec, **{"trials": 3, "candidates": 1, "refine_evaluations": 0, "corners": ("tt",), **changes})


# Search

def test_seeded_search_is_reproducible(tmp_path):
    spec = small(size.load_spec(SPEC), trials=4)
    base = design.load(spec.base)
    runs = []
    for number in range(2):
        evaluations = size.search(spec, base, size.Counter(), tmp_path / f"run{number}")
        runs.append([(item.values, round(item.cost, 6), sorted(item.misses)) for item in evaluations])
    print(f"size: {len(runs[0])} trials, the same in both runs: {runs[0] == runs[1]}")
    assert runs[0] == runs[1]
    assert len({str(values) for values, _, _ in runs[0]}) == len(runs[0])


def test_a_noise_row_that_cannot_be_met(tmp_path):
    # Copy the locked limits with the noise row at 1 uVrms
    text = (ROOT / "signoff/hldo.limits.toml").read_text()
    changed, count = re.subn(r'(name = "noise"\nfigure = "noise.vn_uvrms"\nmax = )\d+', r"\g<1>1", text)
    assert count == 1
    (tmp_path / "limits.toml").write_text(changed)
    spec_text = SPEC.read_text().replace('limits = "../signoff/hldo.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
    spec_text = spec_text.replace('base = "../design/hldo.toml"', f'base = "{ROOT / "design/hldo.toml"}"')
    spec_text = spec_text.replace('config = "../signoff/hldo.toml"', f'config = "{ROOT / "signoff/hldo.toml"}"')
    (tmp_path / "spec.toml").write_text(spec_text)
    spec = small(size.load_spec(tmp_path / "spec.toml"))
    assert spec.noise.limit == pytest.approx(1e-6, rel=1e-12, abs=0)
    with pytest.raises(size.SizeError, match="no candidate met the specification on the model; rows that no candidate met: .*noise") as caught:
        size.size(spec, tmp_path / "work")
    print(f"size: {caught.value}")


# Model against ngspice at one point

@pytest.fixture(scope="module")
def hand_resim(tmp_path_factory):
    # The hand sizing has no output capacitor, drive or bleeder, so it takes the committed design's
    data = design.load(HAND)
    assert "cout" not in data and "drive" not in data["ea"]
    committed = design.load(DESIGN)
    data["cout"] = copy.deepcopy(committed["cout"])
    for table in ("drive", "bleeder"):
        data["ea"][table] = copy.deepcopy(committed["ea"][table])
    bench = resim.Bench((0.0,), 10e-3, (0.0,))
    return data, resim.run(data, ["tt"], bench, tmp_path_factory.mktemp("resim"))["tt"]


def test_resimulation_agrees_with_the_model(hand_resim):
    data, found = hand_resim
    point = model.operating_point(data, "tt", 0.0, units=False)
    crossing = model.crossing(point.elements, model.probe_gain)
    a_dc = 20 * math.log10(model.dc_gain(point.elements))
    simulated = found.loop[0.0]
    print(f"size: zero load at tt: A_DC {a_dc:.2f} against {simulated.a_dc_db:.2f} dB, UGF {crossing.ugf:.4g} against "
          f"{simulated.ugf:.4g} Hz, margin {crossing.phase_margin:.1f} against {simulated.phase_margin:.1f} deg")

    # At zero load the loop's poles sit low, where the model's elements hold
    assert abs(a_dc - simulated.a_dc_db) < 1.0
    assert crossing.ugf == pytest.approx(simulated.ugf, rel=0.1, abs=0)
    assert abs(crossing.phase_margin - simulated.phase_margin) < 5.0

    # The model's noise runs high, so the tolerance is a ratio of 1.5 either way
    noisy = model.operating_point(data, "tt", 10e-3, units=False)
    frequency = model.noise_frequencies(50)
    predicted = model.integrated(frequency, sum(model.output_noise(noisy.elements, list(noisy.sources), frequency).values()))
    print(f"size: noise at tt and 10 mA: {predicted * 1e6:.1f} against {found.noise * 1e6:.1f} uVrms")
    assert 1 / 1.5 < predicted / found.noise < 1.5


def test_resimulated_amplifier_current_by_hand(hand_resim):
    data, found = hand_resim
    point = model.operating_point(data, "tt", 0.0, units=False)

    # Tail, second stage, buffer and follower sinks from the mirrors; the bench's reference is not in it
    expected = size.supply(point) - point.biases["bias"].current
    print(f"size: amplifier current at tt {found.ea_current * 1e6:.2f} uA, the model's mirrors {expected * 1e6:.2f} uA")
    assert found.ea_current == pytest.approx(expected, rel=0.1, abs=0)


# Runs of the command

def copy_project(target: Path) -> Path:
    for folder in ("cuyrail", "templates", "specs", "design", "benches"):
        shutil.copytree(ROOT / folder, target / folder)
    (target / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, target / "signoff")
    (target / "tables").symlink_to(ROOT / "tables")
    return target


@dataclasses.dataclass
class Command:
    """A run of cuyrail size in the background, its output going to files."""

    process: subprocess.Popen
    folder: Path

    def result(self, timeout: float = 1800) -> subprocess.CompletedProcess:
        try:
            status = self.process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
            raise
        return subprocess.CompletedProcess(self.process.args, status, (self.folder / "stdout.txt").read_text(),
                                           (self.folder / "stderr.txt").read_text())


def start(arguments: list[str], folder: Path, cwd: Path, environment: dict | None = None) -> Command:
    folder.mkdir(parents=True)
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        process = subprocess.Popen([sys.executable, "-m", "cuyrail", "size", *arguments], cwd=cwd, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
    return Command(process, folder)


@dataclasses.dataclass
class Runs:
    planted: Command
    planted_design: Path
    planted_before: str
    committed: Command
    committed_before: bytes
    committed_out: Path


@pytest.fixture(scope="module")
def command_runs(tmp_path_factory):
    """The planted fault's run and the committed specification's run.

    Each searches and re-simulates at one corner on one core, so the two are
    started together rather than one after the other.
    """
    folder = tmp_path_factory.mktemp("size")

    # A copy of the project with the planted fault
    project = copy_project(folder / "copy")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    planted_before = (project / "design/hldo.toml").read_text()
    environment = {**os.environ, "PYTHONPATH": str(project)}
    print(f"size: starting the planted fault's run, 6 trials with seed 3, {' '.join(REDUCED)}")
    planted = start(["specs/hldo.toml", "--trials", "6", "--seed", "3", *REDUCED], folder / "planted", project, environment)

    # The project itself
    committed_before = DESIGN.read_bytes()
    out = folder / "hldo.toml"
    print(f"size: starting the committed specification's run, 13 trials, {' '.join(REDUCED)}")
    committed = start(["specs/hldo.toml", "--trials", "13", *REDUCED, "--work", str(folder / "work"), "--out", str(out)],
                      folder / "committed", ROOT)

    yield Runs(planted, project / "design/hldo.toml", planted_before, committed, committed_before, out)

    # Stop a run that no test waited for
    for command in (planted, committed):
        if command.process.poll() is None:
            command.process.kill()
            command.process.wait()


# A planted model error never passes

def test_planted_model_error_is_caught_by_ngspice(command_runs):
    result = command_runs.planted.result(timeout=900)
    print(result.stdout[-1500:])
    print(result.stderr[-1500:])
    assert result.returncode == 2
    assert "no candidate passed the re-simulation in ngspice" in result.stderr
    assert "passes the re-simulation" not in result.stdout
    assert command_runs.planted_design.read_text() == command_runs.planted_before


# The committed specification in the project itself

UNMET = "no candidate passed the re-simulation in ngspice; rows that no candidate met: "


def test_size_on_the_committed_specification_names_the_unmet_rows(command_runs):
    result = command_runs.committed.result()
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    assert result.returncode == 2
    lines = [line for line in result.stderr.splitlines() if UNMET in line]
    assert len(lines) == 1
    rows = lines[0].split(UNMET, 1)[1].split(", ")
    print(f"size: rows that no candidate met: {rows}")

    # Every sizing so far misses the line step, and with one candidate the rows named are exactly its misses
    assert "line_step" in rows
    candidate = [line for line in result.stderr.splitlines() if line.strip().startswith("candidate 1: ")]
    assert len(candidate) == 1
    missed = {miss.split(" at ")[0] for miss in candidate[0].split("candidate 1: ", 1)[1].split("; ")}
    assert missed == set(rows)
    assert "passes the re-simulation" not in result.stdout
    assert DESIGN.read_bytes() == command_runs.committed_before
    assert not command_runs.committed_out.exists()
