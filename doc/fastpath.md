# Fast path model

`cuyrail fastpath` simulates the hybrid loop at the level of currents and
events, and sizes what the equation model cannot: the step current of a force
step, the step period, the STC's threshold, hldo_cout, the counter width, the
rule that ends an event, the cut's clamp and the clock. The cells of the fast
path and the controller take their rows from the result, which the command
writes into the `[fastpath]` tables of `design/hldo.toml`.

## What the model holds

VOUT is a node of the equation model's closed-loop network, with the load,
hldo_cout and every coupling of the amplifier. The network is linear except for
MPA and the amplifier's class-A output, which are taken out of it and modelled
as follows.

| Part | How it is modelled |
|---|---|
| MPA | its current against V_GA and VOUT from the pfet tables, at the corner's process, temperature and supply, linearised into each implicit time step |
| class-A output stage | the second stage's transconductance, limited to M11's current |
| dead-band drive | its current into V_GA against VFB - VREF, read from `tables/hldo_ea_drive.toml` |
| units | each at V_ON with its current against VOUT from the tables, and a gate lag of 0.15 ns |
| hldo_cout | the setting's capacitance at tt, scaled at the other corners with the drawn capacitor's spread |
| STC | one detector each way: a threshold, a latency against overdrive that is integrated while the overdrive lasts, and a release after the slope falls below 3 mV/ns, all from `tables/hldo_stc_latency.toml` |
| force sequencer | self-timed steps at its period, the level gate, the arms, the exception for unabsorbed steps, two banks that count units and refuse a step that would pass the counter's top, and a cut pulse on a down step that finds no unit |
| cut device | 2 mA into V_GA, cut short in the step that reaches V_OFF, the V_GA at which MPA carries the setting's cut level |
| controller | its clock, a two-flop synchroniser, the three-edge commit, single actions with compensation, rvg, enb and the oscillator's stop |
| comparator and MPA replica | cmpl and cmph outside 5 mV of VFB, eal and eah outside MPA's window I_lo to I_hi |

The time step is 10 ps while anything switches, moves fast or waits on a
latency, 0.1 ns while VOUT's slope is near a threshold, and 2 ns otherwise. The
figures are judged from every time step, so a thinned trace for a plot does
not change them.

### Rules that the model adds

The plan leaves the end of an event to this model, and the model's runs needed
more rules for the single actions. These rules are part of the model, and the
cells and the controller must follow them.

- After the first reversal of direction in an event, every force step moves
  one unit instead of four, so that the staircase can close in on the load.
  The banks therefore count units, not steps, and the controller adds and
  subtracts their counts as they are.
- The exception for unabsorbed steps ends after the setting's number of
  reversals.
- A single action for MPA's window (eal, eah) is not taken while the
  comparator asks for the other direction, and no single action is taken
  against MPA's window: no "+1" while MPA is below I_lo, no "-1" while it is
  above I_hi. Without these gates, a "-1" for MPA's window took units away
  while VOUT was still low after a step, and the comparator and MPA's window
  traded single actions for microseconds.
- The synchroniser's output is ignored for two edges after each clear, so
  that a stale forced flag does not start an empty commit round.
- cup lowers MPA's current by one unit less the compensator's residual, but
  never below the cut level, and it never raises a current that is already
  below it. cdn raises it by the same amount.

## Cases

Every case starts from rest and runs at least 2 us after its event.

| Case | Load | Start |
|---|---|---|
| undershoot | 0.1 to 50 mA in 10 ns | count 0 |
| light | 0.1 to 5 mA in 1 ns | count 0 |
| release_lo | 50 to 0.1 mA in 10 ns | the count that leaves MPA nearest above I_lo |
| release_hi | 50 to 0.1 mA in 10 ns | the count that leaves MPA nearest below I_hi |
| slow_release | 0.1 to 50 mA over 10 us, then 50 to 0.1 mA in 10 ns | count 0 |
| walk_step | 20 mA, then 20 to 50 mA in 10 ns 40 ns later, while single actions walk units on | count 0 |

Each case runs at tt with VIN 3.0 and 3.6 V, at ss_hot with 3.0 V and at
ff_cold with 3.6 V, because the specification fixes the supply of those two
corners at the ends of the range. At each corner it runs at three ends of the
spreads.

| End | Step current | Period | Threshold | Clock |
|---|---|---|---|---|
| slow | low end | high end | high end | 8 ns |
| fast | high end | low end | low end | 4 ns |
| cell | middle | middle | the STC's measured threshold in each direction | middle |

A run fails on any of these limits:

| Limit | Value |
|---|---|
| undershoot below 1.8 V, over the whole run | at most 250 mV |
| peak VOUT, over the whole run | at most 1.98 V |
| overshoot above 1.8 V | at most 180 mV |
| settling within 1 % of 1.8 V around the settled level, from the event, as the load bench judges it | at most 2 us, and settled |
| last force step after the event | at most 40 ns |
| a step refused by a full bank | none |
| V_GA lifted above V_OFF by the cut | never |

## Commands

```
python3 -m cuyrail fastpath design/hldo.toml --jobs 4
python3 -m cuyrail fastpath design/hldo.toml --corner tt --case light --end slow --plot build/fastpath/plots
python3 -m cuyrail fastpath design/hldo.toml --sweep --jobs 4
```

The first runs the design's `[fastpath]` setting over every case, corner,
supply and end, prints a line for each run as it ends, names the worst run of
each figure and lists the runs that fail. It exits with status 1 when a run
fails and 2 on an error, such as a missing or garbled latency table. The
second writes a plot of each run (VOUT with the force steps, V_GA, and the
currents into VOUT). `--detector-scale K` multiplies the STC's latency and
release times, to find the detector that the cases need.

The sweep screens each candidate of its grid on the undershoot, light and
release cases at tt and 3.0 V, at the slow and fast ends, and ends a screening
run at its first failure. The two best candidates then run every case, and the
better of the two is written into the design file with each run's figures,
together with the narrowest counter that held every bank. hldo_cout's tile
count is resized to the chosen capacitance. When no candidate meets every case,
the command still writes the best one, marks it with
`meets_every_case = false` and lists the runs that fail. A later
`cuyrail size` keeps the `[fastpath]` tables as they were, so run the sweep
again after it.

## Result

`python3 -m cuyrail fastpath design/hldo.toml --sweep --jobs 5` (run of
2026-12-22, 14.6 min on 5 of 8 shared cores) screened 16 settings and wrote
the better of the two best into `design/hldo.toml`. No setting meets every
case with the measured hldo_stc, so the table says `meets_every_case = false`.

| Row for the cells and the controller | Written value |
|---|---|
| current of one force step (four units at V_ON), at every corner and VIN | 10 to 13 mA, so one unit carries 2.5 to 3.25 mA |
| step period of the force sequencer | 1.0 to 1.1 ns |
| STC threshold, each direction | 8 to 11 mV/ns |
| oscillator period | 4 to 8 ns |
| hldo_cout at tt | 150 pF (36 tiles), held by the sweep |
| bank counters | 6 bits, counting units; a full counter refuses a step |
| end of an event | one-unit steps after the first reversal; the exception for unabsorbed steps ends after 3 reversals |
| cut level (MPA's current at V_OFF) | 0.01 mA |
| compensator residual of a single action | at most 1 mA |
| comparator window at VFB | 5 mV |

The written setting passes 5 of the 72 runs: the slow release at the fast end
at tt (both supplies) and ff_cold, and the releases at ff_cold at the fast
end. The sweep was run again on 2026-12-23 (`python3 -m cuyrail fastpath
design/hldo.toml --sweep --jobs 6`, 6.9 min), after the repair of the
amplifier at rest changed its drive, its second stage and the drive table, and
chose the setting it had chosen before. The release from I_hi at the cell end
and ff_cold, which passed with 0.2 mV to spare before, now peaks at 1.9801 V
and fails.

The sweep holds hldo_cout at 150 pF. Runs of it that day on intermediate
drives of the repair chose 150 pF with a threshold of 10 to 14 mV/ns (5 and 6
of 72 runs passed), and once 200 pF with steps of 9 to 12 mA (5 of 72). With
200 pF the proportional loop's start-up at ff_cold settled in 21.0 us on the
schematic, past its 20 us, which this model does not judge, so 200 pF is no
longer among the candidates.

| Case | Undershoot (mV) | Peak (V) | Last step after the event (ns) | Runs passed |
|---|---|---|---|---|
| undershoot | 169 to 359 | 1.877 to 2.077 | 64 to 128 | 0 of 12 |
| light | 209 to 486 | 1.827 to 2.488 | 0 to 249 | 0 of 12 |
| release_lo | 0 to 38 | 1.961 to 2.137 | 7 to 9 | 1 of 12 |
| release_hi | 0 to 16 | 1.954 to 2.127 | 7 to 9 | 1 of 12 |
| slow_release | 71 to 154 | 1.940 to 2.489 | 7 to 10 | 3 of 12 |
| walk_step | 71 to 139 | 1.864 to 2.117 | 65 to 130 | 0 of 12 |

The detector is what fails. hldo_stc fires 3.5 to 6.3 ns after its threshold
at 10 mV/ns of overdrive and keeps its output 10 to 17 ns after the slope has
ended, so the sequencer keeps stepping after the load is met, and the event
ends only when rvg falls after 15 cycles of activity (at 64, 96 and 128 ns for
the 4, 6 and 8 ns clocks of the three ends). The first sweep's setting (STC
threshold 8 to 11 mV/ns) with the STC's latency and release times halved
(`--detector-scale 0.5`, run of 2026-12-22, on the amplifier before its
repair) passed 27 of 72 runs, and with them quartered 5 of 72. Why the quartered
detector does worse was not traced. Two rule changes
were each run once at tt, ss_hot and ff_cold and not taken: ending the event
at its second reversal took the undershoot case to 335 to 799 mV, and arming
the force through a low rvg while VFB is 20 or 40 mV off left steps past
40 ns in every undershoot, light and walk case.

Note that the release cases at the slow end reach 1.98 V or more at every corner. The
design review's G1 found the same with a 1.6 ns period; a shorter period
helps the release and costs undershoot, and the screening found no period of
the two that serves both with this detector.

## Checks

| Check | Test |
|---|---|
| With no response, VOUT falls by 2.5 t^2 pC on the capacitance at VOUT (157.4 mV against 156.1 mV by hand, 4 ns into the ramp on 256 pF) | `test_no_response_follows_the_ramp` |
| One 9 mA step 1.5 ns after the slope crosses 10 mV/ns leaves the deficit found by hand (91.5 mV against 92.1 mV) | `test_one_step_of_known_latency` |
| The same currents into the same capacitance in ngspice give the model's undershoot within 2 % | `tests/test_fastpath_spice.py` |
| Each limit just inside and just past, a garbled record, worst picks in both orders | `tests/test_fastpath.py` |

The ngspice run puts the model's load, MPA and unit currents into one
capacitor, so it leaves out what the feedback node takes through Cm2. That part
makes the model's undershoot 1.6 % to 1.7 % deeper than ngspice's, close to the
2 % bound, and a larger Cm2 can push the difference past it without any fault
in the model.
