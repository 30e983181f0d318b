# Attempts: the loop at every corner (row lock_corners)

The row asks for at most 100 ppm of frequency error at the 150 MHz feedback over the last 1 us,
at tt, ss_hot and ff_cold, from the closure's phase error (at least 0.5 ns). Every corner takes
the specification's two runs (bench `loop`): a settling run of 2.3 us with oscillator and
dividers behavioural, fitted at the corner, and ten reference cycles of the whole transistor deck
from the same start. The behavioural ILFD cannot unlock, so the bench checks the ILFD itself.

The analysis: a start error dt swings the VCO, averaged over a reference period, by about
2 pi fc dt of its frequency in reference cycles 2 to 5 (fc = Icp R Kvco / 2 pi N): 0.79%, 0.89%
and 0.75% for 0.5 ns at tt, ss_hot and ff_cold. The ILFD at its trimmed code holds about +-2%
centred on its trim-state frequency (rows ilfd_lock_low and ilfd_lock_high, eight attempts in
`ilfd_lock_range.md`), and the 3-bit bank's 2.3% step leaves 4.5 GHz up to 1.15% off that centre.
At ff_cold the trim lands 0.9% low (code 1: 4.3805 to 4.5352 GHz), so 4.5 GHz sits 0.78% below
the range's top edge, about the swing itself.

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | the start's VCO frequency read through the ILFD's clock at 12 to 20 ns, the dividers released at 20 ns; the range bisected in 5 steps (0.34%) | the VCO started at 4.5638 GHz at ss_hot and 4.5175 at ff_cold instead of 4.5, and the settling runs reached 4.5862 and 4.5478 GHz, beyond the ILFD's 4.5703 and 4.5281: no lock figure | clean-clone CI run on commit f1b40cc |
| 2 | the start read from the VCO itself (36 cycles of tp against tn before the release) with vctrl's mean there; the release at 40 ns, after the ILFD has locked: at ff_cold it slips until about 30 ns, which made attempt 1's reading wander by up to 1.4%; the range bisected in 7 steps (0.08%) | ss_hot: met, 2.77 ppm, the VCO 0.94% inside the ILFD's range (4.3910 to 4.5738 GHz). ff_cold: the settling run's VCO peaked 0.013% above the range's top (4.5352 GHz) in reference cycles 4 and 5, so no lock figure; the ten transistor cycles from the same start peaked at 4.5262 GHz (cycle 4), and the ILFD divided by three in all of its 100 periods | `signoff sim signoff/hagli.toml loop --corner ss_hot` and `--corner ff_cold` on commit 15aff82 with the meas fix of the next commit; the ff_cold transistor deck rerun with its oscillators written |
| 3 | within the ten transistor cycles, the transistor run decides whether the ILFD holds: the deck writes the VCO and the ILFD's clock, the bench checks three VCO periods in every ILFD period and prints the VCO's frequency a reference period at a time; after them, the settling run's VCO must stay inside the static range | ff_cold: the settling run's VCO 4.5059 to 4.5357 GHz, beyond the range's top (4.5352) in 2 of its first ten reference periods; the transistor run from the same start: the VCO 4.5154 to 4.5254 GHz, the ILFD three VCO periods in each of its 100 periods, count 10, correction of the right sign; lock_ppm 0.016, met. ss_hot met in attempt 2 (the criterion only adds checks where the settling run leaves the range) | `signoff sim signoff/hagli.toml loop --corner ff_cold` on commit 324adfc |

The behavioural settling run swings further than the transistors at ff_cold: 36 MHz against 26 MHz
in the same cycles from the same start (the model comparison's rows, model_phase_step and
model_freq_step, measure that difference).

## Design failures in full

The notes of *Hagli design failures* whose attempts this record keeps, each in full under its note's
title (the runs are `signoff sim signoff/hagli.toml BENCH --corner X` unless named otherwise, and
"scratch" runs were hand runs of the block's bench deck).

### The loop railed: the ILFD never locked

Symptom: in the first whole transistor run at tt (band 9, code 4, vctrl from 0.69 V), the feedback
ran at 148.67 MHz, 8800 ppm slow, and vctrl ended at 1.68 V. Three times the ILFD's frequency stayed
at 4.45 GHz while the VCO ran at 4.55 to 4.62 GHz. Cause: the ILFD's locked range at code 4 tops out
at 4.502 GHz (*Hagli design failures*, ilfd, "Locked range off-centre (first cut)"), and the start
pushed the VCO past it. Fix: the trim's target carries the injection's pull (the same note). Run:
`benches/loop.py` by hand at tt without the kit's start file, 1.5 us; a 250 ns rerun that wrote the
VCO's and the ILFD's waveforms.

### The loop does not lock at ss_hot and ff_cold

Symptom: at ss_hot the feedback ran 4665 ppm slow with vctrl at 1.58 V; at ff_cold 19288 ppm slow
with vctrl at 0.04 V (band 13 / code 7 and band 3 / code 1, from the bench's own trim and search).
Cause: not traced yet; the ILFD's locked range at those corners (4.443 to 4.504 and 4.363 to 4.551
GHz) is the first suspect. Fix: open (`hagli:spec:lock_corners`). Run: the clean-clone CI run of
commit 310cd91, bench `loop`.

### 1.3 us did not settle from a 0.5 ns start

Symptom: the settling run at tt, started with the feedback 0.49 ns early, overshot to +113 ps at 0.3
us and was still at +46 ps at 0.5 us, so the last 1 us of a 1.3 us run read 112 ppm (the phase
creeping through the zero's slow tail, about 0.22 us a factor e). Cause: the run's length was set
for the old phase-aligned start. Fix: the settling run lasts 2.3 us, 1.3 us to settle and the 1 us
measured. Run: `signoff sim signoff/hagli.toml loop --corner tt,ss_hot`, its settling runs.

### At ss_hot the VCO leaves the ILFD's locked range in the settling run

Symptom: started with the feedback 0.49 ns early (the sign worse for the ILFD), the VCO, a reference
period's mean, ran 4.468 to 4.509 GHz, where the ILFD at its code 7 locks from 4.444 to 4.500 GHz
only (the ILFD then being redesigned). The behavioural ILFD cannot unlock, so the bench checks the
VCO against the range measured at the corner and prints no lock figure. Run: the same, ss_hot.

### The VCO runs 0.46% faster in the whole deck than on the vco bench's curve

Symptom: started at the vctrl that the vco bench's deck gives for 4.5 GHz in band 9 (0.705 V at tt),
the whole transistor deck's VCO ran 4.5085 GHz, and at a steady 0.475 V it ran 4.4895 GHz where the
curve says 4.4688, so the ten-cycle phase step was also a 22 MHz frequency step and corrected 0.5 ns
by only 84 ps in ten cycles. Cause: not traced (the vco bench's CML load is a fixed injection pair
on 0.77 V; the loop has the real ILFD behind the buffer). Fix in the bench: a first run measures the
ILFD clock before the release and corrects vctrl by Kvco until the VCO runs within 0.05% of 4.5 GHz;
the behavioural VCO takes the same offset. Run: `signoff sim signoff/hagli.toml loop --corner tt`,
its phase-step run.

### The start read through the ILFD's clock wandered by up to 1.4%

Symptom: in the clean-clone run on f1b40cc the transistor start at ss_hot ended at 4.5638 GHz (vctrl
1.219 V) where bench vco's curve puts 4.5 GHz at 0.841 V, and the settling runs at ss_hot and
ff_cold carried that frequency step past the ILFD's range. Cause: the first run measured the VCO as
three times the ILFD's clock at 12 to 20 ns, while the ILFD was still slipping (at ff_cold it locks
about 30 ns after start-up), and the secant on those readings ran away. Fix: the deck measures 36
VCO cycles of tp against tn at 28 to 36 ns with vctrl's mean over them, checks that three times the
ILFD's clock agrees within 0.01%, and releases the dividers at 40 ns. Run: `signoff sim
signoff/hagli.toml loop --corner ss_hot` and `--corner ff_cold` on commit 15aff82 and after.

### Behavioural dividers whose edges moved with the time step

Symptom: the behavioural chain free-running at a held vctrl, at 10 ps steps, gave div2's clock to q
a scatter of 2.0 to 2.8 ps rms and the feedback's frequency up to 28 ppm off the oscillator's (0.2
to 0.3 ps and 3 ppm at 2 ps steps). Cause: the dividers were master-slave latches of B-sources and
capacitors opened by the clock. The gate opens within a picosecond, between two time points, so each
edge began at whichever time point first saw the clock past its threshold; the solver's charge
tolerance did not shorten the steps around edges of so little charge. Fix: the dividers count cycles
of the ILFD clock's phase from their release and give their edges as functions of that phase, with
the measured clock-to-q taken as a phase: the delays then scatter by 0.002 ps and both frequencies
lie within 1 ppm of the fit. Run: `osc_free.sp` at tt by hand, at 10 and 2 ps steps, before and
after.

### 20 ps steps widen the pump's pulses

Symptom: the settling deck at tt, 112 ns from the closure, gave the detector's reset pulses 214 to
216 ps at 20 ps steps, 208 to 211 ps at 10 and 5 ps, and 217 to 238 ps at 50 ps; the feedback's
edges moved by 1.5 ps at 20 ps and 7 ps at 50 ps. Cause: the detector's reset chain and the pump's
switches turn within 30 to 50 ps, and the truncation control does not shorten the steps around so
little charge, so the step limit sets the accuracy. Fix: 10 ps steps at most, whose pulses lie
within 1 ps and edges within 0.2 ps of the 5 ps run. Run: that deck at 5, 10, 20, 50 and 100 ps.
