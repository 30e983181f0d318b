# Attempts: the drawn ILFD's trim reach (rows ilfd_trim_reach and ilfd_code_reach)

The row asks that the trim on 10 x fref find a code at every corner. On the schematic it is met at
tt, ss_hot and ff_cold. Source of the figures below: the extracted layout (`layout/ilfd.tcl`,
capacitance only), bench ilfd at tt.

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | first drawing: the pairs' halves with the tank on their outer columns, the tank's tracks side by side, the bank's switches and resistors far from its caps | f_free 1381.9 MHz at code 4, 1438.9 MHz at code 7 (schematic 1496.4 MHz at code 4): no code reaches 10 x fref | `signoff sim signoff/hagli.toml ilfd --corner tt` |
| 2 | the tank on the inner columns, the bank under its caps, a vss track and then spare tracks beside the tank's pair, the coil's pads side by side: 140 fF on each end, 35 fF of it between them | f_free 1387.2 MHz at code 4, 1454.2 MHz at code 7; trim_code 7 with trim_fail 1, trim_reach_fails 2; locked 4.3505 to 4.4854 GHz, its centre 1.27% above 3 f_free, swing 1.014 V | the same bench in a scratch copy whose current probes read tank voltages |
| 3 | Cf1 and Cf2 cut from 10.45 to 8.93 um to give back 120 fF | trim state 1496.2 MHz at code 5, but no lock at 3 f_free (pulled to 1561 MHz); locked at +4% | the same, and the bench's lock_start deck by hand |

| 4 | the coil's halves coupled (k 0.6, 5 nH each: 16 nH and the same Q differentially), Cf at 10.45 um | trim_code 7, f_free 1497.9 MHz; locked 4.3841 to 4.6010 GHz, centred within 0.02% of 3 f_free; trim_reach_fails 1 (the top code) | `signoff sim signoff/hagli.toml ilfd --corner tt`, scratch copy |
| 5 | the same coil, Cf cut to 8.93 um | trim_code 3, f_free 1490.5 MHz; locked 4.3583 to 4.5804 GHz, centred within 0.05%; trim_reach_fails 0; ILFD alone: code reach -1.65% at ff_cold (its code 0 at 1491.7 MHz) | the same; `signoff sim signoff/ilfd.toml ilfd_alone` at three corners |
| 6 | the same coil, Cf at 9.38 um | ILFD alone: code reach +4.75% at tt, -0.12% at ss_hot (code 7 at 1531.1 MHz), +0.39% at ff_cold | `signoff sim signoff/ilfd.toml ilfd_alone` at three corners |
| 7 | the same coil, Cf at 9.33 um (the drawing as committed) | ILFD alone: code reach +5.09% at tt, +0.21% at ss_hot, +0.16% at ff_cold: met; code 4 at 1505.0 MHz at tt | the same |

Attempts 1 to 3 fought the tank's common-mode resonance, 3.48 GHz on the schematic and 2.98 GHz
drawn, near 2f0: a scratch trial with 74 fF more from each tank end to vss and Cf at 9.6 um locked
at 3 f_free at code 7 (1519.4 MHz) but not at code 6. Its cause was the coil model, whose halves had
no mutual inductance (section "The coil model's halves were uncoupled" below); with them coupled,
attempts 4 to 7 re-centre the drawn ILFD by Cf alone. The margin of the code reach is thin at ss_hot
and ff_cold (0.2%): the bank's span, about 16% from code 0 to code 7, barely covers the corners'
spread of 12% plus the reference's +-2.2%.

## Design failures in full

The notes of *Hagli design failures* whose attempts this record keeps, each in full under its note's
title (the runs are `signoff sim signoff/hagli.toml BENCH --corner X` unless named otherwise, and
"scratch" runs were hand runs of the block's bench deck).

### The ILFD alone read every code 1.3 to 1.9% high

Symptom: bench `ilfd_alone` with its injection inputs held by ideal sources at the CML buffer's
output level gave code 4 at 1524.3 MHz at tt, where bench `ilfd`'s trim state gives 1496.4 MHz, and
missed `ilfd_code_reach` at ff_cold (-1.17%). Cause: the tank's f0 reaches the injection gates
through the pair's gate-drain capacitance and meets, through the 1 pF coupling capacitors, whatever
drives them; an ideal source is not the buffer's 102 ohm and 26 fF a side (tt), and the ilfd_buf's
4.6 fF and 16 kohm a side were missing from the tank. Fix: both neighbours as their impedance at 1.5
GHz at each corner, from an operating point and ac runs of the blocks with signoff's start file; at
bench `ilfd`'s time step, code 4 at 1497.3 MHz and every code within 0.1% of bench `ilfd`'s trim
state at the three corners. Run: `signoff sim signoff/ilfd.toml ilfd_alone` at tt, ss_hot and
ff_cold, before and after.

### Code reach missed at ss_hot

Symptom: `ilfd_code_reach` -0.08% at ss_hot: code 7 runs at 1531.8 MHz, 1.2 MHz below 10 x 153.3 MHz
(tt +5.28%, ff_cold +0.27%, schematic). Cause: code 7 is set by the fixed capacitors alone and code
0 by the bank as well, and between ss_hot's top and ff_cold's bottom they must cover the corner
spread (code 0 moves 13.1% from ss_hot to ff_cold) plus the reference's 4.5%; `ilfd_trim_reach`
passes because it lets the trim end half a step beyond the end code. Fix, pending on the block: in
scratch runs the fixed capacitors at 0.95 times their area and the bank's at 1.1 give +1.71% at
ss_hot and +0.40% at ff_cold, with steps about a tenth larger. Run: `signoff sim signoff/ilfd.toml
ilfd_alone --corner ss_hot`; scratch runs of its deck on code 7 at ss_hot and code 0 at ff_cold.

### The ILFD's frequencies read 0.1% low at 50 steps a cycle

Symptom: code 7 at ss_hot ran at 1530.1, 1531.5 and 1531.8 MHz with 50, 100 and 200 steps a cycle of
1.8 GHz (code 0 at ff_cold 1461.5, 1462.6, 1462.9 MHz), where the code reach's margins are tenths of
a per cent. Cause: the trapezoidal rule's phase error, which falls with the square of the step. Fix:
bench `ilfd_alone` takes 200 steps a cycle of 1.8 GHz (2.8 ps, under a minute a corner); bench
`ilfd`'s trim-state frequencies at 50 steps a cycle of 1.6 GHz read about 0.1% low. Run: scratch
runs of `benches/ilfd_alone.sp` at the three steps.

### The drawn tank ran 7.7% slow

Symptom: f_free at code 4 fell from 1496.4 MHz (schematic) to 1381.9 MHz, and even code 7 (1438.9
MHz) stayed below 10 x 150 MHz. Cause: 144 fF of wiring on each tank end, 38 fF of it between tp and
tn, and the pairs' halves with their drains on the outer columns (M3's tank side 26.1 against the
schematic's 20.9 um2). Fix so far: the tank's ends on the inner columns (23.8 um2), the bank's
switches and resistors under their caps, the tank's tracks side by side between spare tracks: 140 fF
each end, 35 fF of it between them; f_free at code 4 is 1387.2 MHz. Runs: `signoff sim
signoff/hagli.toml ilfd --corner tt`, with and without `--schematic`.

### Cutting Cf1 and Cf2 for the wiring moved the locked range off the trim state

Symptom: with Cf1 and Cf2 at 8.93 um the trim state ran at 1496.2 MHz at code 5, but the ILFD did
not lock at 3 f_free: injection pulled it to 1561 MHz, and it locked at 4% above f_free but not at
2%. With Cf at 10.45 um it locks at 3 f_free, at code 7 (1454.2 MHz), the highest, and the trim
falls short of 10 x fref. Cause: the wiring loads each tank end to ground and the tails, and the
tank's common-mode resonance (its coil's halves against these) fell from 3.48 GHz on the schematic
to 2.98 GHz, onto 2f0 at 1.5 GHz; a cut of the differential Cf restores f0 but not this. Fix: the
coil model's coupling, below. In a scratch trial, 74 fF more from each end to vss (a 5.9 um MIM)
with Cf at 9.6 um put the resonance at 2.72 GHz, and the ILFD locked at 3 f_free at code 7 (1519.4
MHz) but not at code 6 (1479.2 MHz). Runs: `benches/ilfd.py` on the extracted netlist at tt in a
scratch copy whose current probes read tank voltages; the bench's lock_start deck by hand on the
extracted netlist; an AC common-mode drive of tp and tn in that deck.

### The coil model's halves were uncoupled

Symptom: the common-mode resonance above, which no Cf could move off 2f0. Cause:
`coils/coil_ilfd.spice` drew the 16 nH as two 8 nH halves with no mutual inductance, so the common
mode saw 4 nH; a centre-tapped octagon couples its halves, and the common mode sees lh(1 - k) a
side. Fix: the halves coupled with k = 0.6 and 5 nH each (16 nH differential, the same series loss,
so the same Q), a requirement that the datasheet puts on the coil. On the extracted netlist at tt,
bench ilfd then locks centred on the trim state (-0.02% with Cf at 10.45 um, -0.05% at 8.93 um) over
+-2.4%, and Cf1 and Cf2 at 9.33 um put the trimmed code on 10 x fref. Runs: `signoff sim
signoff/hagli.toml ilfd --corner tt` in scratch copies with Cf at 10.45 and 8.93 um; `signoff sim
signoff/ilfd.toml ilfd_alone` at three corners with Cf at 8.93, 9.38 and 9.33 um.
