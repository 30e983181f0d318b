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
- **A larger swing quenched the ILFD.** Symptom: with 190 and 250 ohm loads (0.83 and 0.86 V
  differential at the injection gates) the ILFD's oscillation died at tt once the input reached its
  range. Cause: in an ILFD whose injection pair shares the core's tail, the pair's mean current
  grows with the square of its gate swing and is taken from the core. Fix: the ILFD's injection pair
  got a tail of its own; the buffer keeps 112 ohm loads and 6 mA, 0.5 to 0.6 V at the gates, which
  is not what limits the range there (0.87 V gave +-1.3% against +-1.5% at 0.52 V). Run: scratch
  chirp runs of `benches/ilfd.sp` at tt.
- **The input pair's V_GS reached 2.35 V.** Symptom: on the rule's own pairs (abs(V_GS),
  abs(V_GD), abs(V_DS)) the pair's V_GS peaked at 2.24 V at ff_hot_1v71 and 2.35 V at ss_rc_low
  in the vco bench's run of largest swing (band 15, vctrl 1.35 V at ss_rc_low), where the tank's
  nodes swing from 0.82 to 2.67 V; the ilfd bench's 2.01 and 2.08 V at those crossings were the
  same pair. Cause: the gates sat on the tank, and the tail, held near 0.3 V by the tail device at
  the edge of saturation, cannot follow the gate's peak. Fix: the gates AC-coupled (0.2 pF MIM,
  20 kohm to vcm) and biased at vcm = 0.8 vdd from a divider switched off with en, and the pair
  widened from 20 to 40 um so that the tail stays saturated at the lower common mode: V_GS 1.72
  and 1.60 V in the same runs. A divider at 0.6 to 0.75 vdd with the 20 um pair gave V_GS 1.72
  to 1.92 V but dropped the current at ss_hot to 4.2 to 4.7 mA (the tail in triode). Bench
  cml_buf at tt, ss_hot, ff_cold: swing 0.569, 0.624, 0.491 V before and 0.594, 0.690, 0.496 V
  after; current 5.82, 5.83, 5.92 mA before and 5.78, 5.81, 5.82 mA after; input capacitance 34
  to 35 fF before and 48 to 52 fF after. Runs: scratch runs of the vco bench's largest-swing deck
  at ss_rc_low and ff_hot_1v71 with each candidate, then `signoff sim signoff/hagli.toml cml_buf`
  at the three corners and `python3 benches/crossings/crossings.py vco cml_buf`.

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
- **Start-up kick past the rails.** Symptom: bench `bias` gave a peak device voltage of 2.31, 2.17
  and 2.42 V at tt, ss_hot and ff_cold, across Msu_inj's gate and drain on the en step, at 101 ns,
  1 ns after en rose (sense at -0.51 V at tt while pbias was still at vdd). Cause: when enb fell,
  Msu_pu's long channel (w = 0.42, l = 10) formed and drew its charge from sense, a node of a few
  femtofarads held only by the off Msu_off. A real edge: the block's own enable inverter drives enb
  whatever en's slope. With 134 fF at sense a second kick showed at ff_cold: pbias's fall when the
  injector fires pulled nbias to -95 mV through Mcore4's and Mcore2's gate-drain capacitance, with
  pmir still at vdd (Mref_n 1.986 V at 238 ns). Fix: 134 fF MIM from sense to vss and 77 fF from
  nbias to vss: 1.864, 1.766 and 1.963 V at tt, ss_hot and ff_cold (Msu_inj's gate and drain, the
  en step; sense's dip 70 mV at ff_cold). The currents are unchanged; the start-up after en takes
  243, 313 and 183 ns instead of 115, 122 and 101, and the power-up 1.10, 1.14 and 1.05 us instead
  of 0.85, 0.83 and 0.86, inside the 2 us that the sequence counts. Run: `signoff sim
  signoff/hagli.toml bias` at the three corners before and after, the waveforms of sense, enb,
  pbias, nbias and pmir written from the bench's own step deck.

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

- **No reset, so the closure could not place the first feedback edge.** Symptom: the rst_n port
  was wired but drove nothing, and the first feedback edge could land anywhere on the 750 MHz
  grid (+-0.67 ns). Fix: in reset, stage 1's sample node is held low (a pull-down and a third
  series PMOS, both from a local inverter of rst_n), so the next clk high pulls toggle low, and q
  rises on the first rising clk edge after the release. The release must come at least 0.17 ns
  before that edge at ss_hot (0.12 ns at ff_cold); a later one slips by one clk period or gives
  a late edge, which align keeps clear of. Duty 49.7, 50.4, 49.6% and f_max 6.77, 5.29,
  8.16 GHz at tt, ss_hot, ff_cold, as before. Run: `signoff sim signoff/hagli.toml div2` at the
  three corners (reset_ok = 1); scratch release sweeps at ss_hot and ff_cold.
- **Clock feedthrough past the rails.** Symptom: bench `div2` gave a peak device voltage of
  2.166, 2.038 and 2.306 V at tt, ss_hot and ff_cold, M2p's drain to source. The 1.5 GHz run
  alone gives 2.131 V at tt and 2.282 V at ff_cold after its resets (from 15 ns on), so the
  bisection's runs with short ideal edges add little. Cause: at each rising clk edge with toggle
  low, M2p's turn-off lifts stack1, sample and stack0 (1.97 to 1.99 V at ff_cold), toggle then
  rises and M1p's turn-off lifts the isolated stack1 to 2.235 V, while M3n pulls sample to 0
  (16.1 ns at ff_cold). eval, toggle and stack2 pass the rails too (M5n 2.12 V, M3n 2.08 V at
  ff_cold). A 100 ps clock edge lowered the peak at ff_cold by 0.04 V only. Fix: not made. In the
  same 1.5 GHz run at tt M5n's drain to source reaches 2.009 V, so a capacitor at stack1 alone
  would not meet the row; row device_v_div2 stands pending. Run:
  `signoff sim signoff/hagli.toml div2` at the three corners; the bench's deck at 1.5 GHz with
  its waveforms written.

## align
- **The first error moved with the corner.** Symptom: a reference flop, four flops on falling
  clk edges and one on a rising edge put the first feedback edge -0.48 to +0.10 ns from a
  reference edge at tt; a fixed delay centred it (-0.32 to +0.34 ns) but ss_hot then gave -0.10
  to +0.56 ns. Cause: the reference flop's clock to q and the dividers' clock to q add to the
  error and grow by a quarter at ss_hot. Fix: the sampling flop runs on the ILFD clock delayed by
  a replica of those delays (nine inverters, 0.5 ns at tt), followed by one rising and three
  falling retiming flops: -0.335 to +0.335 ns at all three corners. Run: `signoff sim
  signoff/hagli.toml align` at tt, ss_hot and ff_cold, before and after.
- **Device voltage carried from the dividers.** Symptom: bench `align` gave a peak device
  voltage of 2.143, 2.080 and 2.280 V at tt, ss_hot and ff_cold, each on div2's M2p or M7p in the
  bench's divider chain; align's own devices reach 1.952 V at ss_hot and 2.172 V at ff_cold (Mwgp2,
  and 2.159 V on the reset NAND of its flip-flop xw0). Cause: div2's clock feedthrough (above) and,
  at ff_cold, the same kicks in align's own flip-flops as in div5's. Fix: not made; row
  device_v_align stands pending. Run: `signoff sim signoff/hagli.toml align` at the three corners.

## div4 and div5
- **Flip-flop nodes past the rails.** Symptom: bench `div4` gave 2.027, 1.906 and 2.192 V at tt,
  ss_hot and ff_cold; bench `div5` 2.137, 2.026 and 2.209 V. Cause, div4: in steady counting
  (after 70 ns) the minimum-width flip-flop's held nodes are kicked by the clock through the
  transmission gates: at tt s_hold reaches 1.953 V while q0 falls to -0.074 V at a clk edge
  (240.4 ns, Msbp1's gate to drain 2.027 V); at ff_cold the master's feedback inverter against
  mf, 2.192 V. Cause, div5: the bench's peak comes from the f_max bisection (2.9 GHz and 26 ps
  edges at tt, which the block never sees); its 750 MHz run gives 2.035 V at tt on the mid-run
  reset (rst_n falls at 48.8 ns, the NAND stack node mf_stack dips to -0.207 V with Mmfn2 off,
  Mmfn1 2.035 V at 50.07 ns) and 1.961 V in steady counting; at ff_cold 2.144 V on the reset and
  2.041 V in steady counting (the slave's output inverter gate). Both are real. Fix: not made.
  The NAND's rst_n device moved next to mf (a hand run at tt) left 2.021 V on it; rows
  device_v_div4 and device_v_div5 stand pending. Run: `signoff sim signoff/hagli.toml div4` and
  `div5` at the three corners, the benches' decks probed from 10, 53, 60 and 70 ns on.

## vco
- **Hand runs disagreed with signoff.** Symptom: a 4.06 mA tail and 0.975 V swing by hand, but
  3.63 mA and 0.886 V under signoff. Cause: signoff runs ngspice with the kit's start file
  (`ngbehavior=hsa`), which hand runs with the corner header alone lacked, so multi-finger devices
  carried other currents. Fix: hand runs copy the kit's start file as `.spiceinit`; the tail went
  from 70 to 77 fingers. Run: `signoff sim signoff/hagli.toml vco --corner tt` against a scratch run.
- **3.44 GHz and 0.52 V at band 8.** Cause: the fixed MIM was split into two capacitors (one each
  way round) without halving their area. Fix: halved. Run: scratch, one band at tt.
- **Bank residue read low.** Symptom: the bank's off-state residue came out at 8% of its on
  capacitance, against 14% with junctions. Cause: the kit's fet subcircuits default ad/as/pd/ps to
  0. Fix: every device carries its diffusion areas and perimeters (0.29 um contacted diffusion a
  finger). Run: scratch, tt.
- **S-shaped tuning with one varactor slice.** Symptom: 98 to 166 MHz/V across the window (1.7:1).
  Fix: staggered nfet slices plus one pfet accumulation slice. Run: scratch, tt.
- **All-pfet slices reversed the slope.** Symptom: f fell above vctrl 1.35 V. Cause: slices with
  a low gate bias went into inversion. Fix: one pfet slice only, its gate at vdd. Run: scratch, tt.
- **Class-C pair gates.** Symptom: AC-coupled pair gates biased at 1.0 to 1.4 V gave a 3.4 to
  3.8 mA tail and less swing. Cause: the tail was squeezed towards triode. Fix: dropped.
- **Kit model error.** Symptom: `nfet_01v8 w=6 l=0.5 nf=3` stops ngspice with "Fatal: Pclm =
  -0.17741 is not positive". Fix: that size is avoided.
- **2.47 V across an off bank switch.** Symptom: bench `vco` gave a peak device voltage of 2.35,
  2.21 and 2.47 V at tt, ss_hot and ff_cold, between the gate and the switched nodes of an off
  bank switch. Cause: the switched nodes sit at vdd and swing with the tank (1.23 to 2.51 V at
  ff_cold, band 15, vctrl 1.35 V) while the off gate was held at 0 V. Fix: the bit inverters'
  nfets return to `ib` (0.85 V) instead of vss, as in the ILFD's bank: 1.63 V, with the gate (0.76
  to 0.94 V with its coupled ripple) at least 0.30 V below the nodes' lowest point and the junctions
  reverse biased, so the residue capacitance and the band steps are unchanged. Run: scratch, ff_cold, band 15, the device terminals written.
- **The top varactor slices' gates reached 2.02 V over vctrl.** Symptom: once the bank was mended,
  the nfet and pfet slices with their gates at vdd came next, at 2.02 and 2.00 V between gate and
  vctrl at ff_cold, band 15, vctrl 0.35 V (the gate swings to 2.37 V). The bench missed it, since
  it took the peak only in the run of largest swing, which lies at vctrl 1.35 V. Fix: those gates
  sit on a ladder tap at 0.91 vdd (1.86 V between gate and vctrl at ff_cold), and the bench also takes the peak in the run
  of largest swing at vctrl 0.35 V. Lowering only that tap moved the slice's C-V centre into the
  window's middle and raised Kvco at 4.5 GHz from 131 to 157 MHz/V at ff_cold and to 189 at
  ss_hot; halving the middle slice or a tap at 0.93 vdd only halved that rise (scratch Kvco
  probes at tt and ss_hot). The mid and low taps now move down with the top one, which shifts the
  whole tuning curve 0.15 V lower in vctrl with its shape kept (ss_hot, band 13: the same slopes,
  118 to 161 MHz/V across the window, 0.15 V earlier). Kvco at 4.5 GHz is then 136, 165 and
  131 MHz/V at tt, ss_hot and ff_cold. Runs: `signoff sim signoff/hagli.toml vco`
  at the three corners (top tap alone, then all taps), scratch vctrl sweeps at ss_hot and tt.
- **Coupled coil halves took the top slice's gate to 2.00 V over vctrl.** Symptom: with
  `coils/coil_vco.spice`'s halves coupled (k = 0.6, 1.2 nH and Q kept), bench vco's vdev_max_v at
  ff_cold is 1.998 V, the gate of the nfet slice on the 0.91 vdd tap against vctrl at band 15,
  vctrl 0.35 V (1.986 V after settling; 1.89 V with the halves uncoupled); 1.848 and 1.742 V at tt
  and ss_hot. Cause: not isolated yet. The coupled halves leave the tank's common mode 0.15 nH a side in
  place of 0.6 nH, and the slice's gate peak rose by 0.1 V while the largest differential swing
  stayed within 1% (1.373 and 1.365 V).
  Fix: the ladder's top resistor 16 to 20 um, so that the top tap sits at 0.89 vdd (the mid and
  low taps 0.015 and 0.010 vdd lower with it): 1.825, 1.742 and 1.963 V at tt, ss_hot and
  ff_cold, vco_low 4.121, 3.884 and 4.374 GHz, vco_high
  4.940, 4.702 and 5.185 GHz, vco_overlap 1.48, 1.51 and 1.55 bands, Kvco at the lock point 121.5,
  151.2 and 106.1 MHz/V (119.6, 147.3 and 105.1 before). Runs: `signoff sim signoff/hagli.toml
  vco` at the three corners before and after the coupling, and before and after the tap (on
  commit c9f1153 with the tap changed).

## cp and pfd
- **The replica amplifier could not reach low enough.** Symptom: -4.4% up/down mismatch at
  vctrl 1.35 V at ss_hot, with the replica node at 1.296 V instead of 1.35 V. Cause: two simple
  five-transistor halves tied at vbp; the NMOS half cannot pull vbp below about vctrl - Vgs. Fix: a
  symmetric OTA whose pair currents are mirrored to the output: +0.24%. Run: scratch `benches/cp.py`
  at ss_hot.
- **Systematic static phase error of 33 ps at tt.** Symptom: -13 fC a period at zero offset.
  Cause: the detector's output timing at the switch gates (driven by ideal equal pulses the pump
  gave +0.26 fC). Fix: output stages dn 10/5 and up 3/1.5 um: -0.1 fC at 0.85 V, spe_ps 15 at tt.
  Run: scratch pump bench at tt.
- **Mismatch moved the static phase error by +-30 to 47 ps at vctrl 0.35 V.** Symptom: +38.6 and
  -31.7 ps for seeds 3 and 7. Cause: the quarter-size replica with l = 0.5 sources (2.9% up/down
  mismatch in the same deck), and a 20 uA buffer that let the dummy node sag by 25 to 45 mV. Fix:
  a half-size replica, sources at l = 1, buffer tails at 50 uA: about +-15 ps left. Run: scratch
  pump bench with the mismatch switch on, seeds 3 and 7.
- **The cp and pump decks drew different mismatch samples for one seed.** Cause: the draws follow
  instance order. Fix: the pump bench measures its static up/down currents in its own deck, through
  switchable resistors.
- **Operating-point failures in the pump bench.** Symptom: "Dynamic gmin stepping failed", first
  at vctrl 0.35 V, then in a DC sweep at tt, -40 C. Cause: the detector's dynamic nodes float at
  DC. Fix: `.ic` on those nodes, and short transients in place of the DC sweep. Run: `signoff sim
  signoff/hagli.toml pump --corner tt`.
- **The hold run did not converge at ff_cold.** Cause: the replica node floats in hold, as the
  replica's sources are off. Fix: a hold switch from the replica node to the buffer. Run: scratch
  `benches/cp.py` at ff_cold.
- **Up-source headroom at ss, -40 C, vctrl 1.35 V.** Symptom: -1.9% mismatch and 43 ps static
  phase error. Fix: up steering switches from 12 to 20 um: -0.79% and 33.7 ps. Run: `signoff sim
  signoff/hagli.toml pump --corner ss_hot`.
- **The buffer sat 71 mV below vctrl at 1.35 V at ss, 1.71 V, -40 C.** Symptom: static phase
  error 33.7 ps at 1.35 V there with no mismatch (60.5 ps with it). Cause: the buffer's PMOS half is
  off at that vctrl, and the NMOS half's inputs ran in triode, their drains at vdd less the load
  diode's 1.14 V against a 1.35 V gate. The up source, itself in triode at 0.36 V of headroom,
  gives a current that follows psrc, and psrc moved by the buffer's error at every switch edge.
  Fix: the NMOS half's loads take their gate 0.35 V below their diode's drain (res_high_po and
  5 uA, the same 5 uA taken off vbuf): vbuf 11 mV low, the error 10.2 ps. Runs: scratch pump and
  operating-point decks at ss, 1.71 V, -40 C.
- **A follower as that level shift broke the buffer at low vctrl.** Symptom: -57.5 ps at ss_hot,
  125 C, 0.35 V. Cause: the follower shifted by about 0.9 V, more than the PMOS threshold, so with
  the NMOS pair off the output load sourced current into vbuf. Fix: the 0.35 V resistor shift,
  below any corner's PMOS threshold. Run: `signoff sim signoff/hagli.toml pump --corner ss_hot
  --samples 20 --at temp=-40,125` (stopped after its nominal runs and 8 samples).
- **Up charge ahead at the window's low end.** Symptom: -23 ps at 0.35 V at ss, 1.71 V, -40 C,
  and -9 to -16 ps at the other corners, against at most +10 ps at 1.35 V. Fix: the up and upb
  final stages' NMOS from 1.5 to 3 um (faster falls): every point moves by +4 to +6 ps, -17.5 ps
  at the worst. Twice the whole stage moved them by +25 ps. Runs: scratch pump decks at ss,
  1.71 V, -40 C; tt, -40 C; ff, 1.89 V, 125 C.
- **The detector ran on while the feedback dividers were held.** Symptom: in the whole transistor
  loop at tt with the reference running through the dividers' hold, up rose on the first reference
  edge and stayed high for the 20 ns hold, and the reference edge that belonged to the first
  feedback edge was lost (that deck's pump does not hold, so vctrl rose from 0.90 to 1.75 V before
  the first feedback edge; the sequencer's closure leaves the same up state to the pump when hold
  falls). Cause: the detector had no reset input, so nothing held it idle with the dividers. Fix: an
  input rst_n, wired to align's rst_n with the dividers. The reset chain's last inverter became a
  NAND with rst_n, so rst_n low holds rst high and both flip-flops disarmed. The edge that ends a
  pulse in lock still rises through the same 2 um PMOS, so reset_ps moved by +0.5 to +1.0 ps at the
  three corners and up_dn_skew_ps by under 0.01 ps. With the reset, vctrl stayed at 0.89 V through
  the hold, and the first pair, fb 0.3 ns ahead, gave dn 532 ps against up 209 ps. Runs: scratch
  `benches/loop.sp` decks at tt with the reference from 4 ns and the release at 20 ns, old and new
  netlists; `signoff sim signoff/hagli.toml pfd` at the three corners (`rst_hold_ok` = 1).

- **The replica loop loses regulation at the window's top in a mismatch sample.** Symptom: in
  the clean-clone run on 64d58ab, ss_hot at -40 C, sample 1 read 216.3 ps of static phase error;
  at vctrl 1.35 V its up current was 629.1 uA against 369.9 down (nominal 361). The samples were
  new draws: the detector's two new devices moved every later device's draw. Cause: at ss, 1.71 V,
  -40 C the replica amplifier's PMOS pair is off at 1.35 V, and its NMOS half's PMOS loads need
  about 1.2 V of gate drive, which pulls the pair's drains (0.50 V) below its sources; vrep sat at
  1.549 V and vbp at 0.254 V. Fix: low-threshold PMOS loads in the NMOS half; that
  sample's static deck then gives 358.6 uA at 1.35 V, and the pump bench's 20 samples at three
  corners and both temperature ends give at most 41.3 ps (`signoff sim ... pump --samples 20` on
  commit a262399).
- **Dynamic nodes past the rails.** Symptom: bench `pfd` gave a peak device voltage of 2.120,
  1.971 and 2.221 V at tt, ss_hot and ff_cold, and bench `pump` 2.117 V at tt (2.195 at -40 C,
  up to 2.206 in the mismatch samples), all across Ma2's drain and source. Cause: at every clock
  edge, in lock as much as in the bench, the channel charge of the turning-off clock device lifted
  the node between Ma1 and Ma2 and armref (armfb) 0.26 to 0.34 V above vdd at tt (arm_fb_p 2.138 V
  at 6.98 ns, 0.3 ns after fb rose); reset then pulled armref to 0 while that node floated high
  behind the off devices. The rstb NAND's stack node dipped likewise below vss. Not the bench's
  ideal edges: a 100 ps edge changed the peak by 0.04 V. Fix: rst's device at vdd and the clock's
  at armref, so that the node between them floats only during reset, and 9 fF MIM at that node,
  at armref (armfb) and at the NAND's stack node. A capacitor at the middle node with the old
  order gave nine up pulses in three periods (its charge re-armed the flip-flop when reset fell).
  pfd: 1.944, 1.837 and 2.038 V; the reset pulse 304, 422 and 230 ps (280, 377 and 218 before),
  the offset -27, -28 and -18 ps (-22, -20 and -15). pump at tt: 1.947 V (1.955 at -40 C, at most
  1.958 in the samples), the static phase error at most 30.7 ps (25.2 before, 60 allowed) and
  the spur -56.2 dBc at worst (-57.7). At ff_cold qbref's kick when ref rises remains, 2.038 V on
  Mc2's gate (a 9 fF capacitor there gave 2.019 V with the reset chain's own inverters next, and
  a 299 ps reset). Run: `signoff sim signoff/hagli.toml pfd` at the three corners and `signoff
  sim signoff/hagli.toml pump --corner tt`, before and after; waveforms from the bench's pfd_0 deck.

## ilfd
- **Lock range under +-0.5% at tt.** Symptom: with a 24 um core, a 24 um injection pair and the
  coil's Q of 11, the divider locked over less than +-0.5%. Cause: the injection gates sit at
  1.42 V with the tail at 0.9 V, and the body effect added about 0.2 V of threshold, so the
  injection pair barely conducted. Fix: the injection pair at 192 um with its body on the tail, a
  700 ohm de-Q resistor, the core at 96 um: +-1.45% (still short: see the attempts). Run: scratch
  range scans at tt.
- **Injection quenched the oscillation.** Symptom: only the 4.5 GHz forced response of about 55 mV
  was left. Cause: a wide injection pair beside a narrow core (12 against 96 um), or an injection
  common mode raised to 1.6 to 1.8 V, took the tail current at each 3f0 peak and the core's negative
  resistance fell below the tank loss. Fix: the core at 96 um, the common mode left at the CML
  buffer's 1.42 V. Run: scratch scans at tt.
- **The tank never started when the drive was on from t = 0.** Fix: a 0.5 ns differential kick, then
  the drive ramped in from 10 to 15 ns, as in the loop where the trim comes first. Run: scratch, tt.
- **No tail current in the first netlist.** Cause: the diode sat on an inner node, not on `ib`.
  Fix: the diode on `ib`. Run: scratch, tt.
- **ib at 1.02 V at tt with the real bias**, outside the bias's 0.4 to 1.0 V window, with a 2 um
  diode. Fix: a 4 um diode and a 112 um tail (28 fingers): 0.89 V. Run: scratch operating point, tt.
- **Locked range off-centre (first cut).** Symptom: at every corner the locked range's top edge sits about
  0.1 to 0.3% above 3 f_free and the range reaches about 3% below it (tt, code 4: 4.373 to
  4.502 GHz for a trim-state f_free of 1499.6 MHz), so a trim on 10 x fref leaves 4.5 GHz on the
  top edge. Cause: injection pulls the ILFD's own frequency down: driven off-lock through the CML
  buffer at 4.0 and 4.9 GHz, code 4 runs at 1478.7 and 1485.6 MHz, 1.0 to 1.4% below its
  injection-off 1499.6 MHz (the injection pair's mean current grows with its gate swing, at the
  core's expense, in a tank whose Q the de-Q resistor has brought to about 5). Fix, in the
  sequence: the trim aims 3 counts (1.2%) above 10 x fref (`benches/sequence.py`), which at tt
  picks code 5 and centres 4.5 GHz in the range; the logic will carry it as a register's reset
  value. Run: `benches/ilfd.py`'s `run_ilfd` by hand at tt with ain = 0 and 0.5 at 4.0 and 4.9 GHz.
- **No oscillation with the injection pair's body on the tail.** Symptom: the 16 nH tank never
  started at tt. Cause: at the 1.0 V tail the body tie gave the injection pair a threshold 0.3 V
  below the core's, so it took 83% of the shared tail (0.59 against 0.12 mA a device). Fix: both
  bodies at vss. Run: scratch operating point at tt.
- **Injection quenched the oscillation at ss_hot.** Symptom: with the injection pair (96 um) and the
  core (48 um) on one 1.43 mA tail, the tank died at ss_hot when the input left the locked range's
  top, and never restarted; at tt the same happened with 0.83 V at the gates or a 1.1 mA tail.
  Cause: the pair's mean current grows with its 3f0 swing and starves the core. Fix: the injection
  pair has its own 1.6 mA tail, AC-coupled to the core's through 1 pF, which carries the core's 2f0
  to its sources; no quench at any corner. Run: scratch chirp runs at tt and ss_hot.
- **Gates below the core's level gave no injection.** Symptom: with the AC-coupled gates biased 0.2
  or 0.4 V below vdd (a replica with a lower overdrive) the ILFD's frequency did not move over
  4.2 to 4.8 GHz. Fix: gates at vdd, the core's own gate level, so the pair's overdrive is the
  core's, which the tail current holds. Run: scratch chirp runs at tt.
- **The locked range sits above the injected free-running frequency.** Symptom: with the new pair
  the range's centre lies 0.6 to 1% above the frequency that the ILFD runs at with injection on and
  off lock (the first cut's lay below). Fix: the trim state takes capacitance out (0.7% of f), so
  that the trim-state frequency is the range's centre; the trim aims at 10 x fref with no offset.
  Run: scratch chirp runs at tt, ss_hot and ff_cold.
- **The bench's VCO tank rang in common mode.** Symptom: the CML buffer's input pair showed 2.38 V
  between gate and source at tt, its inputs swinging 0.22 to 3.35 V for a 0.99 V differential
  drive. Cause: the Norton model of the VCO (a current into coil_vco and a capacitor) had nothing
  to damp its common mode, which rang at 27.5 GHz with 1 V. Fix: the model's centre tap reaches
  vdd through 50 ohm, as the VCO's pair damps it: 1.80 V at tt. Run: scratch start run of
  `benches/ilfd.py` at tt, the device terminals written.
- **Bench ilfd did not run at the crossings.** Symptom: "no VCO swing known at corner ss_cold" at
  all four crossings of `make crossings`. Cause: the bench drives the CML buffer with the VCO's
  swing from a table of the three sign-off corners, and the VCO's swing at 4.5 GHz moves from 0.73
  to 1.37 V over the crossings. Fix: at any other corner the bench takes the vco bench's swing there
  (`$VCO_SWING_V`), which `make crossings` measures first at each crossing; the table stays for the
  three corners, whose figures are unchanged (tt: the same figures as the CI run). Run: `make
  crossings`, and `signoff sim signoff/hagli.toml ilfd --corner tt`.
- **The ILFD alone read every code 1.3 to 1.9% high.** Symptom: bench `ilfd_alone` with its
  injection inputs held by ideal sources at the CML buffer's output level gave code 4 at 1524.3 MHz
  at tt, where bench `ilfd`'s trim state gives 1496.4 MHz, and missed `ilfd_code_reach` at ff_cold
  (-1.17%). Cause: the tank's f0 reaches the injection gates through the pair's gate-drain
  capacitance and meets, through the 1 pF coupling capacitors, whatever drives them; an ideal source
  is not the buffer's 102 ohm and 26 fF a side (tt), and the ilfd_buf's 4.6 fF and 16 kohm a side
  were missing from the tank. Fix: both neighbours as their impedance at 1.5 GHz at each corner,
  from an operating point and ac runs of the blocks with signoff's start file; at bench `ilfd`'s
  time step, code 4 at 1497.3 MHz and every code within 0.1% of bench `ilfd`'s trim state at the
  three corners. Run: `signoff sim signoff/ilfd.toml ilfd_alone` at tt, ss_hot and ff_cold, before
  and after.
- **Code reach missed at ss_hot.** Symptom: `ilfd_code_reach` -0.08% at ss_hot: code 7 runs at
  1531.8 MHz, 1.2 MHz below 10 x 153.3 MHz (tt +5.28%, ff_cold +0.27%, schematic). Cause: code 7
  is set by the fixed capacitors alone and code 0 by the bank as well, and between ss_hot's top and
  ff_cold's bottom they must cover the corner spread (code 0 moves 13.1% from ss_hot to ff_cold)
  plus the reference's 4.5%; `ilfd_trim_reach` passes because it lets the trim end half a step
  beyond the end code. Fix, pending on the block: in scratch runs the fixed capacitors at 0.95
  times their area and the bank's at 1.1 give +1.71% at ss_hot and +0.40% at ff_cold, with steps
  about a tenth larger. Run: `signoff sim signoff/ilfd.toml ilfd_alone --corner ss_hot`; scratch
  runs of its deck on code 7 at ss_hot and code 0 at ff_cold.
- **The ILFD's frequencies read 0.1% low at 50 steps a cycle.** Symptom: code 7 at ss_hot ran at
  1530.1, 1531.5 and 1531.8 MHz with 50, 100 and 200 steps a cycle of 1.8 GHz (code 0 at ff_cold
  1461.5, 1462.6, 1462.9 MHz), where the code reach's margins are tenths of a per cent. Cause: the
  trapezoidal rule's phase error, which falls with the square of the step. Fix: bench
  `ilfd_alone` takes 200 steps a cycle of 1.8 GHz (2.8 ps, under a minute a corner); bench
  `ilfd`'s trim-state frequencies at 50 steps a cycle of 1.6 GHz read about 0.1% low. Run: scratch
  runs of `benches/ilfd_alone.sp` at the three steps.
- **The pair finder's first sums cancelled.** Symptom: on a hand-made flat netlist whose fingers
  are devices of their own, every other one with drain and source exchanged, bench `ilfd` read
  i_inj_ratio 0.399 against the schematic's 0.0696. Cause: the kit's [id] is the channel's current
  from its higher end whichever end the card names first, and the finder had negated the exchanged
  fingers. Fix: a side's probes summed, times the sign of its drain against its source; the
  schematic renamed and exchanged in that way gives its own figures exactly (0.069622), the
  netlist of single fingers with dummies 0.0659. Run: `signoff sim` of bench `ilfd` at tt on the
  hand-made netlists, through scratch configurations.
- **The lock test passed a divider that slips.** Symptom: bench `ilfd` gave tt's low edge as
  4.3961 GHz, where a 300 ns run of the extracted ILFD at code 4 slips a third of an output period
  every 47 ns (the design review saw slips near 145 and 285 ns on an earlier netlist), while
  4.3980 GHz holds with its phase settled 26 ns after the injection is on. Cause: the test judged
  the phase over the last 50 output periods (33 ns) of an 85 ns run, shorter than the slips'
  period just past the edge, and never looked at the frequency. Fix: one test,
  `measure.injection_locked`, for every bench that judges the ILFD's lock: 200 output periods
  after 40 ns of settling, the phase within a tenth of an output period of its mean, and the
  output within 10 ppm of a third of the input; known-answer tests on a slipping divider, one 20
  ppm off, too few periods and missing or garbled input. Run: scratch 300 ns runs of
  `benches/ilfd/ilfd.sp` at 4.3961 and 4.3980 GHz, tt, on commit 0731c39.
- **Chirp runs overstated the locked range.** Symptom: with the series-tuned coupling, a 3.5 pF
  tail capacitor and a 4 kohm de-Q, an input swept from the range's centre outwards held lock over
  +-3.27% at tt (code 2, schematic), but the fixed-frequency runs of the 200-period test locked over
  4.3955 to 4.6344 GHz, +-2.65%. Cause: the divider is bistable outside the range it acquires: at
  4.385 GHz, 0.24% past that edge, a 400 ns run from the free-running start beats at 63 MHz with
  the tank's swing moving between 0.50 and 1.04 V, while the sweep from the centre stays locked down
  to 4.370 GHz. The review's chirp figures were hold ranges. Fix: every candidate compared by
  fixed-frequency bisection; the core's tail at 1.6 mA with a 3 kohm de-Q widened the acquired range
  to +-3.13% at tt, where the de-Q alone added 0.04 points. Run: scratch chirp and fixed runs of the
  bench ilfd deck at tt with an ideal 0.99 V drive.
- **Bench ilfd stopped at the new pins.** Symptom: the bench could not find the injection pair's
  drain probes once the pair's sources moved to pin tx_b. Cause: it looked for the pair on the old
  inner node `tail_i` and wired the block's ports without tx_a and tx_b. Fix: the pair found by
  its source on tx_b, the two pins in the bench's port list. Run: `signoff sim signoff/hagli.toml
  ilfd --corner tt` on 38cefef.
- **The trim state overshot at ss_hot.** Symptom: with the trim state taking out 1.45% of f the
  range at ss_hot lay 0.65% below three times the trim-state frequency and locked up to 4.5979 GHz,
  2 MHz short of 4.60. Cause: the MIM trim capacitor is larger at ss_hot's high-capacitance corner,
  and the range there is the narrowest (+-2.83%). Fix: 1.2% of f (4.5 um plates): the centre at tt
  moved from +0.81% (0.7% of f) to +0.23%. Run: `signoff sim signoff/hagli.toml ilfd --corner
  ss_hot` on the extracted layout with 5 um plates, the design of 38cefef otherwise.
- **Bench ilfd ran out of runs at ff_cold.** Symptom: "no high edge within 0.05% of the start
  after 8 runs (locked up to 4.69430 GHz)". Cause: the range had grown to about +-3.6%, so the
  first run 3% out locked and the walk to the edge took more runs than the bench allowed. Fix: the
  first run 3.5% out and ten runs a side at most. Run: `signoff sim signoff/hagli.toml ilfd
  --corner ff_cold` on 38cefef.

## ILFD layout
- **Supply shorted to the bank's gates in the first extraction.** Symptom: `signoff extract`
  reported vdd shorted to c0, c1, c2 and trim. Cause: the script halved integer widths (w = 1, 5)
  in Tcl's integer arithmetic, so the inverters' PMOS and the 5 um switches sat 0.25 to 0.5 um off
  their wiring. Fix: every half in floating point. Run: `signoff extract signoff/ilfd.toml ilfd`.
- **DRC: 123 first-metal areas, 190 via enclosures, 90 second-metal spacings.** Cause: the
  generators' lone gate-contact pads (0.067 um2) left unwired under single fingers, first vias
  wider than a 0.23 um source or drain strip, and a single finger's source strap 0.09 um from its
  drain riser. Fix: both rows of gate pads strapped and joined, those vias on 0.4 um tall pads,
  the strap started at its via. Run: `signoff run signoff/ilfd.toml --only drc,lvs,pex`.
- **The drawn tank ran 7.7% slow.** Symptom: f_free at code 4 fell from 1496.4 MHz (schematic) to
  1381.9 MHz, and even code 7 (1438.9 MHz) stayed below 10 x 150 MHz. Cause: 144 fF of wiring on
  each tank end, 38 fF of it between tp and tn, and the pairs' halves with their drains on the
  outer columns (M3's tank side 26.1 against the schematic's 20.9 um2). Fix so far: the tank's
  ends on the inner columns (23.8 um2), the bank's switches and resistors under their caps, the
  tank's tracks side by side between spare tracks: 140 fF each end, 35 fF of it between them;
  f_free at code 4 is 1387.2 MHz. Runs: `signoff sim signoff/hagli.toml ilfd --corner tt`, with
  and without `--schematic`.
- **Cutting Cf1 and Cf2 for the wiring moved the locked range off the trim state.** Symptom:
  with Cf1 and Cf2 at 8.93 um the trim state ran at 1496.2 MHz at code 5, but the ILFD did not lock
  at 3 f_free: injection pulled it to 1561 MHz, and it locked at 4% above f_free but not at 2%.
  With Cf at 10.45 um it locks at 3 f_free, at code 7 (1454.2 MHz), the highest, and the trim falls
  short of 10 x fref. Cause: the wiring loads each tank end to ground and the tails, and the tank's
  common-mode resonance (its coil's halves against these) fell from 3.48 GHz on the schematic to
  2.98 GHz, onto 2f0 at 1.5 GHz; a cut of the differential Cf restores f0 but not this. Fix: the
  coil model's coupling, below. In a scratch trial, 74 fF more from each end to vss (a 5.9 um MIM)
  with Cf at 9.6 um put the resonance at 2.72 GHz, and the ILFD locked at 3 f_free at code 7
  (1519.4 MHz) but not at code 6 (1479.2 MHz). Runs: `benches/ilfd.py` on the extracted netlist at
  tt in a scratch copy whose current probes read tank voltages; the bench's lock_start deck by hand
  on the extracted netlist; an AC common-mode drive of tp and tn in that deck.
- **The coil model's halves were uncoupled.** Symptom: the common-mode resonance above, which
  no Cf could move off 2f0. Cause: `coils/coil_ilfd.spice` drew the 16 nH as two 8 nH halves with
  no mutual inductance, so the common mode saw 4 nH; a centre-tapped octagon couples its halves,
  and the common mode sees lh(1 - k) a side. Fix: the halves coupled with k = 0.6 and 5 nH each
  (16 nH differential, the same series loss, so the same Q), a requirement that the datasheet puts
  on the coil. On the extracted netlist at tt, bench ilfd then locks centred on the trim state
  (-0.02% with Cf at 10.45 um, -0.05% at 8.93 um) over +-2.4%, and Cf1 and Cf2 at 9.33 um put the
  trimmed code on 10 x fref. Runs: `signoff sim signoff/hagli.toml ilfd --corner tt` in scratch
  copies with Cf at 10.45 and 8.93 um; `signoff sim signoff/ilfd.toml ilfd_alone` at three corners
  with Cf at 8.93, 9.38 and 9.33 um.

- **The vco and model benches ran past their time-outs on the extracted ILFD.** Symptom: CI on
  9ad96f0 failed its spec check; `signoff sim signoff/hagli.toml vco --corner tt,ss_hot,ff_cold`
  stopped at 20 minutes after 30 of 50 runs, and bench model at 35 minutes. Cause: the extracted
  ILFD, with its wiring's capacitances and dummies, loads every VCO run through the CML buffer:
  a 21 ns run took about 42 s beside two other benches, where on the schematic all 50 runs had
  finished within the 20 minutes (CI on 64d58ab); bench vco ran its runs one after another. Fix:
  bench vco runs on three workers, each in its own folder, as bench model does (now three too);
  time-outs of 40 and 60 minutes. Runs: `signoff sim signoff/hagli.toml vco --corner tt` then took
  740 s beside two other benches, 4.106 to 4.917 GHz (4.106 to 4.916 with the schematic ILFD on
  64d58ab); in the clean-clone CI run on 43d12fb vco took 27 minutes and model 49.

## lpf
- **The vctrl node carries 0.64 pF, not the 0.2 pF assumed.** Symptom: the vctrl node measured
  0.636 pF at 18 MHz (VCO running in band 9 at 0.7 V, pump idle, tt), which would have put the
  pole at 14 MHz. Cause: the varactor slices' channels sit on vctrl while their gates are held
  at AC ground by the coupling capacitors into the tank. Fix: C2 0.39 pF, 1.02 pF in all, pole
  17.8 MHz. A first reading by a Fourier sum over one period gave 0.06 pF: the varactors' current
  at f0 and 2 f0 dominated the window's ends; running means over ten VCO periods and a
  least-squares sine fit read 0.634 to 0.635 pF over several windows. Run: `signoff sim
  signoff/hagli.toml lpf --corner tt`.
- **Kvco at 4.60 GHz is 155 MHz/V, not 130.** Symptom: band 11 at tt runs 4.5930 and 4.6085 GHz
  at vctrl 0.70 and 0.80 V. Fix: R 9.0 kohm for fc = Icp R Kvco / (2 pi N) = 2.9 MHz with the
  pump's 392 uA at 0.85 V (bench cp, tt); C1 29.5 pF keeps the zero at 0.6 MHz. Run: scratch
  `vco_freq` runs of bench vco's deck at tt.

## loop (whole transistor deck)
- **The loop railed: the ILFD never locked.** Symptom: in the first whole transistor run at tt
  (band 9, code 4, vctrl from 0.69 V), the feedback ran at 148.67 MHz, 8800 ppm slow, and vctrl
  ended at 1.68 V. Three times the ILFD's frequency stayed at 4.45 GHz while the VCO ran at 4.55 to
  4.62 GHz. Cause: the ILFD's locked range at code 4 tops out at 4.502 GHz (above), and the
  start pushed the VCO past it. Fix: the trim's target carries the injection's pull (above).
  Run: `benches/loop.py` by hand at tt without the kit's start file, 1.5 us; a 250 ns rerun that
  wrote the VCO's and the ILFD's waveforms.
- **The start kicked vctrl to the rail.** Symptom: vctrl went from 0.69 to 1.78 V within the first
  25 ns. Cause: while the dividers sat in reset (20 ns) the feedback stayed low and the reference
  rose three times, so the detector held `up` and 400 uA ran into the filter; a phase error of a
  few ns at the first edges does the same, and either moves the VCO by more than the ILFD's range.
  Fix: the bench starts phase-aligned: the detector idle (`.ic` on its TSPC nodes), the reference
  still until the feedback's first rising edge, which a 40 ns first run finds. Run: the 250 ns
  reruns at tt with the reference from 1 ns and from 4.3 ns.
- **A loop swap was rejected although it ran.** Symptom: "ngspice loop: exit 0; Warning: Dynamic
  gmin stepping failed" with the transistor PFD in the behavioural loop. Cause: the TSPC nodes
  float at DC and defeat the first DC method; ngspice recovered with true gmin stepping, but the
  bench runner took any line with "failed" as an error. Fix: `benches/spice.py` accepts a failed
  stepping that a later stepping completes. Run: `benches/loop_swap.py --real pfd` at tt.
- **The loop bench ran out of time.** Symptom: `signoff sim signoff/hagli.toml loop --corner tt`
  stopped the bench at its 55 minutes, with three corners running at once. Cause: about 320
  transistors evaluated at every step of the 4.5 GHz tank (6.6 ps at most, 1.5 us): some 1.5 to
  2.5 ms a Newton iteration, 3 to 4 iterations a step. Fix: a 10 ps step (22 a VCO cycle, the
  vctrl prediction run at the same step), device bypass, a 0.2% relative tolerance, 1.3 us
  (0.3 us to settle from the phase-aligned start): 9.6 s for the first 10 ns against 23 s before;
  the bench may take 80 minutes. Run: 10 ns timing decks at tt with ngspice's accounting.
- **The loop does not lock at ss_hot and ff_cold.** Symptom: at ss_hot the feedback ran 4665 ppm
  slow with vctrl at 1.58 V; at ff_cold 19288 ppm slow with vctrl at 0.04 V (band 13 / code 7 and
  band 3 / code 1, from the bench's own trim and search). Cause: not traced yet; the ILFD's locked
  range at those corners (4.443 to 4.504 and 4.363 to 4.551 GHz) is the first suspect. Fix: open
  (`hagli:spec:lock_corners`). Run: the clean-clone CI run of commit 310cd91, bench `loop`.
- **Device bypass and a loose tolerance in the loop deck.** Symptom: the design review's rerun
  found the bypassed deck's vctrl port drawing 20 uA. Fix: the deck runs at the kit's defaults
  (no bypass, reltol 1e-3) with 50 steps a VCO cycle (4.4 ps). Timing of 15 ns of the whole deck
  at tt, beside other runs: 38 s at 10 ps with reltol 2e-3, 58.5 s at 10 ps, 74 s at 4.4 ps; with
  no maximum step the solver took 19 ps steps and the VCO ran at 4.422 GHz where 4.4 ps gave
  4.542 (10 ps: 4.514), 2.6% slow, which a loop would take up as 0.8 V of vctrl. The whole 1.3 us
  at 4.4 ps would take about 106 minutes a corner, so the loop bench takes the two-run form at
  every corner. Run: scratch 15 ns decks at tt with ngspice's accounting.

- **1.3 us did not settle from a 0.5 ns start.** Symptom: the settling run at tt, started with
  the feedback 0.49 ns early, overshot to +113 ps at 0.3 us and was still at +46 ps at 0.5 us,
  so the last 1 us of a 1.3 us run read 112 ppm (the phase creeping through the zero's slow
  tail, about 0.22 us a factor e). Cause: the run's length was set for the old phase-aligned
  start. Fix: the settling run lasts 2.3 us, 1.3 us to settle and the 1 us measured. Run:
  `signoff sim signoff/hagli.toml loop --corner tt,ss_hot`, its settling runs.
- **At ss_hot the VCO leaves the ILFD's locked range in the settling run.** Symptom: started with
  the feedback 0.49 ns early (the sign worse for the ILFD), the VCO, a reference period's mean,
  ran 4.468 to 4.509 GHz, where the ILFD at its code 7 locks from 4.444 to 4.500 GHz only (the
  ILFD then being redesigned). The behavioural ILFD cannot unlock, so the bench checks the VCO
  against the range measured at the corner and prints no lock figure. Run: the same, ss_hot.
- **The VCO runs 0.46% faster in the whole deck than on the vco bench's curve.** Symptom: started
  at the vctrl that the vco bench's deck gives for 4.5 GHz in band 9 (0.705 V at tt), the whole
  transistor deck's VCO ran 4.5085 GHz, and at a steady 0.475 V it ran 4.4895 GHz where the
  curve says 4.4688, so the ten-cycle phase step was also a 22 MHz frequency step and corrected
  0.5 ns by only 84 ps in ten cycles. Cause: not traced (the vco bench's CML load is a fixed
  injection pair on 0.77 V; the loop has the real ILFD behind the buffer). Fix in the bench: a
  first run measures the ILFD clock before the release and corrects vctrl by Kvco until the VCO
  runs within 0.05% of 4.5 GHz; the behavioural VCO takes the same offset. Run: `signoff sim
  signoff/hagli.toml loop --corner tt`, its phase-step run.

- **The merged benches stopped in the first clean-clone run.** Symptom: bench `loop` stopped
  with `KeyError: 0` at every corner, and benches `pump` and `model` with an import error
  (`NODE_C2_F`). Cause: the blocks were reworked side by side; the ILFD bench's lock test now
  returns a record rather than a tuple, and the filter bench no longer carried the vctrl node's
  assumed capacitance. Fix: the loop bench reads the record's `ok`; the pump bench keeps its own
  0.2 pF for the spur, below the 0.55 to 0.64 pF measured, so that the spur reads high. Run: the
  clean-clone run of `.ci/run` on commit 34d40be, then the one on f1b40cc.

- **The start read through the ILFD's clock wandered by up to 1.4%.** Symptom: in the clean-clone
  run on f1b40cc the transistor start at ss_hot ended at 4.5638 GHz (vctrl 1.219 V) where bench
  vco's curve puts 4.5 GHz at 0.841 V, and the settling runs at ss_hot and ff_cold carried that
  frequency step past the ILFD's range. Cause: the first run measured the VCO as three times the
  ILFD's clock at 12 to 20 ns, while the ILFD was still slipping (at ff_cold it locks about 30 ns
  after start-up), and the secant on those readings ran away. Fix: the deck measures 36 VCO
  cycles of tp against tn at 28 to 36 ns with vctrl's mean over them, checks that three times the
  ILFD's clock agrees within 0.01%, and releases the dividers at 40 ns. Run: `signoff sim
  signoff/hagli.toml loop --corner ss_hot` and `--corner ff_cold` on commit 15aff82 and after.
- **ngspice's measure reads no v(tp,tn).** Symptom: `.meas tran t_vco_a when v(tp,tn)=0` stopped
  the start run ("no such vector as 'v(tp,tn)'"). Fix: `when v(tp)=v(tn)`. Run: the same.
- **A deck rerun outside signoff gives other mismatch draws.** Symptom: a sample's static pump
  deck, rerun by hand from its run folder, gave 347.7 uA where the bench had read 629.1 uA.
  Cause: without signoff's `.spiceinit` (SPICE_USERINIT_DIR) ngspice runs without
  `ngbehavior=hsa`, which changes how the kit's mismatch parameters are read. Fix: reruns take
  signoff's own `.spiceinit`, and then agree. Run: the static deck of pump sample 1 at ss_hot,
  -40 C, from the clean-clone run on 64d58ab.
- **A phase step of 0.6 us did not settle to 2%.** Symptom: in the transistor phase step at
  tt (the whole IP on `hagli`, the feedback 0.5 ns early), the phase error crossed zero near
  125 ns, overshot to +95 ps at 270 ns and was still +28.7 ps at 0.6 us, outside the 2% band of
  +-10 ps; in the frequency step vctrl's period mean still rose through 0.872 V at 0.6 us. Cause:
  the filter zero's tail (R C1 = 266 ns) after a 19% overshoot of the phase error. Fix: each step
  runs 1.0 us from its first reference edge; a linear loop on the same pump and filter settles
  to 2% in 0.73 to 0.90 us. Run: `signoff sim signoff/hagli.toml loop --corner tt` on d7aa9e8.
## model
- **The vctrl node carries three times the capacitance assumed.** Symptom: the filter's C2 was
  sized as 0.55 pF plus 0.2 pF for the vctrl node; the node's own capacitance measures 0.63 pF at
  tt and 0.55 pF at ss_hot, so C2 is 1.19 and 1.18 pF in all and the pole falls from 18 to about
  12 MHz. Cause: the VCO's eight varactor slices (their sources, drains and n-well on vctrl) and
  the pump's switch drains, never measured before. Fix: the budget reads C2 with the node counted;
  the margin stays above 55 deg (58.7 deg at tt, 56.5 deg at ss_hot, the worst at 4.60 GHz), but
  the filter's own C2 is the lever (see the report). Run: `signoff sim signoff/hagli.toml model`
  at tt and ss_hot, `benches/model_vctrl.sp` mode 0 (AC at 20 MHz, the VCO at its DC point).
- **The node's capacitance could not be read with the tank running.** Symptom: 10 to 20 mV at 10
  to 25 MHz on vctrl with the VCO oscillating gave 1.5, 0.56 and -0.25 pF from the same deck.
  Cause: the tank's own current into vctrl at the modulation frequency (1 to 4 uA with no
  modulation at all) was as large as the signal's. Fix: the AC figure at the VCO's DC point.
  Run: scratch transients of `benches/model_vctrl.sp` at tt.
- **The pump's bias noise sets the jitter.** Symptom: the pump gives 0.48 ps of the 0.51 ps at tt
  and 0.69 of 0.71 ps at ss_hot; its noise with both switches on is 37 to 42 pA/sqrt(Hz) at 1 MHz,
  about seven times the sources' own thermal noise, with its flicker corner above 100 kHz. Cause:
  the 20 uA reference copied 20 times into the sinks and, through the replica, into the sources.
  Not a failure of a row (1.5 ps; stretch 1.2 ps); a filtered bias would be the lever. Run: the
  same runs, `benches/model_vctrl.sp` mode 1.
- **The model does not lock at ss_hot.** Symptom: no lock in 40 us from power-up at ss_hot (and
  none at 153.3 MHz at tt, 32.8 us at 146.7 MHz); the search ends on band 12 where the
  transistors' curves give 13. Cause: the ILFD's measured locked range at its trimmed code lies
  1.13% below and 0.00% above its trim-state frequency at ss_hot (2.66% and 0.10% at tt), so the
  loop's 4.5 GHz sits on its top edge. With the range set to the architecture's 4.4% either way the
  same parameters lock in 17.5 us at ss_hot and tt, and in 17.1 and 17.9 us at 153.3 and
  146.7 MHz. Fix: the ILFD's redesign (its rows). With it (1.68% below and 2.47% above at ss_hot,
  trimmed code 6) the model locks in 17.5 us at ss_hot, at 146.7 and 153.3 MHz in 17.9 and
  17.1 us, and in 18.5 us after the VCO stood on band 0. Run: `signoff sim signoff/hagli.toml model
  --corner ss_hot` and `--corner tt`; `model/sim.py --set ilfd_lock_low_pct=4.4 --set
  ilfd_lock_high_pct=4.4` on their parameter files.
- **The band search picks a wrong band at ss_hot.** Symptom: the model's search at ss_hot ended
  on band 14, whose frequency at the hold voltage (4543.5 MHz) counts 258.5 against 256, where band
  13 (4490.5 MHz) counts 255.5; the same with the ILFD's range at 4.4%, 10% and 20% either way.
  Cause: the count, not the search or the models: the windows read band 8 as 245 (241.7 due) and
  band 14 as 255 (258.5 due), four counts off, so band 14 passed as at or below the target, the
  search tried 15 (266) and kept 14 of the pair 14 and 15. The two Gray counts of the feedback
  divider began at a Johnson phase the logic does not know (the logic's note "Windows read 4
  counts off"). Fix: that note's count, merged since: the same parameters now read 242, 252, 259
  and 255 for bands 8, 12, 14 and 13 and end on 13. Guard: the logic bench runs `band_search` also
  on `tb/params_ss_hot.txt` (these fitted curves, the range at 20%), which fails with the old count
  (band 14, nearest 13). Run: `model/sim.py --case power_up --set ilfd_lock_low_pct=20 --set
  ilfd_lock_high_pct=20` on the ss_hot parameters of `signoff sim signoff/hagli.toml model
  --corner ss_hot`, with a per-window monitor, on the old and the new count.
- **An unlocked power-up printed lock_us = -0.001.** Symptom: `model/sim.py --case power_up`
  printed `lock_us = -0.001` with no lock, a figure that a `max` row would pass. Cause: the run
  printed its no-lock marker (-1 ns) as the lock time. Fix: the run prints `model_locked` and a
  lock time only when locked; sim.py prints `model_locked = 0` and `lock_us` = the window
  (`power_up_us`, a lower bound) and exits 1, as bench `model` reads it. Run: `model/sim.py
  --case power_up` on the ss_hot parameters with the first ILFD's range.

- **The search's code table sat one band off.** Symptom: with the redesigned ILFD (locked from
  1.45% below to 2.31% above its trim-state frequency at tt) the model's search at tt ended on band
  8 (4467.6 MHz) where band 9 (4512.3 MHz) is nearest; band_ok = 0. Cause: the table that the ILFD
  code follows during the search put bands 2a - 1 and 2a on code a, so band 9 ran on code 5, 1.78%
  below its trim-state frequency and outside its range: the ILFD free-ran and the window read its
  own 258 (band 9 counts 256.7), tying with band 8's 254. On the fitted curves bands 2a and 2a + 1
  lie from 1.3% below to 2.1% above code a at tt and ss_hot. Fix: the table's reset value puts
  bands 2a and 2a + 1 on code a; the model ends on band 9 at tt. Guards: bench `model` prints
  band_ok at every corner (row `band_search`) and runs the P1 case (the search after the VCO
  stood on the furthest band) at every corner; the logic bench runs `band_search` on
  `tb/params_tt.txt`, which fails with the old table. Run: `signoff sim signoff/hagli.toml model
  --corner tt`, its power-up with a per-window monitor, then `model/sim.py` on its parameters.

- **A sampled vctrl read 40 mV high.** Symptom: the whole transistor loop's vctrl, sampled every
  1 ns for the comparison with the model, settled at 0.917 V where its exact mean over a reference
  period is 0.878 V. Cause: vctrl carries the tank's ripple at twice the VCO frequency, 80 mV peak
  to peak at tt; locked at 9 GHz, a 1 ns sample lands on the same phase of it every time (and
  `model/compare.py` samples every 1/20 of a reference period, no better). Fix: the step
  comparison gives both traces as exact means over the reference period, from the integral.
  Run: `benches/step_compare.py transistors` at tt, its phase step.

- **The model's closed case never ended.** Symptom: `model/sim.py --case closed` on the default
  parameters ran for minutes with no feedback edge. Cause: the case forced the detector's `rst_n`
  port low and `fb_rst_n` high; Icarus collapses a port into the net it connects, so the later
  force held `fb_rst_n` itself, and with it div2, div5 and the feedback div4, low. Fix: the case
  forces only `fb_rst_n` and clears a `dn` that a feedback edge sets before the reference starts.
  Run: `model/sim.py --case closed --set closed_us=0.6` (a monitor every 50 ns), before and after.
- **Kvco with vctrl on a source read 12% high.** Symptom: the whole transistor loop's VCO gain is
  112 to 117 MHz/V at tt where the VCO's bench, vctrl on a source, gives 134. Cause: the varactors'
  channel charge puts 82 to 95 mV peak to peak at twice the VCO frequency on vctrl when it is
  driven through the filter, as in the loop; the source shorts it. Through the filter, the pump
  idle and its hold buffer on the node, the same VCO gives 113.9, 119.8 and 128.1 MHz/V at 4.40,
  4.50 and 4.60 GHz. Fix in the model: bench `model` measures the bands and Kvco through the
  filter (`benches/model/model_kvco.sp`), and the bandwidth at 4.40 GHz falls to 2.07 MHz, near
  the row's 2 MHz. Run: `signoff sim signoff/hagli.toml model --corner tt` on 157d545.
- **The shortened impulse-sensitivity run read three times the ISF.** Symptom: 16 kicks from
  6 ns gave an ISF of 22.7 s/C rms at tt where 32 kicks from 10 ns give 7.4 s/C on the same deck
  and point (16 of the 32 kicks alone give 6.7 s/C), the same 32 kicks on the VCO deck whose
  buffer ends on the ILFD's injection pair alone give 23.7 s/C, and the bench before this cut
  gave 22.3 s/C at its own point. Cause: the VCO's frequency still
  drifts in the run (the varactors' bias network, a pole of 70 to 90 ns), and the kicks' phases
  step with time, so the drift reads as a dependence on phase. Not mended: the run keeps its 32
  kicks from 10 ns and its figure is in doubt by a factor of three. The VCO gives 0.02 to 0.06 ps
  of the 0.36 ps jitter at tt, the pump 0.34 ps. Run: the bench's `job_isf` at tt, band 8,
  0.805 V, 16 kicks from 6 ns and 32 from 10 ns (scratch), and `signoff sim signoff/hagli.toml
  model --corner tt` with the lighter deck.
- **Bandwidth 1.95 MHz at ff_cold.** Symptom: with the VCO's gain as the loop sees it, the
  budget gives 1.95 MHz at 4.50 GHz at ff_cold (row: at least 2), 2.04 and 2.28 MHz at 4.40 and
  4.60 GHz, and 2.08 MHz at 4.40 GHz at tt. Cause: Kvco through the filter is 101.8 MHz/V at the
  4.50 GHz point at ff_cold (109.8 with vctrl on a source), the varactors' memory takes 6% of it
  above 2.4 MHz, and the filter was sized on the source-fed gain. Not mended here: Icp R or the
  2f0 on vctrl at the VCO are the levers. Run: `signoff sim signoff/hagli.toml model --corner
  ff_cold` on 8ce6ac9 with `vco.memory` from the VCO's branch.

## logic
- **Windows read 4 counts off.** Symptom: at ILFD code 5 a trim window read 266 where 262 was
  due, and band 8 read 254 for 258, so the band search chose band 8 over the nearer band 7.
  Cause: the two Gray counts of fb4 cycles, one on each fb4 edge, started counting at a Johnson
  phase that the logic does not know, so the count read on one edge stood one fb4 cycle from the
  count read on the other, and each change of the Johnson phase's choice moved the reading by 4.
  Fix: the falling-edge count copies the rising-edge count, so the two agree from any start. The
  bench's `count_skew` scenario (the phase bits skewed by up to 3 ns against the count) guards it.
  Run: `tb/tb_loop.sv` scenario `band_search` with a per-window monitor, before and after.
- **The closure with the detector's up state set.** Symptom: with the first feedback edge 0.37 ns
  ahead of its reference edge, vctrl ran to the rail (1.82 V) after the closure and lock came
  0.85 us later. With the first edge 0.30 ns behind, vctrl peaked at 1.15 V. Cause: while the
  feedback dividers are held, the reference edges set the detector's up output. The first
  feedback edge then resets it just before its own reference edge, which starts a new up pulse
  that the next feedback edge ends, a full period of error. Fix in the model: the detector is
  held idle with the feedback dividers (then a parameter, `pfd_rst` = 1): vctrl then peaked at
  1.04 V for the same leading edge. Run: `python3 model/sim.py --case power_up --set pfd_rst=0
  --set align_delay_ns=2.45`, against `pfd_rst=1` and against `align_delay_ns=2.75`. The
  transistor detector has since taken the same reset (see "cp and pfd"), and the model's detector
  now always follows the dividers' rst_n, so the parameter is gone.
- **Loss of reference declared late.** Symptom: `los` rose 9.6 to 10.8 fb4 cycles after the
  reference's last edge, where 8 is due. Cause: the detector waited for 8 still samples behind
  its two-flop synchroniser and the flop that compares each sample with the last, which adds 3
  cycles, and the first sample comes up to one cycle after the activity's last change. Fix: 4
  still samples, so `los` comes 6 to 7 fb4 cycles after the activity's last change, 5.6 to 6.8
  from the reference's last edge in the bench. The architecture's "still for 8 fb4 cycles" now
  reads as 8 cycles from the reference's last edge to `los`. Run: `python3 benches/logic.py`,
  scenarios `los_lock` (four stopping phases), `los_trim`, `los_search`, `glitch_return`, counted
  from the reference's last falling edge at fb4's own period, before and after.
- **Still samples at start-up.** Symptom: with the feedback at 5.2 GHz (fb4 1.156 times
  clk_logic) the still count reached 3 just after fb4 started, one short of a false `los` at 4.
  Cause: the synchroniser's first two samples after reset are its reset value and were counted
  as still. Fix: the count starts once the synchroniser has filled; the largest still run is
  then 1 sample from 3.9 to 5.2 GHz. Run: `python3 benches/logic.py`, scenario `fast_feedback`.

## vco (its gain in the loop)
- **The loop sees a lower Kvco than bench vco, and a faster VCO.** Symptom: in the whole
  transistor loop at tt the VCO's gain was 112 to 117 MHz/V against the bench's 134, with about
  80 mV peak to peak of 2f0 on vctrl. Cause: the varactors' channel charge has a 2f0 part in
  proportion to their C-V slope, which the bench's ideal source shorts and the loop filter does
  not; the ripple, locked to the swing, shifts the varactors' mean capacitance. With vctrl on
  blocks/lpf.spice (both capacitors precharged, two runs 50 mV apart, `vco.kvco_loop`) against
  the source at the same points: tt band 8 at 0.966 V 123.2 against 136.0 MHz/V (0.906), the VCO
  11.9 MHz (0.26%) faster, 80 mV of ripple; ss_hot band 13 at 0.837 V 154.9 against 164.9
  (0.939), +10.7 MHz, 72 mV; ff_cold band 3 at 0.753 V 112.4 against 128.3 (0.876), +17.4 MHz,
  97 mV. Across the window at tt, band 8: 0.883, 0.878 and 0.898 at 0.45, 0.70 and 1.25 V, the
  VCO 20, 16 and 8 MHz faster. An ideal 20 pF on the filter's node takes the ripple to 3.3 mV and the gain to 135.5
  MHz/V at tt, so the ripple is the cause of this part. The varactor bias network's memory (94%
  at once, the rest through about 70 ns) leaves about 96% of the gain at the 2.9 MHz crossover,
  which would put the loop near 118 MHz/V (arithmetic, not simulated). Not mended at the VCO:
  any capacitance that shorts 2f0 at the varactors adds to the filter's C2 at the loop's
  frequencies (1.02 pF, its pole at 17 MHz); 2 pF behind 200 ohm halves the ripple (27 mV,
  130.7 MHz/V at tt) but would move that pole to about 6 MHz, some 17 degrees of phase at the
  crossover (arithmetic). Fix: the model takes the gain and the frequency as the loop sees them, from
  `vco.kvco_loop` at the corner's lock point. Runs: scratch runs of the vco bench's deck and
  kvco_loop at tt, ss_hot and ff_cold on commit b52cb14, against bench vco's Kvco runs there.

## loop (settling run)

- **Behavioural dividers whose edges moved with the time step.** Symptom: the behavioural chain
  free-running at a held vctrl, at 10 ps steps, gave div2's clock to q a scatter of 2.0 to 2.8 ps
  rms and the feedback's frequency up to 28 ppm off the oscillator's (0.2 to 0.3 ps and 3 ppm at 2
  ps steps). Cause: the dividers were master-slave latches of B-sources and capacitors opened by the
  clock. The gate opens within a picosecond, between two time points, so each edge began at
  whichever time point first saw the clock past its threshold; the solver's charge tolerance did not
  shorten the steps around edges of so little charge. Fix: the dividers count cycles of the ILFD
  clock's phase from their release and give their edges as functions of that phase, with the
  measured clock-to-q taken as a phase: the delays then scatter by 0.002 ps and both frequencies lie
  within 1 ppm of the fit. Run: `osc_free.sp` at tt by hand, at 10 and 2 ps steps, before and after.
- **The phase integrator started off zero.** Symptom: a first integrator read 450.005 cycles in
  100 ns at 4.5 GHz. Cause: its start switch was `u(time)`, which ngspice takes as 0.5 at the
  operating point, so half the current flowed into the start conductance: the phase began at
  -0.0045. Fix: `time > 0 ? ... : ...`, which gives 450.000. Run: a scratch deck of the integrator
  alone.
- **20 ps steps widen the pump's pulses.** Symptom: the settling deck at tt, 112 ns from the closure,
  gave the detector's reset pulses 214 to 216 ps at 20 ps steps, 208 to 211 ps at 10 and 5 ps, and
  217 to 238 ps at 50 ps; the feedback's edges moved by 1.5 ps at 20 ps and 7 ps at 50 ps. Cause:
  the detector's reset chain and the pump's switches turn within 30 to 50 ps, and the truncation
  control does not shorten the steps around so little charge, so the step limit sets the
  accuracy. Fix: 10 ps steps at most, whose pulses lie within 1 ps and edges within 0.2 ps of the
  5 ps run. Run: that deck at 5, 10, 20, 50 and 100 ps.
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
- **Bandwidth 1.95 MHz at ff_cold with the filter sized on the source-fed Kvco.** Symptom: bench
  `model` gave 1.946 MHz at 4.50 GHz at ff_cold (row: at least 2), 2.079 at tt and 2.498 at
  ss_hot, phase margin 62.9, 64.6 and 58.4 deg. Cause: R 9.0 kohm was set for 2.9 MHz from
  155 MHz/V measured with vctrl on a source at 4.60 GHz; through the filter the loop sees 0.91
  to 0.93 of that gain (119.8, 148.9 and 101.8 MHz/V at 4.50 GHz at tt, ss_hot and ff_cold), and
  the varactors' memory takes about 6% more above 2 MHz. The budget also leaves out the ILFD's
  lag (4.8 ns, a loop pole near 33 MHz) that the real-number model has: with it the old filter
  held 55.0 deg at ff_cold. Fix: R 11.25 kohm, C1 36.8 pF in five plates (zero 0.38 MHz),
  C2 0.30 pF (0.90 pF with the node, pole 15 MHz), searched with the budget on the fitted
  parameters of bench `model` at the three corners and kept at 58 deg with the lag as a pole.
  Bench `model` then gives 2.50 to 2.78 MHz at tt, 3.03 to 3.31 at ss_hot and 2.30 to 2.40 at
  ff_cold, phase margin at least 66.8, 64.2 and 66.0 deg (58.5 deg at ss_hot with the lag,
  arithmetic on those figures). The smaller C2 lets 4 to 10 mV more 2f0 onto vctrl and raises the
  spur by 1.4 dB, to -58.4 dBc at worst (ss_hot, -40 C). Runs: `signoff sim signoff/hagli.toml
  model --corner tt` (and ss_hot, ff_cold), `pump --corner tt,ss_hot,ff_cold --samples 0 --at
  temp=-40,125` and `lpf --corner tt` on c1da6f6.

## loop (the whole deck's operating point at ff_cold)
- **KLU lost the loop deck's starting vctrl.** Symptom: in the clean-clone CI run on 6d3cbb2,
  bench loop at ff_cold stopped after 546 s on its first whole-deck run: "Dynamic gmin stepping
  failed; True gmin stepping failed; source stepping failed", then ngspice's transient operating
  point finished. Excusing that fallback (dc2601d) showed why it must stay an error: the run then
  started with vctrl at 0.143 V where its .ic set 0.738 V, and the VCO ran 4.459 GHz, so the next
  CI run stopped with "4.5 GHz would need vctrl 1.524 V". Cause: the operating point with
  `.option klu`; the same deck with the default sparse solver completes its source stepping and
  holds vctrl at 0.7376 V (three 0.2 ns runs of that deck by hand: klu, klu with a .nodeset, and
  sparse). Fix: the loop decks (loop.sp, loop_behav.sp) solve with sparse, about 20% slower in
  their transients; the fallback stays an error. Run: bench loop at ff_cold after the fix.
- **Sparse put the loop bench, and CI, over time.** Symptom: the CI run of the sparse fix took
  4757 s, over the 75 minutes of issue 13; bench loop at ff_cold alone took 59 minutes, its two
  1 us steps 2591 and 2532 CPU-s. Cause: the whole deck's transients on sparse. Fix: the whole
  deck (loop.sp) solves with klu from a nodeset, its operating point found first by the same
  deck on sparse up to its first time point (a 16 s run), the nodes that a top-level source fixes
  left out: a nodeset on those stopped klu with "doAnalyses: out of memory". Checked by hand at
  ff_cold on the deck of phase_step_first1 (vctrl 0.5887 V, 49.5 ns): the same 11379 time points
  as sparse, waveforms within 27 uV, the same four measures to six digits, 50 s against 66 s
  beside each other. The settling deck (loop_behav.sp) finds its own operating point with klu at
  ff_cold (dynamic gmin stepping, as sparse), its first 15 ns run on the same time points as
  sparse, its voltages within 3 uV and its supply current within 67 uA at the edges, and solves
  with klu again. Run: bench loop at tt and ff_cold after the fix.

## pfd, cp, bias, ilfd_buf and drv (junction areas)
- **The detector and pump were balanced without junctions.** Symptom: pfd, bias, ilfd_buf and drv
  gave their devices no diffusion areas (the kit's fet subcircuits then take zero), cp gave them
  to 4 of its 98 devices, and pfd and cp carried no wire loads. With the areas and the wire loads
  the detector's reset pulse went from 225 / 297 / 178 ps to 280 / 377 / 218 ps at tt / ss_hot /
  ff_cold, and the pump's nominal static phase error moved by +4 to +13 ps at every point; the
  worst of the 20 samples went from 41.0 to 59.1 ps (ss_hot, -40 C, sample 1, vctrl 1.35 V),
  0.9 ps inside the row. Cause: the detector's output edges at the switch gates, which the dn
  stage's size had balanced at tt, moved with the added drain and wire capacitance. Fix: the dn
  and dnb final PMOS from 10 to 12 um. The nominal errors are then within 5 ps of their old
  values at the three corners and both temperatures (tt, -40 C: -11.2 / 7.4 / 10.3 ps at 0.35 /
  0.85 / 1.35 V, against -10.6 / 5.7 / 8.3 ps; 8 um gave 4.2 / 18.5 / 20.8 and 14 um -19.9 /
  0.8 / 3.7 ps), the worst sample is 52.9 ps (the same sample) and the reset pulse 286 / 382 /
  223 ps. Runs: `signoff sim signoff/hagli.toml pfd cp bias ilfd_buf drv --corner
  tt,ss_hot,ff_cold` and `signoff sim signoff/hagli.toml pump --corner tt,ss_hot,ff_cold
  --samples 20` on ee24e28, on 65cc202 and with the 12 um stage; scratch pump runs at tt with 6,
  8, 12 and 14 um.
  The areas follow the kit's generator: each fet's source and drain are contacted strips 0.29 um
  long (0.145 um from the gate to the contact's centre, half the 0.17 um contact, 0.06 um of
  diffusion beyond it), one strip shared between fingers and the outer strips on the source. With
  wf = w / nf, a device has nf / 2 drain strips and nf / 2 + 1 source strips for even nf and
  (nf + 1) / 2 of each for odd nf, each strip wf x 0.29 um2 with 2 (wf + 0.29) um of perimeter.
  Wire loads at 0.1 fF/um: ref 100 um, fb 50 um, the reset net 20 um, and 30 um each for up,
  upb, dn and dnb.
