# Benches of the proportional loop

The benches in `benches/` are plain ngspice decks that the `signoff` command
runs at every corner of the specification. They measure the proportional loop
as it is built now: the top cell `hldo` with the error amplifier (hldo_ea), the
feedback divider (hldo_fb), the pass array (hldo_pass) and the block's own
output capacitance (hldo_cout). Every unit's gate is tied to VIN inside `hldo`
until the unit drivers exist, so MPA alone carries the load. Each bench puts
100 pF on VOUT and feeds VREF from an ideal 1.2 V source.

The amplifier takes its bias as a reference current of 1 uA at the `ibias`
port of `hldo`, and a flag at the `bias_ok` port that is high once the bias is
valid. Until hldo_bias exists, every bench feeds the current from an ideal
current source and ties bias_ok to VIN, which are bench elements and not part
of any cell. The startup bench starts the current at VIN 1.8 V and raises
bias_ok at VIN 1.9 V. The current must equal `[ea.bias] current_ua` of the
design file, and a test checks that it does.

## Switchings of the drive

The line, step_mpa and release_mpa benches save the currents of the drive's
two output devices (XMU4 pulling V_GA up, XMN4 pulling it down) and print how
often the drive starts to pull after the first edge (drive_switchings). The
drive counts as pulling above 0.5 uA and as resting again below 0.25 uA, and
a change of direction counts as a new pull. drive_late_switchings counts the
pulls that start in the last 5 us before each edge and before the run ends,
and the rows `line_drive_rest`, `step_mpa_drive_rest` and
`release_mpa_drive_rest` hold it at zero, because a drive that still pulls
there limit-cycles.

## Benches and figures

| Bench | Deck | Figures | Method |
|---|---|---|---|
| loop | `hldo_loop.sp` | pm_deg, ugf_hz, adc_db, ea_current_ua | loop gain by double injection at {iload}: a voltage and a current probe between VOUT and the sense side |
| static | `hldo_static.sp` | vout_min_v, vout_max_v | DC sweep of the load from 0 to 50 mA in 0.5 mA steps |
| noise | `hldo_noise.sp` | vn_uvrms | `.noise` at 10 mA, integrated from 10 Hz to 100 kHz; the divider's resistor bodies are noiseless in ngspice, so their thermal noise is left out |
| psrr | `hldo_psrr.sp` | psrr_10k_db | `.ac` on VIN at 10 mA, read at 10 kHz |
| line | `hldo_line.sp` | deviation_mv, drive_switchings, drive_late_switchings, rest_ripple_mv | VIN from 3.0 to 3.6 V in 1 us at 10 us and back in 1 us at 61 us, at 10 mA |
| startup | `hldo_startup.sp` | overshoot_pct, settle_us, rest_ripple_mv | VIN from 0 to the corner's supply in 10 us at zero load, with a late bias |
| step_mpa | `hldo_step_mpa.sp` | deviation_mv, settle_us, drive_switchings, drive_late_switchings, rest_ripple_mv | load from 0.1 to 2.5 mA in 10 ns at 5 us, run to 50 us |
| release_mpa | `hldo_release_mpa.sp` | deviation_mv, settle_us, drive_switchings, drive_late_switchings, rest_ripple_mv | load from 2.5 to 0.1 mA in 10 ns at 5 us, run to 50 us |

The loop bench cannot break the loop inside `hldo`, so it builds the same cells
into a stand-in subcircuit, `hldo_open`, with the sense side of the amplifier
and the divider on a net of its own. A test checks that `hldo_open` holds the
same instances as the rendered `hldo`. The loop gain is
T = (Tv·Ti - 1)/(Tv + Ti + 2), from the voltage injection's ratio
Tv = -v(vout)/v(vsense) and the current injection's ratio of the probe
currents. The last crossing of 0 dB gives ugf_hz, and the least margin of all
crossings gives pm_deg.

## How the transient figures are measured

`python3 -m cuyrail.bench NAME` runs after the deck (the configuration's
`post`), reads the waveforms that the deck wrote with `wrdata` in the run
folder, and prints the figures. It fails the run, and so the item, when a file
is missing or garbled, or when VOUT is more than 0.1 V from 1.8 V at the start
of a loop, line or step bench, because a figure measured out of regulation
means nothing.

| Figure | Definition |
|---|---|
| line deviation_mv | largest distance of VOUT from its level at the first VIN edge, over both edges; rise_deviation_mv and fall_deviation_mv give each edge |
| startup overshoot_pct | peak VOUT above 1.8 V as a percentage of 1.8 V, and 0 when VOUT never passes 1.8 V |
| startup settle_us | time from the end of the VIN ramp until VOUT stays within 1.8 V ± 2 % |
| step deviation_mv | largest distance of VOUT from its level at the start of the load edge |
| step settle_us | time from the start of the load edge until VOUT stays within ± 18 mV (1 % of 1.8 V) of its final level |
| rest_ripple_mv | VOUT's largest peak-to-peak over the last 5 us of each hold, a hold being the stretch from the end of one edge to the next edge or to the end of the run |

The final level of a step is the mean of the last 20 % of the window after the
edge, and it counts only when VOUT moves by less than a quarter of the band
there. When VOUT is still outside its band at the end of the run, or its final
level still moves, settle_us is the time to the end of the run, which is a lower
bound, and the bench prints `settled = 0`. Each window is longer than its
limit (70 us after the start-up ramp against 20 us, 45 us after a step against
2 us), so a lower bound never passes a row.

The rest ripple catches a limit cycle that stays inside the settling bands.
Every hold must last at least 40 us after its edge, so that a settling tail is
not read as ripple, and a shorter hold fails the figure. The stretch before
the first edge counts only when it is that long. The window's ends are
interpolated, so it spans exactly 5 us on any time grid. These four decks run
with reltol 1e-4, because the default tolerance allows about 1.8 mV at VOUT.
A start-up at tt gave the same rest ripple at reltol 1e-4 and 1e-5.

## Solver aids

The kit's xhigh_po resistor computes its body resistance from the voltage
across it, and the body turns negative with about 190 V across a segment. The
DC solver reaches such voltages in its Newton steps, and operating points and
DC sweeps away from zero load landed on false solutions, such as VOUT at
2.92 V with VFB at -362 V at 37.5 mA, even from a regulated `.nodeset` and in
load steps of 10 uA. Every bench therefore starts from VOUT at 1.8 V and VFB
at 1.2 V and includes `benches/hldo_clamps.spice`, which puts a diode from
each resistor body node to ground and to VIN. The diodes are reverse-biased in
every real state and carry a few attoamperes. With them, the static bench's DC
sweep from 0 to 50 mA has no false point, and no bench prints a solver warning.

The clamps name the body nodes of the six divider segments. A test fails when
the design's divider has another number of segments and the clamps have not
followed.

## Running a bench

You can run one bench at one corner on the schematic while you work:

```
make netlist
signoff sim signoff/hldo.toml line --corner ss_hot --schematic
```

The sizing's re-simulation (`cuyrail size`) runs the same decks, with its own
kit header, `.param` line and netlists put ahead of the deck's body. It also
runs `hldo_headroom.sp`, which lowers VIN from the corner's supply to 1.7 V
over 20 ms and gives the VIN at which VOUT leaves regulation. That deck belongs
to the sizing only and has no row of its own.
