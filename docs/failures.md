# Hagli design failures

One short note a design failure: symptom, cause, fix, and the run that showed it. Runs named
"scratch" were hand runs of the block's bench deck with the corner's header, before the block was
in a signoff bench; the others are `signoff sim signoff/hagli.toml BENCH --corner X`.

## cml_buf
- **Swing short at ss_hot.** Symptom: 0.675 V differential at 4.6 GHz at ss_hot with a 12 um pair
  and 160 ohm loads (0.7 V needed). Cause: the tail current was not fully steered: the on side went
  into triode at the swing's bottom while the off side still conducted; a 0.5 GHz run gave the same
  0.69 V, so it was not bandwidth. Fix: a 14 um pair and 168 ohm loads: 0.754 V. Run: scratch
  `benches/cml_buf.py` at ss_hot with an ideal 100 uA reference.

## ilfd_buf
- **Slow edges at ss_hot.** Symptom: output edges of 131/111 ps at ss_hot with two stages. Cause:
  the small self-biased first stage drove the output stage directly. Fix: a third inverter: edges
  of about 59/49 ps at ss_hot at 0.21 mA, and the least input that still toggles fell from 187 to
  77 mV. Run: scratch edge measurement at ss_hot.

## drv
- **Duty cycle off with evened edges.** Symptom: 51.1% duty at tt with a 36 um final PMOS, which
  evened the edges to 95/80 ps. Cause: the last stage's p/n ratio no longer matched the earlier
  stages'. Fix: back to 28 um (p/n 2:1 throughout): 50.2%. Run: scratch `benches/drv.py` at tt.

## bias
- **The pump-current loop oscillated.** Symptom: a 1.3 MHz limit cycle in ib_cp (19 to 29 uA), so
  ff_cold read 22.96 uA instead of 23.9. Cause: a loop gain of about 2000 with only 1 pF at its
  high-impedance node and other poles at 40 to 90 MHz. Fix: Miller compensation across Mvgs, 1.8 pF
  MIM in series with 9.9 kohm. Run: `signoff sim signoff/hagli.toml bias --corner ff_cold` on the
  first version, then a scratch step-response deck.
- **False operating point at -40 C.** Symptom: ib_vco stuck at 16 to 18 uA at -40 C at 1.71 and
  1.8 V (tt and ss models; ff at 1.71 V). Cause: the start-up injector sat between pbias and nbias;
  as pbias sits below nbias when running, it conducted, and the detector was too weak to turn it
  off. Fix: the injector sinks pbias to vss, with a stronger detector (w = 4) and a weak pull-up.
  Run: scratch sweep of tt, ss and ff models at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V.
- **Model check failed at ss, -40 C.** Symptom: ngspice "Fatal: Pclm ... not positive". Cause:
  the pfet bin at w = 0.42, l = 20 fails the ss model's check at -40 C. Fix: l = 10. Run: the same
  sweep.
- **Bench currents drifted under trap.** Symptom: the output currents drifted by up to 2% over
  microseconds while every node voltage stood still. Cause: trapezoidal integration error in the
  capacitive currents. Fix: the bias bench integrates with gear (commented in its deck); its
  currents then equal the operating point's. Run: scratch trap against gear decks at tt.

## div2
- **Duty cycle 46%.** Symptom: q's duty was 46.2% at tt, 45.6% at ss_hot, 47.1% at ff_cold.
  Cause: the internal toggle node rose through two stages (the second discharges, then the third's
  PMOS pulls up) but fell through the third stage's NMOS alone. Fix: second-stage NMOS 1.5 to
  2.5 um, third-stage PMOS 2 to 3 um, third-stage NMOS 1.5 to 1 um: 49.4 to 50.1% at the three
  corners, and f_max at ss_hot rose from 4.34 to 5.29 GHz. Run: `signoff sim signoff/hagli.toml
  div2` at the three corners, before and after.
- **Bench bracket too low.** Symptom: at ff_cold the bench stopped with "div2 still divides at
  6 GHz: raise the bracket". Cause: the bisection's top, 6 GHz, lay below ff_cold's f_max. Fix: top
  at 10 GHz, 9 steps. Run: `signoff sim signoff/hagli.toml div2 --corner ff_cold`.
