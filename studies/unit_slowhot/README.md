# Extracted hbt_unit at slow_hot

This study measures how much gain the unbypassed emitter ballast leaves at slow_hot (second review,
case 2). The drawn hbt_unit, as `signoff extract` writes it with its
wiring capacitance and rppd ballast, is placed four to a row in the half circuit of the feasibility runs.
The CE bases are fed through 1 kohm from 1.05 V, and the CB base is held at 2.0 V on an ideal 2 pF bypass.
The bench has ideal bias tees and 50 ohm ports, and no inductance anywhere. The models are hbt_wcs and
res_wcs at 125 C with vcc at 2.25 V. A capacitor cbyp from each unit's e port to ground stands for a
bypass across its ballast. In the differential mode it also stands for a capacitor of half its value
between the paired emitters of the two halves, while in the common mode such a capacitor does nothing.

| bypass across each ballast | Ic a unit (mA) | Gmax at 135 GHz (dB) | least mu, 1-200 GHz |
|---|---|---|---|
| none (1 aF) | 1.55 | 7.85 | 0.965 |
| 0.3 pF | 1.55 | 10.26 | 0.880 |
| 1 pF | 1.55 | 10.15 | 0.951 |

All figures come from `make study-unit-slowhot` (ngspice 45, deck unit_slowhot.sp, figures in
unit_slowhot.out). The runs were made on hbt_unit with its 100 ohm ballast of that time. The unit now carries
the 195 ohm that the stabilisation study chose (studies/stabilisation), drawn 4 um wide (studies/ballast),
so a new run gives other figures. It has not been run again.

Unbypassed, the drawn unit gives 7.85 dB, close to the 7.6 dB that an ideal 100 ohm resistor gave in the
feasibility runs. Less the 2 dB kept for the rest of extraction, that is 5.85 dB against the 7 dB row, so
the case holds. A bypass across each ballast restores about 10.2 dB.

Least mu is under 1 in every case, near 22-45 GHz. This is the known dip of the half circuit, which the
stabilisation study must damp. The mu here is that of the half circuit, not mu_dm or mu_cm of the cell.

The bypass value, the ballast and N are to be settled at slow_hot before the core's layout is final
(rumble:study:stabilisation). Because the unit brings its emitter out as port e, the bypass can be wired
in the core, to ground or between the halves, without redrawing the unit.
