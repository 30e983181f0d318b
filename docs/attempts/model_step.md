# Attempts: the model against the whole transistor loop (rows model_phase_step, model_freq_step)

The rows ask for at most 20% as the largest error of the model's peak, peak time and settling
time against the whole transistor loop's, for a phase step (`loop.phase_step_err_pct`) and a
frequency step (`loop.freq_step_err_pct`). Bench `loop` runs ten reference cycles on transistors,
too short for a settling time, so these runs are made once and outside CI, at tt only, by
`make step-compare` (`benches/step_compare.py`, plot `benches/plot_step.py`).

## Method

- Environment: signoff's own tt header (from `signoff sim signoff/hagli.toml div4 --corner tt`)
  and every cell of bench `loop` in one netlist, with the variables that signoff sets, as
  `benches/crossings.py` builds them. The deck is `benches/loop.sp` at the kit's solver defaults
  with bench loop's maximum step of 4.4 ps, one thread a run, no device bypass.
- Start: bench loop's own functions (`benches/loop.py`, imported): the ILFD trim (code 4, its
  trim-state frequency 1496.39 MHz), the band search (band 8), the band's tuning curve, then
  `transistor_start`, which corrects vctrl until the whole deck's VCO runs within 0.05% of
  4.5 GHz before the release at 40 ns: 0.9680 V gave 4.51122 GHz, 0.8841 V gave 4.50101 GHz.
- Phase step: `transistor_run` from vctrl 0.8841 V with the reference 0.5 ns before the
  feedback's first edge (feedback late, bench loop's sign at tt since 3 x 1496.39 MHz lies below
  4.5 GHz), 150 reference cycles.
- Frequency step: a start 50 mV higher, 0.9341 V (the VCO at 4.50704 GHz, 0.156% fast), no
  phase error, 150 reference cycles.
- Model: `model/sim.py --case closed` (through `model/compare.py`) from the same band, code and
  phase error, at the vctrl where the model's VCO runs the transistor start's frequency, for the
  same length. Its parameters: `model/params_default.txt` (nominal, not a tt fit) with the loop's
  parameters fitted at tt from the block benches in the same run: the band's tuning curve (bench
  loop's three-point fit: 4484.14 MHz at 0.85 V, 136.6 MHz/V at 4.5 GHz, -6.6 MHz/V^2), the
  ILFD's trim-state frequency, the pump at the start's vctrl (392.1 uA, -0.13% up/down), the
  filter (9.03 kOhm, 29.43 pF, C2 0.387 pF and 0.581 pF of vctrl node) and the detector's reset
  pulse (224 ps). Attempt 3 takes bench `model`'s own tt fit instead (its run folder's
  `params.txt`, from `signoff sim signoff/hagli.toml model --corner tt --out
  build/signoff/model_tt`, 17 minutes on two workers), which differs in the whole VCO fit
  (4485.84 MHz, 137.6 MHz/V, -2.7 MHz/V^2), the ILFD's measured range and the chain's delays.
- Figures: `model/compare.py`'s `response_figures` and `response_error_pct` on vctrl and on the
  phase error at the detector (the error held from one feedback edge to the next), each given as
  its exact mean over the reference period centred on each 0.1 ns, both sources alike (the model
  written every 20 ps). Settled: within 5% of the peak deviation from the final value, the mean of
  the last tenth. A step's figure is the largest error over both traces.

## Runs

`python3 benches/step_compare.py transistors` at tt (commit ac25c8b; the later commits change
only the model's side): the phase step took 3303 s and the frequency step 3377 s of ngspice's
elapsed time for 1.045 us each, run at once beside other helpers' runs; the three 54 ns start
runs 120 to 192 s each. Then `python3 benches/step_compare.py model N ...` for each attempt below, a few seconds
each, and `step_compare.py pump_gain` (four runs of bench pump's deck at vctrl 0.884 V, fb
offset by +-0.1 and +-0.5 ns). Folders: `build/step_compare/tt`, `build/step_compare/model_N`.

## Figures at tt (attempt 1)

| Step | Trace | Figure | Transistors | Model | Error |
|---|---|---|---|---|---|
| phase | phase error | peak | +499.6 ps | +498.3 ps | 0.3% |
| phase | phase error | peak time | 3.3 ns | 3.3 ns | 0% |
| phase | phase error | settling time | 494.7 ns | 522.7 ns | 5.7% |
| phase | vctrl | peak | +221.4 mV | +226.5 mV | 2.3% |
| phase | vctrl | peak time | 22.7 ns | 20.0 ns | 11.8% |
| phase | vctrl | settling time | 349.7 ns | 191.7 ns | **45.2%** |
| frequency | phase error | peak | -75.7 ps | -75.8 ps | 0.1% |
| frequency | phase error | peak time | 116.3 ns | 123.3 ns | 6.0% |
| frequency | phase error | settling time | 687.3 ns | 699.0 ns | 1.7% |
| frequency | vctrl | peak | +55.1 mV | +50.0 mV | **10.5%** |
| frequency | vctrl | peak time | 3.3 ns | 3.3 ns | 0% |
| frequency | vctrl | settling time | 458.3 ns | 506.7 ns | 10.5% |

`phase_step_err_pct` = 45.2 (5.7 on the phase error alone), `freq_step_err_pct` = 10.5 (6.0 on
the phase error alone). Plot: `docs/plots/model_vs_transistor_tt.png`.

## Attempts

Largest error of the step (that of the phase error alone in brackets).

| # | What was tried | Phase step | Frequency step | Run | Enough? |
|---|---|---|---|---|---|
| 1 | the loop's parameters fitted at tt (above) | 45.2% (5.7%) | 10.5% (6.0%) | `model 1` | frequency step met at tt; the phase step misses by vctrl's settling time alone |
| 2 | the VCO's curve from the whole deck's three start runs (0.8846 V 4.50101 GHz, 0.9346 V 4.50704, 0.9685 V 4.51122): 117 MHz/V, +32.9 MHz/V^2, 4496.93 MHz at 0.85 V, 11% below the vco bench's slope | 40.6% (11.7%) | 19.9% (14.9%) | `model 2 deck_vco` | no: the phase error now settles late (553 ns) and peaks late in the frequency step (133.7 ns) |
| 3 | bench model's own tt fit (`params.txt` of its run folder) | 46.4% (4.4%) | 10.9% (4.6%) | `model 3 base=...` | the same as 1: the loop's fit was not the cause |
| 4 | 2, and the pump's charge gain at +-0.5 ns from bench pump's deck: 402.4 uA where the static current is 392.1 | 42.1% (9.8%) | 17.6% (12.9%) | `model 4 deck_vco pump_gain=500` | no |
| 5 | 2, and the pump's charge gain at +-0.1 ns: 441.3 uA (the switches' edges add charge to short pulses) | 47.0% (3.3%) | 10.8% (5.4%) | `model 5 deck_vco pump_gain=100` | the best phase error, with the deck's Kvco and the pump's gain both measured; vctrl's settling time unchanged |

The deck's Kvco is confirmed inside the loop: the VCO's frequency over each reference period
(from the feedback's period) against vctrl's mean over it gives 117.5 MHz/V over the phase step's
150 cycles and 112 MHz/V over its last 120, so the vco bench's 134 MHz/V is about 12% high in
the whole deck. Attempt 1 matched the phase error with it only because the pump's gain at small
errors is about 12% above its static current; attempt 5 takes both from their benches.

## Why the phase step misses

The phase error follows the transistors within 6% in both steps: the model has the loop's
bandwidth and damping (attempt 1 through two errors of about 12% that cancel, attempt 5 with the
deck's Kvco and the pump's gain both measured). The miss is vctrl's settling time
in the phase step, a figure on a knife edge: the transistors' vctrl undershoots its final value
by 5.11% of its peak, just outside the 5% band, so it counts as settled only at 350 ns, while the
model's undershoot is 3.35% and settles at 192 ns. With a 2% or a 10% band the same traces give
11.8% (504 against 511 ns, 172 against 166 ns). The frequency step shows the same deeper
undershoot on transistors (19.1% of the peak against 14.6%).

No fit moves vctrl's undershoot: 3.3 to 3.8% of the peak in the five attempts against 5.1% on
transistors (14.6 to 15.8% against 19.1% in the frequency step).
- Kvco and the pump's gain (attempts 2, 4, 5) set the phase error's decay and overshoot, which
  agree within 3.3% and 5.4% in attempt 5, and move the undershoot by 0.5% of the peak at most.
- The filter and the chain's delays (attempt 3, bench model's fit) change nothing visible.
- The detector's dead zone and delay: the reset pulse (224 ps) removes any dead zone, and a
  feedback path's delay under 1 ns costs under 1 degree at the loop's 2.5 MHz.
- Not in the model: the deck's slope changing along the step (112 MHz/V over the last 120
  cycles near 0.87 V, 117.5 MHz/V over the whole step up to 1.1 V), the
  pump's offset (-0.78 uA at +-0.1 ns, -1.31 uA at +-0.5 ns: its gain and offset change with
  the pulse width) and the tank's ripple at twice the VCO frequency on vctrl (80 mV peak to
  peak), which shifts vctrl's mean against the VCO's mean frequency. These are the next
  suspects, and none is a parameter of the present model.

The rows stay pending: they run at tt only, outside CI. Running them in CI at three corners
takes two 1.05 us whole-deck runs a corner (55 to 57 minutes each at one thread beside one other
run, plus about 10 minutes of start and block fits), beyond the 30 minutes a corner that CI
allows.

## Attempt 6: in CI at three corners, bench loop

What changed: the two steps run in bench `loop` at every corner on the top-level `hagli`, 1 us
each and at once, from the starts that bench finds (the phase step from the closure's 0.5 ns, the
frequency step from vctrl 50 mV above the lock point). The model is fitted in the same bench: the
band's curve moved to the deck's own VCO and its slope between the two starts (119.5 MHz/V at tt
against bench vco's 136), the varactors' memory from a 50 mV step of the VCO deck (`vco.memory`),
the ILFD's range measured beside the steps and its lag from it (4.8 ns at tt), the pump and the
filter with the vctrl node. The comparison (`model/compare.py`) takes vctrl and the phase error,
settling to 2% of the step's size or 1% where an extremum lies within half a point of 2%, and a
response that starts at its largest deviation peaks in its overshoot. The filter was retuned before
this run (R 11.25 kohm, C1 36.8 pF, C2 0.30 pF).

| Corner | Phase step: largest error | of which | Frequency step |
|---|---|---|---|
| tt | 12.1% | vctrl's (settling) | not settled within 1% in the 1 us record |
| ss_hot | 16.1% | the phase error's | not settled |
| ff_cold | 32.4% | vctrl's | 35.5% (vctrl's; the phase error's 6.3%) |

Runs: the clean-clone CI run on dc2601d at tt and ss_hot; `signoff sim signoff/hagli.toml loop
--corner ff_cold` on 9360f8c at ff_cold. The phase step is met at tt and ss_hot and missed at
ff_cold, on vctrl's response (its phase error within 13.4%). At tt and ss_hot the frequency step
gives no figure: after it the transistors' phase error peaks at -58 to -64 ps near 90 ns and then
creeps back through the filter's zero (R C1 = 414 ns), so the last tenth of 1 us is not yet flat and
the response has not settled within the band there; at ff_cold it reads 35.5%, again on vctrl (the
phase error within 6.3%). A record long enough (about 2 us) costs some 30 CPU-minutes a corner more
than CI's 75 minutes allow beside the other benches. Both rows stay pending with this analysis and
their best figures; the next suspect is vctrl's own response, where the model and the transistors
part most.

Since attempt 6 (not a new attempt: no change aimed at these rows): bench loop's steps were cut
to 0.8 us and run on klu from the deck's sparse operating point to bring CI within 75 minutes.
The clean-clone CI run on ea7fe4c reads the phase step at 11.23 / 19.18 / 29.22% (tt vctrl's,
ss_hot the phase error's with vctrl's 9.94, ff_cold vctrl's with the phase error's 13.6) and the
frequency step unsettled at tt and ss_hot, 35.46% at ff_cold. The shorter record leaves the
frequency step's tail less room to settle, so both rows stay pending on attempt 6's analysis.

## Attempt 7: the model from the deck's measured start, final values from the tail's fit

What changed (bench `loop`, `model/compare.py`): the model runs from each step's measured start,
its first phase error and the frequency at which the deck's VCO ran before the request (at tt
425 ppm fast, so the phase step's deck also takes a frequency step, which the model now takes too);
both sides are scored on the same record (0.8 us), one row a feedback edge, with the same fit;
each final value is that of an exponential fitted to the record's last half, its residual printed,
in place of the mean of the last tenth; a settling time past the record's end is extrapolated from
that fit and labelled so, and the model's own settling time on a 3 us record is printed beside as
the method's check. The band stays 2% of the transistors' initial deviation (1% near an extremum).

Run: `signoff sim signoff/hagli.toml loop --corner tt` on 4eddcb9 (1642 s, 4540 CPU-s).

| Step | Trace | Figure | Transistors | Model | Error |
|---|---|---|---|---|---|
| phase | vctrl | peak | +246.1 mV at 27.0 ns | +285.7 mV at 25.6 ns | **16.1%** |
| phase | vctrl | settling time | 399.0 ns | 405.3 ns (440.9 on 3 us) | 1.6% |
| phase | phase error | peak (undershoot) | -66.5 ps at 217.7 ns | -72.1 ps at 210.0 ns | 8.5% |
| phase | phase error | settling time | 940.8 ns, extrapolated | 863.8 ns, extrapolated (927.7 on 3 us) | 8.2% |
| frequency | vctrl | peak (undershoot) | -8.41 mV at 179.6 ns | -7.93 mV at 210.4 ns | **17.1% (time)** |
| frequency | vctrl | settling time | 902.9 ns, extrapolated | 739.0 ns (845.7 on 3 us) | **18.2%** |
| frequency | phase error | peak | -84.5 ps at 100.3 ns | -87.9 ps at 116.6 ns | 16.3% (time) |
| frequency | phase error | settling time | 1618.6 ns, extrapolated | 1472.5 ns, extrapolated (1490.9 on 3 us) | 9.0% |

The tails' fits leave residuals of 0.006 to 0.018 mV and 0.006 to 0.03 ps rms. The transistors'
phase error settles towards +15.3 ps (phase step) and +16.3 ps (frequency step), the deck's static
phase error, where the model's settles near 0; the mean of the last tenth had read about 0.
`phase_step_err_pct` = 16.09 and `freq_step_err_pct` = 18.16: both met at tt, the frequency step
with a figure for the first time there. The method's check shows what a 0.8 us record costs the
model's own figures: its settling times on 0.8 us lie 1%, 7%, 13% and 1% from those on 3 us
(phase-step vctrl, phase-step error, frequency-step vctrl, frequency-step error), the third
because the fitted final value moves by a fraction of the 1.26 mV band.

At ss_hot the run on 4eddcb9 (`signoff sim signoff/hagli.toml loop --corner ss_hot`, 1729 s)
stopped at the correction: the closure's error there is -0.5 ns (feedback early), so the first
pump pulse comes before the first reference edge, and the model's rows began at that edge. The fix
(f75bf18) starts the first cycle at the first pump pulse and the model's rows 1 ns before its first
reference edge; the run's own traces and fitted parameters, scored again by the fixed code
(the model rerun from `model_params.txt` of that run folder), give:

| Step | Trace | Figure | Transistors | Model | Error |
|---|---|---|---|---|---|
| phase | vctrl | peak | -214.0 mV at 30.2 ns | -260.0 mV at 27.1 ns | **21.5%** |
| phase | vctrl | settling time | 256.4 ns | 246.2 ns (257.7 on 3 us) | 4.0% |
| phase | phase error | peak (overshoot) | +60.7 ps at 172.6 ns | +47.5 ps at 147.9 ns | **21.9%** |
| phase | phase error | settling time | 816.2 ns, extrapolated | 743.3 ns (847.3 on 3 us) | 8.9% |
| frequency | vctrl | peak (undershoot) | -6.76 mV at 122.1 ns | -5.31 mV at 144.6 ns | **21.4%** |
| frequency | vctrl | settling time | 724.5 ns | 674.5 ns (822.8 on 3 us) | 6.9% |
| frequency | phase error | peak | -67.1 ps at 77.9 ns | -72.6 ps at 93.1 ns | 19.4% (time) |
| frequency | phase error | settling time | 2066.3 ns, extrapolated | 2047.3 ns, extrapolated (2059.0 on 3 us) | 0.9% |

`phase_step_err_pct` = 21.86 and `freq_step_err_pct` = 21.44 at ss_hot: both missed, and both
now have a figure. The correction reads 1 there (shrink 371.6 against 434.0 ps, 0.86; vctrl's
first step -103.4 against -130.4 mV, 0.79); lock_phase_pp_ps 5.90 ps, lock_ppm 3.36.

Why they still miss: at both corners the model's vctrl moves more than the transistors' in the
first cycles (its first-cycle step 1.20 times the transistors' at tt and 1.26 at ss_hot, its peak
1.16 and 1.22 times), while the phase error's decay agrees within 9% (tt) and its overshoot
within 22% (ss_hot). The vctrl node takes the transistors' charge with a smaller swing than the
model's C2 (0.914 pF at tt, the node measured with a 30 mV drive): the suspects are the
varactors' capacitance at the spike's 0.2 V swing, the pump's current as vctrl reaches 1.0 V
within the first pulse, and the 2f0 ripple on vctrl (94 mV peak to peak at the phase step's
end at tt). The rows stay pending at ss_hot; ff_cold was not run on this revision.

The bench rerun at ss_hot on f75bf18 (`signoff sim signoff/hagli.toml loop --corner ss_hot`,
1856 s, 5418 CPU-s, 30:58 wall) printed the same figures: 21.86% and 21.44%, correction_ok 1,
lock_phase_pp_ps 5.90 ps, lock_ppm 3.36, power 26.12 mW.

The clean-clone CI run on e5bd031 (5231 s) ran attempt 7 at three corners. The phase step reads
16.09 / 21.86 / 57.13% and the frequency step 18.16 / 21.44 / 8.53% at tt / ss_hot / ff_cold. At
ss_hot the phase error's peak and settling and vctrl's peak miss, and the frequency step's vctrl
undershoot. At ff_cold the phase step's vctrl peaks at -225.7 mV on transistors against -274.7 mV
in the model (21.7%), and its tail creeps with a fitted time constant of 643 ns against the
model's 242 ns, so that its settling time, extrapolated past the 0.8 us record, is 1221 ns
against 523 ns (57%). The mean of the last tenth had hidden that creep (17.6% on cb1d2d5). Both
rows stay pending after seven attempts; the next is the model's vctrl swing in the first cycles
(1.16 to 1.26 times the transistors') and the slow tail at ff_cold.

## Design failures in full

The notes of *Hagli design failures* whose attempts this record keeps, each in full under its note's
title (the runs are `signoff sim signoff/hagli.toml BENCH --corner X` unless named otherwise, and
"scratch" runs were hand runs of the block's bench deck).

### A phase step of 0.6 us did not settle to 2%

Symptom: in the transistor phase step at tt (the whole IP on `hagli`, the feedback 0.5 ns early),
the phase error crossed zero near 125 ns, overshot to +95 ps at 270 ns and was still +28.7 ps at 0.6
us, outside the 2% band of +-10 ps; in the frequency step vctrl's period mean still rose through
0.872 V at 0.6 us. Cause: the filter zero's tail (R C1 = 266 ns) after a 19% overshoot of the phase
error. Fix: each step runs 1.0 us from its first reference edge; a linear loop on the same pump and
filter settles to 2% in 0.73 to 0.90 us. Run: `signoff sim signoff/hagli.toml loop --corner tt` on
d7aa9e8.

### A sampled vctrl read 40 mV high

Symptom: the whole transistor loop's vctrl, sampled every 1 ns for the comparison with the model,
settled at 0.917 V where its exact mean over a reference period is 0.878 V. Cause: vctrl carries the
tank's ripple at twice the VCO frequency, 80 mV peak to peak at tt; locked at 9 GHz, a 1 ns sample
lands on the same phase of it every time (and `model/compare.py` samples every 1/20 of a reference
period, no better). Fix: the step comparison gives both traces as exact means over the reference
period, from the integral. Run: `benches/step_compare.py transistors` at tt, its phase step.

### The model's closed case never ended

Symptom: `model/sim.py --case closed` on the default parameters ran for minutes with no feedback
edge. Cause: the case forced the detector's `rst_n` port low and `fb_rst_n` high; Icarus collapses a
port into the net it connects, so the later force held `fb_rst_n` itself, and with it div2, div5 and
the feedback div4, low. Fix: the case forces only `fb_rst_n` and clears a `dn` that a feedback edge
sets before the reference starts. Run: `model/sim.py --case closed --set closed_us=0.6` (a monitor
every 50 ns), before and after.
