# Hagli review table

One line a finding of the design review of the architecture (R1 to R12, and the finding made while
planning), the cases of the second review of the plan (S1 to S3), the review of the first
transistor loop (L1 to L8) and the review of the revised plan (V1 to V8). Each names the test or run
that guards it and its latest result. "Later" names the part of the work that will carry the guard;
such a finding stands on `signoff/pending` until then.

## Design review of the architecture

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| R1 loss of reference declared in lock | logic bench (bench `logic`): `lock_long` (10,000 fb4 cycles in lock with no `los`), `fast_feedback` (the feedback stepped from 3.9 to 5.2 GHz with no `los`), `los_lock` (the reference stopped at four phases), `los_trim`, `los_search`, `glitch_return`, each counting from the reference's last edge and checking 8 | `python3 benches/logic.py` on commit b319cb6: no `los` in 10,000 locked cycles nor with fb4 at 1.156 times clk_logic; `los` 5.62 to 6.82 fb4 cycles after the reference's last edge (4 still samples behind the two-flop synchroniser, counted once it has filled); met |
| R2 window count off by 4 at coincident edges | logic bench: `coincident_0` to `coincident_3`, reference-to-feedback skew over +-1 ns and +-T/2 at the four alignments | no window off by more than 1 at any alignment (bench `logic`, 0 failures) |
| R3 ILFD trimmed at a bias it never runs at | bench `ilfd` and bench `loop` trim with the VCO off and the CML buffer biased; logic bench `dead_ilfd` (no oscillation: `trim_fail`, no lock) | bench `ilfd` trims in that state at three corners; `dead_ilfd` passes |
| R4 SAR need not end on the nearest code | logic bench `untested_neighbour`; the benches trim and search with the logic's algorithm (`measure.sar_nearest`), tested in `tests/test_measure.py` | passes; the search measures the untested neighbour only where it is code or band 0, since every other neighbour was a trial of the search |
| R5 lock and loss of lock blind to an unlocked ILFD | pump's `vlo`/`vhi` comparators (bench `cp`); logic bench `ilfd_unlock` (the ILFD forced out of lock after lock) | `lol` 1.83 windows after the forced unlock, then relock (bench `logic`) |
| R6 reference's return restarts mid-way on runt clocks | logic bench: `los_trim`, `los_search`, `los_close`, `glitch_return` | `signoff sim signoff/hagli.toml logic` on commit 8109752: 0 failures in 22 scenarios; each restarts at the trim after `los` clears (27.3 to 27.4 us after the reference returns) and locks, `los_close` too, where the reference is lost with the feedback dividers held for the closure (`align` frees them after 16 ILFD cycles of a still reference, E13, F5); met |
| R7 no vctrl room for drift; pump headroom at 1.71 V | bench `pump` at vctrl 0.35, 0.85 and 1.35 V; bench `vco` overlap inside the window | clean-clone CI run: worst spur -59.9 dBc (ss_hot, -40 C), worst static phase error 41.3 ps (ss_hot, -40 C, 20 samples, pump bench on a262399); vco overlap at least 1.81 bands inside the window |
| R8 VCO bench measures a VCO the loop lacks | bench `vco` with the CML buffer and the real ILFD as its load, vctrl at the window's ends only, rows at three corners | clean-clone CI run: f_low 4.106 / 3.886 / 4.342 GHz, f_high 4.916 / 4.690 / 5.163 GHz, overlap 1.88 / 1.81 / 1.98 bands at tt / ss_hot / ff_cold: met |
| R9 ILFD locking range budgeted at the wrong corner | bench `ilfd` rows at three corners; the relation compared in the datasheet | clean-clone CI run: 4.4197-4.5965 GHz (tt, code 4), 4.3901-4.5764 (ss_hot, code 6), 4.3823-4.5372 (ff_cold, code 1): `ilfd_lock_low` missed at tt, `ilfd_lock_high` at every corner; pending |
| R10 bandwidth cannot stay within 2-4 MHz | rows `bandwidth` at 4.40, 4.50 and 4.60 GHz at three corners, with Kvco, Icp and R printed (bench `model`) | met in the clean-clone CI run, bench `model`: worst 2.32 / 2.82 / 2.14 MHz at tt / ss_hot / ff_cold (model estimate) |
| R11 phase margin fails at the high-bandwidth end | `pm_deg` with C2 read from the netlist and the vctrl node's capacitance measured (benches `model`, `lpf`) | the node measures 0.55 to 0.64 pF, not the 0.2 pF assumed; worst pm_deg 65.4 / 65.1 / 60.9 deg (clean-clone CI run, model estimate): met |
| R12 static phase error budget | bench `pump`: `spe_ps` with 20 mismatch samples at three corners and both temperature ends (row `static_phase_error`) | `signoff sim signoff/hagli.toml pump --corner tt,ss_hot,ff_cold --samples 20 --at temp=-40,125` on commit a262399: met, worst 41.3 ps (ss_hot, -40 C, sample 1; 32.9 at 125 C), tt 31.5 / 23.6 ps, ff_cold 26.4 / 19.7 ps (-40 / 125 C). The detector's two new devices had moved the mismatch draws, and with the new draws sample 1 gave 216.3 ps in the clean-clone CI run on 64d58ab: its replica loop lost regulation at vctrl 1.35 V; low-threshold PMOS loads in the replica amplifier's NMOS half mend it (attempt 9 in docs/attempts/static_phase_error.md) |
| P1 band search through an unlocked ILFD looks on target | rows `p1_band` (the search after the VCO parked on the band furthest from the answer) and `band_search` (bench `model`, around the real logic) | the code table that the ILFD follows during the search sat one band off (band 8 in place of 9 at tt): mended in `rtl/regs.sv`; both rows met at three corners in the clean-clone CI run |

## Second review of the plan

| Case | Shortest run that shows it | Latest result |
|---|---|---|
| S1 temperature drift after lock pushes vctrl out of the window | bench `drift` (row `drift_window`, the project's own): lock at one temperature end after a band search there, then the vctrl for 4.5 GHz at the other end | Wrong for this design: vctrl moves 0.09 V (tt), 0.06 V (ss_hot) and 0.15 to 0.18 V (ff_cold) from -40 to 125 C, with at least 0.118 V to the window's edge (ff_cold); the row is kept (`signoff sim signoff/hagli.toml drift`, tt, ss_hot, ff_cold) |
| S2 {count, q1, q0} is not a Gray sequence | logic bench `count_skew` (the phase bits skewed by up to 1.5 ns against the count) | two counts on opposite fb4 edges, the falling one copying the rising one; 0 failures (a copy with two independent counts gave 20) |
| S3 ILFD trim codes miss the reference's range at the corners | bench `ilfd` (row `ilfd_trim_reach`): the same trim with the reference at 146.7 and 153.3 MHz | met at three corners after the bank's redesign (trims that fail: 0) |

## Review of the first transistor loop

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| L1 device bypass invents a DC current | no bench sets `bypass`; bench `loop` rerun without it, its figures and plot remade; a loosened solver setting carries a recorded check run at the defaults | No bench sets bypass or loosens reltol: the loop decks run at the kit's defaults with 50 steps a VCO cycle (4.4 ps), so no check run is owed. The whole transistor loop at those settings took 64 minutes for 1.343 us at tt (one thread, beside the CI run; once, outside CI): 77.2 ppm over its last 1 us, 27.7 mW; so the loop bench takes the specification's two runs at every corner (L4). Bench `loop` at tt in the clean-clone CI run on commit 64d58ab: lock_ppm 1.44, power_mw 25.95; plots `docs/plots/lock_tt.png` (that run) and `docs/plots/lock_whole_tt.png` (the whole run) |
| L2 ILFD locks over +-1.45% (tt), +-0.68% (ss_hot) | rows `ilfd_lock_low`, `ilfd_lock_high` at three corners (bench `ilfd`); the datasheet's comparison with the locking-range relation | Redesigned (16 nH coil, injection pair on its own tail with AC-coupled gates, weighted bank, trim capacitance). Bench `ilfd` (clean-clone CI run): 4.4197-4.5965 GHz at tt, 4.3901-4.5764 at ss_hot, 4.3823-4.5372 at ff_cold, about +-2%: `ilfd_lock_low` met at ss_hot and ff_cold, missed at tt; `ilfd_lock_high` missed at every corner; eight attempts (docs/attempts/ilfd_lock_range.md); pending |
| L3 the loop cannot start from a phase error | bench `loop` starts from the phase error that the closure allows (at least 0.5 ns), never phase-aligned | Bench `loop` starts from the closure's worst first error, at least 0.5 ns, with the sign worse for the ILFD, and from the vctrl at which the whole deck's own VCO runs within 0.05% of 4.5 GHz (read from the VCO before a release at 40 ns, after the ILFD has locked); clean-clone CI run on 64d58ab: start +0.5 ns at every corner, the ten transistor cycles count 10 and correct with the right sign (tt +0.500 to +0.202 ns, ss_hot +0.500 to +0.166 ns, ff_cold +0.500 to +0.208 ns), the ILFD divides by three throughout, lock met at every corner (1.44 / 6e-8 / 0.016 ppm) |
| L4 the whole transistor loop takes 33-37 minutes a corner in CI | each bench's time printed by `.ci/run`; the two-run form where a corner would take over 30 minutes | `.ci/run` prints each bench's wall time (run_s); the whole transistor loop took 64 minutes for 1.343 us at tt, so every corner takes the two-run form; the loop bench took 30 to 38 minutes a corner in the clean-clone CI run on 64d58ab, and CI 90 minutes in all beside other runs. The whole transistor lock run was made once at tt outside CI (`make whole-loop`): 77.2 ppm; CI's `lock_typical` stays on the two-run form (pending `whole_loop`) |
| L5 static phase error 60.5 ps at ss_hot, -40 C | row `static_phase_error` (bench `pump`, 20 samples, three corners, -40 and 125 C) | Pump buffer's NMOS half level-shifted, detector's up stages faster, the replica amplifier's NMOS half on low-threshold loads: `signoff sim ... pump --samples 20` on a262399, worst over 20 samples: 41.3 / 32.9 ps at ss_hot (-40 / 125 C), 31.5 / 23.6 ps at tt, 26.4 / 19.7 ps at ff_cold: met |
| L6 benches drive or load their block with what the loop lacks | bench `ilfd` drives the CML buffer with the VCO's swing through the tank's impedance; bench `vco` loads the CML buffer with the ILFD's injection devices | Bench `ilfd` drives the CML buffer through the VCO's own coil with the VCO's measured swing at the corner (0.983 / 0.959 / 1.095 V); bench `vco` loads the buffer with the real `ilfd` block and its coil; vco rows met at every corner (clean-clone CI run) |
| L7 the trim aims 3 counts above 10 x fref | bench `ilfd` and the logic trim on 10 x fref exactly (`benches/sequence.py`, `rtl/`) | The offset is gone: `benches/sequence.py` and `rtl/seq.sv` trim on 10 x fref exactly (count target 256); bench `ilfd` trims codes 4 / 6 / 1 at tt / ss_hot / ff_cold |
| L8 36 mV of 9 GHz on vctrl from the varactors | bench `loop`'s vctrl waveform; the step comparison | Not mended. The vctrl node's capacitance is counted in C2 (0.636 pF at tt, bench `lpf`). The whole deck's VCO runs 0.27% (tt) to 0.43% (ff_cold) faster than bench vco's curve at the same vctrl, and its slope in the loop is 112 to 117.5 MHz/V against the bench's 134 at tt (`make step-compare`, `docs/attempts/model_step.md`), with 80 mV peak to peak at twice the VCO's frequency on vctrl there: the ripple is the first suspect. Bench `loop` corrects its start for the offset; the model's bandwidth takes the bench's Kvco, while the pump's gain at short pulses lies about 12% above its static current, so Icp x Kvco agrees within about 1% at tt; not checked at ss_hot and ff_cold |

## Review of the revised plan

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| V1 injection pulls the locked range below the trim-state frequency | bench `ilfd` prints the trim-state frequency, the injected free-running frequency and the range's centre at three corners | Bench `ilfd`: the trim state switches in the capacitance that injection adds; the range's centre lies +0.42 / +0.40 / -0.09% from 3 x the trim-state frequency at tt / ss_hot / ff_cold (within +-0.5%); off-lock frequencies 1500.3 / 1492.2 / 1485.1 MHz against trim-state 1496.4 / 1488.5 / 1488.0 MHz |
| V2 releasing div5 alone cannot bound the closure's error | div2's reset and block `align`; bench `loop` measures the first phase error at each corner and starts from it | div2's reset works at three corners (bench `div2`, reset_ok = 1); block `align` places the first feedback edge within -0.335 to +0.335 ns of a reference edge at tt, ss_hot and ff_cold (bench `align`); the loop deck itself releases the dividers with an ideal retimer of align's measured error; the detector is held idle with the dividers (pfd's rst_n from align's rst_n): bench `pfd` prints rst_hold_ok = 1 at tt, ss_hot and ff_cold (no up or dn pulse through two reference and feedback edges while held, the first pair after the release of the right sign), reset_ps 224.97 / 297.42 / 178.38 ps against 224.25 / 296.44 / 177.85 before |
| V3 the plan's loop values give 3.3 MHz | rows `bandwidth`, `phase_margin` at 4.40, 4.50, 4.60 GHz at three corners (bench `model`) | R 9.0 kohm set from 155 MHz/V measured at 4.60 GHz (tt), C1 29.5 pF, C2 0.39 pF plus the node's 0.64 pF; bench `model` in the clean-clone CI run (model estimate): worst bw_mhz 2.32 / 2.82 / 2.14 and pm_deg 65.4 / 65.1 / 60.9 deg at tt / ss_hot / ff_cold over 4.40, 4.50, 4.60 GHz: met |
| V4 a +-7.7% bank has no margin | rows `ilfd_trim_reach` (bench `ilfd`) and `ilfd_code_reach` (the ILFD's own configuration, with its layout) | Bank weighted 1 : 2.0 : 4.2; `ilfd_trim_reach` met at every corner (bench `ilfd`, clean-clone CI run); `ilfd_code_reach` comes with the layout (issue 7) |
| V5 a 12-16 nH tank at 4 mA overstresses devices | benches `vco` and `ilfd` print their peak device voltage at ff_cold | Bench `ilfd`: peak device voltage 1.888 / 1.811 / 1.950 V (ILFD), 1.800 / 1.735 / 1.890 V (CML) at tt / ss_hot / ff_cold; bench `vco` found 2.35 to 2.47 V in the VCO's bank switches and 2.0 V on its top varactor slices, mended (off switch gates to ib, varactor taps at 0.91 vdd): 1.800 / 1.710 / 1.890 V, every device at most vdd (clean-clone CI run) |
| V6 CML sized by its pole; power split | bench `cml_buf`; row `power` | CML buffer at 6 mA with 112 ohm loads, sized against the ILFD's range: 0.57 V differential at the gates at tt (bench `cml_buf`), below the 0.7 V that the plan named, since more swing narrowed the range in every test (0.81 V gave +-1.5% against +-2.0%); `power` in the clean-clone CI run |
| V7 the two-run form never tests the closure at a corner | bench `loop`'s transistor run starts from the locked codes with the closure's worst phase error; its behavioural ILFD free-runs outside its fitted range | Bench `loop`: its ten transistor cycles start from the locked codes and vctrl with the closure's worst error and check that the real ILFD divides by three in every period (tr_ilfd_held = 1 at every corner, CI run on 64d58ab); the behavioural ILFD cannot unlock, so the settling run's VCO must stay inside the ILFD's static range after those ten cycles, and the bench prints no lock figure where it does not; at ff_cold the settling run crosses that range by 0.01% in two of the first ten cycles, where the transistor VCO stays 0.2% inside |
| V8 equal bits give unequal steps | bench `ilfd` prints each code's trim-state frequency; half the largest step in the budget | Bits weighted 1 : 2.0 : 4.2: steps of about 2.0 to 2.6% across the bank (bench `ilfd` prints each code's trim-state frequency) |

## The drawn ILFD

| Finding | Guarded by | Result |
|---|---|---|
| D1 the drawn wiring slows the tank | `signoff/ilfd.toml` row `ilfd_code_reach` (ILFD alone, extracted, three corners); bench `ilfd`'s trim in `signoff/hagli.toml` on the extracted ILFD | 140 fF of wiring on each tank end (35 fF of it between tp and tn) took the trim-state frequency 7.7% down at tt. Cf1 and Cf2 cut from 10.45 to 9.33 um: code reach +5.09 / +0.21 / +0.16% at tt / ss_hot / ff_cold (clean-clone CI run on 73a4ee6, extracted layout): met, with a thin margin at the extremes |
| D2 the tank's common mode resonates on 2f0 | bench `ilfd`'s `centre_offset_pct` on the extracted ILFD | The coil model's halves were uncoupled: the common mode resonated at 3.48 GHz on the schematic and 2.98 GHz drawn, and with Cf cut the ILFD no longer locked at three times its trim-state frequency. The halves are now coupled (k = 0.6, a requirement on the coil in the datasheet); figures from the CI run in the README |
| D3 the VCO's coil model has the same uncoupled halves | none yet | Open: `coils/coil_vco.spice` keeps k = 0; the VCO has not been run with coupled halves |
| D4 a layout slip must be caught | `[[fault]]` in `signoff/ilfd.toml`: `tests/faults/ilfd_gate_on_gp.patch` (M4's gate risers on the gp track) | Caught by LVS in the same CI run |

## Review of the corners and the drawn ILFD

Findings E5, E7, E8, E11, E12 and E13 were carried by the issue on the ILFD's series-tuned
injection and the blocks' junctions and ratings; their results are below.

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| E1 the settling run makes the pump, detector, filter and bias behavioural | rows `lock_typical`, `lock_corners` on the settling run with bias, pfd, cp, lpf and align in transistors and a phase-domain oscillator (bench `loop`) | Bench `loop`'s settling run keeps bias, pfd, cp, lpf and align in transistors (on `hagli`, the oscillator and dividers behavioural in the phase domain): lock_ppm 1.98 / 3.41 at tt / ss_hot (clean-clone run on dc2601d), 0.73 at ff_cold (`signoff sim` on 9360f8c): met |
| E2 the ten transistor cycles count edges in a window; ideal closure and reference | rows `lock_count` (`loop.vco_count_err`) and `lock_correction` (`loop.correction_ok`); the transistor run on `hagli` with `align` in transistors and the reference through 50 ohm; a known-answer test of the count on synthetic edges (`tests/`) | vco_count_err 0 and correction_ok 1 at tt and ss_hot (clean-clone run on dc2601d) and ff_cold (0, 1; `signoff sim` on 9360f8c); `tests/test_count.py` reads 1 for /29 and /31: met |
| E3 the ILFD's lock test judges 50 periods | rows `ilfd_lock_low`, `ilfd_lock_high`; the lock test of 200 output periods, no slip, 10 ppm (`measure`), with known-answer tests on a slipping waveform (`tests/test_measure.py`) | Bench `ilfd` with `measure.injection_locked` (at least 200 output periods after 40 ns of settling, the phase within 0.1 of an output period of its mean, within 10 ppm; known-answer tests on locked, slipping, 20 ppm off, short and garbled inputs in `tests/test_measure.py`), each edge from the slips' rates of two short runs and then whole runs 0.05% apart: 4.3975-4.6169 / 4.3853-4.5954 / 4.4302-4.6353 GHz at tt / ss_hot / ff_cold in the clean-clone run on dc2601d (0.01 to 0.04% from the 50-period test's figures), missed at ff_cold (low) and ss_hot (high); the series-tuned ILFD (E11) meets both at three corners with the same test |
| E4 the behavioural VCO runs 0.167% below its fit | bench `loop` prints the behavioural oscillator's free-running error against its fit and fails beyond 0.02% | settle_vco_err_pct 0.0002% at tt and ss_hot (clean-clone run on dc2601d), 0.0001% at ff_cold: met |
| E5 junction areas and wire loads missing in pfd, cp, bias, ilfd_buf, drv | rows `static_phase_error`, `ref_spur`, `jitter` rerun | Junction areas (the kit generators' 0.29 um contacted strip each side of a finger) on every device of pfd, cp, bias, ilfd_buf and drv, wire loads on ref, fb and the reset net of pfd and on up, upb, dn and dnb of cp (commit 65cc202). The detector's reset pulse grew from 225 to 280 ps at tt, and the worst static phase error reached 59.1 ps at ss_hot, -40 C (60 allowed); the dn stage's final PMOS from 10 to 12 um brought it to 52.9 ps (`signoff sim pump` with 20 samples at three corners on 3d30c94, schematic). The rows' figures at three corners: the clean-clone CI run in the README |
| E6 the model's ILFD pull and other parameters nominal | rows `band_search`, `p1_band`; bench `model` fits every parameter that a row depends on at the corner (`docs/model_params.md` lists what stays nominal) | Bench `model` fits at the corner the ILFD's trim-state and injected frequencies of every code, the detector's, the chain's and div4's delays, the pump's current, leakage, hold voltage and hold resistance, the window comparators' trip points, the VCO's gain through the filter, the varactors' memory and the ILFD's range and lag; `docs/model_params.md` lists what stays nominal and why. `band_search` and `p1_band` met at three corners in the clean-clone run on dc2601d |
| E7 benches drive and load with typed-in values | the rows of benches `ilfd`, `ilfd_alone`, `cml_buf` | Bench `ilfd` drives the CML buffer through the VCO's tank at the swing and tank resistance of the VCO measured in the same run (band search at the hold voltage), bench `ilfd_alone` is driven by the real bias, CML buffer and ilfd_buf, bench `cml_buf` is loaded by the real `ilfd` (its extracted layout, a cell of the bench): 0.600 V at the injection gates at 4.6 GHz at tt (commit 38cefef). Rows met: the clean-clone CI run in the README |
| E8 the spur takes band 8's Kvco at every corner | row `ref_spur` | Bench `pump` takes the Kvco of the band that holds 4.5 GHz at the corner, found as bench `vco` finds it (`vco.band_45`): bands 8, 13 and 3 at tt, ss_hot and ff_cold; the spur reads 1.2 to 1.4 dB higher at ss_hot and 0.8 dB lower at ff_cold than with band 8 (`signoff sim pump` on 3cb3a18). Met: the CI run in the README |
| E9 CI at 7171 s of its 7200 s | `.ci/run` prints each bench's wall and CPU time and stays within 75 minutes | The clean-clone run on cb1d2d5 took 4104 s (68 minutes) and 8.5 CPU-hours of bench time: bench loop 61 to 64 minutes a corner beside the others (30 alone at tt; align's lost-reference count and the new ILFD added about 7%), model 19 to 22, ilfd 10 to 22, vco 1.5 to 2, a pump sample 20 to 70 s. Its verdict was SIGNOFF FAIL on `device_v_pump` at ff_cold, a row then missing from `signoff/pending` and listed since; the earlier run on ea7fe4c took 3621 s. The aim of 30 minutes is not met |
| E10 the model's step responses miss the transistors' | rows `model_phase_step`, `model_freq_step` at three corners (bench `loop`) | Bench `loop` at three corners: the model fitted there (the deck's own VCO and slope, the memory, the ILFD's range and lag) against the 0.8 us phase and frequency steps on transistors: phase step 11.23 / 19.18 / 29.22% at tt / ss_hot / ff_cold, frequency step not settled within 1% in the record at tt and ss_hot and 35.46% at ff_cold (clean-clone run on ea7fe4c): met at tt and ss_hot for the phase step, otherwise missed: pending (docs/attempts/model_step.md, attempt 6) |
| E11 the drawn ILFD misses at ff_cold and ss_hot | rows `ilfd_lock_low`, `ilfd_lock_high`, `ilfd_code_reach` | The series-tuned coupling (1.8 pF and the off-block 1.4 nH `coil_tx`), the core at 1.6 mA with a 3 kohm de-Q, bits of 1 : 1.88 : 3.76, the trim state at 1.2% of f, the layout redrawn as mirrored halves: bench `ilfd` on the extracted layout locks 4.3478-4.6476 / 4.3648-4.6171 / 4.3727-4.6932 GHz at tt / ss_hot / ff_cold (`signoff sim` on 38cefef and 23bbb4c), met; `ilfd_code_reach` 4.96 / 0.79 / 0.95%, met. Ninth attempt in docs/attempts/ilfd_lock_range.md; the CI run's figures in the README |
| E12 the CML input at 2.01 and 2.08 V at the crossings; the VCO's coil halves uncoupled | a project row on every bench's peak device voltage (`device_v_*`, `junction_v_*`); `make crossings` rerun | The VCO's coil halves coupled (k = 0.6, 1.2 nH and Q kept); the CML input pair AC-coupled to 0.8 vdd and widened to 40 um: its V_GS at the VCO's largest swing 2.35 to 1.72 V at ss_rc_low and 2.24 to 1.60 V at ff_hot_1v71 (scratch runs), and at the crossings every device of vco and cml_buf within 1.90 V (`crossings.py vco cml_buf` on 6da0718); the other blocks on d60a25f, on schematics: the ILFD's schematic misses its trim reach at ff_hot_1v71 and ss_rc_low, div2, div4, div5, align and pfd exceed 1.98 V (pending `crossings`) |
| E13 a reference lost during the closure sets no `los` | logic-bench scenario `los_close`; bench `align`'s `lost_cycles_low`, `lost_cycles_high` and `lost_ok` | While it holds the feedback dividers, `align` counts ILFD cycles from the reference's last edge and frees them after 16, so that fb4 runs and the detector sets `los`; the logic lets them run while `los` is set. `signoff sim signoff/hagli.toml logic` on commit 8109752: `los_close` passes, the reference lost as the hold begins, half-way and as the request rises, `los` 261.0 to 261.3 ILFD cycles after its last edge (at most 336), cleared 27.4 us after its return, then the trim and lock. `signoff sim signoff/hagli.toml align` at tt / ss_hot / ff_cold on commit 6147d24 (schematic): the dividers freed 17.7 / 18.1 / 17.4 ILFD cycles after the last edge, stopped low or high, `lost_ok` 1; the closure's first error as before (worst 0.3349 / 0.3341 / 0.3350 ns); met |
| E14 `benches/` one room of 53 files | none (style is not checked) | `benches/` is one folder a bench with `benches/lib/` the shared helpers, `plots/` one script a plot (commit f550702): the eleven short block benches at tt printed the same figures before and after the move |

## Reading of the revised plan

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| F1 the ILFD's budget cannot close | rows `ilfd_lock_low`, `ilfd_lock_high` | Met at three corners (E11) because the trimmed code lands within 0.3% of 1.5 GHz at each; the width, +-2.81 to 3.54%, stays under the budget's +-3.7%, and the trim-state centring is +0.23 / -0.27 / +0.68% (+-0.3% aimed): a trim half a step away would miss, as the ninth attempt records |
| F2 the CI time did not add up | `.ci/run`'s printed times; one transistor run a corner serves `lock_count`, `lock_correction` and `model_phase_step`, the frequency step a second beside it | One 0.8 us transistor run a corner gives `lock_count`, `lock_correction`, power and `model_phase_step`; the frequency step runs beside it. CI as under E9 (4104 s on cb1d2d5) |
| F3 the VCO's memory in the loop gain | rows `bandwidth`, `phase_margin` with the memory fitted at each corner (bench `model`) | Bench `model` fits the memory at each corner from a 50 mV step of the VCO deck (`vco.memory`: 0.94 at once and about 70 to 90 ns, alike at tt and ss_hot) and the budget takes it, with the VCO's gain through the filter and the ILFD's lag, into the loop gain: bandwidth 2.49 / 3.30 / 2.30 MHz, phase margin 62.0 / 58.5 / 62.0 deg at tt / ss_hot / ff_cold (model estimate, clean-clone run on dc2601d), met after the filter's retune (R 11.25 kohm, C1 36.8 pF, C2 0.30 pF; with 9.0 kohm and 29.5 pF the bandwidth read 1.95 MHz at ff_cold) |
| F4 the device-voltage rule fails by construction | rows `device_v_BENCH` (abs(V_GS), abs(V_GD), abs(V_DS) at most 1.98 V) and `junction_v_BENCH` (a junction's reverse bias within the kit's 5.0 V) on the peak that every transistor bench but loop and model prints (`benches/lib/device_voltage.py`) | Met after mends in bias (its start-up kicks, 134 and 77 fF), pfd at tt and ss_hot (the reset device at vdd, 9 fF at the dynamic nodes), the VCO (the top varactor tap at 0.89 vdd) and the CML buffer. Still over 1.98 V and pending: pfd at ff_cold (2.038 V), div2, div4, div5 and align (2.03 to 2.31 V, clock feedthrough at the TSPC and flip-flop nodes in operation). Loop and model print none. Figures: the CI run in the README |
| F5 a lost reference during the closure can neither set nor clear `los` | a logic-bench scenario, lost during the closure hold and then returned | Scenario `los_close` of the logic bench, with `align` freeing the held dividers after 16 ILFD cycles of a still reference: `los` set, the dividers running while it is set, cleared after the return, restart at the trim and lock, 0 failures (`signoff sim signoff/hagli.toml logic` on commit 8109752, as under E13); met |

## The G and H findings on bench loop

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| G5 and H4 a loop still ringing passes `lock_ppm`; the window's place | row `lock_settled` (`loop.lock_phase_pp_ps`): the settling run's phase error at the detector, one value a reference cycle, peak to peak from 1.0 to 2.0 us after the release; `tests/test_loop.py` (a ringing error fails, a record short of the window raises) | 8.09 ps at tt (`signoff sim` on 4eddcb9): +4.5 to +12.5 ps, the error settling onto the pump's static error (+12.9 ps at 2.3 us); 5.90 ps at ss_hot (+18.5 to +24.4 ps; the ss_hot run on 4eddcb9); 8.09 / 5.90 / 2.65 ps at tt / ss_hot / ff_cold in the clean-clone CI run on e5bd031, and 8.28 / 6.10 / 2.48 ps in the one on a0941fc, whose settling run loads vctrl with the varactors' own capacitance (G7); met |
| G6 and H5 a pump 10 times weak passed the correction | row `lock_correction` (`loop.correction_ok`): the shrink over ten cycles and the change of vctrl's mean from the period before the release to the first after it, each within 30% of the model's run from the deck's measured start; `tests/test_loop.py` (a pump 10 times weak, 3 times strong, a frequency offset alone and vctrl the wrong way fail) | At tt the transistors' error shrinks 353.4 ps in ten cycles against the model's 382.5 (0.92) and vctrl's mean steps 127.2 mV against 152.0 (0.84): 1 (`signoff sim` on 4eddcb9); at ss_hot, feedback 0.5 ns early, 0.86 and 0.79: 1 (signoff sim on f75bf18, whose first cycle starts at the first pump pulse); in the clean-clone CI runs on e5bd031 and a0941fc the shrink is 0.92 / 0.86 / 0.93 and vctrl's step 0.85 / 0.79 / 0.79 of the model's at tt / ss_hot / ff_cold: 1 at each; met |
| G7 the settling run's oscillator read vctrl through a source | rows `lock_corners`, `lock_settled`; `settle_osc_vs_curve_pct` printed as the check of the behavioural code it is | The behavioural VCO loads vctrl with the varactors' own capacitance measured at the corner, the pump's output moved off vctrl since the settling deck's pump is on transistors (0.388 / 0.410 / 0.372 pF at tt / ss_hot / ff_cold, against 0.615 / 0.632 / 0.605 pF for the node with the idle pump, which the model takes), and its ILFD carries the lag fitted to the locked range (3.14 ns at tt); its curve is the whole deck's frequency at the start and the slope between the two starts (121.8 MHz/V at tt); `settle_osc_vs_curve_pct` 0.0002 / 0.0001 / 0.0001%. lock_ppm 3.51 / 3.43 / 0.89 in the clean-clone CI run on a0941fc (3.30 / 3.36 / 1.01 on e5bd031 with the node's capacitance); met |
| G8 and H3 the step comparison depended on the record, and the model started at rest | rows `model_phase_step`, `model_freq_step`; `tests/test_loop.py` (the tail's fit on a truncated exponential with and without ringing, the extrapolation, a tail that does not decay) | The model runs from each step's measured first error and frequency offset; final values from an exponential fitted to the record's last half; settling past the record extrapolated and labelled, the model's 3 us figure beside. At tt 16.09% and 18.16% (4eddcb9), met; at ss_hot 21.86% and 21.44%, missed, on vctrl's first swing (pending); in the clean-clone CI runs on e5bd031 and a0941fc 16.09 / 21.86 / 57.13% and 18.16 / 21.44 / 8.53% at tt / ss_hot / ff_cold, at ff_cold vctrl's tail creeping with a fitted 643 ns and settling, extrapolated, at 1221 ns against the model's 523 ns; attempt 7 in `docs/attempts/model_step.md` |
| G9 every comparison error became "no figure"; the frequency step did not gate `lock_ppm` | the bench's own failure: only `compare.Unsettled` (a tail that does not decay) leaves a step's figure out, any other error fails the bench; the frequency step's count and ILFD division gate lock_ppm | Both steps have figures at tt and ss_hot; the pending rows name their corners and case |
| G11 the reference typed in (bench loop's part) | the loop's decks take `fref` as a `.param` that the bench sets from `sequence.FREF`; the behavioural dividers' clock is `10*fref`; `model/compare.py` takes its period from `sequence.FREF` and writes `ref_mhz` into the model's parameters; the first run's length follows from the period; `write_traces` is called with the period | tt run on 4eddcb9 |

## The G and H findings on the ILFD, the closure, the jitter and the reference

Findings G1, G2 and H1 (the device-voltage rule over the runs in operation, and its sustained
form) belong to the dividers' device-voltage work; rows `device_vs_*` stand on `signoff/pending`
as not built until then.

| Finding | Guard (test or run) | Latest result |
|---|---|---|
| G3 the ILFD rows test one code only | row `ilfd_trim_pairs` (`ilfd.trim_pair_failures`): each code that the trim picks over 146.7-153.3 MHz, from the trim-state frequencies of the same run and the logic's own search on both outcomes of every count, tested by the 200-period lock test at 30 times its lowest reference less 2.22% and its highest plus 2.22%, on the extracted layout | Missed at every corner: 4 of 6 pairs fail at tt, 4 of 6 at ss_hot, 1 of 8 at ff_cold (`signoff sim signoff/hagli.toml ilfd` on ba86424), each the pair that faces the neighbouring code, 3.35 to 3.87% from three times its code's trim-state frequency, at beats of 31 to 136 MHz. The row needs about +-3.9% at every corner; the range stands at -3.1 to -3.3% and +2.5 to +4.1%. Listed with each pair in `signoff/pending`; the arithmetic and attempt 10 in `docs/attempts/ilfd_lock_range.md` |
| G4 no slow Adler drift among the lock test's known answers | `tests/test_ilfd_lock.py`: Adler trajectories 1e-3 of the range outside an edge (must fail) and inside it (must pass once settled) | Both pass as required: outside, the test fails in every window, at least 29 ppm where the phase lingers |
| H2 the trim pairs tested static points only; the closure's swing | rows `ilfd_trim_pairs` (pairs across 2.22%) and `closure_swing` (`model.closure_swing_pct`: the largest deviation of one VCO cycle from 30 x fref after align's release in the model's runs from power-up at 146.7, 150 and 153.3 MHz) | `closure_swing` met: 0.81 / 1.27 / 0.78% at tt / ss_hot / ff_cold (`signoff sim signoff/hagli.toml model` on de70482, model estimate), the smallest margin to the model ILFD's range 1.63% (ss_hot, 150 MHz); the pairs at 2.22% as under G3. Code 7's low edge at ss_hot, which the review had not measured, fails at 4.4615 GHz (-3.72%) |
| G10 jitter rose with the detector's junctions, cause unnamed | bench `model` prints each source's integrated jitter; runs on 9360f8c, ea615bd and de70482 at three corners (datasheet, "Jitter by source") | The pump's term makes 98 to 100% of the rise (0.373 to 0.465 ps at tt), through the detector's longer reset (225 to 308 ps at tt) and the pump's noise peak moving down towards the bandwidth; the junction areas made 70 to 82% of the rise, the reset device's move and 9 fF (577444c) the rest |
| G11 the reference typed in beyond one source | `tests/test_reference.py` fails on a typed-in reference frequency, period or multiple outside `benches/lib/sequence.py`, with known answers for its own matcher; every deck takes `fref` from its script (`spice.deck`), the model's parameters take `ref_mhz` from `sequence.FREF` | Benches align, pfd and pump at tt gave the same figures before and after the change (0fb9fec against 7305092); the test passes on the merged tree with bench loop's decks converted |
| I32 which bandwidth the row means; two crossing misses unsaid | datasheet and README: the open loop's unity-gain frequency; datasheet and `signoff/pending`: the ILFD misses 4.40 GHz at ff, 1.89 V, 125 C; vco_overlap missed at ss_cold | Documents only, no run made |
