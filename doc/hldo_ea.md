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
`cuyrail size`. The drive and the bleeder (`[ea.drive]`, `[ea.bleeder]`) are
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
passes only what one branch carries beyond `threshold_ratio` times the other.
The sense devices are `sense_share` of the load's width at its length, so the
drive keeps its ratios when the search resizes the first stage.
The pull-up side sinks a copy of the feedback branch (XMU1, XMU5, XMU6) against
`threshold_ratio` times a copy of the reference branch (XMU2) at node u. When
the feedback branch wins, the diode XMU3 takes the difference and XMU4 mirrors
it onto V_GA, `up_ratio` times larger. The pull-down side does the same at node
d with the branches swapped (XMN1, XMN2, XMN3) and XMN4, `down_ratio` times
larger. At balance both differences are negative, nodes u and d sit near the
rails, and XMU4 and XMN4 carry at most a few nanoamperes (9 nA at ss_hot in
the drive study), so the drive adds nothing measurable to the small-signal
loop. The model carries only its sense gates on the first stage's
outputs and its idle drains on V_GA.

Because the drive reads the first stage's own branch currents, its dead band
is centred on the amplifier's balance, whatever the input pair's offset. The
band is set by the mismatch of the second stage and of the drive's mirrors,
not by the pair's offset over the 16 mismatch samples. At balance the branch
ratio is within a few percent of 1, and a threshold of 1.25 puts each edge of
the band roughly 5 to 10 mV from balance at VFB (the drive study's tables give
the current against VFB - VREF).

The drive's current is bounded by the first stage's tail: XMU4 can give at
most `up_ratio` times a quarter of the 2 uA tail, and only with the pair fully
switched. That is the limit on the line step below.

While bias_ok is low, XMUS holds u at VIN and XMNS holds d at ground, so both
output devices are off. XMPO (2/0.5 um) pulls V_GA to VIN, so MPA stays off
while the amplifier has no bias, and XMXS holds the buffer node x at ground.
Without the hold of x, x sat near VIN until the bias arrived and then fell to
ground, and Cm1 coupled that fall onto V_GA and turned MPA fully on (start-up
overshoot of 32 to 43 % at VIN ramps of 0.33 V/us). The inverter XMIP and
XMIN gives the inverted bias_ok.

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
committed design, from the sign-off run on the schematic, which also holds the
loop at VIN 3.0 and 3.6 V.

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
| the same with the bleeder at MB's length (committed) | 234 to 262 | 1.0 to 1.9 | 1.6 to 6.0 | 0.5 to 2.8 | 2.1 to 3.0 | 70 to 72 (70 to 88 at VIN 3.0 and 3.6 V) |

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

The line step misses its 60 mV row. VOUT reaches its peak in the first 0.2
to 0.3 us of the 0.6 V/us edge, before the drive carries any current. At rest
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

## Drive study

`scripts/drive_study.py` holds hldo_ea alone with VOUT at 1.8 V and V_GA at
the levels where MPA carries 0.1 mA and I_hi (8 mA), and sweeps VFB - VREF. It
writes `doc/drive_study_tables.md`: the current into V_GA from -100 to +100 mV
at each corner, the idle currents at VIN 3.0 and 3.6 V, and the time from a
30 mV step on VFB until the drive carries 10 uA. At every corner the drive
stays below 10 uA for a 30 mV step (largest 1.3 to 3.2 uA), and at 100 mV it
gives 4.2 to 4.9 uA pulling up and 6.0 to 9.6 uA pulling down. That falls
short of the 10 uA that the line step needs from the start of its edge, and
`tests/misses.md` lists it.

The amplifier's idle current is 19.0 to 19.4 uA at VIN 3.0 and 3.6 V at every
corner, of which the drive takes 0.78 to 0.82 uA, within the 35 uA line of the
budget (drive study, run of 2026-12-22). The bleeder is the separate line above.
