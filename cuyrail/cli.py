"""cuyrail command line"""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import design, fastpath, guard, layout, model, netlist, resim, size, spice, tables


def _netlist(args) -> int:
    for cell in args.cells:
        path = netlist.write(cell, args.design, args.out)
        print(f"netlist: wrote {path}")
    return 0


def _layout(args) -> int:
    for cell in args.cells:
        print(f"layout: drawing {cell} in Magic")
        gds = layout.build(cell, args.design, args.scripts, args.out)
        print(f"layout: wrote {gds}")
    return 0


def _guard(args) -> int:
    print(f"guard: checking {args.gds}")
    result = guard.check(args.gds, args.cell, args.well_net, args.substrate_net)
    for fault in result.faults:
        print(f"guard: FAIL: {fault}")
    if not result.passed:
        return 1
    print(
        f"guard: pass: {result.devices} pass gates in {result.rings} closed n-tap rings on "
        f"{args.well_net}, inside a closed p-tap ring on {args.substrate_net}"
    )
    return 0


def _tables(args) -> int:
    if args.plots_only and not args.plots:
        raise tables.TableError("--plots-only needs --plots")
    if not args.plots_only:
        grid = dataclasses.replace(tables.GRID, length=tuple(args.lengths))
        written = tables.sweep(args.devices, args.corners, grid, args.out, args.work, args.jobs)
        for path in written:
            print(f"tables: wrote {path}")
    if args.plots:
        for path in tables.plot(args.out, args.plots, args.devices, args.corners):
            print(f"tables: wrote {path}")
    return 0


def _model(args) -> int:
    data = design.load(args.design)
    names = list(tables.CORNERS) if "all" in args.corner else args.corner
    results = []
    idle = {}
    for corner in names:
        for text in args.iload:
            point = model.operating_point(data, corner, model.current(text), limits=args.limits, work=args.work)
            if point.iload == 0:
                idle[corner] = point
            result = model.analyse(point)
            print(model.report(result, args.design))
            results.append(result)
            if args.plot:
                for path in model.plot(result, args.plot):
                    print(f"model: wrote {path}")
    if len(results) > 1:
        least = model.worst(results, "phase_margin", "min")
        most = model.worst(results, "noise_total", "max")
        print(f"least phase margin at VOUT: {least.phase_margin:.1f} deg at {model.case(least.point)}")
        print(f"most output noise: {most.noise_total * 1e6:.1f} uVrms at {model.case(most.point)}")

    # Bound A1 Gm2 at zero load by the specification's zero-load margin
    if args.bound:
        limit = model.zero_load_margin(args.limits)
        bounds = []
        for corner in names:
            point = idle.get(corner) or model.operating_point(data, corner, 0.0, limits=args.limits, work=args.work)
            bounds.append(model.gain_bound(point, limit))
        print(f"\nBound on A1 Gm2 at zero load, widening the second stage until the margin at VOUT is {limit:g} deg:\n")
        print(model.bound_table(bounds), end="")
    return 0


def _size(args) -> int:
    spec = size.load_spec(args.spec)
    changes = {"jobs": args.jobs}
    if args.trials is not None:
        changes["trials"] = args.trials
    if args.seed is not None:
        changes["seed"] = args.seed
    for name, low in (("candidates", 1), ("refine_evaluations", 0)):
        value = getattr(args, name)
        if value is not None:
            if value < low:
                raise size.SizeError(f"--{name.replace('_', '-')} must be at least {low}, got {value}")
            changes[name] = value

    # Restrict the search and the re-simulation to some of the specification's corners
    if args.corner:
        unknown = [name for name in args.corner if name not in spec.corners]
        if unknown:
            raise size.SizeError(f"no corner {', '.join(unknown)} in {spec.limits}; it has {', '.join(spec.corners)}")
        changes["corners"] = tuple(name for name in spec.corners if name in args.corner)
    every = spec.corners
    spec = dataclasses.replace(spec, **changes)
    outcome = size.size(spec, args.work)

    # A sizing is written only once it has passed at every corner
    if spec.corners != every:
        print(f"size: the sizing passed at {', '.join(spec.corners)} only, so no design file is written")
    else:
        target = size.write(spec, outcome, args.out)
        print(f"size: wrote {target}")
    print(f"size: {outcome.evaluations} model evaluations, {outcome.spice_runs} ngspice runs, {outcome.seconds:.0f} s")
    return 0


def _fastpath(args) -> int:
    data = design.load(args.design)
    known = model.corners()
    runs = fastpath.plan(args.corner, args.case, args.end, known)
    if args.sweep and args.detector_scale != 1.0:
        raise fastpath.FastPathError("--detector-scale is for runs of a written setting, not for --sweep")
    if args.sweep:
        print(f"fastpath: sweeping {len(fastpath.candidates())} settings on {args.design}")
        found = fastpath.sweep(data, runs, args.latency, args.work, args.jobs)
        values, outcomes = found.values, found.outcomes
        fastpath.write(args.out or args.design, found, args.latency)
        print(f"fastpath: wrote the [fastpath] tables of {fastpath.describe(values)} into {args.out or args.design}")
    else:
        values = data.get("fastpath")
        fastpath.setting(data)
        values = {key: values[key] for key in fastpath.KEYS}
        outcomes = fastpath.evaluate(data, values, runs, args.latency, args.work, args.jobs,
                                     scale=args.detector_scale)
    if args.plot:
        for run in runs:
            outcome, trace = fastpath.trace_run(data, values, run, args.latency, args.work,
                                                scale=args.detector_scale)
            print(f"fastpath: wrote {fastpath.plot(run, outcome, trace, args.plot)}")
    for figure in ("undershoot", "peak", "settle", "last_step", "largest_bank"):
        found_run = runs[outcomes.index(fastpath.worst(outcomes, figure))]
        print(f"fastpath: worst {figure}: {found_run.label()}")
    failed = [(run, outcome) for run, outcome in zip(runs, outcomes) if outcome.failures]
    print(f"fastpath: {len(runs) - len(failed)} of {len(runs)} runs pass")
    for run, outcome in failed:
        print(f"fastpath: unmet: {run.label()}: {'; '.join(outcome.failures)}")
    return 1 if failed else 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="cuyrail", description=__doc__)
    steps = top.add_subparsers(dest="step", required=True)

    step = steps.add_parser("tables", help="sweep the 5 V devices into gm/ID tables")
    step.add_argument("--devices", nargs="+", choices=list(tables.DEVICES), default=list(tables.DEVICES))
    step.add_argument("--corners", nargs="+", choices=list(tables.CORNERS), default=list(tables.CORNERS))
    step.add_argument("--lengths", nargs="+", type=float, default=list(tables.GRID.length), help="um")
    step.add_argument("--out", type=Path, default=Path("tables"))
    step.add_argument("--work", type=Path, default=Path("build/tables"), help="run folders, one for each worker")
    step.add_argument("--jobs", type=int, help="ngspice runs at once (default: one for each core)")
    step.add_argument("--plots", type=Path, help="also write the gm/ID plots of the tables in --out here")
    step.add_argument("--plots-only", action="store_true", help="only plot the tables that are in --out")
    step.set_defaults(run=_tables)

    step = steps.add_parser("model", help="predict the loop's gain, poles, zeros, margin and noise")
    step.add_argument("design", type=Path)
    step.add_argument("--corner", nargs="+", default=["tt"], help="corners with tables, or all")
    step.add_argument("--iload", nargs="+", default=["0.1m"], help="load currents such as 0.1m or 50m (A)")
    step.add_argument("--limits", type=Path, default=model.LIMITS, help="the specification that gives each corner's supply")
    step.add_argument("--work", type=Path, default=Path("build/model"), help="folder of the passives' ngspice runs")
    step.add_argument("--plot", type=Path, help="write a Bode plot and a noise density plot of each case here")
    step.add_argument("--bound", action="store_true",
                      help="also give A1 Gm2 at zero load and the largest that keeps the zero-load margin, at each corner")
    step.set_defaults(run=_model)

    step = steps.add_parser("size", help="search a sizing of the proportional loop and re-simulate it in ngspice")
    step.add_argument("spec", type=Path)
    step.add_argument("--out", type=Path, default=Path("design/hldo.toml"), help="design file to write")
    step.add_argument("--work", type=Path, default=Path("build/size"), help="folder of the model's and ngspice's runs")
    step.add_argument("--trials", type=int, help="number of trials (default: the specification's)")
    step.add_argument("--seed", type=int, help="seed of the search (default: the specification's)")
    step.add_argument("--candidates", type=int, help="candidates refined and re-simulated at most (default: the specification's)")
    step.add_argument("--refine-evaluations", type=int,
                      help="model evaluations of each candidate's refinement (default: the specification's)")
    step.add_argument("--corner", nargs="+", help="corners of the specification to search and re-simulate (default: every one)")
    step.add_argument("--jobs", type=int, default=1, help="corners re-simulated at once")
    step.set_defaults(run=_size)

    step = steps.add_parser("fastpath", help="simulate the hybrid loop's fast path, or size it with --sweep")
    step.add_argument("design", type=Path)
    step.add_argument("--corner", nargs="+", default=list(fastpath.CORNERS))
    step.add_argument("--case", nargs="+", default=list(fastpath.cases()))
    step.add_argument("--end", nargs="+", default=list(fastpath.ENDS), help="ends of the spreads")
    step.add_argument("--latency", type=Path, default=fastpath.LATENCY, help="the STC's latency table")
    step.add_argument("--work", type=Path, default=Path("build/fastpath"), help="run folders")
    step.add_argument("--jobs", type=int, default=1, help="runs at once")
    step.add_argument("--sweep", action="store_true", help="size the setting and write it into the design file")
    step.add_argument("--out", type=Path, help="design file that --sweep writes (default: the one read)")
    step.add_argument("--plot", type=Path, help="write a plot of every run here")
    step.add_argument("--detector-scale", type=float, default=1.0,
                      help="multiply the STC's latency and release times, for a study (not with --sweep)")
    step.set_defaults(run=_fastpath)

    step = steps.add_parser("netlist", help="render cell netlists from a design file")
    step.add_argument("cells", nargs="*", default=["hldo_pass"])
    step.add_argument("--design", type=Path, default=Path("design/hldo.toml"))
    step.add_argument("--out", type=Path, default=Path("build/netlist"))
    step.set_defaults(run=_netlist)

    step = steps.add_parser("layout", help="draw cell layouts in Magic")
    step.add_argument("cells", nargs="*", default=["hldo_pass"])
    step.add_argument("--design", type=Path, default=Path("design/hldo.toml"))
    step.add_argument("--scripts", type=Path, default=Path("build/layout"))
    step.add_argument("--out", type=Path, default=Path("build/gds"))
    step.set_defaults(run=_layout)

    step = steps.add_parser("guard", help="check the pass array's guard rings")
    step.add_argument("gds", type=Path)
    step.add_argument("--cell")
    step.add_argument("--well-net", default="vin")
    step.add_argument("--substrate-net", default="vss")
    step.set_defaults(run=_guard)
    return top


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, layout.LayoutError, guard.GuardError, tables.TableError, spice.SpiceError, model.ModelError,
            resim.ResimError, size.SizeError, fastpath.FastPathError) as error:
        print(f"cuyrail {args.step}: error: {error}", file=sys.stderr)
        return 2
