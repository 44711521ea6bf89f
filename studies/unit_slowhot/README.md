# The extracted hbt_unit at slow_hot (second review, case 2)

Run: `make study-unit-slowhot`; figures in unit_slowhot.out. The hbt_unit netlist as Magic extracts it
(`signoff extract`, wiring capacitance, rppd ballast) in the feasibility half circuit: 4 units a half, CE
bases fed through 1 kohm from 1.05 V, CB base at 2.0 V on an ideal 2 pF bypass, ideal bias tees and
50 ohm ports; hbt_wcs, res_wcs, 125 C, vcc 2.25 V. Schematic leads: none (no inductance anywhere).

| bypass across each ballast (cbyp_f) | Ic a unit (mA) | Gmax at 135 GHz (dB) | least mu, 1-200 GHz |
|---|---|---|---|
| none (1 aF) | 1.55 | 7.85 | 0.965 |
| 0.3 pF | 1.55 | 10.26 | 0.880 |
| 1 pF | 1.55 | 10.15 | 0.951 |

1. Unbypassed, the drawn unit gives 7.85 dB at slow_hot, against 7.6 dB with an ideal 100 ohm in the
   feasibility run: the case holds. Less the plan's 2 dB for the rest of extraction, 5.85 dB is under the
   7 dB row.
2. A bypass across each ballast restores about 10.2 dB. In the differential mode a capacitor of half the
   value between the paired emitters of the two halves acts the same; in the common mode it does nothing.
3. Least mu is under 1 in every case, near 22-45 GHz: the known dip of the half circuit, for the
   stabilisation study. mu here is of the half circuit, not mu_dm or mu_cm of the cell.
4. What follows for the plan: the unit exposes its emitter node as port e, so that a bypass, to ground or
   between the halves, is wired in the core without redrawing the unit. The bypass value, the ballast and
   N are to be settled at slow_hot before the core's layout is final (rumble:study:stabilisation).
