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
| 9 | the injection pair's common source series-tuned to the core's tail (pins tx_a, tx_b: 1.2 to 4.8 pF with coil_tx's 0.7 to 2.8 nH, a shunt capacitor at tx_b), a de-Q resistor across the tank (2 to 4 kohm), the injection pair's tail at 0.8 to 3.2 mA, the core's at 0.8 to 2.0 mA; then the bank's bits for even steps and the trim state centred | see the ninth attempt below | scratch chirp and fixed runs of the bench deck on the schematic at tt, ss_hot and ff_cold; `signoff sim signoff/hagli.toml ilfd --corner X` on the extracted layout |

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

## Ninth attempt: the series-tuned coupling, a stronger core with a de-Q, the bank, the trim

The block as the ninth attempt starts: the core's tail reaches the injection pair's common source
(pin tx_b) through a 1.8 pF MIM (`XCtx`, pin tx_a) and `coils/coil_tx` (1.4 nH) between the pins.
Candidates were compared in scratch decks, bench ilfd's deck with an ideal differential sine at
the VCO's swing (0.99, 0.95, 1.10 V) and the schematic ILFD at the code nearest 1.5 GHz: chirps
(the input swept 6% out of 3 f_free in 280 ns) and then fixed-frequency runs of the 200-period
test, each edge bisected to 0.03%.

The chirps proved to be hold ranges, not what the divider acquires from its free-running start: the
same candidate held +-3.27% in a chirp and acquired +-2.65% in fixed runs at tt, and just past the
fixed edge it stays off lock for 400 ns, its swing beating between 0.50 and 1.04 V at 63 MHz
(section "Chirp runs overstated the locked range" below). Every choice below rests on fixed runs,
except where a line says chirp.

| Change at tt, schematic, code 2 (fixed runs unless marked) | Locked range |
|---|---|
| the block before this attempt (1.8 pF, 1.4 nH, core 1.0 mA, no de-Q) | 4.3999 to 4.6353 GHz, +-2.61% |
| series path 0.7 to 2.8 nH, each with the capacitor for 3 GHz, and 1.2 to 3.5 pF with 1.4 nH (chirp) | +-2.82 to 3.10%, the same within 0.1 point above 1.8 pF |
| no path (10 fF), or the capacitor with no coil (chirp) | +-1.62%, +-2.72% |
| a shunt capacitor of 2 to 6 pF at tx_b, the series path resonant with it (chirp) | centre moved up 1.4%, +-2.56% |
| injection pair's tail 0.8, 1.2, 2.4, 3.2 mA (chirp) | +-2.90, 2.98, 2.81, 2.68% |
| 3.5 pF and a de-Q of 4 or 2 kohm, core 1.0 mA | +-2.65%, +-2.16% |
| 3.5 pF, core 1.2 mA, no de-Q or 4 kohm | +-2.78%, +-2.81% |
| 3.5 pF, core 1.6 mA, no de-Q, 4 kohm or 3 kohm | +-2.60%, +-3.06%, +-3.13% |
| 1.8 pF, core 1.6 mA, 4 kohm | +-3.05% |
| 3.5 pF, core 2.0 mA, 4 kohm | +-2.88% |

The series path is needed (+-1.6% without it) but its tuning is not: over 0.7 to 2.8 nH and 1.2 to
3.5 pF the range moved by 0.3 points, since the path's reactance (26 ohm at 3 GHz) is small beside
the injection pair's source resistance and the tail's, and its Q is near 0.5. The path stays at
1.8 pF and 1.4 nH. What widened the acquired range was the core's current with a de-Q together:
each alone did not. The block now has the core's tail at 1.6 mA and 3 kohm of res_high_po across
the tank (the coil's Q of 11 loaded to about 7.1 at tt); the ILFD draws 3.29 mA at tt against
2.65 before (bench ilfd). The tank starts at ss_hot within 5.6 ns at every code, at 0.77 V or more.

The bank was then sized on the extracted layout of the new drawing (mirrored halves, sizes read
from `blocks/ilfd.spice`). Each code's trim-state frequency at the three corners gave each bit's
share of the tank's capacitance (0.85 to 0.91 of its MIM at tt, 1.00 to 1.05 at ss_hot, 0.70 to
0.78 at ff_cold). Bits of 1 : 1.88 : 3.76 (5.83, 8.06 and 11.48 um plates) and fixed capacitors
of 9.14 um put the step from code 3 to 4 in line with its neighbours (2.24% at tt, between 2.14
and 2.19) and a code within 0.3% of 1.5 GHz at each corner. Steps of one fixed size are not
possible with MIM bits: the step grows with the code, on a smaller total, and is smaller where
the bits' share is smaller (ff_cold). They span 1.83 to 2.60% at tt, 1.93 to 2.80% at ss_hot and
1.70 to 2.35% at ff_cold (`signoff sim signoff/ilfd.toml ilfd_alone --corner X` on 23bbb4c,
extracted: tt 1382.6 to 1607.4 MHz, ss_hot 1316.8 to 1544.8, ff_cold 1452.7 to 1670.3;
`ilfd_code_reach` 4.96, 0.79, 0.95%, met; the tank at 90% of its swing within 5.6 ns).

The trim state takes capacitance out (trim = 1 turns its switch off). With 0.7% of f the range's
centre lay 0.81% above three times the trim-state frequency at tt (bench ilfd), and by chirps
0.40% at ss_hot and 1.05% at ff_cold; with 1.45% it lay 0.65% below at ss_hot and missed 4.60 GHz
by 2 MHz; with 1.2% (4.5 um plates) it lies +0.23% at tt, -0.27% at ss_hot and +0.68% at ff_cold.
One capacitor cannot centre all three within +-0.3%: the offset spreads over 0.95 points between
ss_hot and ff_cold, and the trim capacitor sits where the narrowest range (ss_hot) keeps 4.60 GHz;
ff_cold misses the centring by 0.38 points, inside its widest range.

Bench ilfd on the extracted layout (`signoff sim signoff/hagli.toml ilfd --corner X`, tt and
ss_hot on 38cefef, ff_cold on 23bbb4c, which differs only in the edge search's run count), the
CML buffer driven through the VCO's tank at the swing and tank resistance of the VCO measured in
the same run (band search at the hold voltage: tt band 8, 0.993 V, 328 ohm; ss_hot band 13,
0.960 V, 308 ohm; ff_cold band 3, 1.109 V, 359 ohm; the VCO's schematic, since the bench's cells
do not list it):

| Corner | Trimmed code, f_free | Locked range | Width | Centre against 3 f_free | Injected f0 current ratio, relation |
|---|---|---|---|---|---|
| tt | 4, 1495.8 MHz | 4.3478 to 4.6476 GHz | +-3.33% | +0.23% | 0.25, +-1.19% |
| ss_hot | 6, 1501.1 MHz | 4.3648 to 4.6171 GHz | +-2.81% | -0.27% | 0.16, +-0.81% |
| ff_cold | 2, 1500.8 MHz | 4.3727 to 4.6932 GHz | +-3.54% | +0.68% | 0.33, +-1.48% |

Both rows are met at the three corners on the extracted layout. The width itself stays under the
budget's +-3.7% (2.22% of input, half a step, the centring): the rows are met because the trimmed
code lands within 0.3% of 1.5 GHz at each corner and the centre within 0.7%, which the corners'
spread (the same code runs 4.6% lower at ss_hot and 4.6% higher at ff_cold than at tt, about two
steps) allows with these steps. A trim that lands half a step away, as at another corner or
reference frequency, leaves 2.22 + 1.2 + 0.3 = 3.7% to cover against +-2.8 to 3.6%. By the locking
relation, +-3.33% at tt with the loaded Q of about 7.1 is an effective injection ratio of 0.43,
+-2.81% at ss_hot (Q about 6.7) 0.35 and +-3.54% at ff_cold (Q about 7.4) 0.46; the pair's own f0
current against the core's reads 0.16 to 0.33, which gives under half the measured width. Every
device stays within 1.95 V between two terminals at ff_cold (1.98 V allowed).

## Trim pairs across the closure (row ilfd_trim_pairs)

The row tests the ILFD as it is used. For each code that the trim picks for some reference in
146.7 to 153.3 MHz, it asks for a lock at 30 times the lowest reference that picks it less the
closure's swing (2.22%, the limit of row `closure_swing`) and at 30 times the highest plus it.
Bench ilfd finds the codes and their references from the trim-state frequencies measured in the
same run and the logic's own rule (the 3-bit search, then the nearer neighbour, on a window of
256 reference cycles). Each count the search reads may be its floor or one above, by where the
window opens in a cycle, and every combination is searched. The counts change only where a
code's count crosses a whole number, so the picks are found exactly between those references.
Each pair is one transient of the 200-period lock test.

Measured on the extracted layout, driven through the CML buffer at the VCO's swing of the same
run (`signoff sim signoff/hagli.toml ilfd --corner X` on ba86424, each corner alone on two
workers, 517 / 510 / 641 s wall at tt / ss_hot / ff_cold). "Against 3 f_free" is the pair's input
against three times its code's trim-state frequency.

| Corner | Code, f_free | References that pick it | Pair | Input, against 3 f_free | Lock test |
|---|---|---|---|---|---|
| tt | 3, 1464.88 MHz | 146.700 to 148.612 MHz | low | 4.30330 GHz, -2.08% | locked, 0.01 ppm |
| tt | 3 | | high | 4.55734 GHz, +3.70% | unlocked, beat 84.5 MHz |
| tt | 4, 1497.73 MHz | 148.038 to 151.879 MHz | low | 4.34256 GHz, -3.35% | unlocked, beat 31.2 MHz |
| tt | 4 | | high | 4.65752 GHz, +3.66% | unlocked, beat 59.0 MHz |
| tt | 5, 1530.65 MHz | 151.292 to 153.300 MHz | low | 4.43801 GHz, -3.35% | unlocked, beat 42.7 MHz |
| tt | 5 | | high | 4.70110 GHz, +2.38% | locked, 0.15 ppm |
| ss_hot | 5, 1466.05 MHz | 146.700 to 148.932 MHz | low | 4.30330 GHz, -2.16% | locked, 0.30 ppm |
| ss_hot | 5 | | high | 4.56714 GHz, +3.84% | unlocked, beat 136.3 MHz |
| ss_hot | 6, 1502.55 MHz | 148.343 to 152.680 MHz | low | 4.35150 GHz, -3.46% | unlocked, beat 71.7 MHz |
| ss_hot | 6 | | high | 4.68210 GHz, +3.87% | unlocked, beat 132.8 MHz |
| ss_hot | 7, 1544.70 MHz | 152.093 to 153.300 MHz | low | 4.46150 GHz, -3.72% | unlocked, beat 115.1 MHz |
| ss_hot | 7 | | high | 4.70110 GHz, +1.45% | locked, 0.64 ppm |
| ff_cold | 0, 1452.77 MHz | 146.700 to 147.000 MHz | low | 4.30330 GHz, -1.26% | locked, 0.01 ppm |
| ff_cold | 0 | | high | 4.50790 GHz, +3.43% | locked, 0.22 ppm |
| ff_cold | 1, 1477.42 MHz | 146.700 to 149.494 MHz | low | 4.30330 GHz, -2.91% | locked, 0.06 ppm |
| ff_cold | 1 | | high | 4.58438 GHz, +3.43% | locked, 0.26 ppm |
| ff_cold | 2, 1502.83 MHz | 148.905 to 152.065 MHz | low | 4.36799 GHz, -3.12% | locked, 0.10 ppm |
| ff_cold | 2 | | high | 4.66321 GHz, +3.43% | locked, 0.17 ppm |
| ff_cold | 3, 1532.33 MHz | 151.466 to 153.300 MHz | low | 4.44310 GHz, -3.35% | unlocked, beat 64.7 MHz |
| ff_cold | 3 | | high | 4.70110 GHz, +2.26% | locked, 0.02 ppm |

`trim_pair_failures` is 4 at tt, 4 at ss_hot and 1 at ff_cold (at most 0): the row is missed at
every corner. The same runs measured the trimmed code's range: tt code 4 from 4.3446 to 4.6482 GHz
(-3.31% and +3.45% of 3 f_free), ss_hot code 6 from 4.3652 to 4.6205 GHz (-3.16%, +2.50%),
ff_cold code 2 from 4.3687 to 4.6946 GHz (-3.10%, +4.13%), the figures of the clean-clone CI run
on cb1d2d5. The other codes' edges were not measured. Every pair that fails lies 3.35% or more
from its code's 3 f_free, on the side that faces the next code. The outer pairs (146.7 MHz less
the swing, 153.3 MHz plus it) lie 1.3 to 2.9% from theirs and lock, and so do ff_cold's pairs at
+3.43%, inside that corner's +4.13%.

The unlocked pairs are not marginal. Each slips at a beat of 31 to 136 MHz, its phase straying
0.7 to 3.2 output periods from its mean over the 200. The pair nearest an edge, ff_cold code 2 at 4.36799 GHz, lies
between the bisection's last unlocked (4.36661 GHz) and locked (4.36868 GHz) inputs and locks.
Rerun alone for its trajectory, its phase against every third input edge moved by 4e-5 of an
output period over the 200 periods, settling, at 0.10 ppm, as in the bench. The known-answer
tests in `tests/test_ilfd_lock.py` drive the lock test with Adler's equation 1e-3 of the range
outside an edge, which it fails in every window (at least 29 ppm where the phase lingers), and
1e-3 inside, which it passes once settled.

What the row needs, by arithmetic on these figures: a code inside the range is picked over 2.1 to
2.9% of reference (half the steps to its two neighbours, 1.7 to 2.8% here, and one count of 256
either way, 0.4%), so its inner pairs lie half that span plus the swing from its centre, 3.35 to
3.87% here. The ILFD's range stands at -3.1 to -3.3% and +2.5 to +4.1% about 3 f_free at its trimmed
code, and the plan's budget was +-3.7%. At tt the trimmed code misses by 0.05% low (4.3426 GHz
against its edge 4.3446) and 0.2% high (4.6575 against 4.6482); with its range, code 4's pairs
would pass at a swing of 2.0% or less, and at ff_cold code 2's at 2.2% or less. At ss_hot the
top of the range is 1.4 points short of +3.87%.

| # | What was tried | Figure | Run |
|---|---|---|---|
| 10 | nothing on the block: the trim pairs measured first, at three corners | 4 / 4 / 1 of 6 / 6 / 8 pairs fail at tt / ss_hot / ff_cold | bench ilfd on ba86424, as above |

The levers are the ILFD's width, the trim's span and the closure's swing. A width of +-3.9% at
every corner (about +1.4 points at the top at ss_hot, +0.4 at tt) would meet the row at 2.22%.
A smaller swing helps only if row `closure_swing`'s limit is tightened, since the pairs are tested
at that limit, and at ss_hot it would have to fall to 0.9% for code 6's range. A finer trim step
narrows the span, but with three bits the bank's reach across the corners (two steps between tt
and each outer corner, 4.6%) leaves little room. None of these was tried in this issue.

At the four crossings, on the same extracted layout (`python3 benches/crossings/crossings.py -j 1
ilfd` on 9dd2ce0, which holds the same bench, one crossing at a time; `docs/crossings.md`), the
trimmed code's range is +-3.69% at ss_cold (code 6, 4.3490 to 4.6818 GHz), +-1.80% at
ff_hot_1v71 (code 2, 4.4439 to 4.6070), +-3.59% at ff_rc_high (code 6, 4.3717 to 4.6974) and
+-1.96% at ss_rc_low (code 2, 4.4108 to 4.5874). The two crossings at 1.71 V and 125 C with
low resistors narrow the range to about +-2% and miss `ilfd_lock_low` (and `ilfd_lock_high` at
ss_rc_low) at the trimmed code itself; the schematic had given 4.512 to 4.668 and 4.460 to
4.652 GHz there. Trim pairs fail 3 of 6 at ss_cold, 6 of 8 at ff_hot_1v71, 4 of 6 at ff_rc_high
and 6 of 6 at ss_rc_low; each failing pair is listed with its figures in `docs/crossings.md`.
The trim's reach is met at all four.

## Design failures in full

The notes of *Hagli design failures* whose attempts this record keeps, each in full under its note's
title (the runs are `signoff sim signoff/hagli.toml BENCH --corner X` unless named otherwise, and
"scratch" runs were hand runs of the block's bench deck).

### A larger swing quenched the ILFD

Symptom: with 190 and 250 ohm loads (0.83 and 0.86 V differential at the injection gates) the ILFD's
oscillation died at tt once the input reached its range. Cause: in an ILFD whose injection pair
shares the core's tail, the pair's mean current grows with the square of its gate swing and is taken
from the core. Fix: the ILFD's injection pair got a tail of its own; the buffer keeps 112 ohm loads
and 6 mA, 0.5 to 0.6 V at the gates, which is not what limits the range there (0.87 V gave +-1.3%
against +-1.5% at 0.52 V). Run: scratch chirp runs of `benches/ilfd.sp` at tt.

### Lock range under +-0.5% at tt

Symptom: with a 24 um core, a 24 um injection pair and the coil's Q of 11, the divider locked over
less than +-0.5%. Cause: the injection gates sit at 1.42 V with the tail at 0.9 V, and the body
effect added about 0.2 V of threshold, so the injection pair barely conducted. Fix: the injection
pair at 192 um with its body on the tail, a 700 ohm de-Q resistor, the core at 96 um: +-1.45% (still
short: see the attempts). Run: scratch range scans at tt.

### Injection quenched the oscillation

Symptom: only the 4.5 GHz forced response of about 55 mV was left. Cause: a wide injection pair
beside a narrow core (12 against 96 um), or an injection common mode raised to 1.6 to 1.8 V, took
the tail current at each 3f0 peak and the core's negative resistance fell below the tank loss. Fix:
the core at 96 um, the common mode left at the CML buffer's 1.42 V. Run: scratch scans at tt.

### Locked range off-centre (first cut)

Symptom: at every corner the locked range's top edge sits about 0.1 to 0.3% above 3 f_free and the
range reaches about 3% below it (tt, code 4: 4.373 to 4.502 GHz for a trim-state f_free of 1499.6
MHz), so a trim on 10 x fref leaves 4.5 GHz on the top edge. Cause: injection pulls the ILFD's own
frequency down: driven off-lock through the CML buffer at 4.0 and 4.9 GHz, code 4 runs at 1478.7 and
1485.6 MHz, 1.0 to 1.4% below its injection-off 1499.6 MHz (the injection pair's mean current grows
with its gate swing, at the core's expense, in a tank whose Q the de-Q resistor has brought to about
5). Fix, in the sequence: the trim aims 3 counts (1.2%) above 10 x fref (`benches/sequence.py`),
which at tt picks code 5 and centres 4.5 GHz in the range; the logic will carry it as a register's
reset value. Run: `benches/ilfd.py`'s `run_ilfd` by hand at tt with ain = 0 and 0.5 at 4.0 and 4.9
GHz.

### No oscillation with the injection pair's body on the tail

Symptom: the 16 nH tank never started at tt. Cause: at the 1.0 V tail the body tie gave the
injection pair a threshold 0.3 V below the core's, so it took 83% of the shared tail (0.59 against
0.12 mA a device). Fix: both bodies at vss. Run: scratch operating point at tt.

### Injection quenched the oscillation at ss_hot

Symptom: with the injection pair (96 um) and the core (48 um) on one 1.43 mA tail, the tank died at
ss_hot when the input left the locked range's top, and never restarted; at tt the same happened with
0.83 V at the gates or a 1.1 mA tail. Cause: the pair's mean current grows with its 3f0 swing and
starves the core. Fix: the injection pair has its own 1.6 mA tail, AC-coupled to the core's through
1 pF, which carries the core's 2f0 to its sources; no quench at any corner. Run: scratch chirp runs
at tt and ss_hot.

### Gates below the core's level gave no injection

Symptom: with the AC-coupled gates biased 0.2 or 0.4 V below vdd (a replica with a lower overdrive)
the ILFD's frequency did not move over 4.2 to 4.8 GHz. Fix: gates at vdd, the core's own gate level,
so the pair's overdrive is the core's, which the tail current holds. Run: scratch chirp runs at tt.

### The locked range sits above the injected free-running frequency

Symptom: with the new pair the range's centre lies 0.6 to 1% above the frequency that the ILFD runs
at with injection on and off lock (the first cut's lay below). Fix: the trim state takes capacitance
out (0.7% of f), so that the trim-state frequency is the range's centre; the trim aims at 10 x fref
with no offset. Run: scratch chirp runs at tt, ss_hot and ff_cold.

### The pair finder's first sums cancelled

Symptom: on a hand-made flat netlist whose fingers are devices of their own, every other one with
drain and source exchanged, bench `ilfd` read i_inj_ratio 0.399 against the schematic's 0.0696.
Cause: the kit's [id] is the channel's current from its higher end whichever end the card names
first, and the finder had negated the exchanged fingers. Fix: a side's probes summed, times the sign
of its drain against its source; the schematic renamed and exchanged in that way gives its own
figures exactly (0.069622), the netlist of single fingers with dummies 0.0659. Run: `signoff sim` of
bench `ilfd` at tt on the hand-made netlists, through scratch configurations.

### The lock test passed a divider that slips

Symptom: bench `ilfd` gave tt's low edge as 4.3961 GHz, where a 300 ns run of the extracted ILFD at
code 4 slips a third of an output period every 47 ns (the design review saw slips near 145 and 285
ns on an earlier netlist), while 4.3980 GHz holds with its phase settled 26 ns after the injection
is on. Cause: the test judged the phase over the last 50 output periods (33 ns) of an 85 ns run,
shorter than the slips' period just past the edge, and never looked at the frequency. Fix: one test,
`measure.injection_locked`, for every bench that judges the ILFD's lock: 200 output periods after 40
ns of settling, the phase within a tenth of an output period of its mean, and the output within 10
ppm of a third of the input; known-answer tests on a slipping divider, one 20 ppm off, too few
periods and missing or garbled input. Run: scratch 300 ns runs of `benches/ilfd/ilfd.sp` at 4.3961
and 4.3980 GHz, tt, on commit 0731c39.

### Chirp runs overstated the locked range

Symptom: with the series-tuned coupling, a 3.5 pF tail capacitor and a 4 kohm de-Q, an input swept
from the range's centre outwards held lock over +-3.27% at tt (code 2, schematic), but the
fixed-frequency runs of the 200-period test locked over 4.3955 to 4.6344 GHz, +-2.65%. Cause: the
divider is bistable outside the range it acquires: at 4.385 GHz, 0.24% past that edge, a 400 ns run
from the free-running start beats at 63 MHz with the tank's swing moving between 0.50 and 1.04 V,
while the sweep from the centre stays locked down to 4.370 GHz. The review's chirp figures were hold
ranges. Fix: every candidate compared by fixed-frequency bisection; the core's tail at 1.6 mA with a
3 kohm de-Q widened the acquired range to +-3.13% at tt, where the de-Q alone added 0.04 points.
Run: scratch chirp and fixed runs of the bench ilfd deck at tt with an ideal 0.99 V drive.

### The trim state overshot at ss_hot

Symptom: with the trim state taking out 1.45% of f the range at ss_hot lay 0.65% below three times
the trim-state frequency and locked up to 4.5979 GHz, 2 MHz short of 4.60. Cause: the MIM trim
capacitor is larger at ss_hot's high-capacitance corner, and the range there is the narrowest
(+-2.83%). Fix: 1.2% of f (4.5 um plates): the centre at tt moved from +0.81% (0.7% of f) to +0.23%.
Run: `signoff sim signoff/hagli.toml ilfd --corner ss_hot` on the extracted layout with 5 um plates,
the design of 38cefef otherwise.
