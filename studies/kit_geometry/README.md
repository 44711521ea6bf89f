# Geometry of rppd and cap_cmim

The sizer draws its resistors as the kit's rppd and its capacitors as the kit's cap_cmim. The geometry
procs of rumble::kit take every model parameter from the kit's own model files when the tool runs, and
the drawing limits and the grid from the technology parameters of the kit's pcells. Nothing of the kit
is typed into the code. A value that is missing, garbled or written in another form than the one the
formulas below assume stops the tool with an error that names the file and the parameter.

## Resistor

An rppd of width w, bar length l and n bars (all lengths in um) has a body length of

    leff = n l + (n - 1) (2 (w + dw) / kappa + ps)

and, at res_typ and 27 C and at a bias that keeps the field-dependent terms out, a resistance of

    R = rsh leff / (w + dw + xw) + 2 rz / w

The kit's b parameter counts the turns between bars, one less than the bars. The capacitance of each
end to the substrate is taken as the subcircuit gives it with postsim at 0, cax over half the body and
one head, 0.5 (leff + lhead) w, and cpx over its edge, leff + lhead + w.

| parameter | kit name | value |
|---|---|---|
| sheet resistance | rsh_rppd (res_typ) | 260 ohm/sq |
| width offset of the subcircuit | weff | 0.006 um |
| width offset of the model | xw | 0.006 um |
| resistance of each end | rzspec | 35 ohm um |
| turn length | kappa, ps | 1.85, 0.18 um |
| head length | lhead | 0.86 um |
| end capacitance | cax, cpx | 90 aF/um2, 25 aF/um |
| width | rppd_minW, rppd_maxW | 0.5 to 1000 um |
| bar length | rppd_minL, rppd_maxL | 0.5 to 1000 um |
| turns | rppd_maxB | 100 |

A resistance is drawn as wide as it takes for the two ends to stay within a third of it, rounded up to
a 0.5 um step and never under the kit's least width. The length is set on the 0.005 um grid of the
pcells. A bar is kept to 20 um, which is a layout choice and not a kit rule, and a longer resistor is
folded into the fewest bars that keep each bar within it. A resistance that needs a width, a length or
a count of bars outside the kit's limits fails with the kit's name of the limit.

## Capacitor

A cap_cmim of sides w and l (um) at cap_typ has

    C = carea w l + cjsw 2 (w + l)

with carea 1.5 fF/um2 (cap_carea) and cjsw 40 aF/um. It is drawn square, its side on the grid. The
kit's limits are sides of 1.14 to 1000 um (cmim_minLW, cmim_maxLW) and 1 fF to 8 pF (cmim_minC,
cmim_maxC). The subcircuit adds 55 mohm in series, which the formula leaves out.

## Agreement with ngspice

`make kit-geometry` (`bin/rumble-sizer kit check`) draws each target with the procs, writes the
geometry into an include file beside the decks rppd.sp and cmim.sp in a fresh run folder, and runs
ngspice 45 on the kit's own models. Each rppd is held at 10 mV in an operating point at res_typ and
27 C, its bulk at ground, and R = V/I. Each cap_cmim is driven at one ac point of 135 GHz at cap_typ,
and C = Im(I/V)/(2 pi f). The error is taken from the target, so it holds the width rule, the grid and
the formula together. A resistor passes within 1 % and a capacitor within 2 %. The figures are written
to rppd.out and cmim.out, and the command fails when any of them is outside its tolerance.

| target | w (um) | l (um) | bars | formula | ngspice | error from target (%) |
|---|---|---|---|---|---|---|
| 1 ohm | 210.0 | 0.54 | 1 | 1.001867 ohm | 1.001867 ohm | 0.19 |
| 195 ohm | 1.5 | 0.865 | 1 | 195.4101 ohm | 195.4101 ohm | 0.21 |
| 230 ohm | 1.0 | 0.625 | 1 | 230.5731 ohm | 230.5731 ohm | 0.25 |
| 300 ohm | 1.0 | 0.895 | 1 | 299.9407 ohm | 299.9407 ohm | -0.02 |
| 1000 ohm | 0.5 | 1.695 | 1 | 1000.742 ohm | 1000.742 ohm | 0.07 |
| 20 kohm | 0.5 | 19.19 | 2 | 19999.04 ohm | 19999.04 ohm | -0.005 |
| 20 fF | 3.6 | 3.6 | | 20.016 fF | 20.016 fF | 0.08 |
| 200 fF | 11.495 | 11.495 | | 200.042 fF | 200.024 fF | 0.01 |
| 280 fF | 13.61 | 13.61 | | 280.026 fF | 279.978 fF | -0.01 |
| 700 fF | 21.55 | 21.55 | | 700.052 fF | 699.306 fF | -0.10 |
| 2 pF | 36.46 | 36.46 | | 1999.831 fF | 1982.574 fF | -0.87 |

The resistors' ngspice values equal the formula to the printed digits, because the formula is the
model's own at zero bias, and their error from the target is the length's rounding to the grid. The
capacitors read low by a share that grows with the capacitance. The 55 mohm series resistor makes the
measured value C / (1 + (2 pi f R C)^2), which at 2 pF and 135 GHz is 0.86 % under C. Above about
3 pF at 135 GHz this alone takes a capacitor past the 2 % tolerance, and a bypass that large should be
sized with its series resistance.

The end capacitance of rppd is not run in ngspice. It follows the subcircuit's a0 and p0, whose forms
are checked when the kit's files are read.
