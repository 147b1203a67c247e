# Spike-to-time converter

hldo_stc watches the slope of VOUT. With nominal devices at the corners of the
sign-off configuration, stch is asserted while VOUT falls faster than the
falling threshold, and stcl while it rises faster than the rising threshold.
Both outputs are logic levels of the VIN domain (0 or VIN). The cell is the
derivative path of the hybrid LDO described in "A Bandwidth-Boosted Hybrid LDO
With Spike-To-Time Converter for Near-Threshold Regulation", Section II-E
"Spike-to-Time Converter".

The netlist comes from `templates/hldo_stc.spice.j2`, sized by the `[stc]`
table of `design/hldo.toml`. The sizes are set by hand from the runs below.

## Circuit

Each direction has its own branch. A MIM capacitor Cstc (about 0.29 pF) is
placed between VOUT and a sense node, which is held at a low impedance by a
common-gate device (XM1, an nFET, for the falling branch and XM2, a pFET, for
the rising one) that carries a standing sense current of three units. While
VOUT moves, the displacement current Cstc·dV/dt adds to the current of the
common-gate device, and its drain (yh or yl) compares that current with a
threshold current of seven units from the other rail. When the device carries
more than the threshold current, yh falls (or yl rises), a comparator stage
with a one-unit load (XMCH or XMCL) trips, and logic inverters drive stch or
stcl. The slope threshold is therefore the threshold current less the sense
current, divided by Cstc: four units of the 1 uA reference on 288 fF, about
14 mV/ns.

The common-gate stages are gain-boosted. A booster device (XMA1 or XMA2) reads
the sense node and drives the common-gate device's gate, so that the sense
node barely moves and the displacement current reaches yh within about 1 ns.
The booster's load is a res_xhigh_po resistor of about 100 kohm to the
replica's gate bias (XRZ1, XRZ2). It sets the booster's gain to a few and
damps the loop that the booster forms with Cstc. A resistor four times
longer made the latency a little shorter, but the loop then oscillated during
slow ramps and fired the output, so keep the resistor short if you resize the
booster.

While an output is high, a switch (XMWH or XMWL) removes two of the seven
threshold units. The output then holds until the slope has fallen to about
(5 - 3) units / Cstc, and falls again once the slope is below it. A clamp on
each drain (XMLH, XMLL) stops the drain from pulling the sense node off its
rest level while the output is high. Without the clamps the sense node had to
be recharged by the hold margin alone, and in the first sizing (hold of four
units, fire of three) the release took 33 ns falling and 58 ns rising at tt
(`python3 scripts/stc_latency.py --corner tt`, 2026-12-22).

re_stc is the reference's M_RE. While it is high, XMEH and XMEL tie both sense
nodes to the replica's rest levels (rn and rp), which moves the
differentiator's zero up and lets the sense nodes recover quickly.

This form was chosen over the reference's inverter with pseudo-resistor
feedback because the threshold must be a slope and not a voltage step. A
current threshold against a capacitor's displacement current gives a slope
threshold that tracks the MIM capacitor and the reference current. The
threshold current costs nothing at rest, because its devices sit in triode
and pass only the sense current, so the only standing currents are the two
sense currents, the two booster currents and the bias replicas.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 3.0 to 3.6 V, every device is a 5 V device |
| vss | ground | |
| vout | input | the regulator's output, into both Cstc |
| ibias | input | 1 uA reference current into the cell, from the bench until hldo_bias exists |
| re_stc | input | VIN domain, high ties the sense nodes to their rest levels |
| stch | output | high while VOUT falls faster than the falling threshold |
| stcl | output | high while VOUT rises faster than the rising threshold |

## Sizes

A unit is a 5 V device of 0.5/1 um that mirrors the 1 uA reference. Units are
drawn as fingers of one device (nf).

| Key of `[stc]` | Value | Use |
|---|---|---|
| capacitor_side_um | 12 | Cstc, sky130_fd_pr__cap_mim_m3_1 of 12 x 12 um, about 0.29 pF |
| sense_units | 3 | standing current of each common-gate device |
| hold_units | 5 | threshold units that stay on while the output is high |
| fire_units | 2 | threshold units removed while the output is high |
| boost_units | 1 | load current of each booster |
| common_gate_nfet_width_um, common_gate_pfet_width_um | 1, 2 | XM1, XM2 and their replicas, 0.5 um long |
| booster_nfet_width_um, booster_pfet_width_um | 3, 6 | XMA1, XMA2 and their replicas, 1 um long |
| damping_width_um, damping_length_um | 0.35, 15 | XRZ1, XRZ2 |
| stage_nfet_width_um, stage_pfet_width_um | 1, 2 | comparator stages XMCL, XMCH, 0.5 um long |
| clamp_nfet_width_um, clamp_pfet_width_um | 1, 1 | clamps XMLH, XMLL, 0.5 um long |

## Results

The figures below were made on 2026-12-22 by `python3 scripts/stc_latency.py`,
which writes `tables/hldo_stc_latency.toml` (225 s on 3 cores for the three
corners, 170 ngspice runs). The bench drives VOUT from an ideal source with
ramps of constant slope from rest at 1.8 V, each lasting 300 mV, and loads
each output with 10 fF. The threshold is the lowest slope whose ramp fires,
found by bisection to 0.25 mV/ns. The latency runs from the start of the ramp
to the output crossing VIN/2, and the overdrive is the slope less the
threshold. The release runs from the end of a ramp at twice the threshold to
the output falling through VIN/2. The quiescent current is drawn from the
cell's vin pin and leaves out the 1 uA reference, which the bench supplies
from a separate source.

| Corner | Direction | Threshold (mV/ns) | Latency at 2 / 5 / 10 / 30 mV/ns overdrive (ns) | Release (ns) | Quiescent (uA) |
|---|---|---:|---:|---:|---:|
| tt, 3.3 V, 27 C | falling | 14.8 | 11.8 / 5.84 / 4.20 / 2.84 | 12.5 | 11.4 |
| tt, 3.3 V, 27 C | rising | 13.1 | 13.5 / 7.17 / 5.48 / 3.64 | 13.6 | |
| ss_hot, 3.0 V, 125 C | falling | 11.9 | 12.8 / 6.92 / 5.20 / 3.41 | 17.1 | 11.5 |
| ss_hot, 3.0 V, 125 C | rising | 13.9 | 11.0 / 7.91 / 6.30 / 4.29 | 13.3 | |
| ff_cold, 3.6 V, -40 C | falling | 19.2 | 9.78 / 5.44 / 3.52 / 2.39 | 10.3 | 11.1 |
| ff_cold, 3.6 V, -40 C | rising | 10.6 | 13.9 / 7.24 / 4.70 / 3.02 | 14.2 | |

### Use of the table by the fast path's model

The model integrates 1/latency(overdrive) while the slope is above the
threshold and fires at 1. The same run checks this rule with ramps whose slope
rises linearly (VOUT = 1.8 V - a·t²/2 and its mirror). The prediction from the
table agrees with the measured fire time within 7 % at every corner,
direction and rate.

| Corner | Direction | Fire time at 1 / 3 / 10 mV/ns² measured (ns) | Predicted from the table (ns) |
|---|---|---:|---:|
| tt | falling | 21.2 / 10.1 / 5.13 | 22.4 / 10.1 / 5.14 |
| tt | rising | 21.0 / 10.2 / 5.74 | 21.6 / 10.5 / 5.68 |
| ss_hot | falling | 19.4 / 9.79 / 5.49 | 20.2 / 9.87 / 5.38 |
| ss_hot | rising | 21.7 / 10.9 / 6.38 | 22.7 / 11.3 / 6.26 |
| ff_cold | falling | 24.9 / 10.7 / 5.10 | 26.2 / 11.1 / 5.15 |
| ff_cold | rising | 18.7 / 9.17 / 5.01 | 19.1 / 9.20 / 4.96 |

### Supply events

The same run starts VIN from 0 to the corner's supply in 10 us with VOUT held
at min(VIN, 1.8 V) and the reference current on, and steps VIN from 3.0 to
3.6 V in 1 us and back with VOUT flat at 1.8 V. It counts every pass of stch
and stcl through VIN/2 once VIN is above 2.06 V (an output already high then
counts as one). Every count was 0 at tt, ss_hot and ff_cold. Every ramp of
the run also starts with 50 ns at rest, and an output that rises before its
ramp fails the run.

### Crossings and mismatch

`python3 scripts/stc_latency.py --crossings` (2026-12-22) runs the threshold
of each direction, and the latency at 10 mV/ns of overdrive, at the crossings
outside the locked corners. The threshold swings far more than at the locked
corners, because the sense current and the threshold current come from
mirrors of opposite types, and at sf and fs one type is fast while the other
is slow. The rising threshold falls to 5.06 mV/ns at sf and -40 C, and
rises to 25.7 mV/ns at fs and -40 C.

| Case | Process | Temperature (C) | VIN (V) | Resistors | Capacitors | Falling threshold (mV/ns) | Falling latency at 10 (ns) | Rising threshold (mV/ns) | Rising latency at 10 (ns) |
|---|---|---:|---:|---|---|---:|---:|---:|---:|
| ss_cold_3v0 | ss | -40 | 3 | typical | typical | 13.3 | 4.3 | 18.3 | 6.01 |
| ff_hot_3v0 | ff | 125 | 3 | typical | typical | 15 | 4.63 | 10.4 | 5.56 |
| sf_cold | sf | -40 | 3.3 | typical | typical | 19.6 | 3.81 | 5.06 | 4.73 |
| sf_hot | sf | 125 | 3.3 | typical | typical | 18.1 | 4.76 | 6.98 | 5.45 |
| fs_cold | fs | -40 | 3.3 | typical | typical | 9.85 | 3.72 | 25.7 | 4.75 |
| fs_hot | fs | 125 | 3.3 | typical | typical | 11.4 | 4.57 | 20.4 | 5.73 |
| tt_rhigh_clow | tt | 27 | 3.3 | high | low | 17.1 | 4 | 15 | 5.18 |
| tt_rlow_chigh | tt | 27 | 3.3 | low | high | 13.1 | 4.39 | 11.4 | 5.68 |

`python3 scripts/stc_latency.py --mismatch 16` (2026-12-22, 796 s on 3 cores
together with the crossings) runs 16 mismatch samples at tt. The kit's
mismatch is switched on by setting MC_MM_SWITCH=1 in the kit header, and
sample k runs with `.option seed=k+1` in every deck, so a sample draws the
same devices in each run of its bisection and the samples repeat from run to
run. No sample fired at rest. The release was not run on the samples.

| Direction | Mean (mV/ns) | Sigma (mV/ns) | Range of 16 samples (mV/ns) |
|---|---:|---:|---:|
| falling | 13.9 | 5.47 | 6.21 to 21.7 |
| rising | 12.7 | 3.00 | 8.12 to 19.0 |

The spread comes from the threshold being the difference of two mirrored
currents (seven units less three) built from 0.5/1 um units, so a few percent
of mismatch in each mirror moves the difference by tens of percent.

## What the cell misses

- The latency is about twice the feasibility figure of the design review:
  4.2 to 5.2 ns falling and 4.7 to 6.3 ns rising at 10 mV/ns of overdrive,
  against 1.9 ns. Most of it is the slew of the comparison node (yh or yl,
  about 8 fF) over the 1 V that the comparator stage needs, at a net current
  of Cstc times the overdrive, and the last 1 ns is the booster's settling.
- The falling threshold at ff_cold is 19.2 mV/ns, above the 16 mV/ns target.
  The threshold units and the sense units are mirrors of opposite types with
  different finger counts, so their ratio moves with the corner.
- The hold lowers the threshold to about 7 mV/ns (two units on 0.29 pF, a
  hand figure), not to 3 mV/ns. A hold margin of one unit, the first sizing,
  latched stcl at sf and 125 C because four nFET units carried less than
  three pFET units there. Two units still latch it with mismatch. In some
  samples at ff_cold and at sf and 125 C, stcl stays high after a rising
  step with VOUT flat, because the five threshold units carry less than the
  sense current there.
- The release takes 10 to 17 ns, set by the hold margin charging the
  comparison node back from the clamp.
- After a single step of VOUT that then stays flat, the opposite output can
  fire some tens of nanoseconds later. The damping resistor (XRZ1 or XRZ2)
  carries the booster's swing onto the common-gate bias (vbn or vbp), which
  one unit holds, and as that bias recovers the other branch conducts past
  its threshold. It was seen in mismatch samples at tt and ff_cold, and with
  nominal devices at sf and fs at -40 C.
- The threshold spreads from 5.06 to 25.7 mV/ns over the crossings and
  from 6.21 to 21.7 mV/ns over 16 mismatch samples at tt, against 8 to
  16 mV/ns. Larger mirror devices, and sense and threshold currents taken
  from mirrors of one type, are the first levers.
- The cell has no layout, and its figures leave out every parasitic.
- No bench drives re_stc yet, so the recovery that M_RE gives is not measured.
- The quiescent current is 11.1 to 11.5 uA, within the 20 uA line, and
  spending the rest of the line buys little. A variant with twice the sense
  and booster currents (sense_units = 6, hold_units = 8, fire_units = 2,
  boost_units = 2, damping_length_um = 10) was run at tt on 2026-12-22 by
  `python3 scripts/stc_latency.py --corner tt --design VARIANT --table
  VARIANT_TABLE`, where VARIANT is `design/hldo.toml` with those keys
  changed. It draws 19.7 uA and gives the figures below.

| Variant at tt | Threshold (mV/ns) | Latency at 2 / 5 / 10 / 30 mV/ns overdrive (ns) | Release (ns) |
|---|---:|---:|---:|
| falling | 16.2 | 11.2 / 7.60 / 3.84 / 2.48 | 12.0 |
| rising | 12.3 | 15.1 / 9.05 / 5.21 / 3.16 | 14.4 |
