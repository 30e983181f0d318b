# Attempts: the ILFD's locking range (rows ilfd_lock_low, ilfd_lock_high)

The rows ask that the ILFD, at its trimmed code and driven by the CML buffer, lock /3 over the whole
4.40 to 4.60 GHz input at every corner: +-2.22% about 4.5 GHz plus the trim's error, +-3.4% in the
architecture's budget (+-4% as the design target). Source: transistors (schematic netlists); the
layout comes in the third issue.

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | 24 um core, 24 um injection pair with its body at vss, tank Q 11 (no de-Q) | locks over less than +-0.5% at tt | scratch range scans of `benches/ilfd.sp` at tt |
| 2 | injection pair widened step by step (24 to 192 um) with its body on the tail node (no body effect at the 0.9 V tail), core at 96 um so that the injection does not quench it, 700 ohm de-Q resistor (Q about 5) | +-1.45% at tt (4.373 to 4.502 GHz at code 4); +-0.68% at ss_hot, +-2.08% at ff_cold | `signoff sim signoff/hagli.toml ilfd --corner tt` (also ss_hot, ff_cold) |
| 3 | injection pair at 256 and 288 um; de-Q resistor below 700 ohm; 300 fF more on the tail node to raise its 2f0 | no wider than attempt 2 (the tail's 2f0 stays at 60 to 80 mV, set by the pair's commutation) | scratch range scans at tt |

Best figures (the design of attempt 2, trimmed with the target that carries the injection's pull,
`benches/sequence.py`; the clean-clone CI run of the first issue, bench `ilfd`): tt 4.454 to
4.584 GHz at code 5, ss_hot 4.443 to 4.504 GHz at code 7, ff_cold 4.363 to 4.551 GHz at code 1.

Analysis: with Q about 5 after the de-Q resistor, +-1.45% is an effective injection ratio
m = I_inj,eff / I_osc of about 0.14 by the relation df/f = (1/2Q) m / sqrt(1 - m^2); +-4% needs
m of about 0.37. The published divider reaches its ratio with a resonance at 2f0 on the tail node,
which lifts the second harmonic there; without it the tail's 2f0 is set by the pair's switching and
stays small. Besides its width, the locked range sits off-centre: at every corner its top edge is
about 3 f_free + 0.1 to 0.3% and it reaches about 3% below that, so a trim that puts the
free-running frequency on 10 x fref (the specification's trim) puts the top edge near 4.50 GHz.

Next, for the ILFD's own issue (its layout, third in the order): a 2f0 resonance at the tail (a
third, off-block coil would change the architecture: it needs the specification's owner), a larger
CML swing at the injection gates, and a trim aimed at the locked range's centre (an offset in the
count target, a logic change). The rows stay on `signoff/pending` with their figures.
