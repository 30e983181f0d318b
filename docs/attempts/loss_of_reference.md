# Attempts: loss of reference (row logic_failures)

The sequencer declares `los` 8 fb4 cycles after the reference's last edge. The logic bench's
scenarios count each late or false `los` as a failure (row logic_failures, none allowed).

## Loss of reference declared late

Symptom: `los` rose 9.6 to 10.8 fb4 cycles after the reference's last edge, where 8 is due. Cause:
the detector waited for 8 still samples behind its two-flop synchroniser and the flop that compares
each sample with the last, which adds 3 cycles, and the first sample comes up to one cycle after the
activity's last change. Fix: 4 still samples, so `los` comes 6 to 7 fb4 cycles after the activity's
last change, 5.6 to 6.8 from the reference's last edge in the bench. The architecture's "still for 8
fb4 cycles" now reads as 8 cycles from the reference's last edge to `los`. Run: `python3
benches/logic.py`, scenarios `los_lock` (four stopping phases), `los_trim`, `los_search`,
`glitch_return`, counted from the reference's last falling edge at fb4's own period, before and
after.

## Still samples at start-up

Symptom: with the feedback at 5.2 GHz (fb4 1.156 times clk_logic) the still count reached 3 just
after fb4 started, one short of a false `los` at 4. Cause: the synchroniser's first two samples
after reset are its reset value and were counted as still. Fix: the count starts once the
synchroniser has filled; the largest still run is then 1 sample from 3.9 to 5.2 GHz. Run: `python3
benches/logic.py`, scenario `fast_feedback`.
