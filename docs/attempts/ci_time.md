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
