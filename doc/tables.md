# Device tables

The device tables hold the small-signal figures of the two 5 V devices,
sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, over bias,
length and corner. The later steps of the flow read them, and you can size in
the gm/ID style without running ngspice for each candidate. `cuyrail tables`
sweeps them in batch ngspice through the kit's
`libs.tech/combined/sky130.lib.spice`, and the results are committed in
`tables/` as generated data.

## Corners

| Table corner | Model section | Temperature |
|---|---|---|
| tt | tt | 27 C |
| ss_hot | ss | 125 C |
| ff_cold | ff | -40 C |
| sf | sf | 27 C |
| fs | fs | 27 C |

The first three carry the names of the locked corners. The resistance and
capacitance options of those corners do not affect the transistors, so they
are not part of a table. sf and fs are there for the corner crossings.

## Grid

Each device is drawn with W = 10 um and one finger, with its source at ground.
A pfet's VGS, VDS, VSB and ID are given as magnitudes.

| Axis | Points |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 2, 4 and 8 um |
| VGS | 0 to 3.6 V in 25 mV steps (145 points) |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 0.9, 1.2, 1.5, 1.9, 2.4, 3.0 and 3.6 V |
| VSB | 0 to 1.2 V in 0.1 V steps (13 points) |

The lengths are the bin edges of the kit's models. VDS is dense up to 1.5 V,
because gds changes fastest near the edge of saturation.

VSB has 0.1 V steps because the body effect bends ID and gm sharply in
moderate inversion. With the earlier 0.3 V steps, gm at one such bias missed a
direct run by up to 3.95 % between the points (see Accuracy). To choose the
step, a sweep at 0.05 V steps of VSB was run on 2026-12-22 for both devices at
tt and ff_cold with L 0.5, 2 and 8 um. Each coarser grid was then read at the
VSB points it leaves out, with VGS and VDS on the grid. The table gives the
largest error that the VSB axis alone causes where the 10 um device carries
1 nA or more. The largest errors were in the nfet, and for the two finer steps
at ff_cold and VSB 0.05 V, next to the end of the axis.

| VSB steps | ID | gm | gds |
|---|---|---|---|
| 0.3 V (grid before 2026-12-22) | 10.6 % | 15.8 % | 10.9 % |
| 0.15 V | 1.0 % | 2.3 % | 1.7 % |
| 0.1 V (this grid) | 0.25 % | 0.55 % | 0.44 % |

## Quantities

| Name | Unit | Taken from |
|---|---|---|
| id | A | the drain current at the operating point |
| gm, gds, gmb | S | the real part of the drain current for a 1 V AC source at 1 MHz on the gate, drain or bulk |
| vth | V | BSIM4's threshold at the operating point |
| cgg, cgd, cdd | F | the imaginary parts of the same runs: cgg = dQg/dVg, cgd = -dQg/dVd, cdd = dQd/dVd |
| cgs | F | cgg - cgd - cgb, with cgb from the bulk run |
| thermal | A/rtHz | the channel thermal noise of the drain current (the `id` generator of ngspice's noise summary) |
| flicker | A/rtHz | the flicker noise of the drain current at 1 Hz (the `1overf` generator) |
| flicker_exponent | | from the flicker densities at 1 Hz and 10 Hz (0.89 for the nfet and 0.88 for the pfet at every bias and corner, the models' EF) |

Every figure is a terminal figure. It includes the overlap capacitances, the
junctions and the diffusion resistance of the kit's subcircuit, which the
operating-point gm, gds and capacitances of BSIM4 leave out. The noise figures
are amplitude densities, as ngspice reports them. Square them for a power
density.

## Looking up a figure

```python
from cuyrail import lookup, tables

nfet = tables.load("nfet", "ss_hot")
gm = lookup.value(nfet, "gm", length=1.0, vgs=1.2, vds=1.5, vsb=0.3)
vgs = lookup.vgs_for_gm_id(nfet, 12, length=1.0, vds=1.5, vsb=0.3)
vgs = lookup.vgs_for_id(nfet, 2e-6, length=1.0, vds=1.5, vsb=0.3)
density = lookup.at_gm_id(nfet, "id_w", 12, length=1.0, vds=1.5, vsb=0.3)
flicker = lookup.flicker_input(nfet, 12, length=1.0, area=200, vds=1.5)
corner, gain = lookup.worst(
    [tables.load("nfet", corner) for corner in tables.CORNERS],
    "gm_gds", "min", length=1.0, vds=1.5, gm_id=12,
)
```

`lookup.value` takes any stored quantity or one of the figures below, at
L in um and VGS, VDS and VSB in V. `at_gm_id` finds the VGS at which gm/ID has
the given value, on the branch above its peak, and evaluates the figure there.
`vgs_for_id` finds the VGS at which the table's 10 um device carries a drain
current, and fails below the leakage at VGS = 0 or above the top of the grid.
`worst` returns the corner with the least (`min`) or greatest (`max`) figure
among the tables you give it.

| Figure | Unit | Definition |
|---|---|---|
| id_w | A/um | ID / W |
| gm_id | 1/V | gm / ID |
| gm_gds | | gm / gds, the intrinsic gain |
| ft | Hz | gm / (2 pi cgg) |
| flicker_coefficient | V2 um2/Hz | gate-referred flicker power at 1 Hz times W L |

`flicker_input` divides the flicker coefficient by a gate area in um2 and gives
the gate-referred flicker power density at 1 Hz of a device of that area at
the same gm/ID and length.

A lookup interpolates each axis through the four nearest grid points (three or
fewer where the axis has fewer), with L on a log scale. ID, gds and the noise
densities are interpolated as logarithms, and gm and gmb as a ratio to ID,
because both can be slightly negative at VGS = 0, where junction leakage
dominates. A point outside the grid in any axis, a gm/ID above the peak or
below the smallest value, a quantity that is not in the table and a table file
that is missing, truncated or garbled each fail with a `TableError`.

## Accuracy

Three tests compare the tables with a direct ngspice run of one device, which
takes its conductances from DC steps of 5 mV and its noise from the whole
output spectrum. The figures below are from their run of 2026-12-22 on the
tables of that date.

`test_second_simulation` in `tests/test_tables.py` checks every device and
corner at VGS 1.2125 V, VDS 1.3 V, VSB 0.45 V and L 1 um for the nfet, and at
VGS 1.4125 V, VDS 1.65 V, VSB 0.45 V and L 2 um for the pfet. All ten agree
within 0.01 % for ID and gm, within 0.39 % for gds, within 0.002 dB for the
flicker density and within 0.49 dB for the thermal density. The bounds are
2 % and 1 dB.

`test_second_simulation_body_bias` checks ID, gm and gds of the nfet at tt in
moderate inversion with body bias, at L 2 um, VGS 0.987 V and VDS 0.613 V. A
study on the earlier grid found gm 2.3 % low there at VSB 1.03 V. The
table gives the errors on the earlier grid with 0.3 V steps of VSB, from a run
of the same test on 2026-12-22 before the new sweep, and on the present grid.
VSB 1.1 V is a point of the present grid, and the other four lie between its
points. The bound is 2 %.

| VSB | ID, 0.3 V steps | gm, 0.3 V steps | gds, 0.3 V steps | ID, 0.1 V steps | gm, 0.1 V steps | gds, 0.1 V steps |
|---|---|---|---|---|---|---|
| 0.15 V | +2.23 % | +3.95 % | +0.89 % | -0.01 % | +0.04 % | -0.34 % |
| 0.45 V | -0.88 % | -2.59 % | -0.61 % | -0.02 % | -0.09 % | -0.28 % |
| 1.03 V | -1.52 % | -2.33 % | -1.07 % | +0.00 % | -0.04 % | -0.24 % |
| 1.05 V | -1.63 % | -2.51 % | -1.13 % | +0.00 % | -0.04 % | -0.24 % |
| 1.1 V | -1.62 % | -2.56 % | -1.12 % | +0.00 % | -0.04 % | -0.24 % |

A wider study, `tests/accuracy_study.py`, draws 800 bias points off the grid
with a fixed seed and compares them in the same way. It draws VGS of 1.2125,
1.6125 and 2.5125 V for the nfet and 1.4125, 1.8125 and 2.5125 V for the pfet,
VDS of 0.65, 1.35, 2.1 and 3.3 V and VSB of 0, 0.15, 0.45 and 1.05 V, so it
does not reach moderate inversion. Its run of 2026-12-22 on the present tables
gave these spreads.

| Figure | At the grid's lengths (341 points) | Between lengths (459 points) |
|---|---|---|
| ID | median 0.01 %, largest 0.2 %, all within 2 % | median 0.74 %, largest 14.9 %, 364 within 2 % |
| gm | median 0.02 %, largest 0.6 %, all within 2 % | median 0.66 %, largest 8.1 %, 400 within 2 % |
| gds | median 0.28 %, largest 12.4 %, 300 within 2 % | median 3.9 %, largest 125 %, 152 within 2 % |
| flicker | largest 0.0 dB | largest 1.1 dB, 458 within 1 dB |
| thermal | median 0.09 dB, largest 5.3 dB, 304 within 1 dB | median 0.14 dB, largest 7.6 dB, 393 of 458 within 1 dB |

Its run of 2026-12-21 on the earlier grid found, at the grid's lengths, a
largest ID error of 2.6 % with 340 points within 2 % and a largest gm error of
1.3 %. On the present tables, gm at the grid's lengths is within 2 % at every
point that the study and the tests above drew. Elsewhere in moderate inversion
with body bias, only the error along the VSB axis has been measured, by the
sweep described under Grid.

Between the grid's lengths the tables are much weaker, because the kit's
binned models change non-smoothly inside a bin. At the bias of
`test_second_simulation` with L at 0.7 um (nfet) and 1.5 um (pfet), 9 of the
10 device corners miss the 2 % bound, with ID off by up to 4.4 % (pfet at sf)
and gds by up to 46 % (pfet at ss_hot), in
`test_second_simulation_between_lengths` of the same run. Size at the grid's
lengths. These cases are listed in Listed misses, under Device tables between
grid lengths, with a direct scan over L that shows why no interpolation
between the bin edges can follow the model.

The nfet has no thermal noise in deep triode, where the BSIM4 thermal noise
model in ngspice returns NaN with the kit's parameters. In the tables of
2026-12-22 these are 701 (ss_hot) to 13398 (ff_cold) of the 184730 points of
a table, all at VDS up to 0.7 V. They start at VGS 1.85 V at ff_cold and at
3.025 V at ss_hot. Those points are stored as NaN and counted in the
record, and a lookup that reaches one fails. The pfet has no such points.

## Files

Each file `tables/DEVICE_CORNER.npz` holds one array for each quantity, of
shape (L, VGS, VDS, VSB), the four axes as `axis_length`, `axis_vgs`,
`axis_vds` and `axis_vsb`, and a `record` in JSON with the generator, the
ngspice version, the model library and section, the temperature, the date of
the run, the grid and the count of missing points. The arrays are float32 with
12 bits of mantissa kept, a relative error below 1.3e-4, which roughly halves
the compressed size. The ten files of 2026-12-22 take 36.7 MB.

## Running the sweep

```
python3 -m cuyrail tables                      # every device and corner into tables/
python3 -m cuyrail tables --corners tt --lengths 1
python3 -m cuyrail tables --plots-only --plots doc/tables
```

The sweep runs one ngspice process for each device, corner and VSB point, each
in its own folder under `build/tables/` with one thread, and as many at once as
there are cores (`--jobs` sets the number). It prints each table as it is
written. The sweep of 2026-12-22 made 130 runs and took 18 min 10 s on this
machine's 8 cores, while other jobs shared the machine (a load average near 18
midway). The earlier grid, with 5 VSB points, took 3 min 11 s on 2026-12-21.
Run it by hand when the kit or the grid changes, and commit the new tables
with the plots. CI does not run the whole sweep. It sweeps one length at
tt and compares it with the committed tables instead.

The plots in `doc/tables/` show gm/ID against ID/W, gm ro against gm/ID and
the flicker coefficient against gm/ID for each device, at VDS 1.9 V and
VSB 0 V, with every corner and three lengths on one figure.

![nfet](tables/nfet.png)

![pfet](tables/pfet.png)
