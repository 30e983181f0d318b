# Hagli review table

One line a finding of the design review of the architecture (R1 to R12, and the finding made while
planning), then the cases of the second review of the plan (S1 to S3). Each names the test or run
that guards it and its latest result. "Later" names the part of the work that will carry the guard;
such a finding stands on `signoff/pending` until then.

## Design review of the architecture

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| R1 loss of reference declared in lock | logic bench: 10,000 locked cycles with no `los`; reference stopped, `los` within 8 cycles | Later (logic, the second issue); pending `logic` |
| R2 window count off by 4 at coincident edges | model case sweeping reference-to-feedback skew over +-1 ns at four alignments | Later (logic and models); pending `logic`, `model` |
| R3 ILFD trimmed at a bias it never runs at | bench `ilfd` and bench `loop` trim with the VCO off and the CML buffer biased (`ain = 0`, inputs at vdd) | bench `ilfd` at tt trims in that state: code 5 (`signoff sim signoff/hagli.toml ilfd --corner tt`); the loop bench trims the same way |
| R4 SAR need not end on the nearest code | `tests/test_measure.py::test_sar_every_target_gives_the_nearest_code` (101 targets); benches `ilfd` and `loop` trim with the logic's algorithm (`measure.sar_nearest`) on counts quantised as the logic counts, and print `trim_code` | 39 tests pass (`make unit`); bench `ilfd` at tt prints trim_code 5, with the target carrying the injection's pull (`benches/sequence.py`) |
| R5 lock and loss of lock blind to an unlocked ILFD | pump's `vlo`/`vhi` comparators (bench `cp`); model case with the ILFD forced out of lock | comparators built: bench `cp` at tt, vlo trips at 0.34 V and vhi at 1.36 V; the model case comes with the models (pending `model`) |
| R6 reference's return restarts mid-way on runt clocks | logic bench: loss in lock, during trim, during search, glitching return | Later (logic); pending `logic` |
| R7 no vctrl room for drift; pump headroom at 1.71 V | bench `pump` at vctrl 0.35, 0.85 and 1.35 V; bench `vco` overlap inside the window | bench `pump` (clean-clone CI run) at the window's three points: worst spur -61.2 dBc (ss_hot, -40 C), worst nominal static phase error 33.7 ps, at vctrl 1.35 V at ss_hot, -40 C, where the up source is short of headroom; bench `vco` overlap at least 1.76 bands inside the window |
| R8 VCO bench measures a VCO the loop lacks | bench `vco` with the CML buffer as its load, vctrl at the window's ends only, rows at three corners | bench `vco` (clean-clone CI run): f_low 4.099 / 3.881 / 4.336 GHz, f_high 4.905 / 4.681 / 5.152 GHz, overlap 1.79 / 1.76 / 1.90 bands at tt / ss_hot / ff_cold: all three rows met at every corner |
| R9 ILFD locking range budgeted at the wrong corner | bench `ilfd` rows at three corners; the relation compared in the datasheet | bench `ilfd` (clean-clone CI run): tt 4.454-4.584 GHz at code 5, ss_hot 4.443-4.504 at code 7, ff_cold 4.363-4.551 at code 1: both rows missed at every corner (docs/attempts/ilfd_lock_range.md); pending |
| R10 bandwidth cannot stay within 2-4 MHz | `bw_mhz` at 4.40, 4.50, 4.60 GHz at three corners with Kvco, Icp and R printed (bench `model`) | Later (models); pending `model`; Kvco and Icp*R printed now by benches `vco`, `pump`, `bias` |
| R11 phase margin fails at the high-bandwidth end | `pm_deg` with C2 read from the netlist (bench `model`); `blocks/lpf.spice` counts the vctrl node's own capacitance in C2 | `blocks/lpf.spice` carries 0.55 pF and counts 0.2 pF for the vctrl node, assumed until measured; pm_deg comes with the models (pending `model`) |
| R12 static phase error budget | bench `pump`: `spe_ps` with 20 mismatch samples at three corners and both temperature ends (row `static_phase_error`) | clean-clone CI run: nominal 15.0 / 10.0 ps (tt), 33.7 / 11.6 (ss_hot), 7.7 / 13.1 (ff_cold) at -40 / 125 C; with 20 samples, up to 60.5 ps at ss_hot, -40 C (limit 60): missed, pending (docs/attempts/static_phase_error.md) |
| P1 band search through an unlocked ILFD looks on target | model case at ss_hot and ff_cold from the band furthest from the answer | Later (logic and models); pending `model`; bench `loop` counts the VCO itself, as the logic does while the code follows the band |

## Second review of the plan

| Case | Shortest run that shows it | Latest result |
|---|---|---|
| S1 temperature drift after lock pushes vctrl out of the window | bench `drift` (row `drift_window`, the project's own): lock at one temperature end after a band search there, then the vctrl for 4.5 GHz at the other end | Wrong for this design: vctrl moves 0.09 V (tt), 0.06 V (ss_hot) and 0.15 to 0.18 V (ff_cold) from -40 to 125 C, with at least 0.118 V to the window's edge (ff_cold); the row is kept (`signoff sim signoff/hagli.toml drift`, tt, ss_hot, ff_cold) |
| S2 {count, q1, q0} is not a Gray sequence | (logic not built) | Holds for the plan, not built yet: every feedback edge toggles q0 or q1, so the count's own change always comes with one of them and no Gray sequence of {count, q1, q0} exists. Rule for the logic (pending `logic`): two counts clocked on opposite fb4 phases, the sampled {q1, q0} choosing the one that is not changing; the logic bench skews the count against the phase bits |
| S3 ILFD trim codes miss the reference's range at the corners | bench `ilfd` (row `ilfd_trim_reach`, the project's own): the same trim with the reference at 146.7 and 153.3 MHz | Holds at ss_hot: with a 153.3 MHz reference the trim's target lies beyond the top code, which runs at 1500.0 MHz there (`trim_reach_fails` = 1); at ff_cold a 146.7 MHz reference is reached at code 0, at tt codes 3 and 6 serve 146.7 and 153.3 MHz. Still open and listed (`hagli:spec:ilfd_trim_reach`): the bank's step widens (about 2.2%) with the ILFD's own issue. Run: the clean-clone CI run of this issue, bench `ilfd` at three corners |

## Review of the first transistor loop

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| L1 device bypass invents a DC current | no bench sets `bypass`; bench `loop` rerun without it, its figures and plot remade; a loosened solver setting carries a recorded check run at the defaults | RESULT_L1 |
| L2 ILFD locks over +-1.45% (tt), +-0.68% (ss_hot) | rows `ilfd_lock_low`, `ilfd_lock_high` at three corners (bench `ilfd`); the datasheet's comparison with the locking-range relation | RESULT_L2 |
| L3 the loop cannot start from a phase error | bench `loop` starts from the phase error that the closure allows (at least 0.5 ns), never phase-aligned | RESULT_L3 |
| L4 the whole transistor loop takes 33-37 minutes a corner in CI | each bench's time printed by `.ci/run`; the two-run form where a corner would take over 30 minutes | RESULT_L4 |
| L5 static phase error 60.5 ps at ss_hot, -40 C | row `static_phase_error` (bench `pump`, 20 samples, three corners, -40 and 125 C) | RESULT_L5 |
| L6 benches drive or load their block with what the loop lacks | bench `ilfd` drives the CML buffer with the VCO's swing through the tank's impedance; bench `vco` loads the CML buffer with the ILFD's injection devices | RESULT_L6 |
| L7 the trim aims 3 counts above 10 x fref | bench `ilfd` and the logic trim on 10 x fref exactly (`benches/sequence.py`, `rtl/`) | RESULT_L7 |
| L8 36 mV of 9 GHz on vctrl from the varactors | bench `loop`'s vctrl waveform | RESULT_L8 |

## Review of the revised plan

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| V1 injection pulls the locked range below the trim-state frequency | bench `ilfd` prints the trim-state frequency, the injected free-running frequency and the range's centre at three corners | RESULT_V1 |
| V2 releasing div5 alone cannot bound the closure's error | div2's reset and block `align`; bench `loop` measures the first phase error at each corner and starts from it | RESULT_V2 |
| V3 the plan's loop values give 3.3 MHz | rows `bandwidth`, `phase_margin` at 4.40, 4.50, 4.60 GHz at three corners (bench `model`) | RESULT_V3 |
| V4 a +-7.7% bank has no margin | rows `ilfd_trim_reach` (bench `ilfd`) and `ilfd_code_reach` (the ILFD's own configuration, with its layout) | RESULT_V4 |
| V5 a 12-16 nH tank at 4 mA overstresses devices | benches `vco` and `ilfd` print their peak device voltage at ff_cold | RESULT_V5 |
| V6 CML sized by its pole; power split | bench `cml_buf`; row `power` | RESULT_V6 |
| V7 the two-run form never tests the closure at a corner | bench `loop`'s transistor run starts from the locked codes with the closure's worst phase error; its behavioural ILFD free-runs outside its fitted range | RESULT_V7 |
| V8 equal bits give unequal steps | bench `ilfd` prints each code's trim-state frequency; half the largest step in the budget | RESULT_V8 |
