# Equation model of the loop

The equation model predicts the small-signal behaviour of the proportional
loop (the error amplifier, MPA and the feedback divider) from the device
tables and a design file. It gives A_DC, the poles and zeros of eqs. (2) to
(11) of "A Bandwidth-Boosted Hybrid LDO With Spike-To-Time Converter for
Near-Threshold Regulation" (Section II-C), the unity-gain frequency and phase
margin of the whole loop gain, and the output noise from 10 Hz to 100 kHz. It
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
an SI suffix. With more than one case, the last lines name the case with the
least phase margin and the one with the most output noise. `--plot` writes a
Bode plot, with eq. (1) from the formulas beside the whole network, and the
output noise density split by source.

## The small-signal network

The figure of the reference's small-signal model is not in the text that the
project holds, so the network was rebuilt from the description in Section
II-C. The tests in `tests/test_model_symbolic.py` solve it in lcapy and show
that it gives each of eqs. (2) to (11) in the reference's limits, apart from
the two that are noted under Formulas.

| Element | Between | Meaning | Taken from |
|---|---|---|---|
| Gm1, Ro1, Co1 | VFB to v1 | first stage | gm of one input device; gds of the input device, the load (plus its gm when `diode = true`) and one CMFB device; their drain capacitances and the gate of the second stage |
| Ci1 | VFB to ground | input pair, without its gate-drain part | cgg - cgd of one input device |
| Cgd1 | VFB to v1 | input pair's gate-drain capacitance | cgd of one input device |
| Gm2, Ro2, Co2 | v1 to V_GA | second stage | gm of M09; gds of M09 and M11; MPA's cgg - cgd and the drains on V_GA |
| Gmp, Ro, Co | V_GA to VOUT | MPA, with the units on and off | gm of MPA; gds of MPA and every unit; the load capacitance and the drains on VOUT |
| Cgdp | V_GA to VOUT | MPA's gate-drain capacitance | cgd of MPA |
| Gm3, Gm3/2, Ro3, Co3 | v1 and VOUT to x | current buffer MC1 and MC2 | gm of one buffer device; Ro3 = 1 / (2 (gm + gmb + gds)); Co3 = 2 cgs |
| Cm1 | x to V_GA | compensation | the MIM capacitor |
| R1 with Cm2, R2 | VOUT to VFB, VFB to ground | divider | the res_xhigh_po segments and the MIM capacitor |
| Gm4, Ro4, Cm3 | VOUT to y to VFB | follower MC3 with its bias MC4, and Cm3 | gm of MC3; Ro4 = 1 / (gm + gmb + gds of MC3 + gds of MC4) |

Cgd1 and Cgdp are not in the reference's model. The network carries them
because both are large here: about 60 fF across an input stage with gain, and
0.87 pF across MPA at L 0.5 um. The formulas leave them out, and the
assumptions report compares Cgdp with the buffer's Miller capacitance.

Every device is biased from the tables at its drain current. MPA and the units
see VDS = VIN - VOUT, and V_GA is VIN less MPA's VSG. With diode-connected
loads the first stage's output sits one load VSG below VIN, and the second
stage's driver is expected to mirror the load at that level. Otherwise the
output sits at the driver's own VGS. The input pair's source follows from VREF
and its own VGS with the body effect. The current buffer runs at
`buffer_vds_v`. The model handles an nFET input pair with pFET loads, as sizing
rule 3 asks.
R1, R2 and Cm1 to Cm3 are measured in one ngspice run through the kit's
models at the corner's temperature and passive section, so they carry the
end resistance of each segment and the MIM's perimeter capacitance.

The load is shared between MPA and the units as after a slow rise. The
controller adds one unit while MPA carries more than I_hi, so MPA ends between
I_hi less one unit and I_hi. At zero load MPA carries the divider current
only.

## Loop gain

The loop is broken at the first stage's output. The second stage and the
current buffer sense a test voltage, and the loop gain is T = -v1 / v_test,
positive at DC. The first stage stays closed on VFB, so Cgd1 loads VFB with
the first stage's gain, which is the Miller term of Ci1 in design review B5. An
earlier break at the input pair's own transconductance left a positive loop
through Cgd1 in the open network, with right-half-plane poles (design review
M3).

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
| p1 | eq. (3) | limit of the dominant root |
| p2 | eq. (4) with Co2 + Cm1 in place of Co2 | limit; eq. (4) as printed misses by (Co2 + Cm1)/Co2 |
| p3, p4 | eqs. (5) and (6) with Ci1 and its Miller term added to Cm2 | limit, with Ci1 |
| p5 | eq. (7) | exact |
| p6 | (Cm1 + Co2) / (Cm1 Co2 Ro3) | limit; eq. (8) as printed misses by Co2/(Co2 + Cm1) |
| z1 | eq. (9) | exact |
| z2, z3 | eqs. (10) and (11) | limit |

Eqs. (4) and (8) as printed hold only while Cm1 is much smaller than Co2,
which the reference does not state. Its own Cm1 of 27 fF meets that, but the
hand sizing here has Cm1 about five times Co2. The tool therefore uses the forms
that pass the check (design review M1).

Ci1 does not move the zeros. With the plan's input pair at tt and Cm2 = 1 pF,
p3 falls from 589 kHz to 132 kHz while z2 stays at 394 kHz, as design review
B5 found. With the hand sizing's Cm2 of 8.8 pF the shift is a factor of 1.40.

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
| second stage's VGS matches the first stage's output level | the difference over 25 mV | 1 |
| VDS of every amplifier device at least 0.2 V | 0.2 V over the least VDS | 1 |

A broken assumption does not stop the run. The UGF and phase margin come from
the whole network, which needs none of them.

## Noise

Each device adds a current noise at its drain, with the thermal and flicker
densities of the tables at its bias, scaled with its width. The loop is closed
and the density at VOUT is found for every source. The sources are grouped as
the noise budget is.

| Group | Sources |
|---|---|
| input pair | both input devices, on v1 |
| first-stage load | both loads, on v1 |
| second stage and CMFB | two CMFB devices on v1, M09 and M11 on V_GA |
| compensation | both buffer devices on x, the follower and its bias on y |
| pass devices | MPA and the units on, on VOUT |
| divider | 4kT/R of R1 and of R2 |

The bias cell and the V_ON replica are not built yet, so their lines of the
budget (25 uVrms and 13 uVrms at the input) are not in the model.

## The hand sizing

Until the optimiser exists, `design/hldo.toml` holds a first hand sizing of
the error amplifier, divider and compensation. The input pair is 200/8 um of
nFET at 4 uA a side with diode-connected pFET loads, so the first stage's
gain is about 2. The second stage is a pFET of 0.42/2 um that mirrors the
load at 0.168 uA into an nFET load, and Cm1 is 13 pF (80 um square), Cm2
8.8 pF, Cm3 20 fF, with a 1.2 Mohm divider of six 27 um segments. Both the low
first-stage gain and the weak second stage keep the UGF below the output pole
at zero load, where MPA carries only the divider's 1.5 uA and the output pole
lies between 7 and 14 kHz. The first attempt, with a first-stage gain near
500, had its UGF above the output pole at every load. The model predicts
(`cuyrail model design/hldo.toml --corner tt ss_hot ff_cold --iload 0 0.1m
10m 50m`, run of 2026-12-21):

| Corner | Margin at 0 | Margin at 0.1 mA | Margin at 50 mA | UGF at 0.1 mA | Noise at 10 mA |
|---|---|---|---|---|---|
| tt | 55.2 deg | 100.0 deg | 133.3 deg | 971 kHz | 46.9 uVrms |
| ss_hot | 53.1 deg | 102.3 deg | 137.5 deg | 697 kHz | 54.8 uVrms |
| ff_cold | 57.1 deg | 100.2 deg | 121.3 deg | 1.23 MHz | 40.9 uVrms |

A_DC ranges from 53 dB (ss_hot, 50 mA) to 79 dB (ff_cold, 0.1 mA). Note that
at 50 mA the loop gain stays within 3 dB of 0 dB over more than a decade
(21 kHz to 660 kHz at ss_hot), so the UGF there is poorly defined and the
report says so. The margin is large over the whole flat band. The reference's
assumptions that Ci1 is much smaller than Cm2 and Cm3 do not hold at any
corner, and neither does the one on MPA's Cgd (ratio 0.34 to 0.38), which is
why the UGF and margin come from the whole network.

## Checks

| Test | What it compares |
|---|---|
| `tests/test_model_symbolic.py` | each formula with lcapy's solve of its part of the network, symbolically in the limit and at two sets of numbers against the exact roots; the printed eqs. (4) and (8) against the same limit; p3 and z2 with the plan's input pair |
| `test_hand_calculation_of_a_dc_and_p1` | A_DC and p1 of a sizing with round numbers, to three figures |
| `test_loop_gain_against_ngspice` | the tool's netlist of the network solved by ngspice: A_DC within 0.1 dB, UGF within 1 % and margin within 1 degree, at ss_hot 0.1 mA, tt 50 mA and the round sizing |
| `test_passives_at_tt_by_hand` | the MIM capacitors from the kit's area and perimeter figures within 1 %, and R2/R1 against the segment count |
| `test_divider_noise_against_ngspice` | the divider's output noise against ngspice .noise on the closed network, within 1 % |
| `test_formula_gain_matches_the_network_where_the_assumptions_hold` | eq. (1) from the formulas against the whole network |
| `test_hand_sizing_phase_margin`, `test_hand_sizing_noise` | the hand sizing against the specification's margin and noise rows |
