"""cuyrail command line"""

import argparse
import sys
from pathlib import Path

from . import design, guard, layout, netlist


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


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="cuyrail", description=__doc__)
    steps = top.add_subparsers(dest="step", required=True)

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
    except (design.DesignError, layout.LayoutError, guard.GuardError) as error:
        print(f"cuyrail {args.step}: error: {error}", file=sys.stderr)
        return 2
