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
