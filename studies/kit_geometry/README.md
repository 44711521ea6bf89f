# Geometry of the kit's resistors and cap_cmim

The sizer draws its resistors as one of the kit's three poly resistors, rppd, rsil and rhigh, and its
capacitors as the kit's cap_cmim. The geometry procs of rumble::kit take every model parameter from the
kit's own model files when the tool runs, and the drawing limits and the grid from the technology
parameters of the kit's pcells. Nothing of the kit is typed into the code. A value that is missing,
garbled or written in another form than the one the formulas below assume stops the tool with an error
that names the file and the parameter.

## Resistors

The three kinds share one subcircuit form and differ only in their figures. A resistor of width w, bar
length l and n bars (all lengths in um) has a body length of

    leff = n l + (n - 1) (2 (w + dw) / kappa + ps)

and, at res_typ and 27 C and at a bias that keeps the field-dependent terms out, a resistance of

    R = rsh leff / (w + dw + xw) + 2 rz / w

The kit's b parameter counts the turns between bars, one less than the bars. At a corner section s and a
temperature T, with dT = T - 27 C, the body and the ends change apart:

    R(s, T) = rsh(s) / rsh(res_typ) (1 + tc1 dT + tc2 dT^2) Rbody + (1 + tc1rc dT + tc2rc dT^2) Rends

The body's factor is what sheet_ratio returns. The ends follow no corner section. A coefficient absent
from the .model card is 0 in r3_cmc and is read as 0, so the ends of rppd have no square term. The
reference of 27 C is the default tnom of r3_cmc, and a card that sets tnom, dtemp or a coefficient that
depends on the geometry (tc1l, tc1w, tc1wl and their tc2 forms) is refused, because the formulas leave
those out. The capacitance of each end to the substrate is taken as the subcircuit gives it with postsim
at 0, cax over half the body and one head, 0.5 (leff + lhead) w, and cpx over its edge,
leff + lhead + w.

| parameter | kit name | rppd | rsil | rhigh |
|---|---|---|---|---|
| model | NR1 | res_rppd | rmod_rsil | rmod_rhigh |
| sheet resistance at res_typ | rsh_rppd, rsh_rsil, rsh_rhigh | 260 ohm/sq | 7 ohm/sq | 1360 ohm/sq |
| sheet resistance at res_bcs | | 234 ohm/sq | 6.02 ohm/sq | 1020 ohm/sq |
| sheet resistance at res_wcs | | 286 ohm/sq | 7.98 ohm/sq | 1700 ohm/sq |
| width offset of the subcircuit | weff | 0.006 um | 0.01 um | -0.04 um |
| width offset of the model | xw | 0.006 um | 0.01 um | -0.04 um |
| resistance of each end | rzspec | 35 ohm um | 4.5 ohm um | 80 ohm um |
| body coefficients | tc1, tc2 | 170e-6, 0.4e-6 | 3100e-6, 0.3e-6 | -2300e-6, 2.1e-6 |
| end coefficients | tc1rc, tc2rc | -950e-6, 0 (absent) | 3100e-6, 0.3e-6 | -2300e-6, 2.1e-6 |
| width | _minW, _maxW | 0.5 to 1000 um | 0.5 to 1000 um | 0.5 to 1000 um |
| bar length | _minL, _maxL | 0.5 to 1000 um | 0.5 to 1000 um | 0.96 to 1000 um |
| turns | _maxB | 100 | 100 | 100 |

All three have kappa 1.85, ps 0.18 um, lhead 0.86 um, cax 90 aF/um2 and cpx 25 aF/um. The offsets of
rhigh are negative, so its current flows in a strip 0.08 um narrower than drawn.

A resistance is drawn as wide as it takes for the two ends to stay within a third of it, rounded up to
a 0.5 um step and never under the kit's least width. The length is set on the 0.005 um grid of the
pcells. A bar is kept to 20 um, which is a layout choice and not a kit rule, and a longer resistor is
folded into the fewest bars that keep each bar within it. A resistance that needs a width, a length or
a count of bars outside the kit's limits fails with the kit's name of the limit. Under this rule no
rhigh below 3.43 kohm can be drawn, the value of one bar of 0.5 um by 0.96 um, and a 2 kohm rhigh fails
with rhigh_minL.

## Capacitor

A cap_cmim of sides w and l (um) at cap_typ has

    C = carea w l + cjsw 2 (w + l)

with carea 1.5 fF/um2 (cap_carea) and cjsw 40 aF/um. It is drawn square, its side on the grid. The
kit's limits are sides of 1.14 to 1000 um (cmim_minLW, cmim_maxLW) and 1 fF to 8 pF (cmim_minC,
cmim_maxC). The subcircuit adds 55 mohm in series, which the formula leaves out.

## Agreement with ngspice

`make kit-geometry` (`bin/rumble-sizer kit check`) draws each target with the procs, writes the
geometry into geometry.inc and the corner section and temperature into corner.inc beside the decks
rppd.sp and cmim.sp in a fresh run folder, and runs ngspice 45 on the kit's own models. Each resistor is
held at 10 mV in an operating point, its bulk at ground, and R = V/I. The rppd deck draws every kind
(slots 1 to 6 rppd, 7 to 9 rsil, 10 to 12 rhigh) and is run three times, at res_typ and 27 C, at
res_wcs and 125 C and at res_bcs and -40 C. Each cap_cmim is driven at one ac point of 135 GHz at
cap_typ, and C = Im(I/V)/(2 pi f). At res_typ and 27 C the error is taken from the target, so it holds
the width rule, the grid and the formula together. At the two corners one resistor of each kind, drawn
for its target at res_typ and 27 C, is held to corner_ohm, so the error there holds the corner and
temperature terms alone. A resistor passes within 1 % and a capacitor within 2 %. The figures are
written to rppd.out and cmim.out, and the command fails when any of them is outside its tolerance.

The figures below are from `make kit-geometry` run on 2026-12-20.

| target | w (um) | l (um) | bars | formula | ngspice | error from target (%) |
|---|---|---|---|---|---|---|
| rppd 1 ohm | 210.0 | 0.54 | 1 | 1.001867 ohm | 1.001867 ohm | 0.19 |
| rppd 195 ohm | 1.5 | 0.865 | 1 | 195.4101 ohm | 195.4101 ohm | 0.21 |
| rppd 230 ohm | 1.0 | 0.625 | 1 | 230.5731 ohm | 230.5731 ohm | 0.25 |
| rppd 300 ohm | 1.0 | 0.895 | 1 | 299.9407 ohm | 299.9407 ohm | -0.02 |
| rppd 1000 ohm | 0.5 | 1.695 | 1 | 1000.742 ohm | 1000.742 ohm | 0.07 |
| rppd 20 kohm | 0.5 | 19.19 | 2 | 19999.04 ohm | 19999.04 ohm | -0.005 |
| rsil 10 ohm | 3.0 | 3.02 | 1 | 10.00000 ohm | 10.00000 ohm | 0.000 |
| rsil 230 ohm | 0.5 | 15.75 | 1 | 230.0192 ohm | 230.0192 ohm | 0.008 |
| rsil 1000 ohm | 0.5 | 17.69 | 4 | 1000.074 ohm | 1000.074 ohm | 0.007 |
| rhigh 5 kohm | 0.5 | 1.445 | 1 | 4999.048 ohm | 4999.048 ohm | -0.02 |
| rhigh 20 kohm | 0.5 | 6.08 | 1 | 20007.62 ohm | 20007.62 ohm | 0.04 |
| rhigh 200 kohm | 0.5 | 14.91 | 4 | 200019.5 ohm | 200019.5 ohm | 0.010 |
| 20 fF | 3.6 | 3.6 | | 20.016 fF | 20.016 fF | 0.08 |
| 200 fF | 11.495 | 11.495 | | 200.042 fF | 200.024 fF | 0.01 |
| 280 fF | 13.61 | 13.61 | | 280.026 fF | 279.978 fF | -0.01 |
| 700 fF | 21.55 | 21.55 | | 700.052 fF | 699.306 fF | -0.10 |
| 2 pF | 36.46 | 36.46 | | 1999.831 fF | 1982.574 fF | -0.87 |

| drawn for | section | temperature (C) | sheet_ratio | corner_ohm | ngspice | error (%) |
|---|---|---|---|---|---|---|
| rppd 230 ohm | res_wcs | 125 | 1.1226 | 243.7346 ohm | 243.7347 ohm | < 0.0001 |
| rsil 10 ohm | res_wcs | 125 | 1.4896 | 14.34736 ohm | 14.34736 ohm | < 0.0001 |
| rhigh 5 kohm | res_wcs | 125 | 0.9935 | 4902.775 ohm | 4902.775 ohm | < 0.0001 |
| rppd 230 ohm | res_bcs | -40 | 0.8914 | 217.5848 ohm | 217.5848 ohm | < 0.0001 |
| rsil 10 ohm | res_bcs | -40 | 0.6825 | 7.158693 ohm | 7.158693 ohm | < 0.0001 |
| rhigh 5 kohm | res_bcs | -40 | 0.8726 | 4455.477 ohm | 4455.477 ohm | < 0.0001 |

The resistors' ngspice values equal the formula to the printed digits, because the formula is the
model's own at zero bias, and their error from the target is the length's rounding to the grid. The
same holds at the corners, where ngspice prints seven digits, so the sections, the reference of 27 C
and the split of body and end coefficients are confirmed. Note that rhigh at res_wcs and 125 C reads
under its res_typ value, because its negative tc1 at 125 C outweighs the 25 % higher sheet resistance,
so its highest value is at res_wcs and the lowest temperature. The capacitors read low by a share that
grows with the capacitance. The 55 mohm series resistor makes the measured value
C / (1 + (2 pi f R C)^2), which at 2 pF and 135 GHz is 0.86 % under C. Above about 3 pF at 135 GHz
this alone takes a capacitor past the 2 % tolerance, and a bypass that large should be sized with its
series resistance.

The end capacitance of the resistors is not run in ngspice. It follows the subcircuits' a0 and p0,
whose forms are checked when the kit's files are read.
