# Review table

Each finding of the design review of the plan (2026-12-19, DR1 to DR13), and each case of the second
review, with the test or run that covers it, or 'not yet' with the step that will.

## Design review

| DR | finding | covered by |
|---|---|---|
| DR1 | ballast in the emitter, not the base; mismatch with Vt/Ic | cells/hbt_unit.spice and its layout put the rppd between the npn13G2 emitter and the unit's ground; signoff lvs matches them (run of `signoff run signoff/cascode135.toml`). The mismatch proc and its mc check: not yet (sizing step) |
| DR2 | a stabilising rppd in series with each CB base; faults that reach the extracted netlist | not yet (core cell step; faults in the proof step) |
| DR3 | leads' L and R in the sparam bench; Magic-only Gmax beside it | not yet (benches step; leads study) |
| DR4 | two-port predictor of the cascode's K, mu, Gmax | not yet (predictor step) |
| DR5 | base-impedance bounds over 1-200 GHz, worst taken | not yet (sizing step) |
| DR6 | pa bench budget: 12 drive points in signoff, saved nodes cut, N measured | not yet (benches step) |
| DR7 | no uF or uH in pa; bias through the block's own network; pa_settled row | not yet (benches step); see also case 4 below |
| DR8 | CI builds the layouts before signoff | .ci/run runs `make views-pre` before `make test` and `signoff run`, on every landing |
| DR9 | layout split over three steps | this table's steps: unit cell first, core cell next, the rest later |
| DR10 | HBT mirror fed from vcc; headroom proc and v_headroom at 15 points | not yet (sizing step, bias cell, bias bench); see also case 3 below |
| DR11 | the cell settled on the schematic at slow_hot first | not yet (schematic closure step); see also case 2 below |
| DR12 | N >= ceil(Imax/3.0 mA); ic_unit row; range flags | not yet (sizing step, pa bench, datasheet) |
| DR13 | next-release rows stay on the open-items list | signoff/pending keeps rumble:release2:driver, :interstage and :two_stage; `signoff run` compares the lock |

## Second review (cases found by reading the plan)

Each case that held, in short, with its state. Where its part is not built, the rule stands in that part's
row of signoff/pending, which CI prints.

| case | what holds | state |
|---|---|---|
| 1 | In the common mode both halves' currents meet in the tie-node bypass branch and the shared ground return, so a few pH there count double in each half; extraction gives no inductance, so mu_cm could pass on a cell that oscillates in common mode. | not built yet: rumble:bench:sparam must insert both shared inductances before Scc is computed |
| 2 | An unbypassed 100 ohm ballast leaves too little gain at slow_hot: the drawn hbt_unit, 4 a half, gives 7.85 dB (studies/unit_slowhot, `make study-unit-slowhot`), under 7 dB plus the plan's 2 dB for extraction; a bypass across each ballast gives about 10.2 dB. | still open, listed: rumble:study:stabilisation and rumble:cell:cascode135_core. hbt_unit exposes its emitter as port e, so the bypass is wired in the core without redrawing the unit; bypass, ballast and N are settled at slow_hot before the core's layout is final |
| 3 | A thin-oxide device whose drain reaches toward vcc, or an HBT helper from vcc, can exceed its rating while no row looks at it, since the models do not break down. | not built yet: rumble:cell:cascode135_bias (thin-oxide drains shielded from vcc) and rumble:bench:bias (every bias device's terminal voltages against its rating, at all corners and with vdd at 0 V) |
| 4 | With a 1 ns bias time constant the two settle windows, 37 ps apart, differ by exp(-0.241) - exp(-0.278) = 0.03 dB of a 1 dB shift (arithmetic repeated here), so pa_settled passes while about 0.74 dB is still to come and the stress rows are read near the quiescent bias. | not built yet: rumble:bench:pa runs each point for five of the slowest bias time constants, or from the driven mean bias, and requires mean Ic and the bias nodes steady |
| 5 | With parasitics "rc" the extracted netlist already holds the leads' wire resistance; adding the estimated R again doubles the damping that mu relies on. | not built yet: rumble:bench:sparam inserts only L on netlists extracted with resistance |
