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
| 4 | 16 nH coil at the corner's Q (no de-Q resistor); core 48 um and injection pair 96 um sharing a 1.43 mA tail, both bodies at vss; injection gates AC-coupled from a 6 mA CML buffer (112 ohm loads, 0.6 V differential at the gates) and biased at vdd, the core's own gate level, so that the pair's overdrive is the core's | tracks 4.41 to 4.59 GHz at tt (+-2.0%); at ss_hot the oscillation dies where the input leaves the range's top and does not restart | scratch chirp runs of `benches/ilfd.sp` (input swept 4.2 to 4.8 GHz in 200 ns, the output's frequency against a third of the input's) at tt and ss_hot |
| 5 | as 4 with stronger injection (0.83 and 0.86 V at the gates from 190 and 250 ohm loads; core 32 to 44 um; tail 1.1 mA) or weaker (gates 0.15 to 0.4 V below the core's level, as a replica with a lower overdrive would set them); a 20 nH coil; the gates also fed from the opposite tank node | the stronger cases quench the oscillation at tt; gates 0.2 and 0.4 V low give no pull at all over 4.2 to 4.8 GHz; 20 nH +-1.4%; cross-fed gates +-0.8% | scratch chirp runs at tt |
| 6 | the injection pair on a tail of its own, AC-coupled to the core's tail through 1 pF so that the core's 2f0 reaches its sources: 96, 144 and 192 um at 1.2, 1.6 and 2.4 mA, core 48 um at 0.8 to 1.0 mA | +-1.5% (96 um), +-2.0% (144 um) and +-1.8% (192 um) at tt; 144 um beside a 1.0 mA core +-1.8% at ss_hot and +-1.8% at ff_cold, and no quench at any corner | scratch chirp runs at tt, ss_hot, ff_cold |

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
