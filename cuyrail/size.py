"""Sizing search of the proportional loop"""

import copy
import math
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


from . import design as designs
from . import model, resim, tables

ROOT = model.ROOT


class SizeError(Exception):
    pass


# Specification

@dataclass(frozen=True)
class Row:
    """A row of the specification that the search holds the sizing to."""

    name: str
    limit: float
    sense: str
    loads: tuple[float, ...] = ()
    figure: str = ""

    def misses(self, value: float) -> bool:
        return not (value >= self.limit if self.sense == "min" else value <= self.limit)


@dataclass(frozen=True)
class Spec:
    path: Path
    limits: Path
    base: Path
    corners: tuple[str, ...]
    phase_margin: tuple[Row, ...]
    noise: Row
    noise_load: float
    vout_low: float
    vout_high: float
    dropout: float
    ea_current: float
    cm2_ratio: float
    headroom_vin: float
    headroom_loads: tuple[float, ...]
    transients: tuple[Row, ...]
    seed: int
    trials: int
    candidates: int
    refine_evaluations: int
    model_margin: float
    current_weight: float
    ranges: dict
    jobs: int = 1


def _table(data: dict, name: str, where: str) -> dict:
    value = data.get(name)
    if not isinstance(value, dict):
        raise SizeError(f"{where} has no [{name}] table")
    return value


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def _whole(table: dict, key: str, where: str, low: int = 1) -> int:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < low:
        raise SizeError(f"{where}: {key} must be a whole number of at least {low}, got {value!r}")
    return value


def _milliamperes(table: dict, key: str, where: str) -> tuple[float, ...]:
    value = table.get(key)
    if (not isinstance(value, list) or not value
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) or item < 0 for item in value)):
        raise SizeError(f"{where}: {key} must be a list of load currents in mA, got {value!r}")
    return tuple(item * 1e-3 for item in value)


def _limit_row(rows: dict, name: str, limits: Path) -> dict:
    if name not in rows:
        raise SizeError(f"{limits} has no row {name!r}")
    return rows[name]


def _bound(row: dict, name: str, sense: str, limits: Path) -> float:
    if sense not in row:
        raise SizeError(f"row {name!r} of {limits} has no {sense} limit")
    return float(row[sense])


def _loads(row: dict) -> tuple[float, ...]:
    at = row.get("at", {}).get("iload")
    if at is None:
        return ()
    return tuple(float(value) for value in (at if isinstance(at, list) else [at]))


VARIABLES = {
    "input_halves": "whole", "input_length_um": "choice",
    "load_fingers": "whole", "load_length_um": "choice",
    "tail_fingers": "whole", "bias_length_um": "choice",
    "second_fingers": "whole",
    "second_load_fingers": "whole", "second_load_length_um": "choice",
    "buffer_fingers": "whole", "buffer_sink_fingers": "whole",
    "buffer_follower_fingers": "whole", "buffer_follower_length_um": "choice",
    "follower_fingers": "whole", "follower_length_um": "choice", "follower_bias_fingers": "whole",
    "cm1_side_um": "range", "cm2_side_um": "range", "cm3_side_um": "range",
}


def _ranges(data: dict, where: str) -> dict:
    table = _table(data, "ranges", where)
    result = {}
    for name, kind in VARIABLES.items():
        value = table.get(name)
        here = f"{where} [ranges] {name}"
        if not isinstance(value, list) or not value or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
            raise SizeError(f"{here} must be a list of numbers")
        if kind in ("whole", "range"):
            if len(value) != 2 or value[0] > value[1] or value[0] <= 0:
                raise SizeError(f"{here} must be [low, high] with 0 < low <= high")
            if kind == "whole" and any(not isinstance(item, int) for item in value):
                raise SizeError(f"{here} must hold whole numbers")
        if kind == "choice" and any(item < 0.5 for item in value):
            raise SizeError(f"{here} holds a length below the 0.5 um minimum")
        result[name] = tuple(value)
    unknown = set(table) - set(VARIABLES)
    if unknown:
        raise SizeError(f"{where} [ranges] has unknown variables: {', '.join(sorted(unknown))}")
    return result


def load_spec(path: str | Path) -> Spec:
    """A regulator specification for the search, with its limits read from the locked file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizeError(f"cannot read specification {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} is not valid TOML: {error}") from error
    where = str(path)
    for key in ("limits", "base", "config"):
        if not isinstance(data.get(key), str):
            raise SizeError(f"{where} must name the {key} file")
    limits = (path.parent / data["limits"]).resolve()
    base = (path.parent / data["base"]).resolve()
    config = (path.parent / data["config"]).resolve()
    try:
        locked = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"cannot read the limits {limits}: {error}") from error
    try:
        own = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"cannot read the sign-off configuration {config}: {error}") from error

    # The locked rows and the project's own rows of the sign-off configuration
    rows = {}
    for row in locked.get("spec", []) + own.get("spec", []):
        if isinstance(row, dict):
            if row.get("name") in rows:
                raise SizeError(f"row {row.get('name')!r} is given twice, in {limits} and {config}")
            rows[row.get("name")] = row
    corners = tuple(entry.get("name") for entry in locked.get("corner", []) if isinstance(entry, dict))
    if not corners:
        raise SizeError(f"{limits} names no corner")

    names = _table(data, "rows", where)
    margins = []
    for name in names.get("phase_margin", []):
        row = _limit_row(rows, name, limits)
        loads = _loads(row)
        if not loads:
            raise SizeError(f"row {name!r} of {limits} gives no load")
        margins.append(Row(name, _bound(row, name, "min", limits), "min", loads))
    if not margins:
        raise SizeError(f"{where} [rows] names no phase_margin row")
    noise_name = names.get("noise")
    noise_row = _limit_row(rows, noise_name, limits)
    references = {}
    for key, sense in (("vout_low", "min"), ("vout_high", "max"), ("dropout", "max")):
        name = names.get(key)
        references[key] = _bound(_limit_row(rows, name, limits), name, sense, limits)

    transients = []
    for name in names.get("transients", []):
        row = _limit_row(rows, name, limits)
        figure = row.get("figure", "")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise SizeError(f"row {name!r} has no figure of the form BENCH.NAME")
        bench_name = figure.split(".")[0]
        if bench_name not in resim.TRANSIENTS:
            raise SizeError(f"row {name!r} needs bench {bench_name!r}, which the re-simulation does not run")
        sense = "min" if "min" in row else "max"
        transients.append(Row(name, _bound(row, name, sense, limits), sense, figure=figure))

    budget = _table(data, "budget", where)
    search = _table(data, "search", where)
    return Spec(
        path=path,
        limits=limits,
        base=base,
        corners=corners,
        phase_margin=tuple(margins),
        noise=Row(noise_name, _bound(noise_row, noise_name, "max", limits) * 1e-6, "max"),
        noise_load=_number(budget, "noise_load_ma", where) * 1e-3,
        vout_low=references["vout_low"],
        vout_high=references["vout_high"],
        dropout=references["dropout"] * 1e-3,
        ea_current=_number(budget, "ea_current_ua", where) * 1e-6,
        cm2_ratio=_number(budget, "cm2_over_ci1", where),
        headroom_vin=_number(budget, "headroom_vin_v", where),
        headroom_loads=_milliamperes(budget, "headroom_loads_ma", where),
        transients=tuple(transients),
        seed=_whole(search, "seed", where, 0),
        trials=_whole(search, "trials", where),
        candidates=_whole(search, "candidates", where),
        refine_evaluations=_whole(search, "refine_evaluations", where, 0),
        model_margin=_number(search, "model_margin_deg", where),
        current_weight=_number(search, "current_weight_um2_per_ua", where),
        ranges=_ranges(data, where),
    )


# A candidate sizing

def sizing(base: dict, values: dict) -> dict:
    """The design file's tables with the searched values put in."""
    data = copy.deepcopy(base)
    ea = data.setdefault("ea", {})
    ea["bias"]["length_um"] = values["bias_length_um"]
    ea["tail"] = {"fingers": values["tail_fingers"]}
    ea["input"] = {"fingers": 2 * values["input_halves"], "length_um": values["input_length_um"]}
    ea["load"] = {"fingers": values["load_fingers"], "length_um": values["load_length_um"]}
    ea["second"] = {"fingers": values["second_fingers"]}
    ea["second_load"] = {"fingers": values["second_load_fingers"], "length_um": values["second_load_length_um"]}
    ea["buffer"] = {"fingers": values["buffer_fingers"]}
    ea["buffer_sink"] = {"fingers": values["buffer_sink_fingers"]}
    ea["buffer_follower"] = {"fingers": values["buffer_follower_fingers"], "length_um": values["buffer_follower_length_um"]}
    ea["follower"] = {"fingers": values["follower_fingers"], "length_um": values["follower_length_um"]}
    ea["follower_bias"] = {"fingers": values["follower_bias_fingers"]}
    data["compensation"] = {name: round(float(values[name]), 3) for name in ("cm1_side_um", "cm2_side_um", "cm3_side_um")}
    return data


def area(data: dict) -> float:
    """Gate area of the amplifier and plate area of the compensation capacitors, um2."""
    devices = model.loop(data).devices
    count = {"input": 3, "load": 2, "second": 2, "second_load": 2}
    gates = sum(part.width * part.length * count.get(name, 1) for name, part in devices.items())
    plates = sum(side**2 for side in data["compensation"].values())
    return gates + plates


def supply(point: model.Point) -> float:
    """The amplifier's current from VIN at an operating point, A; the bench's reference and the drive's sense mirrors are counted too."""
    bias = point.biases
    return (bias["bias"].current + bias["tail"].current + 2 * bias["second"].current + bias["pullup"].current
            + bias["buffer_sink"].current + bias["follower_bias"].current + point.drive_current)


# Evaluation on the model

@dataclass
class Evaluation:
    values: dict
    data: dict
    cost: float = math.inf
    area: float = math.inf
    current: float = math.inf
    figures: dict = field(default_factory=dict)
    misses: dict = field(default_factory=dict)

    @property
    def feasible(self) -> bool:
        return not self.misses


class Counter:
    def __init__(self):
        self.model = 0
        self.spice = 0


def evaluate(spec: Spec, base: dict, values: dict, counter: Counter, work: Path) -> Evaluation:
    """Every row of the search on the equation model, at every corner, with the array off."""
    data = sizing(base, values)
    result = Evaluation(values, data)
    try:
        result.area = area(data)
        currents = []
        for corner in spec.corners:
            for row in spec.phase_margin:
                for load in row.loads:
                    point = model.operating_point(data, corner, load, limits=spec.limits, work=work, units=False)
                    counter.model += 1
                    found = model.crossing(point.elements, model.probe_gain).phase_margin
                    result.figures[(corner, row.name, load)] = found
                    target = row.limit + spec.model_margin
                    if found < target:
                        result.misses[row.name] = max(result.misses.get(row.name, 0.0), (target - found) / 10)
                    if load == 0.0:
                        currents.append(supply(point))
            point = model.operating_point(data, corner, spec.noise_load, limits=spec.limits, work=work, units=False)
            counter.model += 1
            frequency = model.noise_frequencies(50)
            noise = model.integrated(frequency, sum(model.output_noise(point.elements, list(point.sources), frequency).values()))
            result.figures[(corner, spec.noise.name, spec.noise_load)] = noise
            if noise > spec.noise.limit:
                result.misses[spec.noise.name] = max(result.misses.get(spec.noise.name, 0.0), noise / spec.noise.limit - 1)
            ratio = point.elements.cm2 / model.ci1_miller(point.elements)
            if ratio < spec.cm2_ratio:
                result.misses["Cm2 over Ci1"] = max(result.misses.get("Cm2 over Ci1", 0.0), spec.cm2_ratio / ratio - 1)
            offset = model.systematic_offset(point)
            if offset > model.OFFSET_LIMIT:
                result.misses["systematic offset"] = max(result.misses.get("systematic offset", 0.0), offset / model.OFFSET_LIMIT - 1)
        result.current = max(currents) if currents else supply(point)
        if result.current > spec.ea_current:
            result.misses["amplifier current"] = result.current / spec.ea_current - 1
        result.cost = result.area + spec.current_weight * result.current * 1e6
    except (model.ModelError, designs.DesignError, tables.TableError) as error:
        result.misses["model"] = 10.0
        result.figures["error"] = str(error)
    return result


PENALTY = 1e6


def score(evaluation: Evaluation) -> float:
    """Cost for a sizing that meets every row; any miss scores above every such cost."""
    cost = evaluation.cost if math.isfinite(evaluation.cost) else PENALTY
    return cost + PENALTY * (len(evaluation.misses) + sum(evaluation.misses.values()))


# Search

def _suggest(trial, spec: Spec) -> dict:
    values = {}
    for name, kind in VARIABLES.items():
        bounds = spec.ranges[name]
        if kind == "whole":
            values[name] = trial.suggest_int(name, bounds[0], bounds[1])
        elif kind == "choice":
            values[name] = trial.suggest_categorical(name, list(bounds))
        else:
            values[name] = trial.suggest_float(name, bounds[0], bounds[1])
    return values


def search(spec: Spec, base: dict, counter: Counter, work: Path, say=print) -> list[Evaluation]:
    """Seeded Optuna trials over the model; every evaluation, in trial order."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=spec.seed, n_startup_trials=min(10, spec.trials))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    evaluations = []
    for number in range(spec.trials):
        trial = study.ask()
        evaluation = evaluate(spec, base, _suggest(trial, spec), counter, work)
        study.tell(trial, score(evaluation))
        evaluations.append(evaluation)
        state = "meets every row" if evaluation.feasible else "misses " + ", ".join(sorted(evaluation.misses))
        say(f"size: trial {number + 1}/{spec.trials}: area {evaluation.area:.0f} um2, "
            f"current {evaluation.current * 1e6:.1f} uA, {state}")
    return evaluations


def refine(spec: Spec, base: dict, start: Evaluation, counter: Counter, work: Path) -> Evaluation:
    """Nelder-Mead over the three capacitor sides from a candidate, its whole numbers fixed."""
    import scipy.optimize

    names = ("cm1_side_um", "cm2_side_um", "cm3_side_um")
    best = [start]

    def cost(vector):
        values = dict(start.values)
        for name, side in zip(names, vector):
            low, high = spec.ranges[name]
            values[name] = float(min(max(side, low), high))
        evaluation = evaluate(spec, base, values, counter, work)
        if evaluation.feasible and evaluation.cost < best[0].cost:
            best[0] = evaluation
        return score(evaluation)

    if spec.refine_evaluations:
        scipy.optimize.minimize(cost, [start.values[name] for name in names], method="Nelder-Mead",
                                options={"maxfev": spec.refine_evaluations, "xatol": 0.5, "fatol": 1.0})
    return best[0]


def unmet(evaluations: list[Evaluation]) -> list[str]:
    """Rows that no evaluation met; one that the model could not evaluate met none."""
    rows = set()
    for evaluation in evaluations:
        rows |= set(evaluation.misses)
    evaluated = [evaluation for evaluation in evaluations if "model" not in evaluation.misses]
    if not evaluated:
        return ["model"] if evaluations else []
    rows.discard("model")
    return sorted(row for row in rows if all(row in evaluation.misses for evaluation in evaluated))


# Re-simulation

@dataclass(frozen=True)
class Miss:
    row: str
    text: str


def judge(spec: Spec, figures: dict[str, resim.Figures]) -> list[Miss]:
    """Every row that the re-simulation misses, with the figure in words."""
    misses = []
    for corner, found in figures.items():
        for row in spec.phase_margin:
            for load in row.loads:
                margin = found.loop[load].phase_margin
                if margin < row.limit:
                    misses.append(Miss(row.name, f"{row.name} at {corner}, {load * 1e3:g} mA: {margin:.2f} deg, limit {row.limit:g}"))
        if found.noise > spec.noise.limit:
            misses.append(Miss(spec.noise.name, f"{spec.noise.name} at {corner}: {found.noise * 1e6:.1f} uVrms, "
                                                f"limit {spec.noise.limit * 1e6:g}"))
        if found.ea_current > spec.ea_current:
            misses.append(Miss("amplifier current", f"amplifier current at {corner}: {found.ea_current * 1e6:.1f} uA, "
                                                    f"budget {spec.ea_current * 1e6:g}"))
        for load, headroom in found.headroom.items():
            if headroom.vout_max > spec.vout_high:
                misses.append(Miss("headroom", f"headroom at {corner}, {load * 1e3:g} mA: VOUT reaches {headroom.vout_max:.4f} V, "
                                               f"limit {spec.vout_high:g}"))
            needed = spec.headroom_vin if load == 0 else spec.vout_low + spec.dropout
            if headroom.vin_regulating > needed + 1e-9:
                misses.append(Miss("headroom", f"headroom at {corner}, {load * 1e3:g} mA: VOUT below {spec.vout_low:g} V up to VIN "
                                               f"{headroom.vin_regulating:.3f} V, limit {needed:.3f} V"))
        for row in spec.transients:
            bench_name, figure = row.figure.split(".")
            value = found.transients.get(bench_name, {}).get(figure)
            if value is None:
                raise SizeError(f"row {row.name!r} needs {row.figure}, which the re-simulation at {corner} did not give")
            if row.misses(value):
                bound = "at least" if row.sense == "min" else "at most"
                misses.append(Miss(row.name, f"{row.name} at {corner}: {figure} {value:.4g}, {bound} {row.limit:g}"))
    return misses


def runs(found: resim.Bench) -> int:
    """ngspice runs of the re-simulation at one corner, one for each bench deck and load."""
    return len(found.loop_loads) + 1 + len(found.headroom_loads) + len(found.transients)


def bench(spec: Spec) -> resim.Bench:
    loads = sorted({load for row in spec.phase_margin for load in row.loads})
    transients = tuple(dict.fromkeys(row.figure.split(".")[0] for row in spec.transients))
    return resim.Bench(tuple(loads), spec.noise_load, spec.headroom_loads, transients)


@dataclass
class Outcome:
    chosen: Evaluation
    figures: dict
    evaluations: int
    spice_runs: int
    seconds: float
    tried: list


def size(spec: Spec, work: Path, say=print) -> Outcome:
    """Search, refine and re-simulate until a candidate passes in ngspice."""
    started = time.monotonic()
    base = designs.load(spec.base)
    counter = Counter()
    work = Path(work)
    say(f"size: {spec.trials} trials with seed {spec.seed} over {len(spec.corners)} corners")
    evaluations = search(spec, base, counter, work / "model", say)
    feasible = sorted((item for item in evaluations if item.feasible), key=lambda item: item.cost)
    if not feasible:
        rows = unmet(evaluations)
        say(f"size: {counter.model} model evaluations, {counter.spice} ngspice runs, and no sizing passed")
        raise SizeError("no candidate met the specification on the model; rows that no candidate met: "
                        + (", ".join(rows) if rows else "none alone, but no candidate met them all"))

    tried = []
    for rank, candidate in enumerate(feasible[:spec.candidates]):
        say(f"size: refining candidate {rank + 1} (area {candidate.area:.0f} um2, current {candidate.current * 1e6:.1f} uA)")
        refined = refine(spec, base, candidate, counter, work / "model")
        say(f"size: re-simulating candidate {rank + 1} in ngspice at {', '.join(spec.corners)}")
        figures = resim.run(refined.data, list(spec.corners), bench(spec), work / f"resim_{rank + 1}",
                            jobs=spec.jobs, limits=spec.limits, vout_low=spec.vout_low)
        counter.spice += len(spec.corners) * runs(bench(spec))
        misses = judge(spec, figures)
        tried.append((refined, figures, misses))
        if not misses:
            say(f"size: candidate {rank + 1} passes the re-simulation")
            return Outcome(refined, figures, counter.model, counter.spice, time.monotonic() - started, tried)
        for miss in misses:
            say(f"size: candidate {rank + 1} fails the re-simulation: {miss.text}")
    say(f"size: {counter.model} model evaluations, {counter.spice} ngspice runs, and no sizing passed")
    raise SizeError(resimulation_failure(tried))


def resimulation_failure(tried: list) -> str:
    """The rows that no re-simulated candidate met, then each candidate's misses."""
    missed = [{miss.row for miss in misses} for _, _, misses in tried]
    common = sorted(set.intersection(*missed)) if missed else []
    lines = [f"candidate {number + 1}: " + "; ".join(miss.text for miss in misses) for number, (_, _, misses) in enumerate(tried)]
    return ("no candidate passed the re-simulation in ngspice; rows that no candidate met: "
            + (", ".join(common) if common else "none alone, but no candidate met them all") + "\n  " + "\n  ".join(lines))


# Design file

def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{_key(key)} = {_toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise SizeError(f"cannot write {value!r} to TOML")


def _key(key: str) -> str:
    """A key as it may stand in TOML: bare when it can, quoted otherwise."""
    if re.fullmatch(r"[A-Za-z0-9_-]+", key):
        return key
    return _toml_value(key)


def _tables(data: dict, prefix: str = "") -> list[str]:
    lines = []
    plain = {key: value for key, value in data.items() if not isinstance(value, dict) or set(value) == PAIR}
    nested = {key: value for key, value in data.items() if key not in plain}
    if prefix:
        lines.append(f"[{prefix}]")
    lines += [f"{_key(key)} = {_toml_value(value)}" for key, value in plain.items()]
    if prefix:
        lines.append("")
    for key, value in nested.items():
        lines += _tables(value, f"{prefix}.{_key(key)}" if prefix else _key(key))
    return lines


PAIR = {"model", "ngspice"}


def figures_table(spec: Spec, outcome: Outcome) -> dict:
    """The model's prediction and the re-simulated figure of each row, corner by corner."""
    result = {}
    for corner, found in outcome.figures.items():
        table = {}
        for row in spec.phase_margin:
            for load in row.loads:
                key = f"{row.name}_{load * 1e3:g}ma_deg".replace(".", "p")
                table[key] = {"model": round(outcome.chosen.figures[(corner, row.name, load)], 2),
                              "ngspice": round(float(found.loop[load].phase_margin), 2)}
        key = f"{spec.noise.name}_uvrms"
        table[key] = {"model": round(outcome.chosen.figures[(corner, spec.noise.name, spec.noise_load)] * 1e6, 2),
                      "ngspice": round(found.noise * 1e6, 2)}
        table["amplifier_current_ua"] = round(found.ea_current * 1e6, 2)
        for load, headroom in found.headroom.items():
            milliamperes = f"{load * 1e3:g}".replace(".", "p")
            table[f"regulating_from_vin_{milliamperes}ma_v"] = round(headroom.vin_regulating, 3)
            table[f"vout_max_{milliamperes}ma_v"] = round(headroom.vout_max, 4)
        for row in spec.transients:
            bench_name, figure = row.figure.split(".")
            table[f"{bench_name}_{figure}"] = round(found.transients[bench_name][figure], 4)
        result[corner] = table
    return result


def _shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write(spec: Spec, outcome: Outcome, target: Path) -> Path:
    data = copy.deepcopy(outcome.chosen.data)
    data.pop("figures", None)
    data["figures"] = figures_table(spec, outcome)
    lines = [
        f"# Generated by cuyrail size from {_shown(spec.path)} (seed {spec.seed}, {spec.trials} trials); rerun it rather than edit",
        "# Model figures are the equation model's with the array off, and ngspice figures",
        "# the re-simulated schematic's (the decks of benches/), with the amplifier's bias from an ideal bench source",
        "",
    ]
    lines += _tables(data)
    target = Path(target)
    target.write_text("\n".join(lines).rstrip() + "\n")
    tomllib.loads(target.read_text())
    return target
