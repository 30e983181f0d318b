# Attempts: the model's power-up (rows lock_time, band_search)

The rows ask for lock within 30 us from power-up, the ILFD trim and band search included, with the
model around the real logic, and for the band search to end on the band nearest 4.5 GHz (band_ok).
These notes record the model's failures to lock and the band search's wrong bands.

## The model does not lock at ss_hot

Symptom: no lock in 40 us from power-up at ss_hot (and none at 153.3 MHz at tt, 32.8 us at 146.7
MHz); the search ends on band 12 where the transistors' curves give 13. Cause: the ILFD's measured
locked range at its trimmed code lies 1.13% below and 0.00% above its trim-state frequency at ss_hot
(2.66% and 0.10% at tt), so the loop's 4.5 GHz sits on its top edge. With the range set to the
architecture's 4.4% either way the same parameters lock in 17.5 us at ss_hot and tt, and in 17.1 and
17.9 us at 153.3 and 146.7 MHz. Fix: the ILFD's redesign (its rows). With it (1.68% below and 2.47%
above at ss_hot, trimmed code 6) the model locks in 17.5 us at ss_hot, at 146.7 and 153.3 MHz in
17.9 and 17.1 us, and in 18.5 us after the VCO stood on band 0. Run: `signoff sim signoff/hagli.toml
model --corner ss_hot` and `--corner tt`; `model/sim.py --set ilfd_lock_low_pct=4.4 --set
ilfd_lock_high_pct=4.4` on their parameter files.

## The band search picks a wrong band at ss_hot

Symptom: the model's search at ss_hot ended on band 14, whose frequency at the hold voltage (4543.5
MHz) counts 258.5 against 256, where band 13 (4490.5 MHz) counts 255.5; the same with the ILFD's
range at 4.4%, 10% and 20% either way. Cause: the count, not the search or the models: the windows
read band 8 as 245 (241.7 due) and band 14 as 255 (258.5 due), four counts off, so band 14 passed as
at or below the target, the search tried 15 (266) and kept 14 of the pair 14 and 15. The two Gray
counts of the feedback divider began at a Johnson phase the logic does not know (the logic's note
"Windows read 4 counts off"). Fix: that note's count, merged since: the same parameters now read
242, 252, 259 and 255 for bands 8, 12, 14 and 13 and end on 13. Guard: the logic bench runs
`band_search` also on `tb/params_ss_hot.txt` (these fitted curves, the range at 20%), which fails
with the old count (band 14, nearest 13). Run: `model/sim.py --case power_up --set
ilfd_lock_low_pct=20 --set ilfd_lock_high_pct=20` on the ss_hot parameters of `signoff sim
signoff/hagli.toml model --corner ss_hot`, with a per-window monitor, on the old and the new count.

## An unlocked power-up printed lock_us = -0.001

Symptom: `model/sim.py --case power_up` printed `lock_us = -0.001` with no lock, a figure that a
`max` row would pass. Cause: the run printed its no-lock marker (-1 ns) as the lock time. Fix: the
run prints `model_locked` and a lock time only when locked; sim.py prints `model_locked = 0` and
`lock_us` = the window (`power_up_us`, a lower bound) and exits 1, as bench `model` reads it. Run:
`model/sim.py --case power_up` on the ss_hot parameters with the first ILFD's range.

## The search's code table sat one band off

Symptom: with the redesigned ILFD (locked from 1.45% below to 2.31% above its trim-state frequency
at tt) the model's search at tt ended on band 8 (4467.6 MHz) where band 9 (4512.3 MHz) is nearest;
band_ok = 0. Cause: the table that the ILFD code follows during the search put bands 2a - 1 and 2a
on code a, so band 9 ran on code 5, 1.78% below its trim-state frequency and outside its range: the
ILFD free-ran and the window read its own 258 (band 9 counts 256.7), tying with band 8's 254. On the
fitted curves bands 2a and 2a + 1 lie from 1.3% below to 2.1% above code a at tt and ss_hot. Fix:
the table's reset value puts bands 2a and 2a + 1 on code a; the model ends on band 9 at tt. Guards:
bench `model` prints band_ok at every corner (row `band_search`) and runs the P1 case (the search
after the VCO stood on the furthest band) at every corner; the logic bench runs `band_search` on
`tb/params_tt.txt`, which fails with the old table. Run: `signoff sim signoff/hagli.toml model
--corner tt`, its power-up with a per-window monitor, then `model/sim.py` on its parameters.

## Windows read 4 counts off

Symptom: at ILFD code 5 a trim window read 266 where 262 was due, and band 8 read 254 for 258, so
the band search chose band 8 over the nearer band 7. Cause: the two Gray counts of fb4 cycles, one
on each fb4 edge, started counting at a Johnson phase that the logic does not know, so the count
read on one edge stood one fb4 cycle from the count read on the other, and each change of the
Johnson phase's choice moved the reading by 4. Fix: the falling-edge count copies the rising-edge
count, so the two agree from any start. The bench's `count_skew` scenario (the phase bits skewed by
up to 3 ns against the count) guards it. Run: `tb/tb_loop.sv` scenario `band_search` with a
per-window monitor, before and after.
