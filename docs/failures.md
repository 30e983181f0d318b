# Hagli design failures

One short note a design failure gives its symptom, cause, fix and the run that showed it. Runs named
"scratch" were hand runs of the block's bench deck with the corner's header, before the block was in
a signoff bench. "Bench X" is `signoff sim signoff/hagli.toml X --corner C` at the corners named,
and "the three corners" are tt, ss_hot and ff_cold.

Where a note names a record, that record keeps the note in full, with the attempts, runs and figures
behind it, in a section under the note's own title.

| Record | File |
|---|---|
| Attempts: peak device voltages | [attempts/device_voltage.md](attempts/device_voltage.md) |
| Attempts: static phase error with mismatch | [attempts/static_phase_error.md](attempts/static_phase_error.md) |
| Attempts: the ILFD's locking range | [attempts/ilfd_lock_range.md](attempts/ilfd_lock_range.md) |
| Attempts: the drawn ILFD's trim reach | [attempts/ilfd_trim_reach.md](attempts/ilfd_trim_reach.md) |
| Attempts: the closure | [attempts/closure.md](attempts/closure.md) |
| Attempts: the loop at every corner | [attempts/lock_corners.md](attempts/lock_corners.md) |
| Attempts: the loop's bandwidth | [attempts/bandwidth.md](attempts/bandwidth.md) |
| Attempts: the model's power-up | [attempts/power_up.md](attempts/power_up.md) |
| Attempts: the model against the whole transistor loop | [attempts/model_step.md](attempts/model_step.md) |
| Attempts: the jitter | [attempts/jitter.md](attempts/jitter.md) |
| Attempts: loss of reference | [attempts/loss_of_reference.md](attempts/loss_of_reference.md) |
| Attempts: the benches' time in CI | [attempts/ci_time.md](attempts/ci_time.md) |

## cml_buf
- **Swing short at ss_hot.** Symptom: 0.675 V differential at 4.6 GHz at ss_hot with a 12 um pair
  and 160 ohm loads (0.7 V needed). Cause: the on side went into triode at the swing's bottom while
  the off side still conducted. A 0.5 GHz run gave the same 0.69 V, so it was not bandwidth. Fix: a
  14 um pair and 168 ohm loads give 0.754 V. Run: scratch `benches/cml_buf.py` at ss_hot with an
  ideal 100 uA reference.
- **A larger swing quenched the ILFD.** Symptom: with 0.83 and 0.86 V at the injection gates the
  ILFD died at tt. Cause: the injection pair shared the core's tail. Fix: the pair has a tail of its
  own. Run: scratch chirp runs at tt. Record: *Attempts: the ILFD's locking range*.
- **The input pair's V_GS reached 2.35 V.** Symptom: 2.35 V at ss_rc_low on the vco bench's largest
  swing. Cause: the gates sat on the tank. Fix: the gates AC-coupled and biased at 0.8 vdd, which
  gives 1.72 V at most. Run: bench cml_buf at the three corners. Record: *Attempts: peak device
  voltages*.

## ilfd_buf
- **Slow edges at ss_hot.** Symptom: output edges of 131/111 ps at ss_hot with two stages. Cause:
  the small self-biased first stage drove the output stage directly. Fix: a third inverter gives
  about 59/49 ps at 0.21 mA, and the least input that toggles fell from 187 to 77 mV. Run: scratch
  edge measurement at ss_hot.

## drv
- **Duty cycle off with evened edges.** Symptom: 51.1% duty at tt with a 36 um final PMOS, which
  evened the edges to 95/80 ps. Cause: the last stage's p/n ratio no longer matched the earlier
  stages'. Fix: back to 28 um (p/n 2:1 throughout) for 50.2%. Run: scratch `benches/drv.py` at tt.

## bias
- **The pump-current loop oscillated.** Symptom: a 1.3 MHz limit cycle in ib_cp (19 to 29 uA), so
  ff_cold read 22.96 uA for 23.9. Cause: a loop gain of about 2000 with only 1 pF at its
  high-impedance node and other poles at 40 to 90 MHz. Fix: Miller compensation across Mvgs, 1.8 pF
  MIM in series with 9.9 kohm. Run: bench bias at ff_cold, then a scratch step deck.
- **False operating point at -40 C.** Symptom: ib_vco stuck at 16 to 18 uA at -40 C at 1.71 and 1.8
  V (tt and ss, and ff at 1.71 V). Cause: the start-up injector sat between pbias and nbias, and
  since pbias sits below nbias when running, it conducted, with the detector too weak to turn it
  off. Fix: the injector sinks pbias to vss, with a stronger detector (w = 4) and a weak pull-up.
  Run: scratch sweep of tt, ss and ff at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V.
- **Model check failed at ss, -40 C.** Symptom: ngspice "Fatal: Pclm ... not positive". Cause: the
  pfet bin at w = 0.42, l = 20 fails the ss model's check at -40 C. Fix: l = 10. Run: the same
  sweep.
- **Bench currents drifted under trap.** Symptom: the output currents drifted by up to 2% over
  microseconds while every node voltage stood still. Cause: trapezoidal integration error in the
  capacitive currents. Fix: the bench integrates with gear (commented in its deck), and its currents
  equal the operating point's. Run: scratch trap and gear decks at tt.
- **Start-up kick past the rails.** Symptom: 2.31, 2.17 and 2.42 V at tt, ss_hot and ff_cold across
  Msu_inj just after en rose. Cause: Msu_pu's channel drew its charge from the small node sense.
  Fix: 134 fF at sense, 77 fF at nbias. Run: bench bias. Record: *Attempts: peak device voltages*.

## div2
- **Duty cycle 46%.** Symptom: q's duty was 46.2% at tt, 45.6% at ss_hot and 47.1% at ff_cold.
  Cause: toggle rose through two stages but fell through the third stage's NMOS alone. Fix:
  second-stage NMOS 1.5 to 2.5 um, third-stage PMOS 2 to 3 um, third-stage NMOS 1.5 to 1 um, for
  49.4 to 50.1%. f_max at ss_hot rose from 4.34 to 5.29 GHz. Run: bench div2, before and after.
- **Bench bracket too low.** Symptom: at ff_cold the bench stopped with "div2 still divides at 6
  GHz: raise the bracket". Cause: the bisection's top of 6 GHz lay below ff_cold's f_max. Fix: the
  top at 10 GHz, with 9 steps. Run: bench div2 at ff_cold.
- **No reset, so the closure could not place the first feedback edge.** Symptom: the first feedback
  edge could land anywhere on the 750 MHz grid (+-0.67 ns). Fix: reset holds stage 1's sample node
  low, so q rises on the first clk edge after release. Run: bench div2. Record: *Attempts: the
  closure*.
- **Clock feedthrough past the rails.** Symptom: up to 2.306 V at ff_cold on M2p. Cause: the
  turn-off of M2p and M1p lifts the isolated stack1 past vdd. Fix: not made. Row device_v_div2
  stands pending. Run: bench div2 at the three corners. Record: *Attempts: peak device voltages*.

## align
- **The first error moved with the corner.** Symptom: the first feedback edge lay -0.10 to +0.56 ns
  from its reference edge at ss_hot. Cause: the flops' clock to q, which grows at ss_hot. Fix: the
  sampling flop on the ILFD clock delayed by a replica, for +-0.335 ns. Run: bench align at the
  three corners. Record: *Attempts: the closure*.
- **Device voltage carried from the dividers.** Symptom: up to 2.280 V at ff_cold on div2's devices
  in the bench's chain. Cause: div2's clock feedthrough. Fix: not made. Row device_v_align stands
  pending. Run: bench align at the three corners. Record: *Attempts: peak device voltages*.

## div4 and div5
- **Flip-flop nodes past the rails.** Symptom: div4 up to 2.192 V and div5 up to 2.209 V at ff_cold.
  Cause: the clock kicks the held nodes, and a reset NAND's stack node dips below vss. Both are
  real. Fix: not made. Rows device_v_div4 and device_v_div5 stand pending. Run: benches div4 and
  div5. Record: *Attempts: peak device voltages*.

## vco
- **Hand runs disagreed with signoff.** Symptom: a 4.06 mA tail and 0.975 V swing by hand, but 3.63
  mA and 0.886 V under signoff. Cause: hand runs lacked the kit's start file (`ngbehavior=hsa`), so
  multi-finger devices carried other currents. Fix: hand runs copy the kit's start file as
  `.spiceinit`, and the tail went from 70 to 77 fingers. Run: bench vco at tt against a scratch run.
- **3.44 GHz and 0.52 V at band 8.** Cause: the fixed MIM was split into two capacitors (one each
  way round) without halving their area. Fix: halved. Run: scratch, one band at tt.
- **Bank residue read low.** Symptom: the off-state residue came out at 8% of the on capacitance,
  against 14% with junctions. Cause: the kit's fet subcircuits default ad/as/pd/ps to 0. Fix: every
  device carries its diffusion (0.29 um contacted diffusion a finger). Run: scratch, tt.
- **S-shaped tuning with one varactor slice.** Symptom: 98 to 166 MHz/V across the window (1.7:1).
  Fix: staggered nfet slices plus one pfet accumulation slice. Run: scratch, tt.
- **All-pfet slices reversed the slope.** Symptom: f fell above vctrl 1.35 V. Cause: slices with a
  low gate bias went into inversion. Fix: one pfet slice only, its gate at vdd. Run: scratch, tt.
- **Class-C pair gates.** Symptom: AC-coupled pair gates biased at 1.0 to 1.4 V gave a 3.4 to 3.8 mA
  tail and less swing. Cause: the tail was squeezed towards triode. Fix: dropped.
- **Kit model error.** Symptom: `nfet_01v8 w=6 l=0.5 nf=3` stops ngspice with "Fatal: Pclm =
  -0.17741 is not positive". Fix: that size is avoided.
- **2.47 V across an off bank switch.** Symptom: 2.47 V at ff_cold from the off gate to the switched
  nodes. Cause: the off gate sat at 0 V under nodes near vdd. Fix: the bit inverters' nfets return
  to `ib` (0.85 V), for 1.63 V. Run: scratch, ff_cold, band 15. Record: *Attempts: peak device
  voltages*.
- **The top varactor slices' gates reached 2.02 V over vctrl.** Symptom: 2.02 V at ff_cold, vctrl
  0.35 V. Cause: the bench took the peak at vctrl 1.35 V only. Fix: those gates on a 0.91 vdd tap,
  and a peak run at 0.35 V. Run: bench vco. Record: *Attempts: peak device voltages*.
- **Coupled coil halves took the top slice's gate to 2.00 V over vctrl.** Symptom: 1.998 V at
  ff_cold with the coil's halves coupled (k = 0.6). Cause: not isolated. Fix: the top tap at 0.89
  vdd, for 1.963 V. Run: bench vco at the three corners. Record: *Attempts: peak device voltages*.

## cp and pfd
- **The replica amplifier could not reach low enough.** Symptom: -4.4% up/down mismatch at 1.35 V at
  ss_hot. Cause: the NMOS half cannot pull vbp below about vctrl - Vgs. Fix: a symmetric OTA, for
  +0.24%. Run: scratch `benches/cp.py` at ss_hot. Record: *Attempts: static phase error with
  mismatch*.
- **Systematic static phase error of 33 ps at tt.** Symptom: -13 fC a period at zero offset. Cause:
  the detector's output timing, since ideal equal pulses gave +0.26 fC. Fix: output stages dn 10/5
  and up 3/1.5 um give -0.1 fC at 0.85 V and spe_ps 15 at tt. Run: scratch pump bench at tt.
- **Mismatch moved the static phase error by +-30 to 47 ps at vctrl 0.35 V.** Symptom: +38.6 and
  -31.7 ps for seeds 3 and 7. Cause: a quarter-size replica and a weak buffer. Fix: a half-size
  replica and stronger buffer, about +-15 ps. Run: scratch pump bench. Record: *Attempts: static
  phase error with mismatch*.
- **The cp and pump decks drew different mismatch samples for one seed.** Cause: the draws follow
  instance order. Fix: the pump bench measures its static up/down currents in its own deck, through
  switchable resistors.
- **Operating-point failures in the pump bench.** Symptom: "Dynamic gmin stepping failed", first at
  vctrl 0.35 V, then in a DC sweep at tt, -40 C. Cause: the detector's dynamic nodes float at DC.
  Fix: `.ic` on those nodes, and short transients in place of the DC sweep. Run: bench pump at tt.
- **The hold run did not converge at ff_cold.** Cause: the replica node floats in hold, since the
  replica's sources are off. Fix: a hold switch from the replica node to the buffer. Run: scratch
  `benches/cp.py` at ff_cold.
- **Up-source headroom at ss, -40 C, vctrl 1.35 V.** Symptom: -1.9% mismatch and 43 ps static phase
  error. Fix: up steering switches from 12 to 20 um give -0.79% and 33.7 ps. Run: bench pump at
  ss_hot.
- **The buffer sat 71 mV below vctrl at 1.35 V at ss, 1.71 V, -40 C.** Symptom: 33.7 ps with no
  mismatch. Cause: the buffer's NMOS inputs ran in triode. Fix: a 0.35 V level shift at their loads,
  for 10.2 ps. Run: scratch decks there. Record: *Attempts: static phase error with mismatch*.
- **A follower as that level shift broke the buffer at low vctrl.** Symptom: -57.5 ps at ss_hot, 125
  C, 0.35 V. Cause: its 0.9 V shift exceeded the PMOS threshold. Fix: the 0.35 V resistor shift.
  Run: bench pump at ss_hot with samples. Record: *Attempts: static phase error with mismatch*.
- **Up charge ahead at the window's low end.** Symptom: -23 ps at 0.35 V at ss, 1.71 V, -40 C. Fix:
  the up and upb final NMOS from 1.5 to 3 um, for -17.5 ps at the worst. Run: scratch pump decks.
  Record: *Attempts: static phase error with mismatch*.
- **The detector ran on while the feedback dividers were held.** Symptom: vctrl rose from 0.90 to
  1.75 V before the first feedback edge. Cause: no reset input. Fix: an input rst_n, held with the
  dividers. Run: scratch loop decks at tt, and bench pfd. Record: *Attempts: the closure*.
- **The replica loop loses regulation at the window's top in a mismatch sample.** Symptom: a sample
  read 216.3 ps at ss_hot, -40 C on 64d58ab. Cause: the replica amplifier's NMOS half lost its
  headroom. Fix: low-threshold PMOS loads, 41.3 ps at most. Run: bench pump. Record: *Attempts:
  static phase error with mismatch*.
- **Dynamic nodes past the rails.** Symptom: up to 2.221 V at ff_cold across Ma2. Cause: the clock
  device's channel charge lifts a floating node above vdd. Fix: the devices swapped and 9 fF on
  three nodes, 2.038 V left at ff_cold. Run: benches pfd and pump. Record: *Attempts: peak device
  voltages*.

## ilfd
- **Lock range under +-0.5% at tt.** Symptom: 24 um pairs locked over less than +-0.5%. Cause: body
  effect starved the injection pair. Fix: a 192 um pair with its body on the tail, a de-Q and a 96
  um core, +-1.45%. Run: scratch scans at tt. Record: *Attempts: the ILFD's locking range*.
- **Injection quenched the oscillation.** Symptom: only a 55 mV forced response was left. Cause: a
  wide pair or a high common mode took the tail current at each 3f0 peak. Fix: the core at 96 um,
  the common mode at 1.42 V. Run: scratch scans at tt. Record: *Attempts: the ILFD's locking range*.
- **The tank never started when the drive was on from t = 0.** Fix: a 0.5 ns differential kick, then
  the drive ramped in from 10 to 15 ns, as in the loop where the trim comes first. Run: scratch, tt.
- **No tail current in the first netlist.** Cause: the diode sat on an inner node, not on `ib`. Fix:
  the diode on `ib`. Run: scratch, tt.
- **ib at 1.02 V at tt with the real bias**, outside the bias's 0.4 to 1.0 V window, with a 2 um
  diode. Fix: a 4 um diode and a 112 um tail (28 fingers) give 0.89 V. Run: scratch operating point,
  tt.
- **Locked range off-centre (first cut).** Symptom: the range's top edge sat 0.1 to 0.3% above 3
  f_free. Cause: injection pulls the ILFD's frequency down. Fix: the trim aimed 1.2% above 10 x
  fref. Run: `benches/ilfd.py` by hand at tt. Record: *Attempts: the ILFD's locking range*.
- **No oscillation with the injection pair's body on the tail.** Symptom: the 16 nH tank never
  started at tt. Cause: the pair took 83% of the shared tail. Fix: both bodies at vss. Run: scratch
  operating point at tt. Record: *Attempts: the ILFD's locking range*.
- **Injection quenched the oscillation at ss_hot.** Symptom: on a shared tail the tank died past the
  range. Cause: the pair's current grows with its swing and starves the core. Fix: the pair on its
  own 1.6 mA tail. Run: scratch chirps at tt and ss_hot. Record: *Attempts: the ILFD's locking
  range*.
- **Gates below the core's level gave no injection.** Symptom: gates 0.2 or 0.4 V below vdd did not
  move the frequency. Fix: gates at vdd, the core's gate level. Run: scratch chirp runs at tt.
  Record: *Attempts: the ILFD's locking range*.
- **The locked range sits above the injected free-running frequency.** Symptom: the range's centre
  lay 0.6 to 1% above it. Fix: the trim state takes out 0.7% of f. Run: scratch chirps at the three
  corners. Record: *Attempts: the ILFD's locking range*.
- **The bench's VCO tank rang in common mode.** Symptom: the CML buffer's input pair saw 2.38 V from
  gate to source at tt. Cause: the VCO's Norton model left its common mode undamped. Fix: 50 ohm
  from its centre tap to vdd. Run: scratch `benches/ilfd.py` at tt. Record: *Attempts: peak device
  voltages*.
- **Bench ilfd did not run at the crossings.** Symptom: "no VCO swing known at corner ss_cold" at
  all four crossings. Cause: the VCO's swing at 4.5 GHz (0.73 to 1.37 V over the crossings) came
  from a table of the three corners. Fix: elsewhere the bench takes the vco bench's swing
  (`$VCO_SWING_V`), which `make crossings` measures first. The three corners keep the table and
  their figures (tt the CI run's). Run: `make crossings`, and bench ilfd at tt.
- **The ILFD alone read every code 1.3 to 1.9% high.** Symptom: code 4 at 1524.3 MHz at tt against
  1496.4 MHz in bench ilfd. Cause: ideal sources held its inputs. Fix: both neighbours as their
  impedance at 1.5 GHz. Run: ilfd_alone. Record: *Attempts: the drawn ILFD's trim reach*.
- **Code reach missed at ss_hot.** Symptom: `ilfd_code_reach` read -0.08% at ss_hot on the
  schematic. Cause: codes 7 and 0 must cover the corners and the reference's 4.5%. Fix: then
  pending. Run: ilfd_alone at ss_hot. Record: *Attempts: the drawn ILFD's trim reach*.
- **The ILFD's frequencies read 0.1% low at 50 steps a cycle.** Symptom: code 7 at ss_hot read
  1530.1 MHz, 1531.8 MHz at 200 steps. Cause: the trapezoidal rule's phase error. Fix: 200 steps a
  cycle. Run: scratch runs. Record: *Attempts: the drawn ILFD's trim reach*.
- **The pair finder's first sums cancelled.** Symptom: i_inj_ratio 0.399 against 0.0696 on a netlist
  with exchanged fingers. Cause: the finder negated those fingers. Fix: each probe signed by its
  drain against its source. Run: bench ilfd at tt. Record: *Attempts: the ILFD's locking range*.
- **The lock test passed a divider that slips.** Symptom: a low edge of 4.3961 GHz at tt, which
  slips. Cause: the test judged 33 ns of phase. Fix: `measure.injection_locked`, 200 periods of
  phase and frequency. Run: scratch runs on 0731c39. Record: *Attempts: the ILFD's locking range*.
- **Chirp runs overstated the locked range.** Symptom: a chirp held +-3.27% at tt where fixed runs
  locked +-2.65%. Cause: the divider is bistable outside the range it acquires. Fix: fixed-frequency
  bisection. Run: scratch runs at tt. Record: *Attempts: the ILFD's locking range*.
- **Bench ilfd stopped at the new pins.** Symptom: no injection-pair probes once its sources moved
  to pin tx_b. Cause: the bench looked on the old inner node `tail_i`, without tx_a and tx_b in its
  port list. Fix: the pair found by its source on tx_b, both pins listed. Run: bench ilfd at tt on
  38cefef.
- **The trim state overshot at ss_hot.** Symptom: taking out 1.45% of f, ss_hot locked up to 4.5979
  GHz only. Cause: the trim MIM is larger at ss_hot, whose range is the narrowest. Fix: 1.2% of f.
  Run: bench ilfd at ss_hot. Record: *Attempts: the ILFD's locking range*.
- **Bench ilfd ran out of runs at ff_cold.** Symptom: "no high edge within 0.05% of the start after
  8 runs (locked up to 4.69430 GHz)". Cause: a range of about +-3.6% locked at the first run 3% out,
  and the walk took more runs. Fix: the first run 3.5% out and ten runs a side at most. Run: bench
  ilfd at ff_cold on 38cefef.

## ILFD layout
- **Supply shorted to the bank's gates in the first extraction.** Symptom: vdd shorted to c0, c1, c2
  and trim. Cause: Tcl's integer arithmetic halved w = 1 and 5, so the inverters' PMOS and the 5 um
  switches sat 0.25 to 0.5 um off their wiring. Fix: every half in floating point. Run: `signoff
  extract signoff/ilfd.toml ilfd`.
- **DRC: 123 first-metal areas, 190 via enclosures, 90 second-metal spacings.** Cause: lone gate
  pads (0.067 um2) left unwired under single fingers, first vias wider than a 0.23 um strip, and a
  source strap 0.09 um from its drain riser. Fix: both rows of gate pads strapped and joined, those
  vias on 0.4 um tall pads, the strap started at its via. Run: `signoff run signoff/ilfd.toml --only
  drc,lvs,pex`.
- **The drawn tank ran 7.7% slow.** Symptom: f_free at code 4 fell from 1496.4 to 1381.9 MHz. Cause:
  144 fF of wiring on each tank end. Fix so far: the tank's ends inner, for 1387.2 MHz. Run: bench
  ilfd at tt. Record: *Attempts: the drawn ILFD's trim reach*.
- **Cutting Cf1 and Cf2 for the wiring moved the locked range off the trim state.** Symptom: with Cf
  cut, code 5 did not lock. Cause: the common-mode resonance fell onto 2f0. Fix: the coil's coupling
  (next note). Run: bench ilfd's decks at tt, extracted. Record: *Attempts: the drawn ILFD's trim
  reach*.
- **The coil model's halves were uncoupled.** Symptom: the resonance above. Cause: two 8 nH halves
  with no mutual inductance. Fix: k = 0.6, a requirement on the coil, and Cf1 and Cf2 at 9.33 um.
  Run: bench ilfd and ilfd_alone. Record: *Attempts: the drawn ILFD's trim reach*.
- **The vco and model benches ran past their time-outs on the extracted ILFD.** Symptom: CI on
  9ad96f0 stopped both. Cause: the extracted ILFD loads every VCO run. Fix: three workers for bench
  vco and longer time-outs. Run: bench vco at tt. Record: *Attempts: the benches' time in CI*.

## lpf
- **The vctrl node carries 0.64 pF, not the 0.2 pF assumed.** Symptom: 0.636 pF at 18 MHz at tt.
  Cause: the varactors' channels sit on vctrl. Fix: C2 0.39 pF, pole 17.8 MHz. Run: bench lpf at tt.
  Record: *Attempts: the loop's bandwidth*.
- **Kvco at 4.60 GHz is 155 MHz/V, not 130.** Symptom: band 11 at tt runs 4.5930 and 4.6085 GHz at
  vctrl 0.70 and 0.80 V. Fix: R 9.0 kohm for fc = Icp R Kvco / (2 pi N) = 2.9 MHz with the pump's
  392 uA at 0.85 V (bench cp, tt), and C1 29.5 pF for the zero at 0.6 MHz. Run: scratch `vco_freq`
  runs of bench vco's deck at tt.

## loop (whole transistor deck)
- **The loop railed: the ILFD never locked.** Symptom: the first whole run at tt ended 8800 ppm
  slow. Cause: the VCO left code 4's range (4.502 GHz). Fix: the trim's target carries the
  injection's pull. Run: `benches/loop.py` by hand at tt. Record: *Attempts: the loop at every
  corner*.
- **The start kicked vctrl to the rail.** Symptom: vctrl went from 0.69 to 1.78 V in 25 ns. Cause:
  the detector held up through the dividers' reset. Fix: a phase-aligned start with the detector
  idle. Run: 250 ns reruns at tt. Record: *Attempts: the closure*.
- **A loop swap was rejected although it ran.** Symptom: "ngspice loop: exit 0; Warning: Dynamic
  gmin stepping failed" with the transistor PFD in the behavioural loop. Cause: the TSPC nodes float
  at DC, and ngspice recovered by true gmin stepping, but the runner took any "failed" as an error.
  Fix: `benches/spice.py` accepts a failed stepping that a later one completes. Run:
  `benches/loop_swap.py --real pfd` at tt.
- **The loop bench ran out of time.** Symptom: bench loop at tt stopped at its 55 minutes. Cause:
  about 320 transistors at every step. Fix then: a 10 ps step and device bypass, since withdrawn.
  Run: 10 ns timing decks at tt. Record: *Attempts: the benches' time in CI*.
- **The loop does not lock at ss_hot and ff_cold.** Symptom: 4665 and 19288 ppm slow. Cause: not
  traced then, the ILFD's range the first suspect. Fix: then open (`hagli:spec:lock_corners`). Run:
  CI on 310cd91, bench loop. Record: *Attempts: the loop at every corner*.
- **Device bypass and a loose tolerance in the loop deck.** Symptom: the bypassed deck's vctrl port
  drew 20 uA. Fix: the kit's defaults. The whole 1.3 us would then take about 106 minutes a corner,
  so the bench takes the two-run form. Run: scratch 15 ns decks at tt. Record: *Attempts: the
  benches' time in CI*.
- **1.3 us did not settle from a 0.5 ns start.** Symptom: the settling run's last 1 us read 112 ppm
  at tt. Cause: a length set for a phase-aligned start. Fix: the run lasts 2.3 us. Run: bench loop
  at tt and ss_hot. Record: *Attempts: the loop at every corner*.
- **At ss_hot the VCO leaves the ILFD's locked range in the settling run.** Symptom: the VCO ran up
  to 4.509 GHz. Cause: the behavioural ILFD cannot unlock. Fix: the bench checks the VCO against the
  range. Run: bench loop at ss_hot. Record: *Attempts: the loop at every corner*.
- **The VCO runs 0.46% faster in the whole deck than on the vco bench's curve.** Symptom: 4.5085 GHz
  at tt for 4.5. Cause: not traced. Fix: a first run corrects vctrl to within 0.05%. Run: bench loop
  at tt. Record: *Attempts: the loop at every corner*.
- **The merged benches stopped in the first clean-clone run.** Symptom: `KeyError: 0` in bench loop,
  and an import error in pump and model. Cause: blocks reworked side by side. Fix: bench loop reads
  the lock test's record, and bench pump keeps its own 0.2 pF. Run: `.ci/run` on 34d40be. Record:
  *Attempts: the benches' time in CI*.
- **The start read through the ILFD's clock wandered by up to 1.4%.** Symptom: the ss_hot start
  ended at 4.5638 GHz. Cause: the ILFD was still slipping. Fix: read the VCO itself at 28 to 36 ns,
  release at 40 ns. Run: bench loop on 15aff82. Record: *Attempts: the loop at every corner*.
- **ngspice's measure reads no v(tp,tn).** Symptom: `.meas tran t_vco_a when v(tp,tn)=0` stopped the
  start run ("no such vector as 'v(tp,tn)'"). Fix: `when v(tp)=v(tn)`. Run: the same.
- **A deck rerun outside signoff gives other mismatch draws.** Symptom: 347.7 uA by hand, 629.1 uA
  in the bench. Cause: no `ngbehavior=hsa` without signoff's `.spiceinit`. Fix: reruns take that
  `.spiceinit`. Run: pump sample 1's static deck. Record: *Attempts: static phase error with
  mismatch*.
- **A phase step of 0.6 us did not settle to 2%.** Symptom: +28.7 ps at 0.6 us at tt. Cause: the
  filter zero's tail. Fix: each step runs 1.0 us. Run: bench loop at tt on d7aa9e8. Record:
  *Attempts: the model against the whole transistor loop*.

## model
- **The vctrl node carries three times the capacitance assumed.** Symptom: 0.63 pF at tt against the
  0.2 pF assumed. Cause: the varactors and the pump's drains. Fix: the budget counts the node. Run:
  bench model at tt and ss_hot. Record: *Attempts: the loop's bandwidth*.
- **The node's capacitance could not be read with the tank running.** Symptom: 1.5, 0.56 and -0.25
  pF from one deck. Cause: the tank's own current into vctrl. Fix: the AC figure at the VCO's DC
  point. Run: scratch `benches/model_vctrl.sp` at tt. Record: *Attempts: the loop's bandwidth*.
- **The pump's bias noise sets the jitter.** Symptom: the pump gives 0.48 ps of the 0.51 ps at tt.
  Cause: the 20 uA reference copied 20 times. Not a failure of a row. Run: bench model,
  `benches/model_vctrl.sp` mode 1. Record: *Attempts: the jitter*.
- **The model does not lock at ss_hot.** Symptom: no lock in 40 us. Cause: the first ILFD's range
  ended at its trim state. Fix: the redesigned ILFD, 17.5 us. Run: bench model at ss_hot and tt.
  Record: *Attempts: the model's power-up*.
- **The band search picks a wrong band at ss_hot.** Symptom: band 14 where 13 is nearer. Cause: the
  windows' count ("Windows read 4 counts off"). Fix: that note's count. Run: `model/sim.py` on the
  ss_hot fit. Record: *Attempts: the model's power-up*.
- **An unlocked power-up printed lock_us = -0.001.** Symptom: a `max` row would pass it. Cause: the
  no-lock marker printed as the lock time. Fix: `model_locked = 0` and exit 1. Run: `model/sim.py
  --case power_up`. Record: *Attempts: the model's power-up*.
- **The search's code table sat one band off.** Symptom: tt ended on band 8 where 9 is nearest.
  Cause: bands 2a - 1 and 2a on code a. Fix: bands 2a and 2a + 1 on code a. Run: bench model at tt.
  Record: *Attempts: the model's power-up*.
- **A sampled vctrl read 40 mV high.** Symptom: 0.917 V sampled, 0.878 V in the mean. Cause: 2f0
  ripple sampled at one phase. Fix: exact means over the reference period. Run:
  `benches/step_compare.py transistors`. Record: *Attempts: the model against the whole transistor
  loop*.
- **The model's closed case never ended.** Symptom: no feedback edge. Cause: Icarus merges a port
  with its net, so a force on `rst_n` held `fb_rst_n`. Fix: the case forces `fb_rst_n` only. Run:
  `model/sim.py --case closed`. Record: *Attempts: the model against the whole transistor loop*.
- **Kvco with vctrl on a source read 12% high.** Symptom: 112 to 117 MHz/V in the loop at tt, 134 on
  a source. Cause: a source shorts the varactors' ripple. Fix: bench model measures Kvco through the
  filter. Run: bench model on 157d545. Record: *Attempts: the loop's bandwidth*.
- **The shortened impulse-sensitivity run read three times the ISF.** Symptom: 16 kicks from 6 ns
  read 22.7 s/C rms at tt, 32 from 10 ns 7.4 s/C. Cause: the VCO's drift. Not mended, the figure in
  doubt by three. Run: `job_isf` at tt. Record: *Attempts: the jitter*.
- **Bandwidth 1.95 MHz at ff_cold.** Symptom: the row asks for at least 2 MHz. Cause: Kvco through
  the filter, 101.8 MHz/V. Fix: the filter retuned ("lpf (retuned for the loop's gain)"). Run: bench
  model at ff_cold on 8ce6ac9. Record: *Attempts: the loop's bandwidth*.

## logic
- **Windows read 4 counts off.** Symptom: a trim window read 266 where 262 was due. Cause: two Gray
  counts started at an unknown Johnson phase. Fix: the falling-edge count copies the rising one.
  Run: `tb/tb_loop.sv` scenario `band_search`. Record: *Attempts: the model's power-up*.
- **The closure with the detector's up state set.** Symptom: vctrl ran to 1.82 V after the closure.
  Cause: the reference set up while the dividers were held. Fix in the model: the detector held with
  them. Run: `model/sim.py --case power_up`. Record: *Attempts: the closure*.
- **Loss of reference declared late.** Symptom: `los` rose 9.6 to 10.8 fb4 cycles after the
  reference's last edge, 8 due. Cause: 8 still samples behind a synchroniser. Fix: 4 still samples,
  5.6 to 6.8 cycles. Run: `python3 benches/logic.py`. Record: *Attempts: loss of reference*.
- **Still samples at start-up.** Symptom: the still count reached 3 of 4 just after fb4 started.
  Cause: the synchroniser's reset value counted as still. Fix: the count starts once it has filled.
  Run: `python3 benches/logic.py`, scenario `fast_feedback`. Record: *Attempts: loss of reference*.

## vco (its gain in the loop)
- **The loop sees a lower Kvco than bench vco, and a faster VCO.** Symptom: 112 to 117 MHz/V in the
  whole transistor loop at tt against the bench's 134. Cause: the varactors' 2f0 charge, which the
  bench's source shorts and the loop filter does not. Fix: the model takes `vco.kvco_loop`. Run:
  scratch runs on b52cb14. Record: *Attempts: the loop's bandwidth*.

## loop (settling run)
- **Behavioural dividers whose edges moved with the time step.** Symptom: 2.0 to 2.8 ps rms of
  scatter at 10 ps steps. Cause: B-source latches. Fix: edges as functions of the clock's phase.
  Run: `osc_free.sp` at tt. Record: *Attempts: the loop at every corner*.
- **The phase integrator started off zero.** Symptom: 450.005 cycles in 100 ns at 4.5 GHz. Cause:
  its start switch `u(time)` is 0.5 at the operating point, so the phase began at -0.0045. Fix:
  `time > 0 ? ... : ...`, which gives 450.000. Run: a scratch deck of the integrator alone.
- **20 ps steps widen the pump's pulses.** Symptom: reset pulses of 214 to 216 ps against 208 to 211
  ps at 10 ps. Cause: the step limit sets such fast edges. Fix: 10 ps steps at most. Run: the
  settling deck. Record: *Attempts: the loop at every corner*.
- **The settling run's oscillator was a lighter loop than the transistors'.** Symptom: the
  behavioural VCO read vctrl through a source, so the pump drove C2's 0.3 pF without the
  varactors' 0.6 pF (a 0.5 ns pulse moves vctrl about 0.65 V instead of 0.22 V), and its ILFD
  passed the phase with no lag (4.8 ns at tt, about 6 deg at the crossover); its 0.02% check held
  the oscillator against the curve it was given, which says nothing of the curve. Cause: the
  phase-domain oscillator was written for frequency alone. Fix: the behavioural VCO loads vctrl
  with the vctrl node's capacitance measured at the corner (bench lpf's deck, the idle pump's
  output included), its ILFD follows a third of the injected phase through the lag fitted to the
  ILFD's locked range at that corner, started in its steady state, and its curve is the whole
  deck's frequency at the start's vctrl with the slope between the two starts; the free-running
  check is printed as `settle_osc_vs_curve_pct`. Run: bench loop at tt on 4eddcb9.
- **The settling run's oscillator counted the pump's output twice.** Symptom: it loaded vctrl with
  the node's 0.615 pF at tt, which bench lpf's node deck measures with the idle pump on vctrl,
  while the settling deck's pump is on transistors with its own output. Cause: the load came from
  the model's figure, where the pump has no capacitance of its own. Fix: the same deck with the
  pump's output moved to a node of its own gives the varactors' own load, 0.388 / 0.410 / 0.372 pF
  at tt / ss_hot / ff_cold against 0.615 / 0.632 / 0.605 with the pump; lock_ppm 3.51 / 3.43 / 0.89
  and lock_settled 8.28 / 6.10 / 2.48 ps against 3.30 / 3.36 / 1.01 and 8.09 / 5.90 / 2.65. Run:
  the clean-clone CI run on a0941fc.

## loop (the first cycles and the step comparison)
- **A loop ten times too weak passed the correction, and the step rows depended on the record.**
  Symptom: at tt the deck's VCO starts 424 ppm fast, so the phase error shrinks over nine cycles
  with no loop at all; `correction_ok` read 1 for a pump 10 and 100 times weak (the model). The
  comparison's final values were the means of each record's last tenth: the model's phase error
  settled at 555 ns on 0.8 us and 830 ns on 3 us, and the frequency step had no figure at tt and
  ss_hot. Cause: a test of the sign alone, a model started at rest against a deck that also takes
  a frequency step, and a final value read while the response still creeps through the filter's
  zero. Fix: the model runs from the deck's measured first phase error and frequency offset; the
  correction holds the error's shrink over ten cycles and the change of vctrl's mean from the
  cycle before the release to the first after it each within 30% of the model's; the final values
  come from an exponential fitted to the record's last half, and a settling time past the record's
  end is extrapolated from that fit and labelled, the model's own on 3 us printed beside.
  Known-answer tests in `tests/test_loop.py` (a pump 10 times weak and 3 times strong fail). Run:
  bench loop at tt on 4eddcb9.

## lpf (retuned for the loop's gain)
- **Bandwidth 1.95 MHz at ff_cold with the filter sized on the source-fed Kvco.** Symptom: 1.946 MHz
  at ff_cold. Cause: the loop sees 0.91 to 0.93 of that gain. Fix: R 11.25 kohm, C1 36.8 pF, C2 0.30
  pF. Run: bench model on c1da6f6. Record: *Attempts: the loop's bandwidth*.

## loop (the whole deck's operating point at ff_cold)
- **KLU lost the loop deck's starting vctrl.** Symptom: CI on 6d3cbb2 stopped at ff_cold. Cause: the
  operating point with `.option klu`, whose fallback started vctrl at 0.143 V for 0.738 V. Fix:
  sparse. Run: bench loop at ff_cold. Record: *Attempts: the benches' time in CI*.
- **Sparse put the loop bench, and CI, over time.** Symptom: CI took 4757 s. Cause: sparse
  transients. Fix: klu from a nodeset that sparse finds. Run: bench loop at tt and ff_cold. Record:
  *Attempts: the benches' time in CI*.

## pfd, cp, bias, ilfd_buf and drv (junction areas)
- **The detector and pump were balanced without junctions.** Symptom: with junctions the worst pump
  sample went from 41.0 to 59.1 ps. Cause: the added capacitance moved the detector's edges. Fix: dn
  and dnb final PMOS at 12 um, 52.9 ps. Run: benches pfd and pump. Record: *Attempts: static phase
  error with mismatch*.

## CI (the benches side by side)
- **CI took 87 minutes.** Symptom: the clean-clone run on e5bd031 took 5231 s, bench loop 79 to 82
  minutes a corner. Cause: two to three ngspice a core (16 runs at once cost 1.3 times the CPU time
  of 8), and the loop's side runs in turn before its settling run. Fix: one run a core across all
  benches through slots in `spice.run`, bench loop's runs first within six of the eight, and its
  range edges and fits beside its starts. Run: the clean-clone CI run on a0941fc, 3405 s. Record:
  *Attempts: the benches' time in CI*.

## The reference frequency (one source)
- **The reference was typed in beyond sequence.FREF.** Symptom: 150 MHz, its period or a fixed
  multiple stood in the align, pfd, pump and block decks and scripts, the measurement module's
  trace period, the model's default parameters and the logic's stimulus, so a run at another
  reference in 146.7 to 153.3 MHz mixed 150 MHz into some of its parts without a word. Cause:
  each bench set its own clocks. Fix: spice.deck sets every deck's fref from sequence.FREF (a
  deck's own value is the default for a run by hand), the decks write their clocks as multiples
  of fref, model/sim.py writes ref_mhz from FREF and refuses a file that carries one, and
  tests/test_reference.py fails on a typed-in reference. Runs: `signoff sim signoff/hagli.toml
  align`, `pfd` and `pump` at tt on 0fb9fec and on 7305092, every figure the same; div4, pfd, the
  reset test and the model's power-up with FREF set to 153.3 MHz in a scratch copy of 58cac50
  (div4 38.325 MHz, the model locked in 17.10 us on code 5 and band 9).
- **Icarus's $isunknown after a $value$plusargs call.** Symptom: the reset test, given the
  reference as +ref_mhz, reported 4864 unknown outputs whose printed values held no x or z.
  Cause: any $value$plusargs call in that test, even with the reference then set to a constant;
  without the call it passes. Fix: make reset-test passes the reference as a define, REF_MHZ.

## ilfd (trim pairs across the closure)
- **A trimmed code does not hold across the closure's swing.** Symptom: with the trim picking
  each code for the references it does, and the lock tested at 30 times a code's lowest reference
  less 2.22% and its highest plus 2.22%, 4 of 6 pairs fail at tt, 4 of 6 at ss_hot and 1 of 8 at
  ff_cold (row `ilfd_trim_pairs`), each the pair that faces the next code, 3.35 to 3.87% from
  three times its code's trim-state frequency, at beats of 31 to 136 MHz. Cause: the range was
  sized for the trimmed code at 150 MHz, where its centre lies within 0.3% of 4.5 GHz; a code
  picked near a boundary with its neighbour sits half a step from the input, and the closure's
  swing comes on top, while the range stands at -3.1 to -3.3% and +2.5 to +4.1%. Fix: none yet;
  the levers and the arithmetic are in `docs/attempts/ilfd_lock_range.md`. Runs: `signoff sim
  signoff/hagli.toml ilfd --corner tt` (also ss_hot, ff_cold) on ba86424, extracted layout.
- **The range narrows to about +-2% at 1.71 V and 125 C with low resistors.** Symptom: on the
  extracted layout the trimmed code locks 4.4439 to 4.6070 GHz at ff_hot_1v71 and 4.4108 to
  4.5874 GHz at ss_rc_low (+-1.80% and +-1.96%, against +-2.84% at ss_hot), missing
  `ilfd_lock_low` at both and `ilfd_lock_high` at ss_rc_low; the schematic had locked 4.512 to
  4.668 and 4.460 to 4.652 GHz there. Cause: not yet analysed. Fix: none yet. Run: `python3
  benches/crossings/crossings.py -j 1 ilfd` on 9dd2ce0 (`docs/crossings.md`).

## hagli (the macro's enables)
- **The macro could not run the ILFD's trim.** Symptom: in `blocks/hagli.spice` one pin `en`
  enabled the bias, the VCO and the CML buffer, so the logic's `vco_en` low, which turns the VCO
  off for the trim, would also have cut the ILFD's tail current and the buffer's bias. Cause: the
  macro was wired for the loop's benches, which hold `en` high, while the model (`model/hagli.sv`)
  switched the VCO alone. Fix: the VCO takes its own pin `vco_en`; bench loop ties it to `en`,
  so the flattened netlist is the same. Found reading the macro against the model on 9e7d5f3;
  the loop's figures come from the clean-clone CI run that follows.

## cp (the release from hold)
- **The loop never closed from the sequencer's own release.** Symptom: released from hold as the
  sequencer releases it (the request, then `hold` one clk_logic period later), the pump's source
  delivered nothing for about 3 us and reached 90% of its current 4.0, 4.8 and 3.2 us after `hold`
  fell at tt, ss_hot and ff_cold, the sink in 70 to 100 ns (bench cp before the mend). Bench loop's
  release run at tt, run by its own code on the inputs of that bench's tt run, took vctrl through
  the 0.34 V trip about 115 ns after `hold` fell and on to 0.02 V (`release_margin_v` -0.318 V), the
  VCO falling to 4.413 GHz, and the model with that recovery did not lock within 40 us at tt at any
  of the three references. Cause: in hold a switch pulled the sources' gate vbp to vdd and another
  the sinks' gate vbn to vss. After hold fell vbn returned at once from ib, but vbp only through the
  replica amplifier, whose output stages carry about 1 uA into the 8 pF on vbp. No bench had
  released the pump: the loop's runs held `hold` low from time zero, benches cp and pump set it
  static, and the model's pump turned on the instant `hold` fell. Fix: in hold the pump's own legs
  open at their series switches while the replica and its amplifier keep vbp and vbn at their
  operating values, and each leg's enable cancels its turn-on kick through a capacitor sized with
  the leg. The source and the sink now lie within 10% of their current 2 to 5 ns after `hold` falls
  at the three corners (bench cp), and at tt vctrl stays within 0.707 to 1.193 V through the first
  lock window (bench loop's release run). Rows `pump_release` and `release_window` guard it. A first
  form of the mend fed the sinks straight from ib, which raised the pump's noise peak at 10 MHz from
  102 to 139 pA/rtHz and the jitter at tt from 0.486 to 0.522 ps (bench model), so vbn still reaches
  the sinks through an always-on switch.
