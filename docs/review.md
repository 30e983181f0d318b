# Hagli review table

One line a finding of the design review of the architecture (R1 to R12, and the finding made while
planning), then the cases of the second review of the plan (S1 to S3). Each names the test or run
that guards it and its latest result. "Later" names the part of the work that will carry the guard;
such a finding stands on `signoff/pending` until then.

## Design review of the architecture

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| R1 loss of reference declared in lock | logic bench: 10,000 locked cycles with no `los`; reference stopped, `los` within 8 cycles | Later (logic, issue 2 of 4); pending `logic` |
| R2 window count off by 4 at coincident edges | model case sweeping reference-to-feedback skew over +-1 ns at four alignments | Later (logic and models); pending `logic`, `model` |
| R3 ILFD trimmed at a bias it never runs at | bench `ilfd` and bench `loop` trim with the VCO off and the CML buffer biased (`ain = 0`, inputs at vdd) | RESULT_R3 |
| R4 SAR need not end on the nearest code | `tests/test_measure.py::test_sar_every_target_gives_the_nearest_code` (101 targets); benches `ilfd` and `loop` trim with the logic's algorithm (`measure.sar_nearest`) on counts quantised as the logic counts, and print `trim_code` | RESULT_R4 |
| R5 lock and loss of lock blind to an unlocked ILFD | pump's `vlo`/`vhi` comparators (bench `cp`); model case with the ILFD forced out of lock | RESULT_R5 |
| R6 reference's return restarts mid-way on runt clocks | logic bench: loss in lock, during trim, during search, glitching return | Later (logic); pending `logic` |
| R7 no vctrl room for drift; pump headroom at 1.71 V | bench `pump` at vctrl 0.35, 0.85 and 1.35 V; bench `vco` overlap inside the window | RESULT_R7 |
| R8 VCO bench measures a VCO the loop lacks | bench `vco` with the CML buffer as its load, vctrl at the window's ends only, rows at three corners | RESULT_R8 |
| R9 ILFD locking range budgeted at the wrong corner | bench `ilfd` rows at three corners; the relation compared in the datasheet | RESULT_R9 |
| R10 bandwidth cannot stay within 2-4 MHz | `bw_mhz` at 4.40, 4.50, 4.60 GHz at three corners with Kvco, Icp and R printed (bench `model`) | Later (models); pending `model`; Kvco and Icp*R printed now by benches `vco`, `pump`, `bias` |
| R11 phase margin fails at the high-bandwidth end | `pm_deg` with C2 read from the netlist (bench `model`); `blocks/lpf.spice` counts the vctrl node's own capacitance in C2 | RESULT_R11 |
| R12 static phase error budget | bench `pump`: `spe_ps` with 20 mismatch samples at three corners and both temperature ends (row `static_phase_error`) | RESULT_R12 |
| P1 band search through an unlocked ILFD looks on target | model case at ss_hot and ff_cold from the band furthest from the answer | Later (logic and models); pending `model`; bench `loop` counts the VCO itself, as the logic does while the code follows the band |

## Second review of the plan

| Case | Shortest run that shows it | Latest result |
|---|---|---|
| S1 temperature drift after lock pushes vctrl out of the window | RESULT_S1_RUN | RESULT_S1 |
| S2 {count, q1, q0} is not a Gray sequence | (logic not built) | RESULT_S2 |
| S3 ILFD trim codes miss the reference's range at the corners | RESULT_S3_RUN | RESULT_S3 |
