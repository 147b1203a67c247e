# Error amplifier

hldo_ea compares VFB with VREF and drives V_GA, the gate of the analog pass
device MPA. It has two paths onto V_GA. The class-A main path carries the
small-signal loop: an nFET pair with diode loads (M01 to M04) into a second
stage (M09 to M12), compensated by Cm1 through the current buffer MC1 and MC2
and by Cm3 through the follower MC3 and MC4. Beside it, a dead-band drive
pulls V_GA up or down when the first stage is far out of balance, and rests at
balance. A bleeder at VOUT keeps MPA's current up at zero load.

The netlist comes from `templates/hldo_ea.spice.j2`, sized by the `[ea]`
tables of `design/hldo.toml`. The main path's devices are sized by
`cuyrail size`, except the second stage, which the repair of the drive at rest
doubled by hand (At rest below), and whose range in `specs/hldo.toml` now
starts there. The drive and the bleeder (`[ea.drive]`, `[ea.bleeder]`) are
sized by hand from the runs below.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 3.0 to 3.6 V; every device is a 5 V device |
| vss | ground | |
| vref | input | 1.2 V reference |
| vfb | input | divider tap |
| vout | input | VOUT, for the followers MC2 and MC3 and the bleeder |
| ga | output | V_GA |
| ibias | input | 1 uA reference current, from the bench until hldo_bias exists |
| bias_ok | input | high (at VIN) once the bias is valid; low holds the drive off |

## The drive

Each side of the drive mirrors both branch currents of the first stage and
passes only what one branch carries beyond a threshold times the other,
`threshold_ratio` (1.5) on the pull-up side and `down_threshold_ratio` (1.25)
on the pull-down side.
The sense devices are `sense_share` of the load's width at its length, so the
drive keeps its ratios when the search resizes the first stage.
The pull-up side sinks a copy of the feedback branch (XMU1, XMU5, XMU6) against
`threshold_ratio` times a copy of the reference branch (XMU2) at node u. When
the feedback branch wins, the diode XMU3 takes the difference and XMU4 mirrors
it onto V_GA, `up_ratio` times larger. The pull-down side does the same at node
d with the branches swapped and `down_threshold_ratio` in XMN2 (XMN1, XMN2,
XMN3) and XMN4, `down_ratio` times larger. The pull-down diode and output
(XMN3 and XMN4) take their own size, 7.5/0.75 um for the diode
(`down_output_width_um`, `down_output_length_um`), because their leakage at
125 C sets the imbalance at balance and their speed the start-up. At balance both differences are negative, nodes u and d sit near the
rails, and XMU4 and XMN4 carry only what At rest below gives, so the drive
adds nothing measurable to the small-signal loop. The model carries only its sense gates on the first stage's
outputs and its idle drains on V_GA.

Because the drive reads the first stage's own branch currents, its dead band
is centred on the amplifier's balance, whatever the input pair's offset. The
band must exceed the branch imbalance that the loop itself sets at balance,
which comes from the second stage and from every other current into V_GA (see
At rest below). The imbalance at balance always leans towards the feedback
branch, so the pull-up side needs the higher threshold and the pull-down side,
whose edge sets how far the class-A path must carry VOUT back after a load
step, can sit closer. The drive study's band tables give where each output
reaches 0.5 uA.

The drive's current is bounded by the first stage's tail: XMU4 can give at
most `up_ratio` times a quarter of the 2 uA tail, and only with the pair fully
switched. That is the limit on the line step below.

While bias_ok is low, XMUS holds u at VIN and XMNS holds d at ground, so both
output devices are off. XMPO (2/0.5 um) pulls V_GA to VIN, so MPA stays off
while the amplifier has no bias, and XMXS holds the buffer node x at ground.
Without the hold of x, x sat near VIN until the bias arrived and then fell to
ground, and Cm1 coupled that fall onto V_GA and turned MPA fully on (start-up
overshoot of 32 to 43 % at VIN ramps of 0.33 V/us). The hold of x is enough
for the start-up bench's VIN ramp of 10 us. On a VIN ramp of 1 us, Cm1 lifts x
faster than XMXS can hold it, and VOUT rises to VIN before the loop brings it
back. At ff_hot a 20 us ramp also overshoots past the start-up row's 5 %. The
inverter XMIP and XMIN gives the inverted bias_ok.

## At rest

The drive must rest at balance at every corner, crossing, supply and
mismatch sample. The first form, with a threshold of 1.25, mirrors of 2/4 um
and a second stage of one finger (0.25 uA), did not. At sf and 125 C its
outputs carried 26 to 86 nA at balance, and the zero-load margin fell to -16
degrees. Mismatch samples at tt, ss_hot and sf at 125 C fell as low as -21
degrees. A rest bench (the loop at its operating point, reading each device's
current) found three causes that add up:

- At 125 C XMN4 and XMU4 (L 0.5 um) conduct tens of nanoamperes with their
  gates only 80 to 100 mV from the rail, because the 5 V devices' subthreshold
  slope there is about 165 mV a decade and DIBL is large at that length. That
  current moves with the branch imbalance, so it adds gain at balance, and the
  loop answers it by unbalancing the branches further towards the threshold.
- The second stage sets the branch imbalance at balance. M09 works at VIN -
  V_GA (0.6 to 0.8 V at zero load) and M10 at about VIN - 0.7 V, which gives 5
  to 6 % more current in M10 at L 8 um, and the nFET mirror adds about 1.5 %.
  The pull-up XMPU injects 27 to 40 nA, which pulls the other way. The
  nominal ratio ran from 0.92 to 1.14 over the five corners.
- Mismatch spreads the ratio with a sigma of about 5 % (tt, 16 samples), from
  the second stage and the drive's own small mirrors.

The repair raises the pull-up threshold to 1.5, keeps the pull-down threshold
at 1.25, widens the drive's mirrors to 4/4 um, lengthens the pull-down diode
and output to 0.75 um (XMN4 87/0.75 um), and doubles the second stage and its
load to 2 and 6 fingers (0.5 uA), which halves what a fixed current into V_GA
costs in branch imbalance. The table gives the rest figures of the
committed design at zero load, from the rest bench of 2026-12-23 (the drive
study's tables give the same figures at the two V_GA levels of its sweep).

| Corner | VIN (V) | Branch ratio at balance | XMU4 (nA) | XMN4 (nA) |
|---|---|---|---|---|
| tt | 3.0 / 3.6 | 1.010 / 1.042 | 0.0001 / 0.0001 | 0.07 / 0.07 |
| ss_hot | 3.0 / 3.6 | 1.036 / 1.064 | 0.12 / 0.13 | 5.6 / 5.7 |
| ff_cold | 3.0 / 3.6 | 1.001 / 1.039 | 0 / 0 | 0.0005 / 0.0005 |
| sf_hot | 3.0 / 3.6 | 1.079 / 1.109 | 0.07 / 0.08 | 28 / 29 |
| ff_hot | 3.0 / 3.6 | 1.065 / 1.096 | 0.68 / 0.78 | 16 / 17 |

Over 16 samples the ratio lies between 0.94 and 1.10 at tt, between 0.98 and
1.11 at ss_hot and between 1.03 and 1.16 at sf and 125 C. The largest (1.16)
stays 29 % below the pull-up threshold, and the least (0.94) 17 % above the
pull-down side's 1/1.25. XMN4 still carries 28 to 29 nA at sf and 125 C. That is
its off-state leakage at 125 C, with d near ground, and it barely depends on
the branches, so it acts as a fixed current into V_GA that the second stage
balances. Node d rests 60 to 120 mV above ground (rest bench). At L 0.5 um
XMN4 carried 36 to 38 times XMN3's current instead of its nominal 10, because
its drain sits at V_GA and the short device's DIBL raises its current (drive
study with both thresholds at 1.5), and 55 to 63 nA at sf and 125 C. At 0.75
um that leakage halved. The zero-load margins show that what is left adds no
gain: 55.0 to 59.4 degrees at both supplies and every sample at ss_hot and sf
at 125 C, and 56.0 to 57.5 degrees over the samples at tt. It still shifts the
balance, which sits 5 to 7 mV above VREF at VFB at sf and 125 C. With the
input pair's offset (11 mV sigma at VOUT) the highest static VOUT over 16
samples there is 1.8370 V, 1 mV above the 1.836 V of the static row, and the
project row `vout_high_hot` lists it.

Longer output devices leak less (L 1 um cut XMN4 to 21 nA at sf and 125 C,
L 2 um to 17 nA), but their gates slow the drive. The line step grew to 456 to
519 mV at L 1 um, and the start-up took 70 us to settle at ff_cold (runs below).

The draws that failed in the first form were run once outside CI with
`signoff sim signoff/hldo.toml loop startup --seed 2 --corner tt,ss_hot`
(2026-12-23, on the design with both thresholds at 1.5). Their zero-load
margins at VIN 3.6 V are 56.3 degrees (tt, sample 20011), 58.0 degrees
(ss_hot, sample 20002) and 58.4 degrees (ss_hot, sample 20003), and none of
the 64 start-ups shows a rest ripple above 0.001 mV.

The start-up overshoots more with mismatch at ss_hot and VIN 3.6 V than at
the nominal corners. The project row `startup_overshoot_samples` runs it with
the 16 samples of the sign-off seed: 0.7 to 4.1 %, the most at sample 16
(sign-off run of 2026-12-23). The first form of the drive gave 5.8 % at that
sample, and the variants of the runs below with the short pull-down output
gave 5.4 to 21.5 %. Seed 2 gave 6.7, 6.5 and 6.4 % at samples 20002, 20004
and 20008 with both thresholds at 1.5 and the short output, and was not run
again on the committed design. In these samples VOUT stays near ground until VIN passes about 2.5 V, 2 us after
bias_ok rises, because the drive can only just pull V_GA down as fast as VIN
rises. MPA then turns on hard, VOUT rises at about 2.6 V/us, overshoots, and
the drive rings once each way before VOUT settles. The 0.75 um pull-down
output turns MPA on less hard, which brought sample 16 from 7.2 to 4.1 %. Its
cost is a slower pull-down in the line step (296 to 377 mV against 240 to 261
mV) and a start-up that settles in 15.9 us at ff_cold,
against the row's 20 us.

## The bleeder

XMBL mirrors the bias diode MB at VOUT, at MB's length and `[ea.bleeder]
fingers` times its width, 16.2 uA at every corner (`cuyrail model`), within
the plan's 25 uA. MPA then carries about 17.5 to 18 uA at zero load instead of
the divider's 1.5 uA, so the output pole at zero load rises about tenfold. It
takes the zero-load margin from 34 degrees to 70 to 72 degrees. A first
bleeder at 1 um length added less gate capacitance to the bias line, but its
current depended on the bias device's length, which the search chooses (16.7
uA with MB at 4 um, 34 uA at 8 um), so the bleeder now takes MB's length.

## Why this form

The plan allows the reference's ring amplifier, with the dead zone in the main
path, or a class-A main path with a drive beside it. The drive beside the main
path was chosen, because it leaves the small-signal loop, its equation model
and the search as they are, and the feasibility run of the plan had already met
the start-up rows with it. The ring amplifier was not drawn.

The drive's form was chosen over two comparators with fixed offsets. A fixed
offset must exceed the pair's offset over mismatch, 23 to 25 mV at VOUT on the
static bench, before any drive can act. A drive that reads the first stage's
branches needs only a band above the second stage's mismatch.

## Runs that set the drive

These runs took the sign-off decks of the line, start-up, step and release
benches and the loop bench at tt, ss_hot and ff_cold on the schematic, with
the drive's sizes changed by hand (runs of 2026-12-22). The last row is the
first form that At rest starts from, from the sign-off run of that day on the
schematic, which also held the loop at VIN 3.0 and 3.6 V.

| Drive | Line step (mV) | Start-up overshoot (%) | Start-up settling (us) | step_mpa settling (us) | release_mpa settling (us) | Zero-load margin (deg) |
|---|---|---|---|---|---|---|
| mirrors at L 0.5 um, both sides idling near 2.7 uA | 61 to 110 | 3.0 to 6.4 | 69.5 to 70 (not settled at tt and ff_cold) | 2.7 to 20 (not settled at ff_cold) | 20 (not settled) | -17 to -4 |
| mirrors at L 2 um, both ratios 20, threshold 1.25 | 229 to 252 | 3.4 to 6.5 | 35 to 70 | 0.6 to 1.0 | 3.9 to 4.6 | 71 to 78 |
| both ratios 50 | 368 to 577 | 19 to 21 | 70 (not settled) | 1.3 to 2.1 | 20 (not settled) | 62 to 80 |
| both ratios 100 | 786 to 1399 | 45 to 58 | 70 (not settled) | 4.8 to 5.5 | 20 (not settled) | -1 to 83 |
| ratios 20 up, 10 down, Cm1 side 55 um | 214 to 221 | 5.3 to 7.6 | 70 (not settled) | 1.4 to 2.0 | 20 (not settled) | 58 to 63 |
| ratios 20 up, 10 down, Cm1 side 40 um | 206 to 214 | 9.0 to 13.8 | 70 (not settled) | 3.4 to 7.3 | 20 (not settled) | 43 to 46 |
| ratios 20 up, 10 down, threshold 1.25 | 223 to 251 | 0 to 2.3 | 2.0 to 4.4 | 0.4 to 2.4 | 2.1 to 2.9 | not run |
| ratios 20 up, 10 down, threshold 1.15, mirrors at L 2 um, bleeder at 1 um (first sign-off run) | 214 to 243 | 0.9 to 2.5 | 2.0 to 69 | 0.3 to 1.3 | 2.0 to 2.7 | 54 to 81, and -4 at ss_hot and VIN 3.6 V |
| ratios 20 up, 10 down, threshold 1.25, mirrors at L 4 um, bleeder at 1 um | 233 to 266 | 0.4 to 2.5 | 2.2 to 6.4 | 0.5 to 2.7 | 2.1 to 3.0 | 69 to 75 (69 to 88 at VIN 3.0 and 3.6 V) |
| the same with the bleeder at MB's length (the first form of At rest) | 234 to 262 | 1.0 to 1.9 | 1.6 to 6.0 | 0.5 to 2.8 | 2.1 to 3.0 | 70 to 72 (70 to 88 at VIN 3.0 and 3.6 V) |

A drive that idles at balance (first row) gives the smallest line step, but it
adds transconductance to the main path at balance and the loop is unstable at
0 and 0.1 mA, as the plan's bound on the gain-transconductance product says.
A steeper drive limit-cycles: its own loop, from VFB through the first stage
and the drive onto V_GA and through MPA to VOUT, crosses unity near the first
stage's pole (a hand estimate puts it near 3 MHz), and at zero load the bleeder can pull VOUT down by
only about 70 mV/us (17.5 uA into 250 pF), so a drive that overshoots is caught only by the opposite
drive. A smaller Cm1 needs less current on the edge but lowers the zero-load
margin and keeps the same drive loop. With mirrors at L 2 um and a threshold
of 1.15, the pull-up side's margin over balance shrank to 2 % at ss_hot and
VIN 3.6 V, because the mirror XMU6 sits at a higher drain voltage than its
diode XMU5. The drive then idled at 17 nA with a high gain at node u, and the
zero-load margin fell to -4 degrees. Mirrors at L 4 um and a threshold of 1.25
keep it resting there.

## Line step

The line step misses its 60 mV row, with 296 to 377 mV at the five corners
(sign-off run of 2026-12-23). VOUT reaches its peak in the first 0.2 to 0.3
us of the 0.6 V/us edge, before the drive carries any current. At rest
node u sits within about 0.1 V of VIN, and the small difference of the branch
currents that the edge produces has to pull it down by about 0.7 V before
XMU4 conducts. Until then V_GA follows VIN only through MPA's gate-source
capacitance and through Cm1 from a rising VOUT, and with MPA near 10 mA each
millivolt that V_GA lags adds about 0.15 mA into the 250 pF at VOUT. Once the
drive is on, it holds VOUT within about 50 mV of its level for the rest of
the edge when Cm1 is small. A drive whose nodes rest nearer their conduction
edge would act sooner, but that brings back the gain at balance that made
the loop unstable in the first row of the table above.

These further runs, made the same way, did not reach the row either:

| Change to the committed drive | Line step (mV) | Other effect |
|---|---|---|
| a 1 pF MIM capacitor (22 um side) from VIN onto the drive's mirror node ns, output devices 2 um wide | 121 to 146 | release_mpa settling 1.1 to 4.0 us |
| the same capacitor at 30 um side | 127 to 189 | release_mpa settling 1.1 to 4.5 us |
| the same capacitor at 40 um side | 198 to 2948 | the drive limit-cycles after the edge at ss_hot |
| output devices 1 um wide, no capacitor | 437 to 577 | start-up overshoot up to 22.6 % at ff_cold |
| a MIM capacitor of 55 to 110 um side from VIN onto V_GA | 238 to 285 | step deviations up to 2.3 V, release settling 4 to 12 us, zero-load margin 57 to 67 deg |
| second stage of 2 or 3 fingers | 209 to 228 | zero-load margin 46 to 59 deg |

With the runs in the table above, these are more than three recorded attempts
with this form of drive. They do not show the row out of reach for the plan:
a drive with its own fast sense path, or the ring amplifier, was not tried.
The row stays open in `signoff/pending` with its best figure, and
`tests/misses.md` lists it.

## Settling

MPA's own steps (step_mpa and release_mpa) must settle to 1 % within 2 us.
The step does at all five corners (0.60 to 0.86 us), and the release does at
none (2.41 to 4.07 us, sign-off run of 2026-12-23).

- In the release the drive rings. VOUT jumps about 260 mV, the pull-up side
  turns MPA off and holds V_GA up until VOUT re-enters the band, by which time
  MPA carries far less than the load, so VOUT falls 40 to 100 mV below its
  level. The pull-down side then overshoots the other way by 40 to 60 mV, and
  only the third pull lands inside the band. Weaker outputs (ratios of 8 to 10
  instead of 20 and 10) settle the release in 1.0 to 1.9 us at all five
  corners, but the same weakness makes the start-up overshoot (up to 14 % at
  ff_hot) and lengthens the line step to 420 to 473 mV.
- After the step the pull-down side stops at its band's edge, and the class-A
  path closes the rest. With both thresholds at 1.5 that tail had a time
  constant of 2.8 us at tt and 3.4 us at ss_hot, and step_mpa took 2.7 us at
  ss_hot. The tail lies near the doublet of Cm2 with R1 and R2. Halving Cm2,
  or halving the divider's resistance, shortened it to 1.9 us at tt and 2.6 us
  at ss_hot but not by half, and it made the settling at ss_hot longer (3.2
  and 3.5 us), because the deviation that the tail starts from grew. Halving
  either in the first form moved the release's settling at tt from 2.48 to
  2.63 and 2.54 us. The tail is therefore the closed loop's slow pole between
  the doublet's zero and pole, placed by the main path's gain there, and the
  cure was a pull-down edge nearer balance: a pull-down threshold of 1.25
  brought step_mpa to 1.50 us at ss_hot, and the 0.75 um pull-down output to
  0.86 us.

As a window of VOUT the band runs from 20 to 36 mV below 1.8 V to 27 to 44 mV
above it over the five corners (drive study). From the lower edge, where a
load step leaves VOUT, the class-A path reaches the 1 % band well within 2 us
at every corner. The wider, upper edge is where a release leaves VOUT, and
there the drive rings before the class-A path takes over, so that edge does
not meet the 2 us.

A wider band, which the rest needs, leaves more of each event to the class-A
path, and a faster class-A path costs zero-load margin. The equation model's
bound puts the largest A1·Gm2 for 45 degrees at about twice the committed
value (the model's guide, zero-load bound), and the loop bench reached 44 to
50 degrees with three fingers in the second stage.

## Runs of the rest repair

These runs took the scratch rest bench, the loop bench with 16 samples at tt,
ss_hot and sf at 125 C, the line, start-up, step and release benches at the
five corners, and for the later rows the start-up with 16 samples at ss_hot,
on the schematic with the sizes changed by hand (runs of 2026-12-23). The
committed row's figures come from the sign-off run. The step and release decks then ran to 25 us, and the committed
decks run to 50 us, which moves step_mpa's settling at ss_hot from 2.81 to
3.08 us in the first form. Margins give the corners, then the samples.

| Change from the first form | Zero-load margin (deg) | Line step (mV) | Start-up overshoot (%) | step_mpa (us) | release_mpa (us) |
|---|---|---|---|---|---|
| none (first form) | -15.8 to 72.1, samples down to -20.7 | 198 to 262 | 1.0 to 3.0 | 0.48 to 2.81 | 2.14 to 4.11 |
| outputs at L 1 um, twice as wide | 68.8 to 72.0, samples down to 5.7 | 456 to 519 | 2.8 to 7.4, settling 70 us at ff_cold | 0.80 to 3.57 | 3.91 to 5.62 |
| outputs at L 2 um, four times as wide | 60.3 to 76.2 | 741 to 836 | 6.6 to 33.8, not settled | 1.63 to 1.85 | 7.15 to 9.37 |
| threshold 1.5 | 68.9 to 73.4, samples down to 6.7 | 237 to 277 | 0.2 to 3.7 | 0.51 to 4.48 | 2.47 to 5.77 |
| threshold 1.7 | 69.8 to 74.1 | 257 to 289 | 0.3 to 4.1 | 0.52 to 5.21 | 2.99 to 5.18 |
| threshold 1.5, outputs at L 0.75 um | 70.3 to 73.8 | 359 to 439 | 1.4 to 3.3 | 0.63 to 5.30 | 2.92 to 5.33 |
| threshold 1.5, mirrors 4/8 um | 68.3 to 73.8 | 275 to 324 | 2.9 to 8.7 | 0.63 to 1.77 | 2.60 to 4.95 |
| threshold 1.5, mirrors 4/4 um | 68.2 to 73.9 | 246 to 282 | 1.0 to 3.5 | 0.55 to 3.82 | 2.51 to 5.42 |
| the same, second stage 2 fingers | 54.3 to 59.7 | 243 to 263 | 1.5 to 4.3 | 0.55 to 2.66 | 2.26 to 4.09 |
| the same, second stage 3 fingers | 44.1 to 50.1 | 234 to 263 | 2.2 to 5.3 | 0.54 to 1.82 | 2.15 to 3.90 |
| the 2-finger row, output ratios 8 and 8 | 54.4 to 59.8 | 420 to 473 | 1.1 to 14.1 | 0.48 to 3.41 | 1.18 to 1.62 |
| the 2-finger row, threshold 1.35, ratios 8 and 6 | 54.3 to 58.8, samples down to 17.8 | 412 to 468 | 0.6 to 13.3 | 0.51 to 3.78 | 1.15 to 1.58 |
| the 2-finger row, ratios 10 and 10 | not run | not run | not run | 0.48 to 2.77 | 1.17 to 3.30 |
| the 2-finger row, ratios 10 and 5 | not run | not run | not run | 0.56 to 4.25 | 1.16 to 1.89 |
| the 2-finger row, ratios 10 and 7 | not run | not run | not run | 0.50 to 3.76 | 1.05 to 2.34 |
| the 2-finger row, pull-down threshold 1.25 | 53.5 to 59.2 | 240 to 261 | 1.7 to 4.0, samples at ss_hot to 7.2 | 0.51 to 1.50 | 2.17 to 4.48 |
| pull-down threshold 1.25, pull-down ratio 6 | not run | 297 to 395 | 0.3 to 2.2, samples at ss_hot to 5.4 | 0.50 to 3.48 | 2.57 to 3.91 |
| pull-down threshold 1.35, pull-down ratio 8 | not run | 242 to 315 | 0.9 to 3.0, samples at ss_hot to 6.5 | 0.46 to 3.09 | 2.32 to 4.21 |
| pull-down threshold 1.25, pull-up ratio 14 | not run | 264 to 352 | 1.5 to 5.0, samples at ss_hot to 12.6 | 0.51 to 1.49 | 2.44 to 4.12 |
| pull-down threshold 1.25, pull-up ratio 10 | not run | 363 to 431 | 1.8 to 10.4, samples at ss_hot to 21.5 | 0.51 to 1.49 | 1.05 to 4.29 |
| pull-down threshold 1.25, pull-up threshold 1.4 | samples down to -3.2 | 231 to 252 | 1.8 to 3.9, samples at ss_hot to 7.2 | 0.51 to 1.54 | 2.13 to 4.50 |
| the same, pull-down output 7.5/0.75 um, XMN4 75 um | 55.1 to 59.1 | 332 to 410 | 1.4 to 3.1, samples at ss_hot to 4.3 | 0.61 to 2.79 | 2.38 to 4.10 |
| pull-down threshold 1.25, pull-down output 7.5/0.75 um, XMN4 75 um | 55.3 to 59.2 | 332 to 411 | 1.4 to 3.3, samples at ss_hot to 4.2 | 0.61 to 2.78 | 2.45 to 4.09 |
| the same, XMN4 100 um | 54.7 to 58.9 | 298 to 346 | 2.8 to 5.2, samples at ss_hot to 3.8, not settled at ff_cold | 0.76 to 0.88 | 2.40 to 4.13 |
| the same, XMN4 87 um (committed) | 55.0 to 59.4 | 296 to 377 | 2.0 to 4.1, samples at ss_hot to 4.1 | 0.60 to 0.86 | 2.41 to 4.07 |
| the committed amplifier with 200 pF of hldo_cout (48 tiles) | 52.2 to 56.7 | 297 to 377 | 2.4 to 4.2, settling 21.0 us at ff_cold, samples at ss_hot to 3.9 | 0.70 to 0.86 | 3.24 to 4.57 |
| pull-down output 6/0.6 um, XMN4 60 um | 54.3 to 59.2 | 241 to 301 | 1.6 to 3.7, samples at ss_hot to 6.1 | 0.50 to 1.98 | 2.28 to 3.71 |
| pull-down output 6/0.6 um, XMN4 75 um | 53.9 to 59.0 | 247 to 265 | 2.7 to 5.3, samples at ss_hot to 6.4, settling 69 us at ff_cold | 0.63 to 0.80 | 2.23 to 4.75 |

The fast path's sweep once chose 200 pF of hldo_cout for this amplifier. With
it the start-up at ff_cold settles in 21.0 us, past the 20 us of the start-up
row, so the sweep now holds hldo_cout at 150 pF. The committed row meets every
margin with samples at three corners, the
start-up rows at the five corners and with samples at ss_hot, and step_mpa at
all five. Its release misses 2 us as the first form's did, and its line step
is larger than the first form's. These are more than three recorded attempts
at the release and the line step with this drive. They do not show the rows out of reach: a drive whose strength falls as
VOUT nears the band (so that the release does not ring without weakening the
start-up), the model's missing mirror pole, and the ring amplifier were not
tried.

## Drive study

`scripts/drive_study.py` renders hldo_ea and hldo_pass from the design file
it is given, so that its decks hold the thresholds it reports. It holds hldo_ea
alone with VOUT at 1.8 V and V_GA at
the levels where MPA carries 0.1 mA and I_hi (8 mA), at the five corners of
`signoff/hldo.toml`, and sweeps VFB - VREF. It writes
`doc/drive_study_tables.md`: the current into V_GA from -100 to +100 mV, the
balance with its branch ratio and the drive's rest currents at VIN 3.0 and
3.6 V, the band's edges and its margin, the idle currents, and the time from a
30 mV step on VFB until the drive carries 10 uA. The pull-up margin (1.5
over the largest XM03/XM04 at balance) is least at sf_hot and 3.6 V, 1.27,
and the pull-down margin (1.25 over the largest XM04/XM03) is least at
ff_cold and 3.0 V, 1.23. The pull-up side reaches 0.5 uA with VFB 18 to 29
mV above VREF and the pull-down side 12 to 22 mV below it, a window of -33 to
+44 mV around 1.8 V at VOUT at the widest (ss_hot). At every corner the drive stays below 10 uA for a
30 mV step (largest 0.57 to 3.22 uA), and at 100 mV it gives 4.1 to 5.3 uA
pulling up and 5.3 to 9.6 uA pulling down. That falls short of the 10 uA that
the line step needs from the start of its edge, and `tests/misses.md` lists
it.

The amplifier's idle current is 19.5 to 19.9 uA at VIN 3.0 and 3.6 V at every
corner, of which the drive takes 0.78 to 0.89 uA, within the 35 uA line of the
budget (drive study, run of 2026-12-23). The bleeder is the separate line above.
