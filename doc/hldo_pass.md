# Pass array hldo_pass

hldo_pass holds the regulator's pass devices. The analog pass MPA, driven by
the error amplifier at `ga`, can carry the whole load by itself. The 30 unit
devices beside it, each with its own gate `g0` to `g29`, are switched by the
force sequencer and the controller. Every device is a
sky130_fd_pr__pfet_g5v0d10v5 with its source and bulk on `vin` and its drain on
`vout`. The sizes come from `design/hldo.toml`.

| Device | Width | Length | Fingers |
|---|---|---|---|
| MPA | 4200 um | 0.5 um | 420 of 10 um |
| each unit | 40 um | 0.5 um | 4 of 10 um |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | sources and n-wells, met4 trunk on the right, pin at mid-height |
| vout | output | drains, met4 trunk on the left, pin at mid-height |
| vss | ground | the p-tap ring around the array, met1 |
| ga | input | MPA's gate, met1 trunk on the far left |
| g0 to g29 | input | unit gates, met2 stubs out of the top (odd units) and bottom (even units) edges |

The pin of `vin` and `vout` sits at the middle of each trunk, where the level
above should connect, because the current of the rows then flows at most half
the trunk's length.

## Layout

`cuyrail layout` writes Magic Tcl (`build/layout/hldo_pass.tcl`) and runs Magic
in batch to write `build/gds/hldo_pass.gds`. Each row is one device drawn by
Magic's sky130 generator for sky130_fd_pr__pfet_g5v0d10v5, with 10 um fingers
and the generator's own n-tap guard ring, which is tied to `vin`. Nine rows are
stacked with their n-wells abutted: a unit row at the bottom, seven MPA rows
and a unit row at the top. Even units sit in the bottom row and odd units in
the top row, so a rising count fills both rows evenly. A p-tap ring on `vss`
surrounds the whole array. The cell is 78 um by 122 um (9497 um2).

In each row a drain strap and a source strap run along the fingers, each of
met2 and met3 stacked, 4.5 um wide. The drain straps reach the `vout` trunk and
the source straps the `vin` trunk, both of met4, 10 um wide.

Metal is sized with the DC current density of the sky130_fd_sc_hd technology
LEF (average current at Tj 90 C): 2.8 mA/um for met2, 6.8 mA/um for met3 and
met4. A trunk carries 68 mA, above the 50 mA load and the 60 mA of the dropout
row. A row's stacked straps carry 43 mA. An MPA row carries about a seventh of
MPA's current, and a unit row about half of the units' share of the load
(at most 29 mA at 50 mA). The LEF gives no figure for 125 C, so the 125 C
corner has no extra margin beyond these.

The cell is extracted with `parasitics = "rc"` in `signoff/hldo.toml`,
because the dropout current depends on the wiring resistance.

## Checks

`cuyrail guard build/gds/hldo_pass.gds` is the project's own layout check. It
reads the GDS with KLayout, finds every p-channel gate in an n-well, and
requires each one inside a closed n-tap ring whose net carries the label
`vin`, and all of them inside one closed p-tap ring on `vss`. A ring counts as
closed only if its tap diffusion, once merged, has a hole around the gates, so
a gap of one database unit (1 nm) opens it. Its tests build small layouts
from `tests/cases/guard/` at test time.

The planted fault `tests/faults/guard_ring_removed.patch` removes the p-tap
ring from the generator. The guard check fails on it. DRC and LVS both still
pass without the ring, because `vss` has no device in the schematic either, so
the guard check is what catches it.

## Figures

The rows below are in `signoff/hldo.toml` and are measured on the extracted
netlist with wiring resistance by the bench `benches/hldo_pass_dc.sp`. The
figures come from `signoff run signoff/hldo.toml` (signoff 1.6c) on
2026-12-21.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| MPA at VIN 2.064 V, VOUT 1.764 V, gate at ground | at least 60 mA | 82.5 mA | 67.2 mA | 101.4 mA |
| 30 units at VSG = VIN, VSD = VIN - 1.8 V | at least 60 mA | 139.7 mA | 88.6 mA | 202.8 mA |
| each unit at VSG = VIN, VSD = VIN - 1.8 V | at least 2.5 mA | 4.84 mA | 3.05 mA | 7.05 mA |
| leakage from VIN, every gate at VIN, VOUT 1.8 V | at most 10 uA | 0.8 nA | 4.1 nA | 1.0 nA |

VIN is the corner's own (3.3, 3.0 and 3.6 V) except in the MPA row. Each
unit's current was recorded one unit at a time with only its gate at ground.
The 30 units lie within 0.2 % of each other at every corner, from
4.839 to 4.844 mA at tt, 3.052 to 3.055 mA at ss_hot and 7.050 to 7.059 mA at
ff_cold, rising slightly with the unit's number. These full-drive currents are
the starting point for the replica-biased V_ON, which must bring one unit to
2 to 4 mA at every corner.

### Hand calculation of the dropout current

`tests/test_pass_current.py` fits the square law to one 10 um finger at tt from
two saturation points (VSG 1.5 and 2.0 V), which gives VTH = 0.696 V and
k = 616.6 uA/V2 a finger. The triode current of 420 fingers at VSG = 2.064 V
and VSD = 0.3 V is then 420 k ((VSG - VTH) VSD - VSD^2 / 2) = 94.6 mA. A direct
ngspice run of MPA in the schematic at the same point gives 91.0 mA, within 4 %.
The extracted netlist gives 82.5 mA at tt, so the wiring costs about 9 %.

The same test sweeps MPA's gate with VOUT at 1.8 V. MPA reaches 50 mA with
V_GA at 1.90 V (tt, VIN 3.3 V), 1.61 V (ss_hot, 3.0 V) and 2.21 V (ff_cold,
3.6 V), so at 50 mA the gate is far from ground at every corner.
