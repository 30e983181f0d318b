# Attempts: the benches' time in CI

CI runs the benches from a clean clone within 75 minutes (issue 13), each bench within its own
time-out. These notes record the benches that ran out of time or stopped in CI, and what each fix
cost or saved.

## The vco and model benches ran past their time-outs on the extracted ILFD

Symptom: CI on 9ad96f0 failed its spec check; `signoff sim signoff/hagli.toml vco --corner
tt,ss_hot,ff_cold` stopped at 20 minutes after 30 of 50 runs, and bench model at 35 minutes. Cause:
the extracted ILFD, with its wiring's capacitances and dummies, loads every VCO run through the CML
buffer: a 21 ns run took about 42 s beside two other benches, where on the schematic all 50 runs had
finished within the 20 minutes (CI on 64d58ab); bench vco ran its runs one after another. Fix: bench
vco runs on three workers, each in its own folder, as bench model does (now three too); time-outs of
40 and 60 minutes. Runs: `signoff sim signoff/hagli.toml vco --corner tt` then took 740 s beside two
other benches, 4.106 to 4.917 GHz (4.106 to 4.916 with the schematic ILFD on 64d58ab); in the
clean-clone CI run on 43d12fb vco took 27 minutes and model 49.

## The loop bench ran out of time

Symptom: `signoff sim signoff/hagli.toml loop --corner tt` stopped the bench at its 55 minutes, with
three corners running at once. Cause: about 320 transistors evaluated at every step of the 4.5 GHz
tank (6.6 ps at most, 1.5 us): some 1.5 to 2.5 ms a Newton iteration, 3 to 4 iterations a step. Fix:
a 10 ps step (22 a VCO cycle, the vctrl prediction run at the same step), device bypass, a 0.2%
relative tolerance, 1.3 us (0.3 us to settle from the phase-aligned start): 9.6 s for the first 10
ns against 23 s before; the bench may take 80 minutes. Run: 10 ns timing decks at tt with ngspice's
accounting.

## Device bypass and a loose tolerance in the loop deck

Symptom: the design review's rerun found the bypassed deck's vctrl port drawing 20 uA. Fix: the deck
runs at the kit's defaults (no bypass, reltol 1e-3) with 50 steps a VCO cycle (4.4 ps). Timing of 15
ns of the whole deck at tt, beside other runs: 38 s at 10 ps with reltol 2e-3, 58.5 s at 10 ps, 74 s
at 4.4 ps; with no maximum step the solver took 19 ps steps and the VCO ran at 4.422 GHz where 4.4
ps gave 4.542 (10 ps: 4.514), 2.6% slow, which a loop would take up as 0.8 V of vctrl. The whole 1.3
us at 4.4 ps would take about 106 minutes a corner, so the loop bench takes the two-run form at
every corner. Run: scratch 15 ns decks at tt with ngspice's accounting.

## The merged benches stopped in the first clean-clone run

Symptom: bench `loop` stopped with `KeyError: 0` at every corner, and benches `pump` and `model`
with an import error (`NODE_C2_F`). Cause: the blocks were reworked side by side; the ILFD bench's
lock test now returns a record rather than a tuple, and the filter bench no longer carried the vctrl
node's assumed capacitance. Fix: the loop bench reads the record's `ok`; the pump bench keeps its
own 0.2 pF for the spur, below the 0.55 to 0.64 pF measured, so that the spur reads high. Run: the
clean-clone run of `.ci/run` on commit 34d40be, then the one on f1b40cc.

## KLU lost the loop deck's starting vctrl

Symptom: in the clean-clone CI run on 6d3cbb2, bench loop at ff_cold stopped after 546 s on its
first whole-deck run: "Dynamic gmin stepping failed; True gmin stepping failed; source stepping
failed", then ngspice's transient operating point finished. Excusing that fallback (dc2601d) showed
why it must stay an error: the run then started with vctrl at 0.143 V where its .ic set 0.738 V, and
the VCO ran 4.459 GHz, so the next CI run stopped with "4.5 GHz would need vctrl 1.524 V". Cause:
the operating point with `.option klu`; the same deck with the default sparse solver completes its
source stepping and holds vctrl at 0.7376 V (three 0.2 ns runs of that deck by hand: klu, klu with a
.nodeset, and sparse). Fix: the loop decks (loop.sp, loop_behav.sp) solve with sparse, about 20%
slower in their transients; the fallback stays an error. Run: bench loop at ff_cold after the fix.

## Sparse put the loop bench, and CI, over time

Symptom: the CI run of the sparse fix took 4757 s, over the 75 minutes of issue 13; bench loop at
ff_cold alone took 59 minutes, its two 1 us steps 2591 and 2532 CPU-s. Cause: the whole deck's
transients on sparse. Fix: the whole deck (loop.sp) solves with klu from a nodeset, its operating
point found first by the same deck on sparse up to its first time point (a 16 s run), the nodes that
a top-level source fixes left out: a nodeset on those stopped klu with "doAnalyses: out of memory".
Checked by hand at ff_cold on the deck of phase_step_first1 (vctrl 0.5887 V, 49.5 ns): the same
11379 time points as sparse, waveforms within 27 uV, the same four measures to six digits, 50 s
against 66 s beside each other. The settling deck (loop_behav.sp) finds its own operating point with
klu at ff_cold (dynamic gmin stepping, as sparse), its first 15 ns run on the same time points as
sparse, its voltages within 3 uV and its supply current within 67 uA at the edges, and solves with
klu again. Run: bench loop at tt and ff_cold after the fix.

## Eighty-seven minutes: an oversubscribed machine and the loop's chain

Symptom: the clean-clone CI run on e5bd031 took 5231 s (87 minutes, aim 75): bench loop 79 to 82
minutes a corner, its two transistor steps starting 11 minutes in and its settling run 31 minutes
in; the benches' CPU time came to 10.3 hours in those 87 minutes on 8 cores. Cause: two.

- The machine ran two to three ngspice a core. signoff runs eight bench jobs at once and each bench
  runs two to four ngspice of its own, so the load reached 20. One 15 ns run of the whole deck (the
  phase step's deck of that CI run cut to 15 ns) took 39.5 CPU-s alone, 33.7 to 42.7 with eight
  copies at once and 49.3 to 53.1 with sixteen (scratch runs on this machine, `/usr/bin/time`): the
  work is the same, the CPU time 1.3 times as much past one run a core. Bench loop at tt took 7250
  CPU-s in that CI run against 4540 alone on 4eddcb9.
- The loop's chain ran its side work one after another: the ILFD's range edges (for the lag)
  started only with the steps, and the settling run waited for them, the pump's fit, the filter's
  values, the node's capacitance and the varactors' memory, run in turn.

Fix: every ngspice run of every bench takes one of as many slots as the machine has cores (a lock
on a file each, `spice.run`), so that no more runs go at once across all benches and corners than
there are cores; the runs of bench loop, whose chain is CI's longest, poll for a slot ten times as
often but take none of the last two, which stay for the other benches while the loop's long runs go
on. Bench loop starts the ILFD's range edges as soon as the trim ends, beside the band search, the
closure sweep and the starts, and runs the filter's values, the pump's fit, the node's and the
varactors' capacitance and the memory beside each other.

Runs:
- `signoff sim signoff/hagli.toml loop --corner tt` alone on the restructured bench before the
  varactors' capacitance went into the settling run (a0941fc less that change): 1602 s against
  1642, every figure the same as in the CI run on e5bd031; the steps started at 188 s and the
  settling run at 332 s (about 640 and 1840 s in that CI run); the steps took 1410 and 1391 CPU-s
  and the settling run 1111 alone.
- The clean-clone CI run on a0941fc, where only the loop's starts, steps and settling run were
  urgent: 3405 s (57 minutes) and 6.84 CPU-hours of bench time, against 5231 s and 10.3 on e5bd031;
  bench loop 3125 to 3155 s a corner (4398 to 4858 CPU-s), ilfd 964 to 1771 s, model 1916 to 2212
  s. The phase steps ran at one run a core (1267 to 1439 s of wall time at the three corners,
  against 1410 CPU-s alone at tt). The loop's three settling runs waited for the six urgent slots that the six steps held and
  started 1960 to 2023 s in, so the loop ended last; at ss_hot its band fit waited four minutes for
  a slot beside the other benches, which made all of bench loop's runs urgent (the next commit).
  Every figure is as on e5bd031 but those of the settling run, which now takes the varactors' own
  capacitance (docs/failures.md, "loop (settling run)").
- The clean-clone CI run on 78e3c99, with all of bench loop's runs urgent: 3307 s (55 minutes) and
  6.67 CPU-hours, SIGNOFF OPEN with every failure on `signoff/pending` and every figure the same as
  on a0941fc. Bench loop took 2517 to 2806 s a corner (4246 to 4723 CPU-s), its settling runs
  starting 1466 to 1624 s in; ilfd 854 to 1836 s (ff_cold waits for a bench job's place until
  ss_hot ends), model 1727 to 2032 s. With the steps of a corner in the six urgent slots, ff_cold's
  start waited for them (its steps began 561 s in, against 227 s on a0941fc).

## The planted faults and bench model's four workers

Symptom: with the flow and the three planted faults in, the release run on 9e7d5f3 (clean clone,
beside other jobs on the machine) took 5372 s: its rows 3847 s and its faults 1298 s. The faults
check reruns each fault's rows in a copy, two bench jobs at a time, so the filter's fault runs bench
model at two corners and then at the third, about 10 minutes a round; the other two faults end in
two minutes. The clean-clone `.ci/run` on dbe9176, with bench model on four workers and its ILFD
range started first (alone at ff_cold 495 s against 554 s, the same figures), ran past 75 minutes
in its rows alone: bench loop's two steps began about 14 minutes in (4 to 9 on 78e3c99), took
about 30 minutes (21 before), and its settling runs, which wait for the same six urgent slots,
began 45 to 50 minutes in. Cause, as far as read: the model's four workers take more of the
machine early, when bench loop's start-up runs are short and many, and every run's CPU time rises
with the load (the model's own at ff_cold rose from 1063 to 1432 CPU-s on four workers). Mend: not
made in this issue. The levers are bench model on two workers again, its ILFD range in fewer serial
runs (two steps of three parallel probes reach the same 1/16 grid as four bisection steps), and
bench loop's settling run taking its slot before the steps hold all six.

## The release run put CI over its two hours

Symptom: the CI run on d0b2ae0, the first with the release run (issue 31), did not end within CI's
7200 s. The clean-clone `.ci/run` on the same commit was stopped 72 minutes in: bench loop's steps
had begun 13 to 15 minutes in at tt, 26 to 31 at ss_hot and 28 to 40 at ff_cold, and its settling
and release runs, which took slots at the same level as the steps and within the same six, waited
behind them; bench model had not ended at any corner. Cause: 12 long runs of bench loop (two steps,
the settling run and the release run at each corner) for six slots, behind a start-up that the
other benches' runs slowed, and the filter fault's rerun of bench model at three corners after the
rows. Measurements on the machine of this run (scratch decks of `signoff sim` runs on d0b2ae0 at
tt, `/usr/bin/time`, nothing else running but as stated):

- The whole deck runs 4.26 CPU-s a simulated ns after about 23 s of start (20 ns in 87 s, 40 ns in
  171 s), so a 0.85 us step takes about 3600 CPU-s; the pump before and after the mend of issue 31
  gave the same 85 s for 20 ns, and the ILFD's schematic in place of its extracted layout 92 s.
- The settling deck runs 1.23 CPU-s a ns at its 10 ps largest step and 0.76 at 20 ps (300 ns in 392
  and 251 s, the two at once). At 20 ps the feedback's edges moved by up to 1.8 ps and vctrl by up
  to 3.6 mV over those 300 ns; the settling run keeps 10 ps. The release deck ran in 1271 s at 10 ps
  and 841 s at 20 ps (run beside each other); bench loop at tt gives a margin of 0.1691 V at 10 ps
  (`signoff sim` on d0b2ae0) and 0.1697 V at 20 ps (on ad18f19), and the release run takes 20 ps.
- Eight copies of a 40 ns cut of the settling deck at once took 67 to 75 CPU-s each, four at once
  55 to 56 and one alone 44: the machine does most work with a run a core.
- The steps stay at 0.8 us: cutting the phase step's and frequency step's records of the CI run's
  figures at tt to 0.7, 0.6 and 0.5 us moved `freq_step_err_pct` from 19.3% to 26.5%, 17.9% and
  61.3% (the model's comparison run again on the cut records, `model/compare.py`).

Fix:

- Slots at levels (`benches/lib/spice.py`): bench loop's chain to its steps (the trim, the band
  search, the closure sweep, the starts and the steps) first, within all but two slots; a waiting
  chain run marks itself with a locked file, and no other run takes a slot that it could take. The
  settling and release runs no longer wait for a step to end. (The CI run below had a second level
  for bench loop's other runs, above the other benches; it starved them, and 8033cf8 removed it.)
- Within `make test` a deck runs once: its key hashes the deck's text, every project file that it
  includes and the bench's cells that it instantiates. Bench loop and bench model share 30 runs a
  corner (the trim, the VCO's band search and drive, the pump's and filter's sweeps, counted on the
  stopped run's decks at tt), and the filter fault's rerun of bench model reuses every run whose
  deck the patch leaves as it was. Decks probed for device voltages always run.
- The release run at a 20 ps largest step; ilfd_alone runs its eight codes at once (127 s alone at
  tt, against 593 s a corner in the stopped CI run, the same figures to the last digit printed);
  bench loop's two ILFD checks after the settling run at once.

Result: the clean-clone `.ci/run` on 92464f1 did not end within two hours either. Its ILFD
configuration took 419 s of spec (596 s on d0b2ae0). In the rows, bench loop's steps began 13 to
17 minutes in at all three corners and ran 4100 to 4535 s each, one a slot; signoff stopped bench
loop at its 90 minutes at every corner with the settling runs of tt and ff_cold and the release
runs still running. Read from the runs' start and end times:

- The six steps held six slots for 68 to 76 minutes, and bench loop's other runs of three corners
  (25 lock runs of the ILFD's range edges a corner, the fits, then the settling and release runs
  of 40 to 60 minutes each under that load) shared the other two: at tt a range-edge run waited
  906 s for a slot, and the settling run 2473 s, starting 81 minutes in.
- The VCO's drive in bench loop's range-edge workers waited 336 s on the same deck's run in bench
  model, which held that deck while it waited for a slot at the lowest level (mended in ad18f19:
  a run takes a deck's lock only with a slot in hand).
- Bench loop's other runs then took slots at a level above the other benches, so benches model,
  vco and ilfd printed no figure: their logs stop 12 minutes into the rows (model, time-out 70
  minutes) and 60 minutes in (vco, time-out 20), and only bench pump's runs (its 40 mismatch
  samples and its corners, 60 to 250 CPU-s each) ran once the steps ended. That level is gone: bench
  loop's runs other than its chain wait as every other bench's do. The run was stopped at 8159 s.

On this machine the loop's runs alone come to about 21000 CPU-s a corner under load (the steps
8200 to 9000, the settling run about 3500, the release run 1340 at ff_cold, the range edges about
2900, the closure sweep about 1600, the starts about 1900), some 63000 CPU-s for three corners, or
130 minutes of eight cores: CI cannot end within its two hours while bench loop runs as it does,
whatever the order of its runs. The spec's CI section asks for the settling run and ten reference
cycles on transistors at each corner, and for the model's comparison on a phase or frequency step;
the two 0.8 us steps a corner are 40% of that time. Not mended in this issue.

Bench loop's time-out is 105 minutes from ad18f19 (was 90), so that a loop that ends between the two
on a faster machine is not stopped short of CI's own 120 minutes; on this machine it does not end in
either.

Check: `signoff sim signoff/hagli.toml loop --corner tt` on ad18f19, alone but for a stopped CI
run's last half hour, took 4511 s and 15066 CPU-s (the steps 3851 and 3809, the settling run 3321,
the release run 1103, 19 runs taken from equal decks), and printed every row's figure as on
d0b2ae0 (lock_ppm 3.66161, lock_settled 8.30263 ps, power 27.2569 mW, model_phase_step 16.2654%,
model_freq_step 18.6058%) but `release_margin_v`, 0.169734 V at 20 ps against 0.16909 V.

Check of the reuse under a planted fault: `signoff sim signoff/hagli.toml model --corner ff_cold` on
a clean clone of 867899e took 1083 s and 3321 CPU-s (bandwidth 2.30713 MHz); the same bench on a
second clone with `tests/faults/lpf_short_resistor.patch` applied, sharing the first's run folder of
equal decks, took 438 s and 991 CPU-s, reused 42 runs and still printed bandwidth 1.91223 MHz
(missed, at least 2), the figure that the faults check reads.

## The machine's throughput, and the ten cycles at ss_hot and ff_cold

Symptom: CI on fa05371 did not end within its 7200 s. Cause, measured on this machine (scratch
copies of bench loop's decks from `signoff sim signoff/hagli.toml loop --corner tt` on ad18f19,
`/usr/bin/time`, nothing else running but as stated):

- The 15 ns cut of the phase step's deck that took 39.5 CPU-s alone and 33.7 to 42.7 with eight
  copies at once in the record above (e5bd031) takes 59.7 to 60.6 CPU-s alone and 87.5 to 101.1
  with eight at once: the same deck text, the same models, 1.5 times the work alone and 2.4 times
  under CI's load. The loop's blocks are not the cause: 110 ns of the phase step's deck on today's
  cells took 393 CPU-s and on e5bd031's blocks (the same extracted ILFD) 384, on the same 25250 time
  points and 3.4 Newton iterations a point. At that throughput the workload of the CI run on
  78e3c99 (3307 s, 6.67 CPU-hours of bench time) alone needs about two hours of eight cores.
- The whole deck's time points are its 4.4 ps largest step. At 6.6 and 8.8 ps the first run's deck
  at tt took 24% and 40% less CPU time, and its VCO ran 0.16% and 0.39% slower than at 4.4 ps
  (36 cycles before the request: 4.5014, 4.4940 and 4.4839 GHz), which the loop takes up as about 60
  and 145 mV of vctrl at 122 MHz/V; the steps stay at 4.4 ps.
- malloc on huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`) left the 15 ns cut at 60.6 CPU-s
  alone and took 76 against 82 CPU-s with three copies at once; not taken.

Fix: bench loop runs its two 0.8 us steps at tt only (`STEP_CORNERS`); at ss_hot and ff_cold the
phase step's deck runs the specification's own second run, ten reference cycles on transistors
started in lock (12 reference periods from the first compared edge, about 130 ns of the whole deck
against two of 850 ns), which gives `lock_count` and `lock_correction` and gates `lock_ppm` with the
settling run's ILFD checks. `model_phase_step` and `model_freq_step` print no figure at those two
corners in CI and stand on `signoff/pending` with their figures from the CI run on e5bd031;
`make steps CORNER=ss_hot` (or `ff_cold`) runs the steps and the comparison there.

Result: the clean-clone `.ci/run` on 161d77e did not end within two hours either; it was stopped at
6940 s with the rows still running. Read from the runs' start and end times (CI from 05:18:51):

- The ILFD configuration gave SIGNOFF PASS within 10 minutes. Bench loop's two steps at tt began
  about 18 minutes in and ran 3400 to 4000 s (frequency step) and 4000 to 4600 s (phase step),
  one a slot; the ten-cycle runs at ss_hot and ff_cold took about 5 minutes each.
- Bench loop's ILFD range edges, which wait for slots as every other bench's runs do, were still
  running 55 minutes in at all three corners; the settling runs, which need their lag, began 60 to
  68 minutes in, and signoff stopped bench loop at its 105 minutes with the three settling runs
  2680 to 3200 s in. The release runs had ended at tt and ff_cold (995 and 1012 CPU-s).
- Benches that ended: model at tt 3265 s (2929 CPU-s) and ff_cold 3874 s (3052 CPU-s), ilfd at
  ff_cold 2776 s (3558 CPU-s), vco at tt and ff_cold about 1030 s (107 to 142 CPU-s), pump's six
  runs at the corners' temperatures 167 to 741 s (168 to 243 CPU-s). Bench pump's 120 mismatch
  samples began about 90 minutes in, and bench lpf's and pump's corner runs were running at the stop;
  the faults check, which reruns bench model and bench vco at three corners after the rows, had not
  begun.

So on this machine at today's throughput CI cannot end within its two hours even with the steps at
one corner: the rows alone run past it, and the faults follow them. Levers not yet taken, each with
a figure to check: the ILFD's locked range at the trimmed code is measured three times a corner
(bench ilfd's row, bench model's edges and bench loop's edges, about 20 lock runs each), and one
measurement shared through the run cache would remove two; bench loop's range edges and fits,
which the settling run waits for, could take slots with its chain; the settling run's lock window
could share the 1.0 to 2.0 us window of `lock_settled` (2.05 us in place of 2.3).

Check of the ten cycles: `signoff sim signoff/hagli.toml loop --corner ff_cold` on 964c35a, alone,
took 2812 s and 5593 CPU-s (the ten-cycle run 484 CPU-s, the settling run 2044, the release run
705). It printed lock_ppm 0.761606 ppm, lock_settled 2.32478 ps, vco_count_err 0, the ILFD dividing
by three, correction_ok 1 (shrink 0.937 and vctrl's first step 0.791 of the model's) and
release_margin_v 0.105326 V, the release run's first figure at ff_cold; no figure for
model_phase_step or model_freq_step, as intended there.

## Shared runs, bench loop first, shorter loop runs

Symptom: CI on 978c3e5 did not end within its 7200 s on CI's machine, whose ILFD configuration
took 268 s of spec where this machine took 104 to 113 s on the same day's runs below (its DRC 12
s against 9 to 10): CI's machine may have fewer cores or slower ones. Cause: the rows' CPU time.
The clean-clone `.ci/run` on 97d7c99 took 3552 s here, its rows 3140 s on 6.80 CPU-hours of bench
runs, about 7.8 cores busy throughout: the run is bound by its work, not by one bench. Its bench
runs' CPU time: loop 11093 s (tt 4822, its phase step 1898 and settling run 1497), ilfd 3559,
model 3195, pump's 120 mismatch samples 3145 and its nine nominal runs 873, align 871, ilfd_alone
782, the rest under 250 each; the faults check 260 to 290 s more.

97d7c99:
- Bench loop runs the frequency step outside CI only (`HAGLI_FREQ_STEP_CORNERS`, `make steps`),
  and its second start (for the deck's own slope) only where the phase step runs whole; at ss_hot
  and ff_cold the settling run takes the band's slope from bench vco's curve (106.5 against the
  deck's 107.1 MHz/V at ff_cold on 978c3e5's datasheet).
- Bench model and bench loop find the ILFD's range as bench ilfd does (`range_edge` from three
  times the trim-state frequency), on the same decks; bench model keeps one run 5% out each side for
  the output's frequency off lock. At tt bench model's lock time and bandwidth stayed as they
  were (`signoff sim signoff/hagli.toml ilfd model --corner tt`: lock_time 17.48 us, bandwidth
  2.53 MHz, closure_swing 0.797 against 0.81%).
- The run cache's key no longer takes an element named like a cell (a capacitor `Cp`) for that
  cell, which had kept bench model's ILFD runs from bench ilfd's.

2344151:
- The cache keys a deck before its probe for device voltages; a probed deck takes only a probed
  run's files. The ILFD's decks, the VCO's drive runs and align's closures are probed in every
  bench, so that each of the range's runs (9, 9 and 12 at tt, ss_hot and ff_cold) ran once a
  corner for benches ilfd, model and loop, whichever reached it first.
- Every run of bench loop takes slots before the other benches' (within all but two).
- The phase step lasts 0.6 us: the comparison on the record of the CI run on 97d7c99 at tt, cut to
  0.8, 0.7, 0.6 and 0.5 us and run again through `model/compare.py`, gave 16.27, 16.21 and 15.86%
  and no figure at 0.5 us (the phase error's tail still outside its band, not decaying).
- The settling run lasts 2.05 us (lock_settled's window ends 2.0 us after the release), at a 15
  ps largest step: the settling deck of that CI run at tt, run alone at 10, 15 and 20 ps and cut to
  2.05 us, gave lock_settled 8.39, 8.24 and 6.92 ps and lock_ppm 7.05, 6.90 and 6.03 ppm, in 1245,
  964 and 775 CPU-s. At ff_cold the CI run on 2344151 then printed lock_settled 4.86 ps (2.32 ps on
  964c35a); its settling deck run alone at 10 ps gave 2.69 ps and 2.16 ppm where 15 ps gave 4.99 ps
  and 3.49 ppm (both cut to 2.05 us as above), the pump's static phase error 16.2 against 14.4 ps at
  the end. The next commit returns the settling run to 10 ps.
- Not taken: the release run carried on to 2.05 us as the settling run, which would have saved the
  closed settling run: at tt (10 ps) its lock_settled was 16.86 ps, over the 15 ps limit.

Result: the clean-clone `.ci/run` on 2344151 took 3024 s, SIGNOFF OPEN with every failure on
`signoff/pending`, its rows 2637 s and faults 260 s on 5.68 CPU-hours of bench runs: loop 10396 s
(its phase step 1565 at tt, settling runs 900 to 916, release runs 394 to 439), pump's samples
3052, model 2382, ilfd 2032, ilfd_alone 804. At ff_cold bench loop's settling run began 1433 s in:
its ILFD range began only after bench align's closure sweep, which bench loop ran in its main
thread, and each range run waited 20 to 120 s for a slot.

32a6f54: bench loop runs bench align's closure sweep in a thread beside its trim and starts the
ILFD's range when the trim ends; the settling run is back at 10 ps. The clean-clone `.ci/run` took
2785 s (46 minutes), SIGNOFF OPEN on the pending rows alone, its rows 2442 s and faults 248 s, on
5.19 CPU-hours of bench runs: loop 9715 s (tt 3962: phase step 1249, settling run 1193, release run
352), pump's samples 2906, model 2078, ilfd 1584, pump's nominal runs 724, ilfd_alone 629. Bench
loop took 1751 to 1971 s a corner, its settling runs beginning 11 to 14 minutes in. Figures that
moved against the datasheet's: lock_ppm 7.06, 6.13 and 1.75 ppm and lock_settled 8.40, 7.11 and 2.26
ps at tt, ss_hot and ff_cold (the last 1 us of 2.05 us; at ss_hot and ff_cold the settling run takes
bench vco's slope, 140.9 and 106.5 MHz/V, where the deck's was 154.4 and 107.1), model_phase_step
15.86% at tt, release_window 0.0967 V at ss_hot, its first figure there. The small benches, logic
and the flow began 37 minutes in, behind the bench jobs before them in `signoff/hagli.toml`, and
the flow ended last, 96 s after the last ngspice run; the next commit lists logic and the flow
after the loop.

Levers left, each with a figure to check: the pump's 120 mismatch samples (2906 CPU-s, three
ngspice runs each) and bench model's own runs are now the largest after the loop; the settling run
at 15 ps was 23% cheaper but moved lock_settled at ff_cold by 2.3 ps.

f5e4c10 listed logic and the flow after the loop. The clean-clone `.ci/run` on it took 2860 s, SIGNOFF
OPEN as before, its rows 2462 s and faults 295 s on 5.21 CPU-hours, every row's figure as on
32a6f54; signoff still began logic and the flow 37 minutes in (2234 and 2237 s), so its order of
bench jobs is not the file's, and the next commit restores the file's order.
