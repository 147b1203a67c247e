# cuyrail

cuyrail sizes on-chip regulators built from the SKY130 5 V devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5). You give it a
specification, and it returns sized netlists, layouts and the benches that sign
them off. Its proof design is a capacitorless hybrid LDO that takes 3.0 to
3.6 V and delivers 1.8 V to a 100 pF on-chip load, with a brown-out monitor
beside it.

## Commands

You need two commands from the project's root.

| Command | What it does |
|---|---|
| `make` | runs the main job on the regulator's specification (`design/hldo.toml`): netlists, layouts, the guard-ring check and every sign-off configuration |
| `make check` | runs the test suite and then every sign-off configuration (`signoff/hldo.toml`, `signoff/hldo_ctrl.toml`, `signoff/bod.toml`) |

`.ci/run` installs what the checks use and calls `make check`. It prints the
time of each part and the open items of `signoff/pending`. A run on a clean
clone with an empty HOME, held to 2 cores with `taskset -c 0,1`, took these
times (run of 2026-12-23 on commit 3fb05db, on a machine whose Python
packages were already installed):

| Part of `.ci/run` | Time on 2 cores |
|---|---|
| install | 8 s |
| test suite (`make test`) | 181 s |
| netlists, layout and guard-ring check | about 4 s |
| `signoff run signoff/hldo.toml` | 1055 s |
| `signoff run signoff/hldo_ctrl.toml` | 1 s |
| `signoff run signoff/bod.toml` | 0 s |
| whole run | 1249 s |

The full sizing search (`make size`) and the fast path's sweep (`make
fastpath`) run by hand, not in CI. The tests run the same code on reduced
searches.

The steps can also be run one at a time, as `make netlist`, `make layout`,
`make guard` and `make signoff`, or through the command line:

```
python3 -m cuyrail tables             # tables/DEVICE_CORNER.npz (make tables adds the plots)
python3 -m cuyrail model design/hldo.toml --corner ss_hot --iload 0.1m
python3 -m cuyrail size specs/hldo.toml   # design/hldo.toml, after ngspice has re-simulated it
python3 -m cuyrail fastpath design/hldo.toml --sweep --jobs 3   # the [fastpath] tables of design/hldo.toml
python3 -m cuyrail netlist hldo hldo_open hldo_pass hldo_ea hldo_fb hldo_cout hldo_stc   # build/netlist/CELL.spice
python3 -m cuyrail layout             # build/layout/hldo_pass.tcl, build/gds/hldo_pass.gds
python3 -m cuyrail guard build/gds/hldo_pass.gds
```

After `pip install -e .` the same steps are available as `cuyrail tables`,
`cuyrail model`, `cuyrail size`, `cuyrail fastpath`, `cuyrail netlist`,
`cuyrail layout` and `cuyrail guard`. `make model` prints the model at the three locked corners and
four loads, and `make size` runs the sizing search.

## Device tables

`cuyrail tables` sweeps both 5 V devices at tt, ss_hot, ff_cold, sf and fs
into `tables/`, which the later steps read through `cuyrail.lookup`. The
ten committed files take 36.7 MB. A whole sweep, with VSB in 0.1 V steps,
took 18 min 10 s on this machine's 8 cores on 2026-12-22, while other jobs
shared the machine. It is run by hand when the kit or the grid changes, not in CI.
CI checks the committed tables against a fresh sweep of one length at tt and
against direct ngspice runs. The grid, the quantities, the lookup and its
accuracy are described in [doc/tables.md](doc/tables.md).

## Equation model

`cuyrail model` predicts A_DC, the poles and zeros of the reference's
eqs. (2) to (11), the UGF and phase margin of the whole loop gain, and the
output noise from 10 Hz to 100 kHz of the proportional loop in
`design/hldo.toml`, at any corner that has tables and at any load. It lists
every assumption of the reference that the sizing breaks. Each formula is
checked in the tests by a symbolic solve in lcapy, and the whole network by
ngspice. The model, its checks and what it predicts for the hand sizing in
`tests/cases/model/hand_sizing.toml` are described in
[doc/model.md](doc/model.md).

## Sizing

`cuyrail size specs/hldo.toml` sizes the error amplifier (hldo_ea) and the
compensation capacitors of the feedback network (hldo_fb) on the equation
model, and reports a sizing as passing only after ngspice has re-simulated it
at tt, ss_hot and ff_cold with the sign-off benches of `benches/`. The
re-simulation holds the loop's margins, the noise, the amplifier's current and
its headroom, and also the large-signal rows: the line step, the start-up and
the settling of MPA's own load steps. It writes `design/hldo.toml` with the
model's and ngspice's figures side by side. How the search works and what it
checks is described in [doc/size.md](doc/size.md).

The search sizes the class-A main path only. The dead-band drive on V_GA and
the bleeder at VOUT (`[ea.drive]`, `[ea.bleeder]`) are sized by hand, as
described in [doc/hldo_ea.md](doc/hldo_ea.md), and the search keeps them from
the base design. No candidate of the committed specification passes the
line step, so the command ends with exit status 2 and names the rows that no
candidate met, and `design/hldo.toml` keeps the main path of the last passing
run with the drive and bleeder added by hand and its second stage doubled by
hand in the repair of the amplifier at rest.

The benchmark `scripts/benchmark_size.py [--cores 0,1]` runs the command into
a scratch file and reports its model evaluations, ngspice runs and wall time,
also when no sizing passes.

| Command | Model evaluations | ngspice runs | Wall time | Outcome |
|---|---|---|---|---|
| `python3 scripts/benchmark_size.py` (8 cores) | 912 | 3 | 182 s | passed |
| `python3 scripts/benchmark_size.py --cores 2,3` (2 cores) | 912 | 3 | 201 s | passed |
| `python3 -m cuyrail size specs/hldo.toml --jobs 3` (8 shared cores) | not printed | 120 | 652 s | exit 2 |

The first two rows are runs of 2026-12-22 with `specs/hldo.toml` as committed
then (seed 1, 60 trials), before the re-simulation ran the bench decks. An
ngspice run was then one corner's whole deck. The last row is the run of
2026-12-22 on the design with the drive and the bleeder (the bleeder then at
1 um length): four candidates, each
re-simulated with ten decks at three corners, none passing. That version of
the command printed its counts only for a passing run, so the model
evaluations were not recorded; the command now prints them in both cases. The
search itself is serial, so two cores cost little.

## Fast path

`cuyrail fastpath design/hldo.toml` runs the hybrid loop's fast path in a
behavioural time-step model: VOUT on the load and the block's own
capacitance, MPA from the device tables, the amplifier's network with its
drive, the units, the STC with the latency table measured on hldo_stc
(`tables/hldo_stc_latency.toml`, written by `scripts/stc_latency.py`), the
force sequencer and the controller. It runs six load cases at tt (VIN 3.0 and
3.6 V), ss_hot and ff_cold, each at both ends of the setting's spreads and
with the STC as measured, and judges the undershoot, the peak, the overshoot,
the settling, the last force step and the counters. `--sweep` chooses the
setting and writes it into the `[fastpath]` tables of the design file, and
`make fastpath` runs it. The model, its rules and its checks are described in
[doc/fastpath.md](doc/fastpath.md), and the STC in
[doc/hldo_stc.md](doc/hldo_stc.md).

## Benches

The decks in `benches/` measure the proportional loop on the schematic of the
top cell `hldo` (hldo_ea, hldo_fb, hldo_pass and hldo_cout, with every unit
off) at every corner: loop gain, static VOUT over the load with 16 mismatch
samples at tt, noise, supply rejection, the line step, the start-up and MPA's
own load steps. The amplifier's reference current and its bias_ok flag come
from the bench until hldo_bias exists. The benches, their figures and their solver aids are
described in [doc/benches.md](doc/benches.md).

## Sign-off

The project is signed off by the machine's `signoff` command, which the project
needs and does not change. It reads a configuration in `signoff/`, runs DRC,
LVS, extraction and the benches on the extracted netlists at every corner, and
plants the faults listed in the configuration. Its last line decides. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

The locked specification is copied from the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .` into `signoff/*.limits.toml`.
`signoff/pending` is the one list of unmet items. It holds every row, cell and
fault not built yet, each with its reason.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with Jinja2, klayout, NumPy and SciPy | the `cuyrail` package and its tests (pytest) |
| Optuna | the seeded search of `cuyrail size` |
| lcapy with SymPy | the symbolic checks of the model's formulas (`pip install -e .[test]`) |
| Matplotlib | the plots of the device tables and of the model (`pip install -e .[plot]`) |
| Magic with the sky130A kit under `$PDK_ROOT` | layout, through Magic's sky130 device generators |
| ngspice | benches and the tests' direct runs |
| KLayout, Magic and Netgen | DRC, LVS and extraction, run by `signoff` |
| `signoff` | the sign-off command |

## What is built

| Cell | State |
|---|---|
| device tables | gm/ID tables of both 5 V devices at five corners, with their lookup |
| equation model | the proportional loop's small-signal model and noise, checked in lcapy and ngspice |
| sizing search | `cuyrail size`, with its re-simulation of the proportional loop in ngspice |
| hldo_ea, hldo_fb | netlist templates; the amplifier's class-A main path and the divider's capacitors sized by `cuyrail size`, its dead-band drive on V_GA and its bleeder at VOUT by hand ([doc/hldo_ea.md](doc/hldo_ea.md)); no layout yet |
| hldo_cout | netlist template, 5 V nFET gate capacitance with a MIM capacitor above each tile, the tile count set by `cuyrail fastpath --sweep`; no layout yet |
| hldo_stc | netlist template and its latency table at tt, ss_hot and ff_cold; it misses its latency and threshold targets ([doc/hldo_stc.md](doc/hldo_stc.md)); no layout yet |
| fast path model | `cuyrail fastpath`, with the sweep that writes `[fastpath]`; no setting meets every case with the measured STC (see `signoff/pending`) |
| hldo, hldo_open | the top cell as built, with every unit held off, and the same cell with a sense port for the loop bench; the proportional loop's benches and rows on the schematic (see `signoff/pending` for what they miss); faults "Cm1 cut to a quarter" and "input pair area cut by 16" |
| hldo_pass | netlist, layout and guard-ring check; DRC, LVS, extraction and four rows of its own at tt, ss_hot and ff_cold; faults "guard ring removed" and "analog pass shrunk fourfold" |
| every other cell, the controller and the monitor | not built, listed in `signoff/pending` |

The pass array is described in [doc/hldo_pass.md](doc/hldo_pass.md), and the
findings of the design review with their tests in
[doc/design_review.rst](doc/design_review.rst).
