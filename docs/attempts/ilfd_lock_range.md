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
| 7 | design 6 as the block: 16 nH coil, core 48 um on 1.0 mA, injection pair 144 um on its own 1.6 mA tail, gates AC-coupled at vdd; 6 mA CML buffer driven by the VCO's swing through the VCO's tank; bank weighted 1 : 2.0 : 4.2; the trim state takes out 0.7% of f; trim on 10 x fref with no offset | tt 4.4197 to 4.5965 GHz at code 4 (+-1.96%); ss_hot 4.3901 to 4.5764 at code 6 (+-2.08%); ff_cold 4.3823 to 4.5372 at code 1 (+-1.74%); trim reach met at all three | `signoff sim signoff/hagli.toml ilfd --corner tt` (also ss_hot, ff_cold) on commit 9ca78f2 |
| 8 | design 7 with the core's tail at 0.8 mA, or with 190 ohm buffer loads (0.81 V at the gates, the architecture's 0.7 V and more) | 0.8 mA: the same +-2.0% at tt; 0.81 V at the gates: +-1.5%, narrower than the 0.60 V of design 7 (+-2.0% in the same sweep) | scratch chirp runs at tt, code 4 |

Best figures (attempt 7, the design now in `blocks/ilfd.spice`; `signoff sim signoff/hagli.toml
ilfd --corner X`): tt 4.4197 to 4.5965 GHz, ss_hot 4.3901 to 4.5764 GHz, ff_cold 4.3823 to
4.5372 GHz. `ilfd_lock_low` is met at ss_hot and ff_cold and missed by 0.45% at tt;
`ilfd_lock_high` is missed at all three. The range's centre lies within +0.42 to -0.09% of three
times the trim-state frequency, so the trim on 10 x fref serves; what is missing is width. The
trimmed code leaves 3 f_free up to 0.8% from 4.5 GHz (ff_cold: 4.464 GHz at code 1), so the rows
need about +-2.2% plus that error, +-3% or more, against +-1.7 to +-2.1% measured.

Analysis: every variant of attempts 4 to 7 tops out near +-2% at the corner's Q. By the locking
relation (1/2Q) m / sqrt(1 - m^2) that is an effective injection ratio m of about 0.35 to 0.4 at
Q 10 to 12; +-4.4% needs about 0.7. On one shared tail, stronger injection (a wider pair, more 3f0
swing, less core current) quenches the oscillation before m grows further; on its own tail the
pair cannot quench it, but its source conductance loads the tail node, whose 2f0 stays at 56 to
110 mV (about a tenth of the tank's swing), clamped by the core's on-device entering triode. The
published divider lifts that 2f0 with a resonance at the common source; here that would be a third
coil (a change of architecture for the specification's owner). The pair's f0 drain current,
measured against the core's, gives m of 0.07 to 0.18 (bench figure `i_inj_ratio`), and the
relation with it gives +-0.3 to +-0.8%, under the measured range: the injection also acts through
the pair's 3f0-modulated drain capacitance and conductance on the tank, which that ratio leaves out.

The first issue's best (attempt 2, trimmed with an offset in the target): tt 4.454 to 4.584 GHz at
code 5, ss_hot 4.443 to 4.504 GHz at code 7, ff_cold 4.363 to 4.551 GHz at code 1. Its analysis:

Analysis: with Q about 5 after the de-Q resistor, +-1.45% is an effective injection ratio
m = I_inj,eff / I_osc of about 0.14 by the relation df/f = (1/2Q) m / sqrt(1 - m^2); +-4% needs
m of about 0.37. The published divider reaches its ratio with a resonance at 2f0 on the tail node,
which lifts the second harmonic there; without it the tail's 2f0 is set by the pair's switching and
stays small. Besides its width, the locked range sits off-centre: at every corner its top edge is
about 3 f_free + 0.1 to 0.3% and it reaches about 3% below that, so a trim that puts the
free-running frequency on 10 x fref (the specification's trim) puts the top edge near 4.50 GHz.

Next: a 2f0 resonance at the common source (a third, off-block coil, for the specification's
owner), or a tail node with less capacitance so that its 2f0 grows; the rows stay on
`signoff/pending` with the figures of attempt 7.

Measured again with the lock test of 200 output periods (no slip, the output within 10 ppm of a
third of the input, each edge between a locked and an unlocked run at most 0.05% apart), on the
extracted layout at the trimmed code (`signoff sim signoff/hagli.toml ilfd --corner X` on commit
c8fcef5): tt 4.3975 to 4.6169 GHz, ss_hot 4.3853 to 4.5954 GHz, ff_cold 4.4302 to 4.6353 GHz,
against 4.3961 to 4.6158, 4.3836 to 4.5964 and 4.4297 to 4.6365 GHz with the 50-period test of
the clean-clone CI run on 43d12fb. The edges moved by 0.01 to 0.04%, within the new step of
0.05%, and the rows stand as they were: `ilfd_lock_low` missed at ff_cold, `ilfd_lock_high` at
ss_hot. At tt, 4.3961 GHz slips every 47 ns in a 300 ns run, and the runs bracket the low edge
between 4.3959 (unlocked) and 4.3966 GHz (locked).
