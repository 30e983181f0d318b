# Attempts: peak device voltages (rows device_v_*)

The rows ask that abs(V_GS), abs(V_GD) and abs(V_DS) of every MOSFET stay within 1.98 V (1.8 V plus
10%) at every instant over a block's runs in operation, start-up and resets included. Each block's
bench prints the peak as vdev_max_v. The rows still missed stand in `signoff/pending` with their
figures.

## The input pair's V_GS reached 2.35 V

Symptom: on the rule's own pairs (abs(V_GS), abs(V_GD), abs(V_DS)) the pair's V_GS peaked at 2.24 V
at ff_hot_1v71 and 2.35 V at ss_rc_low in the vco bench's run of largest swing (band 15, vctrl 1.35
V at ss_rc_low), where the tank's nodes swing from 0.82 to 2.67 V; the ilfd bench's 2.01 and 2.08 V
at those crossings were the same pair. Cause: the gates sat on the tank, and the tail, held near 0.3
V by the tail device at the edge of saturation, cannot follow the gate's peak. Fix: the gates
AC-coupled (0.2 pF MIM, 20 kohm to vcm) and biased at vcm = 0.8 vdd from a divider switched off with
en, and the pair widened from 20 to 40 um so that the tail stays saturated at the lower common mode:
V_GS 1.72 and 1.60 V in the same runs. A divider at 0.6 to 0.75 vdd with the 20 um pair gave V_GS
1.72 to 1.92 V but dropped the current at ss_hot to 4.2 to 4.7 mA (the tail in triode). Bench
cml_buf at tt, ss_hot, ff_cold: swing 0.569, 0.624, 0.491 V before and 0.594, 0.690, 0.496 V after;
current 5.82, 5.83, 5.92 mA before and 5.78, 5.81, 5.82 mA after; input capacitance 34 to 35 fF
before and 48 to 52 fF after. Runs: scratch runs of the vco bench's largest-swing deck at ss_rc_low
and ff_hot_1v71 with each candidate, then `signoff sim signoff/hagli.toml cml_buf` at the three
corners and `python3 benches/crossings/crossings.py vco cml_buf`.

## Start-up kick past the rails

Symptom: bench `bias` gave a peak device voltage of 2.31, 2.17 and 2.42 V at tt, ss_hot and ff_cold,
across Msu_inj's gate and drain on the en step, at 101 ns, 1 ns after en rose (sense at -0.51 V at
tt while pbias was still at vdd). Cause: when enb fell, Msu_pu's long channel (w = 0.42, l = 10)
formed and drew its charge from sense, a node of a few femtofarads held only by the off Msu_off. A
real edge: the block's own enable inverter drives enb whatever en's slope. With 134 fF at sense a
second kick showed at ff_cold: pbias's fall when the injector fires pulled nbias to -95 mV through
Mcore4's and Mcore2's gate-drain capacitance, with pmir still at vdd (Mref_n 1.986 V at 238 ns).
Fix: 134 fF MIM from sense to vss and 77 fF from nbias to vss: 1.864, 1.766 and 1.963 V at tt,
ss_hot and ff_cold (Msu_inj's gate and drain, the en step; sense's dip 70 mV at ff_cold). The
currents are unchanged; the start-up after en takes 243, 313 and 183 ns instead of 115, 122 and 101,
and the power-up 1.10, 1.14 and 1.05 us instead of 0.85, 0.83 and 0.86, inside the 2 us that the
sequence counts. Run: `signoff sim signoff/hagli.toml bias` at the three corners before and after,
the waveforms of sense, enb, pbias, nbias and pmir written from the bench's own step deck.

## Clock feedthrough past the rails

Symptom: bench `div2` gave a peak device voltage of 2.166, 2.038 and 2.306 V at tt, ss_hot and
ff_cold, M2p's drain to source. The 1.5 GHz run alone gives 2.131 V at tt and 2.282 V at ff_cold
after its resets (from 15 ns on), so the bisection's runs with short ideal edges add little. Cause:
at each rising clk edge with toggle low, M2p's turn-off lifts stack1, sample and stack0 (1.97 to
1.99 V at ff_cold), toggle then rises and M1p's turn-off lifts the isolated stack1 to 2.235 V, while
M3n pulls sample to 0 (16.1 ns at ff_cold). eval, toggle and stack2 pass the rails too (M5n 2.12 V,
M3n 2.08 V at ff_cold). A 100 ps clock edge lowered the peak at ff_cold by 0.04 V only. Fix: not
made. In the same 1.5 GHz run at tt M5n's drain to source reaches 2.009 V, so a capacitor at stack1
alone would not meet the row; row device_v_div2 stands pending. Run: `signoff sim signoff/hagli.toml
div2` at the three corners; the bench's deck at 1.5 GHz with its waveforms written.

## Device voltage carried from the dividers

Symptom: bench `align` gave a peak device voltage of 2.143, 2.080 and 2.280 V at tt, ss_hot and
ff_cold, each on div2's M2p or M7p in the bench's divider chain; align's own devices reach 1.952 V
at ss_hot and 2.172 V at ff_cold (Mwgp2, and 2.159 V on the reset NAND of its flip-flop xw0). Cause:
div2's clock feedthrough ("Clock feedthrough past the rails" above) and, at ff_cold, the same kicks
in align's own flip-flops as in div5's. Fix: not made; row device_v_align stands pending. Run:
`signoff sim signoff/hagli.toml align` at the three corners.

## Flip-flop nodes past the rails

Symptom: bench `div4` gave 2.027, 1.906 and 2.192 V at tt, ss_hot and ff_cold; bench `div5` 2.137,
2.026 and 2.209 V. Cause, div4: in steady counting (after 70 ns) the minimum-width flip-flop's held
nodes are kicked by the clock through the transmission gates: at tt s_hold reaches 1.953 V while q0
falls to -0.074 V at a clk edge (240.4 ns, Msbp1's gate to drain 2.027 V); at ff_cold the master's
feedback inverter against mf, 2.192 V. Cause, div5: the bench's peak comes from the f_max bisection
(2.9 GHz and 26 ps edges at tt, which the block never sees); its 750 MHz run gives 2.035 V at tt on
the mid-run reset (rst_n falls at 48.8 ns, the NAND stack node mf_stack dips to -0.207 V with Mmfn2
off, Mmfn1 2.035 V at 50.07 ns) and 1.961 V in steady counting; at ff_cold 2.144 V on the reset and
2.041 V in steady counting (the slave's output inverter gate). Both are real. Fix: not made. The
NAND's rst_n device moved next to mf (a hand run at tt) left 2.021 V on it; rows device_v_div4 and
device_v_div5 stand pending. Run: `signoff sim signoff/hagli.toml div4` and `div5` at the three
corners, the benches' decks probed from 10, 53, 60 and 70 ns on.

## 2.47 V across an off bank switch

Symptom: bench `vco` gave a peak device voltage of 2.35, 2.21 and 2.47 V at tt, ss_hot and ff_cold,
between the gate and the switched nodes of an off bank switch. Cause: the switched nodes sit at vdd
and swing with the tank (1.23 to 2.51 V at ff_cold, band 15, vctrl 1.35 V) while the off gate was
held at 0 V. Fix: the bit inverters' nfets return to `ib` (0.85 V) instead of vss, as in the ILFD's
bank: 1.63 V, with the gate (0.76 to 0.94 V with its coupled ripple) at least 0.30 V below the
nodes' lowest point and the junctions reverse biased, so the residue capacitance and the band steps
are unchanged. Run: scratch, ff_cold, band 15, the device terminals written.

## The top varactor slices' gates reached 2.02 V over vctrl

Symptom: once the bank was mended, the nfet and pfet slices with their gates at vdd came next, at
2.02 and 2.00 V between gate and vctrl at ff_cold, band 15, vctrl 0.35 V (the gate swings to 2.37
V). The bench missed it, since it took the peak only in the run of largest swing, which lies at
vctrl 1.35 V. Fix: those gates sit on a ladder tap at 0.91 vdd (1.86 V between gate and vctrl at
ff_cold), and the bench also takes the peak in the run of largest swing at vctrl 0.35 V. Lowering
only that tap moved the slice's C-V centre into the window's middle and raised Kvco at 4.5 GHz from
131 to 157 MHz/V at ff_cold and to 189 at ss_hot; halving the middle slice or a tap at 0.93 vdd only
halved that rise (scratch Kvco probes at tt and ss_hot). The mid and low taps now move down with the
top one, which shifts the whole tuning curve 0.15 V lower in vctrl with its shape kept (ss_hot, band
13: the same slopes, 118 to 161 MHz/V across the window, 0.15 V earlier). Kvco at 4.5 GHz is then
136, 165 and 131 MHz/V at tt, ss_hot and ff_cold. Runs: `signoff sim signoff/hagli.toml vco` at the
three corners (top tap alone, then all taps), scratch vctrl sweeps at ss_hot and tt.

## Coupled coil halves took the top slice's gate to 2.00 V over vctrl

Symptom: with `coils/coil_vco.spice`'s halves coupled (k = 0.6, 1.2 nH and Q kept), bench vco's
vdev_max_v at ff_cold is 1.998 V, the gate of the nfet slice on the 0.91 vdd tap against vctrl at
band 15, vctrl 0.35 V (1.986 V after settling; 1.89 V with the halves uncoupled); 1.848 and 1.742 V
at tt and ss_hot. Cause: not isolated yet. The coupled halves leave the tank's common mode 0.15 nH a
side in place of 0.6 nH, and the slice's gate peak rose by 0.1 V while the largest differential
swing stayed within 1% (1.373 and 1.365 V). Fix: the ladder's top resistor 16 to 20 um, so that the
top tap sits at 0.89 vdd (the mid and low taps 0.015 and 0.010 vdd lower with it): 1.825, 1.742 and
1.963 V at tt, ss_hot and ff_cold, vco_low 4.121, 3.884 and 4.374 GHz, vco_high 4.940, 4.702 and
5.185 GHz, vco_overlap 1.48, 1.51 and 1.55 bands, Kvco at the lock point 121.5, 151.2 and 106.1
MHz/V (119.6, 147.3 and 105.1 before). Runs: `signoff sim signoff/hagli.toml vco` at the three
corners before and after the coupling, and before and after the tap (on commit c9f1153 with the tap
changed).

## Dynamic nodes past the rails

Symptom: bench `pfd` gave a peak device voltage of 2.120, 1.971 and 2.221 V at tt, ss_hot and
ff_cold, and bench `pump` 2.117 V at tt (2.195 at -40 C, up to 2.206 in the mismatch samples), all
across Ma2's drain and source. Cause: at every clock edge, in lock as much as in the bench, the
channel charge of the turning-off clock device lifted the node between Ma1 and Ma2 and armref
(armfb) 0.26 to 0.34 V above vdd at tt (arm_fb_p 2.138 V at 6.98 ns, 0.3 ns after fb rose); reset
then pulled armref to 0 while that node floated high behind the off devices. The rstb NAND's stack
node dipped likewise below vss. Not the bench's ideal edges: a 100 ps edge changed the peak by 0.04
V. Fix: rst's device at vdd and the clock's at armref, so that the node between them floats only
during reset, and 9 fF MIM at that node, at armref (armfb) and at the NAND's stack node. A capacitor
at the middle node with the old order gave nine up pulses in three periods (its charge re-armed the
flip-flop when reset fell). pfd: 1.944, 1.837 and 2.038 V; the reset pulse 304, 422 and 230 ps (280,
377 and 218 before), the offset -27, -28 and -18 ps (-22, -20 and -15). pump at tt: 1.947 V (1.955
at -40 C, at most 1.958 in the samples), the static phase error at most 30.7 ps (25.2 before, 60
allowed) and the spur -56.2 dBc at worst (-57.7). At ff_cold qbref's kick when ref rises remains,
2.038 V on Mc2's gate (a 9 fF capacitor there gave 2.019 V with the reset chain's own inverters
next, and a 299 ps reset). Run: `signoff sim signoff/hagli.toml pfd` at the three corners and
`signoff sim signoff/hagli.toml pump --corner tt`, before and after; waveforms from the bench's
pfd_0 deck.

## The bench's VCO tank rang in common mode

Symptom: the CML buffer's input pair showed 2.38 V between gate and source at tt, its inputs
swinging 0.22 to 3.35 V for a 0.99 V differential drive. Cause: the Norton model of the VCO (a
current into coil_vco and a capacitor) had nothing to damp its common mode, which rang at 27.5 GHz
with 1 V. Fix: the model's centre tap reaches vdd through 50 ohm, as the VCO's pair damps it: 1.80 V
at tt. Run: scratch start run of `benches/ilfd.py` at tt, the device terminals written.
