# Time steps of the benches

Every bench holds its time step fine over the edges that its figure or its firing depends on, and lets it grow over the slow parts of the run. In a deck the step over the paced spans is `.param pace` and the cap outside them is `.param coarse`. The command bench benches/modes.tcl sets `pace_step` and `plateau_step`, and a `maximum_step` for each setting. A time step must never change a verdict, so the step check runs each bench at the worst corner of its row on both kits, once as committed and once against a reference at 2 ps, and requires the same figure within 2 % and the same firing.

## Reference

The reference is a copy of the project in which only the bench's own file is changed:

| File | Setting | Reference |
|---|---|---|
| benches/BENCH.sp | `.param pace` | 2p |
| benches/BENCH.sp | `.param coarse` | a tenth of the committed value, not below 2p |
| benches/modes.tcl | `set pace_step` | 2e-12 |
| benches/modes.tcl | `set plateau_step` | a tenth of the committed value, not below 2e-12 |
| benches/modes.tcl | `maximum_step` of each line of `set settings` | a tenth of the committed value, not below 2p |

Each setting must appear exactly once (once on each settings line for `maximum_step`), or the check stops before any run and names the file. The quench deck already runs at pace=2p and coarse=2p, so its reference equals the committed deck, and its cases only show that the run repeats.

Both copies lie under build/steps/RUN/committed and build/steps/RUN/reference, and each runs

    signoff sim signoff/aqr_KIT.toml BENCH --schematic --corner CORNER [--at NAME=VALUE ...] --samples 0 -j 1

`--samples 0` leaves out the mismatch row of deadmc, so deadmc runs once at tt without mismatch, like every other bench. The rows of deadmc and leak have no conditions, so both run at the ve of benches/KIT/settings.spice (0.9 V). Cases that share a bench, corner and conditions share their two runs. A row whose own conditions hold a sweep (spad_series of recharge_time_rs) adds lines for it, and a case reads the line with exactly its own conditions.

## Verdict

Each bench prints 0/1 firing figures beside its figures:

| Bench | Firing figures |
|---|---|
| quench, recharge, deadmc, leak | fired |
| deadtime | fired_min, fired_max, fired_30 |
| energy | fired, fired_long |
| modes | stuck |

A case passes when:
- both runs finish and print the run's line with the figure and every firing figure as one number,
- the committed figure differs from the reference by at most 2 % of the reference's magnitude,
- every firing figure is the same in both runs, and for leak it is 0 in both, because its trigger lies beyond the run,
- every row that signoff sim judges is met in both runs or missed in both.

signoff sim exits 1 when a row misses, and `--at` sets the conditions of every row of the bench, so a row can also miss because it is judged at conditions it does not name (quench_agreement at spad_series=2000, for example). An exit of 1 with a readable run line and a missed row is therefore not a failure by itself, and the rows' verdicts are compared instead. A row missed in both runs is named in the verdict. Any other exit fails the case, and a failed case stays in the table with its reasons.

## Misses and limits

- deadmc's figure dead_ns is the dead time less 30 ns, an offset near zero on SG13G2, so 2 % of it is under a picosecond; it met that bound in the run of 2026-12-24 with 0.58 %, and the width_ns cases hold the same runs to the width itself. On sky130 the bias currents are set on the extracted netlist, so the schematic that this check runs gives 23.5 ns at I_30 and an offset of -6.45 ns, which the reference meets within 0.04 %. The settings cases on sky130 miss their own rows in both runs for the same reason; those rows are met on the extracted netlist in signoff.
- Pacing with breakpoints is fragile in the SPAD junction: with the coupling capacitor at 1 nF, paced runs stopped with a timestep too small, and at 100 pF a pace of 5 ps still stopped sky130 recharge runs that pass at 10 and 20 ps, and a deadtime cap of 2 ns stopped the SG13G2 run at tt. Every run of the committed settings and of the references goes through; a change of pace or cap can stop a run, which then fails its row rather than passing. With a cap of 2 ns the recharge bench stopped the SG13G2 schematic at tt and Ve 1.0 V, and the sky130 reference at slow_cold and Ve 0.9 V, so its cap is 1 ns as in the deadtime bench.
- deadmc runs at tt without mismatch here; its 40 samples are not run against a reference.

## Running

`make steps` runs both kits (`make steps KIT=sky130` one) two runs at a time and writes the blocks below. `tclsh sizing/steps.tcl [KIT...] [-j JOBS] [--write]` runs JOBS at a time, and without `--write` it prints the tables and exits non-zero when a case fails. With `-j 8` both kits took 8 min on 2026-12-24, set by the SG13G2 modes references (8.2 min at slow_hot), so the check stays outside CI. The checksum is taken from the committed copies, so a change to the project while the cases run leaves the new blocks stale, and the tool says so.

tests/steps.test, run by make test, holds each block to a SHA-256 checksum of the inputs: benches/*.sp, benches/modes.tcl, benches/*/settings.spice, cells/aqr_pixel/*.spice, models/*.spice, signoff/aqr_*.toml, sizing/steps.tcl and the bench tools tools/grid.tcl, raw.tcl, spice.tcl, post.tcl, dead_raw.tcl and quench_raw.tcl. It also judges every row again from its own cells and fails unless each one passes. A change to any input therefore needs a new `make steps`.

## Results

### sky130

<!-- steps sky130: made by tclsh sizing/steps.tcl sky130 --write -->

Made by `tclsh sizing/steps.tcl sky130 sg13g2 --write` on 2026-12-24 in 7 min, generated by sizing/steps.tcl from runs of signoff sim on the schematic:

| Kit | Bench | Corner | At | Figure | Committed | Reference | Difference, % | Firing, committed/reference | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | quench | slow_cold | ve=0.9 | quench_ps | 196.05 | 196.05 | 0.00 | fired 1/1 | pass, with row quench_agreement_rs missed in both runs |
| sky130 | quench | slow_cold | ve=0.9 spad_series=2000 | quench_ps | 267.1 | 267.1 | 0.00 | fired 1/1 | pass, with rows quench_agreement, quench_agreement_rs missed in both runs |
| sky130 | quench | slow_cold | ve=1.0 spad_series=2000 | quench_ps | 280.87 | 280.87 | 0.00 | fired 1/1 | pass |
| sky130 | quench | slow_cold | ve=0.9 spad_series=2000 | detect_ps | 928.09 | 928.09 | 0.00 | fired 1/1 | pass, with rows quench_agreement, quench_agreement_rs missed in both runs |
| sky130 | recharge | slow_cold | ve=0.9 | recharge_ps | 183.3 | 183.1 | 0.11 | fired 1/1 | pass |
| sky130 | recharge | slow_cold | ve=1.0 | recharge_ps | 183.3 | 183 | 0.16 | fired 1/1 | pass |
| sky130 | recharge | slow_cold | ve=0.9 spad_series=2000 | recharge_ps | 183.2 | 183.1 | 0.05 | fired 1/1 | pass |
| sky130 | deadtime | slow_cold | ve=0.9 | dead_min_ns | 5.1626 | 5.1629 | -0.01 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass, with row dead_time_5ns missed in both runs |
| sky130 | deadtime | slow_cold | ve=0.9 | dead_30_second_ns | 19.671 | 19.67 | 0.01 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass, with row dead_time_5ns missed in both runs |
| sky130 | deadtime | fast_hot | ve=0.9 | dead_max_ns | 553.38 | 553.19 | 0.03 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass |
| sky130 | deadtime | fast_hot | ve=1.0 | dead_max_ns | 553.53 | 553.35 | 0.03 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass |
| sky130 | deadmc | tt | - | dead_ns | -6.4518 | -6.4544 | 0.04 | fired 1/1 | pass |
| sky130 | deadmc | tt | - | width_ns | 23.548 | 23.546 | 0.01 | fired 1/1 | pass |
| sky130 | settings | tt | - | dead_30_ns | 23.548 | 23.546 | 0.01 | fired_30 1/1, fired_40 1/1, fired_300 1/1 | pass, with rows dead_time_30, dead_time_300, dead_time_40 missed in both runs |
| sky130 | settings | tt | - | dead_300_ns | 243.71 | 243.7 | 0.00 | fired_30 1/1, fired_40 1/1, fired_300 1/1 | pass, with rows dead_time_30, dead_time_300, dead_time_40 missed in both runs |
| sky130 | energy | fast_hot | ve=0.9 | event_pj | 1.5326 | 1.5318 | 0.05 | fired 1/1, fired_long 1/1 | pass |
| sky130 | energy | fast_hot | ve=0.9 | event_long_pj | 2.8977 | 2.8971 | 0.02 | fired 1/1, fired_long 1/1 | pass |
| sky130 | leak | fast_hot | - | static_na | 355.22 | 355.22 | 0.00 | fired 0/0 | pass, with row static_current missed in both runs |
| sky130 | modes | slow_cold | ve=0.9 | late_quench_ps | 216.42 | 218.69 | -1.04 | stuck 0/0 | pass |
| sky130 | modes | slow_cold | ve=0.9 | reset_ns | 0.8969 | 0.8975 | -0.07 | stuck 0/0 | pass |

Checksum of the inputs (SHA-256): eb60952c4cf57eb33286a30774b652ea12f52d715a2bc7925a8cf8e6dcf5276f

<!-- end of steps sky130 -->

### SG13G2

<!-- steps sg13g2: made by tclsh sizing/steps.tcl sg13g2 --write -->

Made by `tclsh sizing/steps.tcl sky130 sg13g2 --write` on 2026-12-24 in 7 min, generated by sizing/steps.tcl from runs of signoff sim on the schematic:

| Kit | Bench | Corner | At | Figure | Committed | Reference | Difference, % | Firing, committed/reference | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2 | quench | slow_cold | ve=0.9 | quench_ps | 178.32 | 178.32 | 0.00 | fired 1/1 | pass |
| sg13g2 | quench | slow_cold | ve=0.9 spad_series=2000 | quench_ps | 243.38 | 243.38 | 0.00 | fired 1/1 | pass |
| sg13g2 | quench | slow_cold | ve=0.9 spad_series=2000 | detect_ps | 679.49 | 679.49 | 0.00 | fired 1/1 | pass |
| sg13g2 | recharge | slow_cold | ve=0.9 | recharge_ps | 235 | 234.9 | 0.04 | fired 1/1 | pass |
| sg13g2 | recharge | slow_cold | ve=1.0 | recharge_ps | 234.9 | 234.9 | 0.00 | fired 1/1 | pass |
| sg13g2 | recharge | slow_cold | ve=0.9 spad_series=2000 | recharge_ps | 235 | 234.9 | 0.04 | fired 1/1 | pass |
| sg13g2 | deadtime | slow_hot | ve=1.0 | dead_min_ns | 7.2412 | 7.2402 | 0.01 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass, with row dead_time_5ns missed in both runs |
| sg13g2 | deadtime | slow_hot | ve=1.0 | dead_30_second_ns | 26.807 | 26.806 | 0.00 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass, with row dead_time_5ns missed in both runs |
| sg13g2 | deadtime | fast_hot | ve=0.9 | dead_max_ns | 773.35 | 773.36 | 0.00 | fired_min 1/1, fired_max 1/1, fired_30 1/1 | pass |
| sg13g2 | deadmc | tt | - | dead_ns | 0.02084 | 0.02072 | 0.58 | fired 1/1 | pass |
| sg13g2 | deadmc | tt | - | width_ns | 30.021 | 30.021 | 0.00 | fired 1/1 | pass |
| sg13g2 | energy | fast_hot | ve=0.9 | event_pj | 0.82211 | 0.82147 | 0.08 | fired 1/1, fired_long 1/1 | pass |
| sg13g2 | energy | fast_cold | ve=0.9 | event_long_pj | 2.2045 | 2.2045 | 0.00 | fired 1/1, fired_long 1/1 | pass |
| sg13g2 | energy | fast_cold | ve=1.0 | event_long_pj | 2.2065 | 2.2065 | 0.00 | fired 1/1, fired_long 1/1 | pass |
| sg13g2 | leak | fast_hot | - | static_na | 54.81 | 54.81 | 0.00 | fired 0/0 | pass, with row static_current missed in both runs |
| sg13g2 | modes | slow_cold | ve=0.9 | late_quench_ps | 214.02 | 215.21 | -0.55 | stuck 0/0 | pass |
| sg13g2 | modes | slow_cold | ve=0.9 | reset_ns | 1.0563 | 1.0571 | -0.08 | stuck 0/0 | pass |
| sg13g2 | modes | slow_hot | ve=0.9 | late_quench_ps | 195.02 | 196.49 | -0.75 | stuck 0/0 | pass |

Checksum of the inputs (SHA-256): eb60952c4cf57eb33286a30774b652ea12f52d715a2bc7925a8cf8e6dcf5276f

<!-- end of steps sg13g2 -->
