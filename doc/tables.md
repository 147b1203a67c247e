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
| VSB | 0, 0.3, 0.6, 0.9 and 1.2 V |

The lengths are the bin edges of the kit's models. VDS is dense up to 1.5 V,
because gds changes fastest near the edge of saturation. VSB has points at
0.3 and 0.9 V besides 0, 0.6 and 1.2 V, because with three points the body
effect alone gave errors of up to 10 % in ID in moderate inversion.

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

Two tests compare the tables with a direct ngspice run of one device, which
takes its conductances from DC steps of 5 mV and its noise from the whole
output spectrum. At VGS 1.2125 V, VDS 1.3 V, VSB 0.45 V and L 1 um for the
nfet, and VGS 1.4125 V, VDS 1.65 V, VSB 0.45 V and L 2 um for the pfet, every
device and corner agrees within 2 % for ID, gm and gds and within 1 dB for the
flicker and thermal densities (`test_second_simulation` in
`tests/test_tables.py`, run of 2026-12-21).

A wider study, `tests/accuracy_study.py`, draws 800 bias points off the grid
with a fixed seed and compares them in the same way. Its run of 2026-12-21
gave these spreads.

| Figure | At the grid's lengths (341 points) | Between lengths (459 points) |
|---|---|---|
| ID | median 0.02 %, largest 2.6 %, 340 within 2 % | median 0.74 %, largest 14.5 %, 364 within 2 % |
| gm | median 0.03 %, largest 1.3 %, all within 2 % | median 0.65 %, largest 8.2 %, 399 within 2 % |
| gds | median 0.29 %, largest 12.3 %, 300 within 2 % | median 3.9 %, largest 125 %, 152 within 2 % |
| flicker | largest 0.1 dB | largest 1.0 dB |
| thermal | median 0.09 dB, largest 5.3 dB, 304 within 1 dB | median 0.13 dB, largest 7.6 dB, 395 of 458 within 1 dB |

Between the grid's lengths the tables are much weaker, because the kit's
binned models change non-smoothly inside a bin. At the same bias with L at
0.7 um (nfet) and 1.5 um (pfet), 9 of the 10 device corners miss the 2 %
bound, with ID off by up to 4.5 % and gds by up to 46 % (pfet at ss_hot,
`test_second_simulation_between_lengths`, same run). Size at the grid's
lengths. These cases are listed in `tests/misses.md`, with a direct scan over
L that shows why no interpolation between the bin edges can follow the model.

The nfet has no thermal noise in deep triode, where the BSIM4 thermal noise
model in ngspice returns NaN with the kit's parameters. In the tables of
2026-12-21 this is at VDS up to 0.7 V with VGS above 1.85 V (ff_cold) to
3.0 V (ss_hot). Those points are stored as NaN and counted in the record, and
a lookup that reaches one fails. The pfet has no such points.

## Files

Each file `tables/DEVICE_CORNER.npz` holds one array for each quantity, of
shape (L, VGS, VDS, VSB), the four axes as `axis_length`, `axis_vgs`,
`axis_vds` and `axis_vsb`, and a `record` in JSON with the generator, the
ngspice version, the model library and section, the temperature, the date of
the run, the grid and the count of missing points. The arrays are float32 with
12 bits of mantissa kept, a relative error below 1.3e-4, which roughly halves
the compressed size. The ten files take 15.7 MB.

## Running the sweep

```
python3 -m cuyrail tables                      # every device and corner into tables/
python3 -m cuyrail tables --corners tt --lengths 1
python3 -m cuyrail tables --plots-only --plots doc/tables
```

The sweep runs one ngspice process for each device, corner and VSB point, each
in its own folder under `build/tables/` with one thread, and as many at once as
there are cores (`--jobs` sets the number). It prints each table as it is
written. Run it by hand when the kit or the grid changes, and commit the new
tables with the plots. CI does not run the whole sweep. It sweeps one length at
tt and compares it with the committed tables instead.

The plots in `doc/tables/` show gm/ID against ID/W, gm ro against gm/ID and
the flicker coefficient against gm/ID for each device, at VDS 1.9 V and
VSB 0 V, with every corner and three lengths on one figure.

![nfet](tables/nfet.png)

![pfet](tables/pfet.png)
