# Sizing the proportional loop

`cuyrail size specs/hldo.toml` chooses the devices of the error amplifier and
the three compensation capacitors, and writes the result to `design/hldo.toml`.
A sizing is written only after ngspice has re-simulated its schematic at every
corner of the specification and found every row met.

## The amplifier

The netlist templates `templates/hldo_ea.spice.j2` and
`templates/hldo_fb.spice.j2` are rendered into `build/netlist/` by
`cuyrail netlist hldo_ea hldo_fb`. Every device is a 5 V device drawn in
fingers of 10 um, the width of the device tables, so that the tables hold the
model's devices exactly.

| Devices | Role |
|---|---|
| MB, MT | bias diode fed at `ibias`, and the tail |
| M01, M02 | nFET input pair, each in two halves placed ABBA between the dummies MD1 and MD2 |
| M03, M04 | diode-connected pFET loads |
| M09 to M12 | second stage: M09 mirrors the feedback side's load onto V_GA, and M11 sinks what M10 mirrors from the reference side |
| MPU | default pull-up of V_GA, a narrow long mirror of the reference side's load |
| MC1, MC2, MCB | current buffer behind Cm1: MC1 mirrors a load into node x, MC2 follows VOUT into x, MCB sinks both |
| MC3, MC4 | follower from VOUT into Cm3, and its bias |
| Cm1, Cm3 | MIM capacitors from x to V_GA and from the follower to VFB |
| R1, R2, Cm2 (hldo_fb) | divider of equal xhigh_po segments, and the MIM capacitor across R1 |

The nFET input pair works at VREF = 1.2 V from VIN well below 1.95 V, as
sizing rule 3 asks. While the pair cannot steer, both sides of the first stage
sit at the same level and MPU outweighs the second stage's balance, so V_GA is
pulled to VIN and MPA stays off. In regulation MPU costs a systematic offset
that the model reports and the search holds within 10 mV at VOUT.

The amplifier takes its bias as a reference current at `ibias`. Until
hldo_bias exists, every bench feeds it from an ideal current source, which is
a bench element and never part of a cell.

## Specification

`specs/hldo.toml` names the locked limits file and the sign-off configuration,
and the search reads every limit from them: the phase-margin rows with their
loads, the noise row, the VOUT rows, the dropout row, and the large-signal rows
of the re-simulation. The file adds what the limits do not hold:

| Entry | Meaning |
|---|---|
| `config` | the sign-off configuration, whose own rows (the settling of MPA's steps) the re-simulation holds beside the locked ones |
| `base` | the design file whose fixed parts (pass array, divider, window, load, output capacitance, pull-up, bias reference) the search keeps |
| `transients` | the large-signal rows that the re-simulation holds, each with its bench's figure |
| `noise_load_ma` | load of the noise row |
| `ea_current_ua` | the amplifier's share of the quiescent current at every corner |
| `cm2_over_ci1` | sizing rule 6 |
| `headroom_vin_v`, `headroom_loads_ma` | sizing rule 3, and the loads of the headroom check |
| `seed`, `trials`, `candidates`, `refine_evaluations` | the search |
| `model_margin_deg` | margin that the model must show above each phase-margin row |
| `current_weight_um2_per_ua` | how the cost weighs current against area |
| `[ranges]` | the range of each searched variable |

## Search

Optuna's TPE sampler, with the seed and the number of trials of the
specification, proposes finger counts, lengths and capacitor sides. Each trial
is evaluated on the equation model at every corner with the array off: the
loop gain at VOUT (the probe gain of [the model](model.md)) at each load of the
phase-margin rows, the output noise at 10 mA, the amplifier's current, Cm2
against Ci1 with its Miller term, and the systematic offset. Its cost is the
gate and plate area plus the weighted current, and any miss scores above every
sizing that meets all rows. The cheapest trials that meet every row are then
refined by SciPy's Nelder-Mead over the three capacitor sides, with the finger
counts held.

If no trial meets every row, the command stops and names the rows that no
trial met. The progress of each trial is printed as it runs.

## Re-simulation

Each refined candidate is re-simulated on its schematic at every corner with
the sign-off command's own decks from `benches/` (see
[the benches' guide](benches.md)). The re-simulation puts its kit header, a
`.param` line with the corner's supply and the load, and the candidate's
netlists ahead of each deck's body, runs every bench in a folder of its own,
and reads the figures with the same code as the sign-off run.

| Figure | Deck | Passes when |
|---|---|---|
| loop gain | `hldo_loop.sp` at each load of the phase-margin rows | the least margin of its 0 dB crossings meets the row |
| amplifier current | `hldo_loop.sp` at zero load, VIN's current less the bench's reference, the load and the divider | within `ea_current_ua` |
| noise | `hldo_noise.sp` | within the noise row |
| headroom | `hldo_headroom.sp`, VIN ramped from the corner's supply to 1.7 V over 20 ms at 0 and 50 mA | VOUT never above the vout_high row, and at or above the vout_low row from VIN 1.95 V at 0 mA and from VOUT's low limit plus the dropout row at 50 mA |
| line step | `hldo_line.sp` | within the line_step row |
| start-up | `hldo_startup.sp` | within the startup_overshoot and startup_time rows |
| MPA's own steps | `hldo_step_mpa.sp`, `hldo_release_mpa.sp` | within the step_mpa_settling and release_mpa_settling rows |

The first candidate that passes is written. If none passes, the command fails
with exit status 2, names the rows that no candidate met, and lists every miss
of each candidate, so a sizing that the model passes and ngspice fails is never
reported as passing.

The decks start the solver from the regulated levels and clamp the divider's
resistor bodies, because the kit's xhigh_po resistor gives the DC solver false
solutions with VFB far below ground. A solver message of ngspice fails the
run, as it voids a run of the sign-off command. Each operating point of the
loop and noise figures, and the level before each line or load step, must have
VOUT within 100 mV of 1.8 V, and every point of the headroom ramp must have
VFB between ground and VOUT, or the re-simulation fails.

## The written design

`design/hldo.toml` starts with a line that says that it is generated. Its
`[figures.CORNER]` tables give each row's model figure beside the
re-simulated one, and the headroom and current figures of the re-simulation.

## Shorter runs

You can shorten a run for a check with `--trials`, `--seed`, `--candidates` and
`--refine-evaluations`, which take the place of the specification's own
entries, and with `--corner`, which searches and re-simulates at the named
corners of the specification only. A run at some of the corners never writes
the design file, even when its candidate passes, because a written sizing must
have passed at every corner. The tests run the command with 13 trials (or 6
with the planted fault), one candidate and four refining evaluations, at tt
only.

## The committed sizing

The run `cuyrail size specs/hldo.toml` of 2026-12-22 (seed 1, 60 trials, 912
model evaluations) wrote the committed `design/hldo.toml`; a second run gave
the same file. Its first candidate passed the re-simulation:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| margin at 0 mA, model and ngspice | 50.9 and 49.3 deg | 50.6 and 49.4 deg | 51.6 and 49.8 deg |
| margin at 0.1 mA | 82.2 and 83.0 deg | 81.5 and 82.2 deg | 83.4 and 84.3 deg |
| margin at 50 mA | 87.8 and 90.6 deg | 90.8 and 93.4 deg | 87.0 and 90.2 deg |
| noise at 10 mA | 46.5 and 45.2 uVrms | 53.6 and 53.4 uVrms | 40.8 and 38.8 uVrms |
| amplifier current (ngspice) | 18.4 uA | 18.6 uA | 18.2 uA |
| VIN from which VOUT is at 1.764 V or more, 50 mA | 1.944 V | 1.989 V | 1.909 V |

The input pair is four fingers a side of 2 um, the loads four fingers of
8 um, and the tail two fingers, so the pair runs at about 1 uA a side. Cm1
is 11.8 pF (76.8 um square), Cm2 4.2 pF and Cm3 24 fF at tt. The margin at zero
load, 49 to 50 degrees in ngspice, is the row that the sizing meets with the
least room.

## The committed specification since the large-signal rows

Once the re-simulation ran the sign-off decks, with hldo_cout's 150 pF at VOUT
and the large-signal rows, no sizing of this amplifier passes. The run
`cuyrail size specs/hldo.toml --jobs 2` of 2026-12-22 (seed 1, 60 trials, on
the device tables with VSB in 0.1 V steps) took 7 min 2 s while other jobs
shared the machine. One trial met every row on the model, and its
re-simulation ended the command with exit status 2 and this message:

```
no candidate passed the re-simulation in ngspice; rows that no candidate met: line_step, release_mpa_settling, startup_overshoot, startup_time, step_mpa_settling
```

| Figure of that candidate | tt | ss_hot | ff_cold |
|---|---|---|---|
| line step, largest deviation | 814 mV | 768 mV | 837 mV |
| start-up overshoot | 83 % | 67 % | 100 % |
| start-up settling | more than 70 us | more than 70 us | more than 70 us |
| MPA's steps, settling | more than 20 us | more than 20 us | more than 20 us |

That run was made before the amplifier had its drive on V_GA.

## The committed specification with the drive

With the dead-band drive and the bleeder of `[ea.drive]` and `[ea.bleeder]`
in the base design, the search keeps both and sizes the main path as before.
The run `cuyrail size specs/hldo.toml --jobs 3` of 2026-12-22 took 652 s on 8
shared cores. Four candidates met every row on the model, each was
re-simulated with ten decks at three corners, and none passed:

```
no candidate passed the re-simulation in ngspice; rows that no candidate met: line_step, phase_margin_zero_load, release_mpa_settling, startup_overshoot, startup_time
```

The candidates are the search's cheapest in area and current, with smaller
main paths than the committed one, and they miss more rows than it does: line
steps of 154 to 302 mV, start-up overshoots of 12 to 32 %, and zero-load
margins as low as 39 degrees. The run was made with the bleeder still at 1 um
length (4 fingers, 13 to 23 uA), before it took MB's length. `design/hldo.toml` therefore keeps
the main path of the last passing run, with the `[cout]`, `[ea.drive]` and
`[ea.bleeder]` tables added by hand. The amplifier's guide gives the figures
of that design.
