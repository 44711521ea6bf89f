# npn13G2 characterisation

One npn13G2 is swept over collector current at VCE = 1.2 V, and its Y-parameters are taken from
ngspice's .ac analysis at each point. Two devices are swept: the emitter unit of the design (Nx=1) and
the device of the kit's fT and fmax table (Nx=4). The results are in char/npn13G2.csv, which the sizing
and the two-port predictor read.

## Bench

char/npn13G2.sp holds two copies of the same biased device, so one .ac run gives all four
Y-parameters. Copy a is driven at the base with the collector shorted, and copy b is driven at the
collector with the base shorted.

| element | value | purpose |
|---|---|---|
| emitter current source | Ic target times nx | sets the bias without a search |
| emitter capacitor | 1 mF | AC ground at the emitter |
| base inductor to ground | 1 H | DC path for the base, open at 1 GHz and above |
| coupling capacitor at each port | 1 mF | passes the AC drive, blocks DC |
| collector source | emitter voltage plus 1.2 V | holds VCE at 1.2 V |

The bias tees and the controlled source are ideal bench parts. The substrate terminal is tied to the
emitter, so the collector-substrate junction sees VCE as it does in the common-emitter stage. Ic is
the measured collector current, which lies below the target by the base current. Each point runs in
its own folder under build/char with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. The run
writes point.inc with the corner's section of cornerHBT.lib, .temp, nx, the emitter current and VCE.

## Sweeps

| corner | temperature (C) | nx |
|---|---|---|
| hbt_typ, hbt_bcs, hbt_wcs | 27 | 1 and 4 |
| hbt_typ | -40 and 125 | 1 and 4 |
| hbt_wcs | -40 | 1 and 4 |

The sweeps at hbt_wcs and -40 C give the slowest Vbe, which the sizing holds the bias mirror's
headroom against. Each sweep has 25 currents a unit, log-spaced from 0.1 to 4 mA, which is a step of 16.6 %. A peak is
therefore known to about one step in current.

## Figures

fT is |h21| at 40 GHz times 40 GHz, and fmax is the square root of Mason's U at 40 GHz times 40 GHz.
Both are extrapolated at -20 dB a decade, the method of the SG13G2 Process Specification (Rev. 1.2,
note A.s). As a second method on the same bench, the frequency where |h21| and U fall through 1 is
taken from a sweep from 1 GHz to 1 THz with 40 points a decade, interpolated in log f and log gain.

Jc is Ic over the emitter area, 0.063 um2 a unit (the kit's mask emitter of 0.07 x 0.9 um2). The
model's stated range is ic < 3 mA a unit and vbe from 0.65 to 0.96 V. Every row outside it has
in_range = no, and the plot marks those points.

## Table columns

| column | unit | meaning |
|---|---|---|
| corner, temp_c, nx | | sweep |
| vbe_v | V | base-emitter voltage at the device's terminals |
| ic_ma | mA | collector current of the whole device |
| jc_ma_um2 | mA/um2 | Ic over nx times 0.063 um2 |
| ft_ghz, fmax_ghz | GHz | extrapolated from 40 GHz |
| ft_cross_ghz, fmax_cross_ghz | GHz | where \|h21\| and U fall through 1 |
| in_range | | yes inside the model's stated range |
| y11_re_ms_1ghz to y22_im_ms_200ghz | mS | real and imaginary parts of Y11, Y12, Y21 and Y22 at 1, 10, 40, 100, 135 and 200 GHz |

The first line of the file names its generator. The rows follow the order of `rumble-sizer char list`.

## Results

The peaks below are from the run of 2026-12-19 (`make -j8 char`), as printed by
`bin/rumble-sizer char peaks`.

| corner | temp (C) | nx | peak fT (GHz) | Jc (mA/um2) | Ic (mA) | Vbe (V) | in range | peak fmax (GHz) | Jc (mA/um2) | Ic (mA) | Vbe (V) | in range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | 27 | 1 | 352.6 | 39.9 | 2.52 | 0.938 | yes | 458.9 | 39.9 | 2.52 | 0.938 | yes |
| hbt_bcs | 27 | 1 | 428.4 | 46.6 | 2.94 | 0.923 | yes | 597.9 | 46.6 | 2.94 | 0.923 | yes |
| hbt_wcs | 27 | 1 | 295.5 | 39.9 | 2.51 | 0.965 | no | 361.6 | 39.9 | 2.51 | 0.965 | no |
| hbt_typ | -40 | 1 | 401.2 | 40.0 | 2.52 | 0.984 | no | 518.7 | 40.0 | 2.52 | 0.984 | no |
| hbt_typ | 125 | 1 | 299.2 | 46.5 | 2.93 | 0.880 | yes | 387.7 | 39.9 | 2.51 | 0.865 | yes |
| hbt_wcs | -40 | 1 | 334.0 | 39.9 | 2.52 | 1.012 | no | 406.9 | 39.9 | 2.52 | 1.012 | no |
| hbt_typ | 27 | 4 | 353.0 | 39.9 | 10.06 | 0.934 | yes | 456.4 | 39.9 | 10.06 | 0.934 | yes |
| hbt_bcs | 27 | 4 | 428.6 | 46.6 | 11.75 | 0.919 | yes | 591.0 | 40.0 | 10.07 | 0.908 | yes |
| hbt_wcs | 27 | 4 | 295.8 | 39.8 | 10.04 | 0.962 | no | 361.1 | 39.8 | 10.04 | 0.962 | no |
| hbt_typ | -40 | 4 | 401.6 | 40.0 | 10.07 | 0.980 | no | 518.1 | 40.0 | 10.07 | 0.980 | no |
| hbt_typ | 125 | 4 | 299.4 | 39.9 | 10.04 | 0.861 | yes | 384.1 | 39.9 | 10.04 | 0.861 | yes |
| hbt_wcs | -40 | 4 | 334.4 | 39.9 | 10.06 | 1.008 | no | 408.2 | 39.9 | 10.06 | 1.008 | no |

The Nx=4 device at hbt_typ and 27 C peaks at fT 353.0 GHz and fmax 456.4 GHz near 10 mA. The kit's
table asks for NPN13G2_FT of 300 GHz at least with 350 GHz as target, and NPN13G2_FMAX of 400 GHz at
least with 450 GHz as target, so both targets are met. The unit at Nx=1 peaks at the same current
density within one step.

At hbt_wcs and 27 C, at hbt_typ and -40 C and at hbt_wcs and -40 C, the peaks need a Vbe above the
model's 0.96 V, so they are outside its stated range. Above 3 mA a unit every point is outside it too. The sizing must
take its current density from inside the range.

ngspice prints "The temperature limiting function received NaN" once in each run at 125 C. It also
does so at 100 C for a single npn13G2 biased by a voltage source with no bench around it, so the
message comes from the model. The operating point converges and the figures are smooth over the sweep,
so the message is not treated as a failure. A line with an error, a singular matrix, a vector that is
not available or a failed gmin or source stepping fails the point.

## The two methods

At every peak the two methods differ by more than 10 %. The unity crossing of |h21| lies 16 to 26 %
above the extrapolated fT, and that of U lies 15 to 22 % below the extrapolated fmax. These are the
listed misses char-9.1 and char-9.2 in tests/misses.

The bench is not the cause. The S-parameter bench of studies/char_sparam (run of 2026-12-19,
`make study-char-sparam`) has its own bias tees, drives the base from a voltage source and takes h21
and U from .sp. At the Vbe of point hbt_typ_27c_nx1_p17 it gives the same figures within 0.1 %.

| figure | Y bench (char/npn13G2.csv) | S bench (studies/char_sparam) |
|---|---|---|
| Ic (mA) | 1.3615 | 1.3616 |
| fT extrapolated (GHz) | 327.6 | 327.6 |
| fmax extrapolated (GHz) | 438.2 | 438.2 |
| \|h21\| = 1 (GHz) | 399.4 | 399.5 |
| U = 1 (GHz) | 351.1 | 351.4 |

`bin/rumble-sizer char gains hbt_typ_27c_nx1_p17` prints these gains over that point's sweep. On
that point |h21| times f is 326 GHz at 10 GHz, 328 GHz at 40 GHz, 332 GHz at 100 GHz and 399 GHz
at the crossing, so |h21| falls slower than 20 dB a decade above 100 GHz. With the current fed
through the base-collector admittance removed, (Y21 - Y12)/(Y11 + Y12) times f stays between 407 and
412 GHz from 10 to 250 GHz. The fed-through current grows with frequency and holds |h21| up as it
nears 1. The square root of U times f falls from 438 GHz at
40 GHz to 430 GHz at 100 GHz and 334 GHz at 398 GHz, so U falls faster than 20 dB a decade there.
The table's ft_ghz and fmax_ghz are the extrapolated figures, by the kit's method.

## The cascode's operating points

The sweeps above hold VCE at 1.2 V. The two-port predictor needs the unit where the cascode puts it,
so char/npn13G2_ops.sp characterises it again at the CE's and the CB's own Vce and substrate voltage,
at the sizing record's unit current and at every corner of the specification. `make ops` writes
char/cascode135.ops.csv, and doc/predict.md describes its bench and columns. Each device is measured
there as a three-port with the substrate as the third port, because the CE's base-collector junction
sits near zero bias and the model's parasitic pnp then carries a substrate current.

## Run time

`make -j8 char` ran the 300 points from a clean build folder and wrote the table in 3.8 s of wall time on
this machine's 8 cores (18.7 s of user time), against a budget of 5 minutes. Adding the hbt_wcs sweeps at
-40 C left every earlier row of the table unchanged byte for byte.

## Commands

| command | does |
|---|---|
| `make -j8 char` | runs every point in its own folder and writes char/npn13G2.csv |
| `bin/rumble-sizer char` | the same, one point after another |
| `bin/rumble-sizer char list` | prints the point names |
| `bin/rumble-sizer char point NAME [RUNDIR]` | runs one point into RUNDIR/NAME (build/char by default) |
| `bin/rumble-sizer char table [RUNDIR [CSV]]` | writes the table from the points' results, whole or not at all |
| `bin/rumble-sizer char peaks [CSV]` | prints the peak table above |
| `bin/rumble-sizer char ops SPEC [CSV]` | runs char/npn13G2_ops.sp at each corner into build/ops/CORNER and writes char/cascode135.ops.csv, whole or not at all |
| `bin/rumble-sizer char gains NAME [RUNDIR]` | prints \|h21\|, the same without the fed-through current, and U times f over one point's sweep |
| `make char-plot` | draws char/npn13G2_ft_fmax.png with char/plot_ft_fmax.py (matplotlib) |

PDK_ROOT must name the folder that holds ihp-sg13g2. Without it every command that runs ngspice
fails before it makes a run folder.

![fT and fmax against Jc at 27 C, Nx=1](npn13G2_ft_fmax.png)
