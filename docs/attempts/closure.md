# Attempts: the closure (row closure_swing)

The closure releases the feedback dividers onto a running reference, and its first phase error sets
how far the VCO swings after the release (row closure_swing, at most 2.22% from 30 times the
reference, not built yet). These notes placed the first feedback edge and kept the detector idle
until it.

## No reset, so the closure could not place the first feedback edge

Symptom: the rst_n port was wired but drove nothing, and the first feedback edge could land anywhere
on the 750 MHz grid (+-0.67 ns). Fix: in reset, stage 1's sample node is held low (a pull-down and a
third series PMOS, both from a local inverter of rst_n), so the next clk high pulls toggle low, and
q rises on the first rising clk edge after the release. The release must come at least 0.17 ns
before that edge at ss_hot (0.12 ns at ff_cold); a later one slips by one clk period or gives a late
edge, which align keeps clear of ("The first error moved with the corner" below). Duty 49.7, 50.4,
49.6% and f_max 6.77, 5.29, 8.16 GHz at tt, ss_hot, ff_cold, as before. Run: `signoff sim
signoff/hagli.toml div2` at the three corners (reset_ok = 1); scratch release sweeps at ss_hot and
ff_cold.

## The first error moved with the corner

Symptom: a reference flop, four flops on falling clk edges and one on a rising edge put the first
feedback edge -0.48 to +0.10 ns from a reference edge at tt; a fixed delay centred it (-0.32 to
+0.34 ns) but ss_hot then gave -0.10 to +0.56 ns. Cause: the reference flop's clock to q and the
dividers' clock to q add to the error and grow by a quarter at ss_hot. Fix: the sampling flop runs
on the ILFD clock delayed by a replica of those delays (nine inverters, 0.5 ns at tt), followed by
one rising and three falling retiming flops: -0.335 to +0.335 ns at all three corners. Run: `signoff
sim signoff/hagli.toml align` at tt, ss_hot and ff_cold, before and after.

## The detector ran on while the feedback dividers were held

Symptom: in the whole transistor loop at tt with the reference running through the dividers' hold,
up rose on the first reference edge and stayed high for the 20 ns hold, and the reference edge that
belonged to the first feedback edge was lost (that deck's pump does not hold, so vctrl rose from
0.90 to 1.75 V before the first feedback edge; the sequencer's closure leaves the same up state to
the pump when hold falls). Cause: the detector had no reset input, so nothing held it idle with the
dividers. Fix: an input rst_n, wired to align's rst_n with the dividers. The reset chain's last
inverter became a NAND with rst_n, so rst_n low holds rst high and both flip-flops disarmed. The
edge that ends a pulse in lock still rises through the same 2 um PMOS, so reset_ps moved by +0.5 to
+1.0 ps at the three corners and up_dn_skew_ps by under 0.01 ps. With the reset, vctrl stayed at
0.89 V through the hold, and the first pair, fb 0.3 ns ahead, gave dn 532 ps against up 209 ps.
Runs: scratch `benches/loop.sp` decks at tt with the reference from 4 ns and the release at 20 ns,
old and new netlists; `signoff sim signoff/hagli.toml pfd` at the three corners (`rst_hold_ok` = 1).

## The start kicked vctrl to the rail

Symptom: vctrl went from 0.69 to 1.78 V within the first 25 ns. Cause: while the dividers sat in
reset (20 ns) the feedback stayed low and the reference rose three times, so the detector held `up`
and 400 uA ran into the filter; a phase error of a few ns at the first edges does the same, and
either moves the VCO by more than the ILFD's range. Fix: the bench starts phase-aligned: the
detector idle (`.ic` on its TSPC nodes), the reference still until the feedback's first rising edge,
which a 40 ns first run finds. Run: the 250 ns reruns at tt with the reference from 1 ns and from
4.3 ns.

## The closure with the detector's up state set

Symptom: with the first feedback edge 0.37 ns ahead of its reference edge, vctrl ran to the rail
(1.82 V) after the closure and lock came 0.85 us later. With the first edge 0.30 ns behind, vctrl
peaked at 1.15 V. Cause: while the feedback dividers are held, the reference edges set the
detector's up output. The first feedback edge then resets it just before its own reference edge,
which starts a new up pulse that the next feedback edge ends, a full period of error. Fix in the
model: the detector is held idle with the feedback dividers (then a parameter, `pfd_rst` = 1): vctrl
then peaked at 1.04 V for the same leading edge. Run: `python3 model/sim.py --case power_up --set
pfd_rst=0 --set align_delay_ns=2.45`, against `pfd_rst=1` and against `align_delay_ns=2.75`. The
transistor detector has since taken the same reset ("The detector ran on while the feedback dividers
were held" above), and the model's detector now always follows the dividers' rst_n, so the parameter
is gone.
