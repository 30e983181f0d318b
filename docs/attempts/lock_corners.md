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
