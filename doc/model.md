# Equation model of the loop

The equation model predicts the small-signal behaviour of the proportional
loop (the error amplifier, MPA and the feedback divider) from the device
tables and a design file. It gives A_DC, the poles and zeros of eqs. (2) to
(11) of "A Bandwidth-Boosted Hybrid LDO With Spike-To-Time Converter for
Near-Threshold Regulation" (Section II-C), the unity-gain frequency and phase
margin of the loop gain at VOUT, and the output noise from 10 Hz to 100 kHz. It
also lists every assumption of the reference that the sizing breaks. The
optimiser will search with it, and the proof tests will compare it with .ac
and .noise on the extracted block.

```
cuyrail model design/hldo.toml --corner ss_hot --iload 0.1m
cuyrail model design/hldo.toml --corner all --iload 0 0.1m 10m 50m --plot build/model/plots
```

`--corner` takes any corner that has device tables (tt, ss_hot, ff_cold, sf
and fs) or `all`. Each corner runs at the supply and with the resistor and
capacitor corner of the specification (`signoff/hldo.limits.toml`), and sf and
fs run at 3.3 V with typical passives. `--iload` takes currents in amperes with
an SI suffix.

Each case prints a table of A_DC and the formulas' poles and zeros, and the UGF
and phase margin of the loop gain at VOUT, which is what the loop bench
measures. The first line below the table gives the UGF and phase margin with the
loop broken at the first stage's output (v1) for comparison. That break leaves
the buffer's local loop closed, so at 0.1 mA and above it shows a far lower UGF
and more margin than the loop has. The figures at VOUT are the ones to trust,
and `cuyrail size` searches on them. The poles and zeros of the whole network,
the noise by source and the assumptions that do not hold follow.

With more than one case, the last lines name the case with the least phase
margin at VOUT and the one with the most output noise. `--plot` writes a Bode
plot of the loop gain at VOUT, with the break at v1 and eq. (1) from the
formulas beside it, and the output noise density split by source.

## The amplifier

The model follows the error amplifier as it is drawn in
`templates/hldo_ea.spice.j2`. You can render it with
`python3 -m cuyrail netlist hldo_ea hldo_fb` into `build/netlist/`. The first
stage is an nFET pair with pFET diode loads, so its gain is low. Its two
outputs drive a second stage of two pFET mirrors of the loads, and an nFET
mirror folds the reference side onto V_GA. Cm1 returns VOUT to V_GA through a
current buffer on node x, and Cm3 returns VOUT to VFB through a follower on
node y.

| Table | Devices | Role | Current |
|---|---|---|---|
| `[ea.bias]` | MB | nFET diode on the reference current `current_ua` | supplied by the bench until hldo_bias exists |
| `[ea.tail]` | MT | tail of the input pair | mirrors MB |
| `[ea.input]` | M01, M02 | input pair, each drawn in two halves | half of the tail each |
| `[ea.load]` | M03, M04 | pFET diode loads | the pair's |
| `[ea.second]` | M09, M10 | pFET mirrors of the feedback side's and the reference side's load | M09 mirrors M03 |
| `[ea.second_load]` | M11, M12 | nFET mirror from M10 onto V_GA | M09's and MPU's |
| `[ea.pullup]` | MPU | narrow pFET pull-up of V_GA from the reference side | mirrors M04 |
| `[ea.buffer]` | MC1 | pFET mirror of the feedback side's load into x | mirrors M03 |
| `[ea.buffer_sink]` | MCB | sink on x | mirrors MB |
| `[ea.buffer_follower]` | MC2 | nFET follower from VOUT into x | what MCB sinks less MC1's current |
| `[ea.follower]` | MC3 | nFET follower from VOUT into Cm3 | MC4's |
| `[ea.follower_bias]` | MC4 | sink on y | mirrors MB |

Every device is given in fingers of 10 um, which is `finger_um` in `[ea]` and
must equal the width at which the tables are swept. Each table has `fingers`
and `length_um`, and the input pair needs an even finger count. A mirror takes
its reference's length and must not have a `length_um` of its own. The tail,
MCB and MC4 take the length of `[ea.bias]`, and M09, M10 and MC1 take the
length of `[ea.load]`. MPU is one narrow device, so `[ea.pullup]` has
`width_um`, below one finger, and `length_um`. Every length you give must be at
least 0.5 um.

## The small-signal network

The figure of the reference's small-signal model is not in the text that the
project holds, so the network was rebuilt from the description in Section
II-C. The tests in `tests/test_model_symbolic.py` solve it in lcapy and show
that it gives each of eqs. (2) to (11) in the reference's limits, apart from
the two that are noted under Formulas.

The first stage is differential, and v1 in the network is the difference of
its two outputs. A device on one side therefore counts at half its gm, and its
gate at half its capacitance.

| Element | Between | Meaning | Taken from |
|---|---|---|---|
| Gm1, Ro1, Co1 | VFB to v1 | first stage | gm of one input device; 1 / (gds of the input device + gm and gds of its diode load); the input device's drain, the load's own gate and drain, M09's gate and half the gates of MC1 and MPU |
| Ci1 | VFB to ground | input pair, without its gate-drain part | cgg - cgs/2 - cgd/2 of one input device, because the tail follows VFB at half its swing |
| Cgd1 | VFB to v1 | input pair's gate-drain capacitance | half the cgd of one input device |
| Gm2, Ro2, Co2 | v1 to V_GA | second stage | (gm of M09 + gm of M10 - gm of MPU) / 2; gds of M09, M11 and MPU; MPA's cgg - cgd and the drains on V_GA |
| Gmp, Ro, Co | V_GA to VOUT | MPA, with the units on and off | gm of MPA; gds of MPA and every unit; the load capacitance, hldo_cout, the drains on VOUT and the gates of MC2 and MC3 |
| Cgdp | V_GA to VOUT | MPA's gate-drain capacitance | cgd of MPA |
| Gm3, Ro3, Co3 | v1 to x | current buffer MC1 into x | half the gm of MC1; Ro3 = 1 / (gm + gmb + gds of MC2 + gds of MC1 and MCB); cgs of MC2 and the drains of MC1 and MCB |
| gm3_out | VOUT to x | follower MC2 | gm of MC2 |
| Cm1 | x to V_GA | compensation | the MIM capacitor |
| R1 with Cm2, R2 | VOUT to VFB, VFB to ground | divider | the res_xhigh_po segments and the MIM capacitor |
| Gm4, Ro4, Cm3 | VOUT to y to VFB | follower MC3 with its bias MC4, and Cm3 | gm of MC3; Ro4 = 1 / (gm + gmb + gds of MC3 + gds of MC4) |

The reference's buffer takes Gm3/2 from VOUT into x. Here that path is MC2,
whose gm is set by its own current and need not be Gm3/2. The network uses
gm3_out, and `Elements` takes it as Gm3/2 when you leave it at 0. The formulas
keep Gm3/2, and the assumptions report compares the two.

Cgd1 and Cgdp are not in the reference's model. The network carries them
because both are large here: about 30 fF across an input stage with gain, and
0.87 pF across MPA at L 0.5 um. The formulas leave them out, and the
assumptions report compares Cgdp with the buffer's Miller capacitance.

## Operating point

Only MB's current is given. Every mirror is biased from the tables at its
reference's VGS and at its own VDS, so its current carries the VDS mismatch.
MPA and the units see VDS = VIN - VOUT, and V_GA is VIN less MPA's VSG. The
first stage's outputs sit one load VSG below VIN, and the input pair's source
follows from VREF and the pair's own VGS with the body effect. MC2 takes what
MCB sinks less what MC1 sources, and the run stops if that is not positive.

M10 must carry what M11 sinks, which is M09's current plus MPU's, so the loop
parts the first stage's outputs by M10's VGS less M09's (`Point.mirror_error`).
Referred to VOUT through the first stage's gain and the divider, this is the
systematic offset that the bias checks report.

The load is shared between MPA and the units as after a slow rise. The
controller adds one unit while MPA carries more than I_hi, so MPA ends between
I_hi less one unit and I_hi. At zero load MPA carries the divider current
and the bleeder's. With `array=False` (a keyword of `share` and of `operating_point`) the
array stays off and MPA carries the whole load.

When the design has `[ea.drive]`, the bleeder MBL is biased at MB's VGS with
VOUT on its drain, and its current, gds and drain capacitance join MPA's
current, Ro and Co. The dead-band drive rests at balance, so it enters only as
capacitance: its three sense gates, half each, on the first stage's output
(Co1), and the idle drains of XMU4, XMN4 and the hold device XMPO on V_GA
(Co2). Its large-signal current is in the amplifier's guide, not in the model.

## Passives

R1, R2 and two square MIM capacitors of 10 um and 40 um are measured in one
ngspice run through the kit's models for each divider and corner, at the
corner's temperature and passive section. The divider therefore carries the
end resistance of each segment. The MIM capacitor is an area capacitance plus
a perimeter part, so the root of C is close to linear in the side of a square.
The two sizes fix that line, and Cm1 to Cm3 follow from their sides
(`model.capacitance(law, side)`). From 3 um to 80 um the law stays within 1 %
of the kit's area and perimeter figures. A new side needs no further run.

When the design has a `[cout]` table, the same run measures one gate tile of
hldo_cout with its gate at VOUT, and the block's output capacitance is the
tiles' gates plus their MIM capacitors by the law. At tt the 36 tiles of the
committed design give 149.5 pF, within 5 % of Cox·W·L with the kit's 11.6 nm
oxide plus the MIM figures (`test_output_capacitance_at_tt_by_hand`).

## Loop gain

The loop is broken at the first stage's output. The second stage and the
current buffer sense a test voltage, and the loop gain is T = -v1 / v_test,
positive at DC. The first stage stays closed on VFB, so Cgd1 loads VFB with
the first stage's gain, which is the Miller term of Ci1 in design review B5. An
earlier break at the input pair's own transconductance left a positive loop
through Cgd1 in the open network, with right-half-plane poles (design review
M3). This break leaves the buffer's local loop (VOUT to x through MC2, to V_GA
through Cm1, and back through MPA) closed. Its UGF and phase margin are
`Result.ugf_v1` and `Result.phase_margin_v1`, which the report prints below the
table.

`model.probe_gain(e, frequency)` gives the loop gain as a probe at VOUT
measures it, by Middlebrook's double injection. The probe sits between VOUT,
which carries the pass devices and the load, and a sense node that feeds R1,
Cm2 and both followers (`model.SENSING`). Every loop, the local one included,
runs through it, so its margin is the one to compare with the loop bench. The
report's UGF and phase margin in the table (`Result.ugf` and
`Result.phase_margin`) come from it, and you get them alone with
`model.crossing(point.elements, model.probe_gain)`. At DC
only the loop through VOUT is left, and both breaks give the same gain.

The unity-gain frequency is the last crossing of 0 dB between 0.1 mHz and
100 GHz, found by bisection from a sweep of 100 points a decade. The phase
margin is 180 degrees plus the phase of T there, and with several crossings it
is the least margin of them all. The poles and zeros of the whole network are
the generalised eigenvalues of its matrices.

## Formulas

Poles and zeros are in rad/s in the code, negative in the left half-plane,
and the report prints them in Hz with their sign. A_DC is negative as in
eq. (2), so the loop gain at DC is -A_DC. Ro in the formulas is the whole
resistance at VOUT, the pass devices in parallel with R1 + R2.

| Figure | As coded | Check in lcapy |
|---|---|---|
| A_DC | eq. (2) | exact |
| p1 | eq. (3) | limit of the dominant root, also with gm3_out in place of Gm3/2 |
| p2 | eq. (4) with Co2 + Cm1 in place of Co2 | limit; eq. (4) as printed misses by (Co2 + Cm1)/Co2 |
| p3, p4 | eqs. (5) and (6) with Ci1 and its Miller term added to Cm2 | limit, with Ci1 |
| p5 | eq. (7) | exact |
| p6 | (Cm1 + Co2) / (Cm1 Co2 Ro3) | limit; eq. (8) as printed misses by Co2/(Co2 + Cm1) |
| z1 | eq. (9) | exact, and independent of gm3_out |
| z2, z3 | eqs. (10) and (11) | limit |

Eqs. (4) and (8) as printed hold only while Cm1 is much smaller than Co2,
which the reference does not state. Its own Cm1 of 27 fF meets that, but the
hand sizing here has Cm1 about three times Co2. The tool therefore uses the
forms that pass the check (design review M1).

Ci1 does not move the zeros. With the design's input pair at tt and
Cm2 = 1 pF, p3 falls from 589 kHz to 192 kHz while z2 stays at 394 kHz. With
the hand sizing's Cm2 of 8.8 pF the shift is a factor of 1.24.

## Assumptions

The report lists each assumption that does not hold, with the ratio found.
"Much smaller" means a ratio of at most 0.1.

| Assumption | Ratio | Limit |
|---|---|---|
| Cm2 much smaller than Co | Cm2 / Co | 0.1 |
| Co3 much smaller than Cm1 | Co3 / Cm1 | 0.1 |
| Cm3 below 30 fF | Cm3 / 30 fF | 1 |
| Ci1 much smaller than Cm2 and than Cm3 | Ci1 with its Miller term over each | 0.1 |
| Ro4 much smaller than R1 and than R2 | Ro4 over each | 0.1 |
| Cm2 at least 2 Ci1 (sizing rule 6) | 2 Ci1 / Cm2 | 1 |
| p1 far below p2, p2 far below p6, p3 far below p4 | the ratio of the formulas | 0.1 |
| MPA's Cgd much smaller than Cm1 Gm3 Ro3 / 2 | Cgdp over the buffer's Miller capacitance | 0.1 |
| transconductance from VOUT into the buffer near Gm3/2 | gm3_out over Gm3/2, or its inverse, whichever is larger | 1.25 |
| systematic offset at VOUT within 10 mV | \|M10's VGS - M09's VGS\| / (Gm1 Ro1) (R1 + R2) / R2 over 10 mV | 1 |
| VDS of every amplifier device at least 0.2 V | 0.2 V over the least VDS | 1 |

The last two rows check the operating point. The headroom row covers every
device from the tail to MC4 and names the one with the least VDS. A broken
assumption does not stop the run. The UGF and phase margin come from the whole
network, which needs none of them.

## Noise

Each device adds a current noise at its drain, with the thermal and flicker
densities of the tables at its bias, scaled with its width. The loop is closed
and the density at VOUT is found for every source. The sources are grouped as
the noise budget is.

| Group | Sources |
|---|---|
| input pair | both input devices, on v1 |
| first-stage load | both loads, on v1 |
| second stage | M09, M10, M11 and M12, and MPU, on V_GA |
| compensation | MC1, MC2 and MCB on x, MC3 and MC4 on y |
| pass devices | MPA and the units on, on VOUT |
| divider | 4kT/R of R1 and of R2 |

The tail's noise is common to both sides and is left out. The bias cell and
the V_ON replica are not built yet, so their lines of the budget (25 uVrms and
13 uVrms at the input) are not in the model.

## The hand sizing

`tests/cases/model/hand_sizing.toml` holds the hand sizing of the error
amplifier, divider and compensation from which the sizing search started, and
the model's tests hold it to the figures below. MB takes 1 uA on one finger of 8 um, so
the tail carries about 8 uA. The input pair is 20 fingers of 8 um with loads of
two fingers of 4 um, so the first stage's gain is about 2. The second stage
mirrors the loads with one finger a side, and MPU is 0.42/8 um. Cm1 is 12.8 pF
(80 um square), Cm2 8.8 pF and Cm3 20 fF, with a 1.2 Mohm divider of six 27 um
segments. The model predicts:

| Corner | Load | Margin, broken at v1 | Margin, probed at VOUT | UGF, broken at v1 |
|---|---|---|---|---|
| tt | 0 | 33.9 deg | 32.8 deg | 116 kHz |
| tt | 0.1 mA | 110.4 deg | 47.5 deg | 1.26 MHz |
| tt | 50 mA | 141.2 deg | 75.0 deg | 697 kHz |
| ss_hot | 0 | 35.6 deg | 34.3 deg | 78 kHz |
| ss_hot | 0.1 mA | 108.8 deg | 47.1 deg | 1.06 MHz |
| ss_hot | 50 mA | 130.6 deg | 94.6 deg | 276 kHz |
| ff_cold | 0 | 33.4 deg | 32.3 deg | 166 kHz |
| ff_cold | 0.1 mA | 110.4 deg | 48.3 deg | 1.45 MHz |
| ff_cold | 50 mA | 142.0 deg | 68.4 deg | 1.14 MHz |

Note that the margin at zero load is below the specification's 45 degrees at
every corner, and `cuyrail size` sizes the amplifier that meets it
([sizing](size.md)). At 0.1 mA and above, the probe at VOUT shows far less margin
than the break at v1, because MC2's gm is 7 to 9 times Gm3/2 and the buffer's
local loop is closed in the one and broken in the other. A_DC ranges from
60 dB (ss_hot, 50 mA) to 86 dB (ff_cold, 0.1 mA). The break at v1 stays within
3 dB of 0 dB over more than a decade at 10 mA, and at 50 mA at tt and ff_cold,
so its UGF is poorly defined there. The loop gain at VOUT crosses steeply in
every case, and the report warns of a flat crossing only at VOUT.

The output noise at 10 mA is 31.4 uVrms at tt, 37.0 uVrms at ss_hot and
27.0 uVrms at ff_cold. The divider and the second stage give most of it. The
systematic offset at VOUT stays between 0.1 mV and 2.7 mV. The assumptions
that Ci1 is much smaller than Cm2 and Cm3, the one on MPA's Cgd and the one on
the transconductance from VOUT do not hold at any corner, which is why the UGF
and margin come from the whole network.

## Bound on A1 Gm2 at zero load

At zero load the output pole is at its lowest, because MPA carries only the
divider's 1.5 uA and the bleeder's 16 uA into the 100 pF load and the 150 pF of
hldo_cout. The margin there falls as the first stage's gain times the second
stage's transconductance (A1 Gm2, with A1 = Gm1 Ro1) rises. `--bound` gives
that product at balance as sized at each corner given, and the largest product
for which the margin at VOUT stays at the specification's zero-load row of
45 degrees.

```
cuyrail model design/hldo.toml --corner tt ss_hot ff_cold --iload 0 --bound
```

The search widens M09 to M12 by a factor at the same current density
(`model.widen_second_stage`), so Gm2 scales with the second stage's
conductance and capacitance on V_GA and with M09's gate on v1. A1, the
compensation and the output pole stay as sized. The factor is bisected on a
log scale between 0.05 and 20 to within 0.1 %, and the run stops with an error
if the margin is not at the limit or above at the low end and below it at the
high end. A factor of 1.5 on the committed design gives the model of three
fingers (nine in the load) within 0.4 % in A1 Gm2 and 0.1 degree in margin.

| Corner | A1 Gm2 as sized | Margin as sized | A1 Gm2 at 45 deg | Ratio |
|---|---|---|---|---|
| tt | 9.28 uS | 61.0 deg | 19.85 uS | 2.14 |
| ss_hot | 7.11 uS | 62.8 deg | 16.99 uS | 2.39 |
| ff_cold | 11.76 uS | 59.3 deg | 22.69 uS | 1.93 |

These figures are of 2026-12-23, on the committed design. A1 Gm2 moves with
the corner, so the ratio is the figure a sizing keeps. In the model the second
stage can be widened by 1.9 times before ff_cold drops to 45 degrees. With
200 pF of hldo_cout, which the fast path's sweep once chose, the ratios fall
to 1.93, 2.15 and 1.75.

Note that the model reads high against the loop bench, and more so as Gm2
rises. At tt it gave 74.3, 61.1 and 52.6 degrees for a second stage of one,
two and three fingers, where the bench gave 70 to 73, 54 to 58 and 44 to
49 degrees over five corners. The network leaves out the pole of the mirror
M10 and M12 (near 700 kHz at tt, with M11 and M12 at L = 8 um), through which
half of Gm2 passes. With that node added to the network outside the tool, the
margins at tt become 73.2, 58.5 and 48.8 degrees and the bound at tt falls to
16.1 uS. Take the bound as an upper limit until the network carries that node.

## Checks

| Test | What it compares |
|---|---|
| `tests/test_model_symbolic.py` | each formula with lcapy's solve of its part of the network, symbolically in the limit and at two sets of numbers against the exact roots; the printed eqs. (4) and (8) against the same limit; eq. (3) with gm3_out; p3 and z2 with the design's input pair |
| `test_hand_calculation_of_a_dc_and_p1` | A_DC and p1 of a sizing with round numbers, to three figures |
| `test_loop_gain_against_ngspice` | the tool's netlist of the network solved by ngspice: A_DC within 0.1 dB, UGF within 1 % and margin within 1 degree, at ss_hot 0.1 mA, tt 50 mA and the round sizing |
| `test_probe_gain_against_ngspice` | the probe gain of the round sizing against ngspice .ac with its own double-injection probe, within 0.1 % and 0.1 degree |
| `test_probe_gain_meets_loop_gain_at_dc` | both breaks of the round sizing at DC, within 0.5 % |
| `test_passives_at_tt_by_hand`, `test_capacitance_law` | the MIM capacitors from the kit's area and perimeter figures within 1 %, R2/R1 against the segment count, and the law at the two measured sides |
| `test_output_capacitance_at_tt_by_hand`, `test_output_capacitance_reaches_the_output_node` | hldo_cout's capacitance against the gate oxide and the MIM figures within 5 %, and the fast path's cout_pf in Co |
| `test_mirrors_follow_the_reference` | each mirror's current against its finger ratio, and the currents that meet at each node |
| `test_divider_noise_against_ngspice` | the divider's output noise against ngspice .noise on the closed network, within 1 % |
| `test_formula_gain_matches_the_network_where_the_assumptions_hold` | eq. (1) from the formulas against the whole network |
| `test_hand_sizing_phase_margin`, `test_hand_sizing_noise` | the hand sizing's margins, both ways, and noise against the figures above |
| `test_largest_factor_by_hand`, `test_bracket_ends_just_past_the_limit`, `test_bracket_that_never_crosses` | the bound's bisection on a made-up margin that crosses 45 degrees at a factor of 2, brackets whose ends sit just either side of the limit, and brackets that never cross, which must raise |
| `test_widening_matches_a_change_of_fingers` | the committed design widened by 1.5 against the same design edited to three fingers, A1 Gm2 within 1 % and margin within 0.5 degree |
| `test_gain_bound_of_the_committed_design` | the margin at the bound at 45 degrees or more, and below 45 degrees 0.2 % further on |
| `test_cli_bound`, `test_cli_bound_on_a_garbled_design` | the bound's table, and a garbled design file, which must fail |
