# Hagli datasheet

A 4.5 GHz integer-N LC clock synthesiser on SKY130 giving a 750 MHz fabric clock from a 150 MHz
reference. This version covers every analog block in transistors (schematic netlists, no layout
yet), the sequencer in SystemVerilog, and a real-number model of every block fitted to the block
benches at each corner. Every figure names its source (transistors: the schematic netlists of
`blocks/`; model: the fitted models or the Python budget, each an estimate; extracted layout: none
yet) and the run that printed it.

## Ports of the IP

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.8 V +-5% | one rail for every block |
| ref, refb | in | CMOS, 146.7-153.3 MHz | reference clock (150 MHz nominal) and its complement, as the reference's receiver gives them; the detector takes ref, the logic's /4 counts refb's rising edges (ref's falling edges) |
| out | out | CMOS, 750 MHz | fabric clock, driving one clock-spine segment (`coils/spine_load.spice`) |
| en | in | CMOS | bias enable (1: on) |
| rst_n | in | CMOS | the logic's reset (0: reset) |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | CMOS, clk_logic domain | register port |
| prdata[7:0] | out | CMOS | register read data |
| lock, lol, los, trim_fail | out | CMOS, clk_logic domain | status (below) |
| clk_logic | out | CMOS, 37.5 MHz | the reference /4 (falling edges), the logic's clock |

Between the analog blocks and the logic: vco_en (the VCO on; the ILFD's `trim` is its complement),
hold (opens the pump and ties vctrl to 0.85 V), band[3:0], code[2:0], icp_scale[1:0],
fbdiv_rst_n (the feedback dividers held; `align` releases them), vlo and vhi (vctrl below 0.35 V or
above 1.35 V), fb4_q0 and fb4_q1 (the feedback /4's Johnson phases).

The top-level subcircuit `hagli` (`blocks/hagli.spice`) wires every analog block once, with the
coils; its ports are the pins above that the analog part has (vdd, vss, ref, refb, out, and ib_buf,
the spine's spare bias current) and the controls that the logic drives or reads (en is vco_en,
hold, b0 to b3, c0 to c2, trim, icp_s0, icp_s1, rst_req_n is fbdiv_rst_n, ref4_q0, ref4_q1,
fb4_q0, fb4_q1, vlo, vhi). Every loop deck instantiates it; `model/hagli.sv` wires the models
around the real logic in the same way.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | control | 0: restart (write 1), 1: code override enable, 2: band override enable | 0 | |
| 1 | override | 2:0 code, 7:4 band | code 4, band 8 | values used while their override is enabled |
| 2 | icp_scale | 1:0 | 1 | Icp = (3 + icp_scale) x 100 uA |
| 3 | status | 0 lock, 1 lol, 2 los, 3 trim_fail, 7:4 state | | read only |
| 4 | result | 2:0 trimmed code, 7:4 band found | | read only |
| 5, 6 | count | the last window's count, low and high byte | | read only |
| 7 | events | 0 lol, 1 los since cleared | 0 | write 1 to clear |
| 8 to 15 | code table | 2:0 and 6:4: the ILFD codes for bands 2a and 2a + 1 | code = band / 2, rounded down | the code that the band search sets while it counts through the ILFD |

## Start-up sequence

1. Power-up: `rst_n` released; a 2 us wait (75 clk_logic cycles) while bias and oscillators settle.
2. ILFD trim with injection off (VCO off, CML buffer biased, `trim` on): a 3-step successive
   approximation on `code` with windows of 64 clk_logic cycles (256 reference cycles), then the
   untested neighbour where there is one; the code whose count lies nearest 256 wins (10 x fref).
   No oscillation, or an end code more than half a step from the target, sets `trim_fail` and
   retries once.
3. Band search with `hold` = 1 and the VCO on: a 4-step successive approximation on `band` plus the
   neighbour, the ILFD code following the band through the code table; then the trimmed code.
4. Closure: the feedback dividers and the detector are held (`fbdiv_rst_n` low; the detector's
   own reset input, `rst_n` of block pfd, follows align's output with div2, div5 and the feedback
   /4) and `align` releases them on an ILFD edge retimed after a reference edge, then `hold`
   falls. Lock: two
   windows of 32 cycles within +-1 count with vctrl inside its window. Loss of lock (a count beyond
   +-3, or vctrl outside the window for a whole window) restarts at step 2.
5. Loss of reference: an activity count of clk_logic, synchronised into the feedback /4, still for
   4 of its cycles behind the two-flop synchroniser sets `los` within 8 fb4 cycles of the
   reference's last edge (5.6 to 6.8 in the logic bench), which raises `hold` and holds the
   sequencer in reset; `los` clears after 16 windows' worth of activity, and the sequence restarts
   at step 2. While the feedback dividers are held for the closure, fb4 stands still with them, so
   `align` counts ILFD cycles from the reference's last edge and frees the dividers after 16. fb4
   then runs and sets `los` as above, at most 336 ILFD cycles (16, and 8 fb4 cycles) after the
   reference's last edge. The dividers run while `los` is set, so that it clears. The reference's
   return holds them again until `align` releases them on its retimed edge, and the sequence
   restarts at step 2 and locks. Bench `align` (schematic, `signoff sim` at tt, ss_hot and ff_cold
   on commit 6147d24) gives 17.7, 18.1 and 17.4 ILFD cycles from the last edge to the release, the
   reference stopped low or high. The logic bench's scenario `los_close` (model around the real
   logic, `signoff sim` on commit 8109752) loses the reference as the hold begins, half-way through
   it and as the request rises. Each time `los` follows 261 ILFD cycles after the last edge and
   clears 27.4 us after the return, and the sequence restarts at step 2 and locks.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| vdd | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 27 C | 125 C |
| reference | 146.7 MHz | 150 MHz | 153.3 MHz |
| coil Q (off-block) | 10 (ss_hot) | 11 (tt) | 12 (ff_cold) |

The coils are the integrator's, off-block, as their models in `coils/` give them. The ILFD's coil
(`coils/coil_ilfd.spice`): 16 nH between its ends, centre tap to vdd, Q above, at most 80 fF from
each end to the substrate, and its two halves coupled with k = 0.6 (5 nH each), as a centre-tapped
octagon couples them. The coupling leaves the common mode 1 nH instead of 4 nH and lifts the tank's common-mode
resonance from 3.05 to 6.10 GHz (a scratch AC run, not committed, of the extracted ILFD at tt, code 4, trim state), away
from 2f0 (3 GHz):
with uncoupled halves it sat at 3.48 GHz on the schematic and at 2.98 GHz with the drawn wiring,
where the locked range left the trim state (`docs/failures.md`, ILFD layout). The ILFD has been
run at k = 0.6 only. The VCO's coil (`coils/coil_vco.spice`, 1.2 nH between its ends, centre
tap to vdd, 25 fF a side) couples its halves with k = 0.6 as well. The ILFD's second coil
(`coils/coil_tx.spice`): 1.4 nH between the ILFD's pins `tx_a` and `tx_b`, Q above at 3 GHz, 20 fF
from each end to the substrate; it tunes the path of the core's second harmonic to the injection
pair near 2f0.

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V,
-40 C, low R and C). `docs/crossings.md` adds each block's shortest bench at four crossings of
these (ss at -40 C, ff at 1.71 V and 125 C, ff with high R and C, ss with low R and C). The VCO
and the ILFD ran there on commit 9dd2ce0 with the ILFD's extracted layout, the CML buffer on
6da0718 and the other blocks on d60a25f on their schematic netlists (`make crossings`, outside
CI). Every device of vco and cml_buf stays within 1.90 V; the CML swing is 0.47 to 0.67 V against
its 0.7 V design target. The extracted ILFD meets its trim reach at all four; at its trimmed code it
locks 4.349-4.682, 4.444-4.607, 4.372-4.697 and 4.411-4.587 GHz, missing its low edge at
ff_hot_1v71 and ss_rc_low and its high edge at ss_rc_low, and its trim pairs fail 3, 6, 4 and 6
times. div2, div4, div5, align and pfd exceed 1.98 V at the crossings as at the corners
(`signoff/pending`, `crossings`).

## Specification table

Source and run: the clean-clone CI run of `.ci/run` on commit a0941fc (2026-12-23, 3405 s); transistors
are the schematic netlists of `blocks/` with the ILFD's extracted layout in its place, in every
bench that lists the ILFD (vco, ilfd, pump, model, loop); model figures are estimates.

| Row | Limit | Source | tt | ss_hot | ff_cold | Condition | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency | <= 4.40 GHz | transistors | 4.121 | 3.884 | 4.374 | band 0, vctrl 0.35 V, the CML buffer loaded by the ILFD's injection pair (within 0.012% of the whole extracted ILFD as load, docs/attempts/vco_load.md) | met |
| VCO highest frequency | >= 4.60 GHz | transistors | 4.940 | 4.702 | 5.185 | band 15, vctrl 1.35 V | met |
| VCO band overlap | >= 1 band | transistors | 1.48 | 1.51 | 1.55 | adjacent bands reaching 4.40-4.60 GHz, inside the window | met |
| VCO gain as the loop sees it, 4.5 GHz | (design 130 MHz/V) | transistors, the whole deck's two starts | 121.8 | 154.4 | 107.1 | the slope of the whole deck's VCO frequency between the two steps' starts, vctrl 50 mV apart, read through the filter | |
| Varactor memory | | transistors | 0.942, 93 ns | 0.947, 107 ns | 0.937, 75 ns | share of a 50 mV vctrl step at once, the rest through one pole | |
| ILFD lock, low edge | <= 4.40 GHz | extracted layout | 4.3446 | 4.3652 | 4.3687 | trimmed code (4, 6, 2), 200-period lock test, driven by the CML buffer through the VCO's tank at the VCO's swing measured in the same run | met |
| ILFD lock, high edge | >= 4.60 GHz | extracted layout | 4.6482 | 4.6205 | 4.6946 | same | met |
| ILFD trim pairs across the closure, tests failed | 0 | extracted layout | 4 of 6 | 4 of 6 | 1 of 8 | each code that the trim picks over 146.7-153.3 MHz (both outcomes of each count), 200-period lock test at 30 times its lowest reference less 2.22% and its highest plus 2.22%; the failing pairs in `signoff/pending` | missed |
| Reference spur, -40 / 125 C | <= -42 dBc | transistors | -55.9 / -54.8 | -52.0 / -50.7 | -59.3 / -57.4 | worst of vctrl 0.35, 0.85, 1.35 V, Kvco of the band that holds 4.5 GHz at the corner | met (stretch -45 met) |
| Static phase error with mismatch, -40 / 125 C | <= 60 ps | transistors | 26.0 / 22.2 | 38.6 / 32.3 | 23.1 / 18.0 | worst over 20 samples and the three vctrl points | met |
| Integrated jitter, 10 kHz to 40 MHz | <= 1.5 ps (stretch 1.2) | model | 0.49 | 0.71 | 0.38 | pump .noise, VCO impulse sensitivity, dividers, reference floor -150 dBc/Hz (assumed), the loop with memory and lag | met |
| Bandwidth | 2-4 MHz | model | 2.53 | 3.30 | 2.31 | the one furthest from 3 MHz of 4.40, 4.50, 4.60 GHz; the VCO's gain through the filter | met |
| Phase margin | >= 55 deg | model | 63.4 | 59.5 | 63.2 | worst of the three, with the varactors' memory and the ILFD's lag | met |
| Lock time from power-up | <= 30 us | model around the real logic | 17.5 | 17.5 | 17.5 | trim, band search, closure, two lock windows | met |
| Closure's frequency swing | <= 2.22% | model around the real logic | 0.81 | 1.27 | 0.78 | largest deviation of one VCO cycle from 30 x fref after align's release, worst of the power-up runs at 146.7, 150 and 153.3 MHz | met |
| Loop lock, last 1 us of the settling run | <= 100 ppm | settling run: bias, pfd, cp, lpf, align in transistors, the oscillator and dividers behavioural in the phase domain, vctrl loaded by the varactors' measured capacitance (0.388 / 0.410 / 0.372 pF), the ILFD's fitted lag | 3.51 | 3.43 | 0.89 | from the closure's worst error, 0.5 ns; the ILFD locks at the run's lowest and highest VCO frequency | met |
| Settled phase error | <= 15 ps | the settling run | 8.28 | 6.10 | 2.48 | peak to peak at the detector, one value a reference cycle, 1.0 to 2.0 us after the release | met |
| VCO periods a feedback period | difference from 30: 0 | transistors on `hagli`, phase step of 0.8 us | 0 | 0 | 0 | every feedback period of both steps; the ILFD divides by three in every period | met |
| Correction | 1 | transistors on `hagli`, the model from the deck's measured start | 1 | 1 | 1 | vctrl moves the way that shrinks the phase error, and the shrink over ten cycles (0.92 / 0.86 / 0.93 of the model's) and the change of vctrl's mean from the period before the release to the first after it (0.85 / 0.79 / 0.79) lie within 30% of the model's | met |
| Power while locked | <= 36 mW (tt) | transistors, extracted ILFD | 27.26 | (26.12) | (29.44) | the phase step's last 40 reference periods, drivers and spine load included | met |
| Logic bench | 0 failures, >= 4 scenarios | RTL around the models | 0, 22 | | | no corner bears on it | met |
| Device voltage, abs(V_GS), abs(V_GD), abs(V_DS) | <= 1.98 V | transistors, each bench's runs | 2.17 | 2.08 | 2.31 | worst bench; within the rule in bias, cp, lpf, vco, cml_buf, ilfd, ilfd_buf, drv, drift at every corner; over it in div2, div4, div5, align at two or three corners and pfd, pump at ff_cold (2.04 V): clock feedthrough at dynamic and flip-flop nodes; the sustained rows (`device_vs_*`) not built yet | pending |
| Junction reverse bias | <= 5.0 V | same | 2.48 | 2.35 | 2.71 | worst bench | met |
| Model against the transistor loop, phase step | <= 20% | model fitted in bench loop, run from the deck's measured start; transistors on `hagli` | 16.1 | 21.9 | 57.1 | largest error of peak, peak time and settling time of vctrl and the phase error; 2% band; final values from an exponential fitted to the record's last half, settling past the 0.8 us record extrapolated from it | met at tt; missed at ss_hot (the phase error's peak) and ff_cold (vctrl's settling, the transistors' extrapolated to 1221 ns against the model's 523): pending |
| Model against the transistor loop, frequency step | <= 20% | same | 18.2 | 21.4 | 8.5 | vctrl 50 mV above the lock point; as the phase step | met at tt and ff_cold, missed at ss_hot (vctrl's undershoot): pending |

The model's lock time is the sequence's fixed windows at every corner (the same count of windows),
which is why it reads the same; with the reference at 146.7 MHz at ff_cold the trim runs on to code
0 and lock takes 21.8 us. The model's parameters that stay nominal are listed in
`docs/model_params.md`.

## The closure's swing

Bench `model` records every rising VCO edge from align's release to the end of its three runs from
power-up, with the reference at 146.7, 150 and 153.3 MHz (the runs that give the lock times). Row
`closure_swing` is the largest deviation of one VCO cycle's frequency from 30 times the reference
in those runs. The margin is the distance from the highest and lowest cycle to the model ILFD's
range at the code that the run's trim picked, as a share of 30 times the reference. Figures are
from `signoff sim signoff/hagli.toml model --corner C` on commit de70482 (model around the real
logic, fitted in the same run; estimates).

| Corner | Reference (MHz) | ILFD code | Swing up, down (%) | Largest, after the release | Margin to the ILFD's range (%) |
|---|---|---|---|---|---|
| tt | 146.7 / 150 / 153.3 | 3 / 4 / 5 | +0.25, -0.58 / +0.81, -0.12 / +0.27, -0.12 | 1 / 37 / 1 ns | 2.69 / 2.47 / 3.01 |
| ss_hot | 146.7 / 150 / 153.3 | 5 / 6 / 7 | +0.22, -0.07 / +1.04, -0.14 / +1.27, -0.58 | 27 / 38 / 50 ns | 2.21 / 1.63 / 1.81 |
| ff_cold | 146.7 / 150 / 153.3 | 1 / 2 / 3 | +0.78, -0.34 / +0.60, -0.13 / +0.47, -0.12 | 25 / 37 / 43 ns | 2.10 / 2.81 / 3.04 |

At the release the VCO runs at its band's frequency at the hold voltage, within the band search's
resolution of 30 times the reference (-0.58 to +0.75%). About 20 ns later `hold` falls, and the
first detector pulses lift vctrl by up to 0.5 V, so that the VCO overshoots in the next 20 to 30 ns.
Each pump pulse steps the voltage on C2 and shows as a saw of about 0.3% on the cycle's frequency.
At ss_hot and 153.3 MHz the mean over each feedback period peaks at +0.95% against +1.27% for one
cycle. The swing falls within 0.1% in 80 to 550 ns, and the model's ILFD stays locked in every run.
The model gives every code the range that bench `model` measures at the trimmed code, in percent.
Bench `ilfd` tests the codes that the trim picks on the extracted layout across the row's 2.22%
(row `ilfd_trim_pairs`, missed at every corner on ba86424 and in the CI runs on e5bd031 and a0941fc), which lies above the largest swing
measured here, 1.27%. Those pairs were not tested across the measured swing.
`docs/plots/closure_swing_ss_hot.png` draws the ss_hot runs.

## Jitter by source

Each source's integrated jitter, 10 kHz to 40 MHz at 4.5 GHz, from bench `model` (model estimate:
pump .noise and the detector's reset as its duty, the VCO's impulse sensitivity, the dividers'
edges, the assumed reference floor, the filter resistor). The earlier column is `signoff sim
signoff/hagli.toml model --corner C` on commit 9360f8c, before the detector and pump gained their
junction areas, in a scratch worktree. The later column is the same command on de70482. Both runs
reproduce their CI figures (0.40 / 0.58 / 0.32 and 0.49 / 0.71 / 0.38 ps).

| Source (ps rms) | tt, 9360f8c | tt, de70482 | ss_hot, 9360f8c | ss_hot, de70482 | ff_cold, 9360f8c | ff_cold, de70482 |
|---|---|---|---|---|---|---|
| Pump | 0.373 | 0.465 | 0.555 | 0.688 | 0.290 | 0.358 |
| VCO | 0.049 | 0.054 | 0.058 | 0.064 | 0.042 | 0.049 |
| Reference floor (assumed) | 0.114 | 0.113 | 0.126 | 0.124 | 0.108 | 0.109 |
| Dividers and driver | 0.042 | 0.042 | 0.063 | 0.064 | 0.030 | 0.030 |
| Filter resistor | 0.047 | 0.046 | 0.067 | 0.066 | 0.035 | 0.035 |
| Total | 0.398 | 0.486 | 0.579 | 0.708 | 0.315 | 0.380 |
| Detector's reset (ps) | 225 | 308 | 297 | 425 | 178 | 235 |

The pump's term grew, and it accounts for the whole rise (98 to 100% of it in quadrature); the other
sources moved by 0.008 ps or less. Its current noise reaches vctrl for the reset's duty, and the
reset grew from 225 to 308 ps at tt, from 297 to 425 ps at ss_hot and from 178 to 235 ps at
ff_cold. The longer duty alone takes the pump's term to 0.436, 0.663 and 0.333 ps. The rest comes
from the pump's own noise density above 3 MHz, where it peaks. The peak moved down towards the
loop's bandwidth, near 6 to 10 MHz at tt (59.7 against 45.5 pA/rtHz at 6 MHz) and from about
20 MHz to 10 MHz at ff_cold. The loop itself changed the pump's term by 0.015 ps or less: the new
source through the earlier loop gives 0.467, 0.703 and 0.355 ps. The commits between the two runs
that touch the detector or the pump are the junction areas (65cc202), the detector's dn PMOS
(3d30c94) and the reset device moved to vdd with 9 fF at the dynamic nodes (577444c). A third run,
the same command on ea615bd (the junction work merged, before 577444c), splits them:

| At ea615bd | tt | ss_hot | ff_cold |
|---|---|---|---|
| Total (ps rms) | 0.465 | 0.669 | 0.369 |
| Pump (ps rms) | 0.443 | 0.648 | 0.346 |
| VCO (ps rms) | 0.055 | 0.064 | 0.050 |
| Detector's reset (ps) | 286 | 382 | 223 |

From 9360f8c to ea615bd the pump's term rose by 0.070, 0.093 and 0.056 ps at tt, ss_hot and
ff_cold, and only the junction work touched the detector and pump there. The VCO's term rose by
0.006 to 0.008 ps over the same commits, which also coupled the VCO coil's halves and added the
ILFD's coil. From ea615bd to de70482 the pump's term rose by a further 0.022, 0.040 and 0.012 ps
with 577444c's longer reset, and the other terms stood within 0.001 ps. The junction areas thus
made 70 to 82% of the rise in the total and 577444c the rest.

## Plots

- `docs/plots/vco_tuning_tt.png`: the VCO's bands over the vctrl window at tt (transistors,
  the ILFD's injection pair as the buffer's load; the bands that bench `vco` runs, drawn by
  `plots/vco_tuning_tt.py` from the clean-clone CI run on a0941fc; `make plots` redraws it).
- `docs/plots/lock_tt.png`: vctrl and the phase error at the detector at tt, the settling run
  (oscillator and dividers behavioural, fitted at tt; bias, pfd, cp, lpf and align in
  transistors) and the phase step on the whole transistor deck from the closure's worst error
  (`plots/lock_tt.py` from bench `loop` of the same run; `make lock`).
- `docs/plots/phase_noise_tt.png`: the output's phase noise by source at tt (model estimate,
  `plots/phase_noise_tt.py` from bench `model` of the same run).
- `docs/plots/closure_swing_ss_hot.png`: each VCO cycle's frequency after align's release at
  ss_hot, in the three runs from power-up, with the model ILFD's range at each run's code (model
  estimate, `plots/closure_swing.py` from `signoff sim` of bench `model` at ss_hot on de70482;
  `make sim closure-plot BENCH=model CORNER=ss_hot`).
- `docs/plots/lock_whole_tt.png`: the whole transistor loop at tt for 1.343 us from the closure's
  +0.5 ns error, with the ILFD's schematic and the filter before its retune
  (`plots/lock_whole_tt.py`, from a scratch run of the whole deck made once outside CI on the
  netlists of 324adfc; `make whole-loop` runs today's deck, not rerun).
- `docs/plots/ilfd_layout.png`: the drawn ILFD (`make layout-plot`).
- `docs/plots/ilfd_range.png`: the ILFD's locked range at its trimmed code at three corners
  against the locking-range relation (`plots/ilfd_range.py`, bench `ilfd` of the clean-clone run
  named in the specification table; `make ilfd-range-plot`).
- `docs/plots/model_vs_transistor_tt.png`: the model against the whole transistor loop, the
  phase step and the frequency step at tt (`plots/model_vs_transistor_tt.py` from bench `loop` of
  the clean-clone CI run on a0941fc; `make lock`).

## The divider against the published one

The ILFD follows the W-band divide-by-three divider with second-harmonic enhancement (IEEE
Transactions on Microwave Theory and Techniques, June 2012): an NMOS cross-coupled core whose tail
node carries twice the output frequency, and an injection pair whose gates take the input at three
times the output frequency and whose common source sees that second harmonic, so that the mixing
of 3f0 at the gates with 2f0 at the source gives the f0 injection current. What changed, and why:

- **Frequency scale.** The published divider takes its input at W band; Hagli's takes 4.5 GHz in a
  130 nm kit. The tank is a 16 nH off-block coil, the largest wL that the bank and devices leave
  room for at 1.5 GHz, since the locking range grows with wL at a given injection current. Its
  two halves are coupled (k = 0.6), as a centre-tapped octagon's are, which keeps the tank's common
  mode far above 2f0.
- **Coil Q.** The coil is an off-block pi model whose Q is 10 to 12 over the corners (`coil_q`).
  A 3 kohm de-Q resistor across the tank (res_high_po) loads it to about 7 and, with the core's
  tail at 1.6 mA, widens the range that the divider acquires from a fixed input: neither alone did
  (tt, code 2, fixed-input runs of the schematic: +-2.61% as before, +-2.60% with 1.6 mA alone,
  +-3.13% with both).
- **Series-tuned coupling of the second harmonic.** The published divider resonates the common
  source at 2f0. Here the core's tail reaches the injection pair's common source through 1.8 pF in
  series with an off-block 1.4 nH coil (`coils/coil_tx`, pins `tx_a` and `tx_b`), resonant near
  2f0. The injection pair's common source is about 25 ohm at 3 GHz, so its pull follows the 2f0
  current that the path passes, not the 2f0 voltage: without the path the range is about +-1.6%.
  Its tuning matters little once it is there (1.2 to 3.5 pF and 0.7 to 2.8 nH move the range by
  about 0.3 points).
- **No varactor device.** The kit's corner sections carry no varactor model, so the divider has no
  fine tuning: a 3-bit bank of MIM capacitors with NMOS switches, weighted 1 : 1.88 : 3.76 for
  near-equal steps (1.8 to 2.6% at tt, 1.9 to 2.8% at ss_hot, 1.7 to 2.4% at ff_cold; fixed MIM
  bits give steps that grow with the code), is set once by the trim. The trim state takes out
  1.2% of f with injection off, standing for what injection takes out, so that the trimmed code's
  locked range is centred on 10 x fref.
- **Injection on a tail of its own.** The injection pair has its own 1.6 mA tail, so a strong
  injection cannot starve the core, and its gates are AC-coupled from the CML buffer and biased at
  the core's own gate level.
- **Corner spread.** The same code runs about 4.6% lower at ss_hot and 4.6% higher at ff_cold than
  at tt; the bank spans more than +-8.2% and the trim reaches 10 x fref for a 146.7 and a 153.3 MHz
  reference at every corner (row `ilfd_trim_reach`).

Locking range against the relation df/f = (1/2Q) m / sqrt(1 - m^2), with m the injection ratio.
Source: the extracted layout, bench `ilfd` (`signoff sim signoff/hagli.toml ilfd --corner X`, tt
and ss_hot on 38cefef, ff_cold on 23bbb4c), the CML buffer driven through the VCO's tank at the
swing and tank resistance of the VCO measured in the same run; the 200-period lock test. Q is the
tank's loaded Q with the de-Q; m (pair) is the injection pair's f0 drain current against the core
pair's, read on the extracted devices in the locked run; m (effective) is the ratio at which the
relation gives the measured width.

| Corner | Trimmed code, trim-state f | Locked range (GHz) | Width | Centre against 3 f_trim | Loaded Q | m (pair), relation | m (effective) |
|---|---|---|---|---|---|---|---|
| tt | 4, 1495.8 MHz | 4.3478-4.6476 | +-3.33% | +0.23% | about 7.1 | 0.25, +-1.19% | 0.43 |
| ss_hot | 6, 1501.1 MHz | 4.3648-4.6171 | +-2.81% | -0.27% | about 6.7 | 0.16, +-0.81% | 0.35 |
| ff_cold | 2, 1500.8 MHz | 4.3727-4.6932 | +-3.54% | +0.68% | about 7.4 | 0.33, +-1.48% | 0.46 |

The pair's own f0 current explains under half the width: the rest of the pull comes through the
pair's 3f0-modulated capacitance and conductance on the tank, which that ratio leaves out, so the
comparison says only that the range is set by injection and Q as the relation's form has it. Both
rows are met at the three corners because the trimmed code lands within 0.3% of 1.5 GHz at each.
The width stays under the budget's +-3.7% (2.22% of input, half a step, the centring), and one trim
capacitor cannot centre all three corners within +-0.3% (ff_cold sits at +0.68%, inside its widest
range); both are recorded with the ninth attempt in `docs/attempts/ilfd_lock_range.md`. Plot:
`docs/plots/ilfd_range.png` (`make ilfd-range-plot`, from bench ilfd's three corners of the
clean-clone CI run named in the specification table): it draws the relation at the coil's own Q
(10, 11, 12), without the de-Q, so the m at which it meets the measured width lies higher there
(0.50 to 0.65) than in the table, which takes the loaded Q.

### The drawing

`layout/ilfd.tcl` places the kit's own device generators in Magic, each device's sizes read from
`blocks/ilfd.spice`, as two mirror-image halves about the cross-coupled and injection pairs: each
side's fixed, trim and bank capacitors and its coil pad beside its own tank node, the switches that
join the two sides and the de-Q resistor on the axis, tp and tn on adjacent third-metal tracks of
equal length (70.0 um). The coils stay off-block on top-metal pads (tp, tn, the centre tap, tx_a,
tx_b). 19334 um2; DRC clean in the kit's KLayout deck and Magic's rules, LVS matched to
`blocks/ilfd.spice` (`signoff run signoff/ilfd.toml`); plot `docs/plots/ilfd_layout.png` (`make
layout-plot`). Wiring capacitance per net, summed from the extraction (each coupling capacitance
counted on both its nets, the MIMs' own plate-edge capacitance included), on the drawing before the
final sizes (ad1724c; the sizes since moved the total by little, not re-summed):

| Net | fF | Net | fF |
|---|---|---|---|
| tp / tn | 131.3 / 130.9 (24.7 between them) | gp / gn | 85.5 / 83.3 |
| tail | 138.1 | ib | 64.2 |
| tx_b / tx_a | 106.5 / 102.0 | injp / injn | 46.7 / 47.0 |
| vss / vdd | 328.4 / 45.9 | b2p / b2n, b1p / b1n, b0p / b0n | 39.9 / 36.3, 28.2 / 26.5, 22.0 / 22.3 |
| trp / trn | 18.4 / 20.2 | trim, c0, c1, c2 | 32.1, 30.9, 29.8, 32.0 |
| c0b, c1b, c2b, trim_g | 18.3, 20.9, 22.6, 18.6 | all nets | 864.5 (the old drawing 880.9) |

The wiring takes code 4 down 6.6% at tt (the schematic at 1591.6 MHz against 1485.8 extracted; the
old drawing 7.0%). The ILFD alone (`signoff/ilfd.toml`, row `ilfd_code_reach`, its coil
off-block, the trim state, driven by the real bias, CML buffer and ilfd_buf): codes 0 to 7 span
1382.6-1607.4, 1316.8-1544.8 and 1452.7-1670.3 MHz at tt, ss_hot and ff_cold, a reach of 4.96,
0.79 and 0.95% beyond 10 x 146.7 and 10 x 153.3 MHz (met; `signoff sim` on 23bbb4c).

## Bring-up: the behavioural loop and the swaps

The loop was first closed on behavioural blocks (`benches/behav.spice`: one subcircuit a block with
the block's own ports; `benches/loop_behav.sp`: the whole loop), then each block was swapped in as
transistors one at a time with `benches/loop_swap.py --real BLOCK` at tt, the rest staying
behavioural. These were hand runs of the first issue's blocks at tt with the corner header
(`--corner-header`), 2 us each, lock over the last 1 us:

| Real block | lock_ppm | vctrl at the end (V) |
|---|---|---|
| none (all behavioural, 3 us) | 0.16 | 0.905 |
| bias | 5.84 | 0.905 |
| lpf | 7.27 | 0.905 |
| pfd | 5.49 | 0.905 |
| cp | 5.83 | 0.905 |
| div5 | 5.01 | 0.905 |
| div2 | 5.28 | 0.905 |
| drv | 0.83 | 0.906 |
| ilfd_buf | 4.43 | 0.905 |
| cml_buf | 7.74 | 1.047 (the real buffer loads the tank 0.6% more than the stand-in assumed) |
| ilfd | 13273: not locked | 1.761 |

The ILFD swap failed the same way as the first whole transistor run (`docs/failures.md`, "loop"):
its locked range lay below 4.5 GHz at the trimmed code. div4 (a 16-minute run, stopped) and vco
were not swapped one at a time. The swap script and those first behavioural blocks are gone:
`benches/loop/loop_swap.py` now writes the settling run's variant of `hagli` (the oscillator and
the dividers behavioural in the phase domain, `benches/loop/behav.spice`; bias, pfd, cp, lpf and
align in transistors), and bench `loop` runs every block in transistors for the phase and
frequency steps of 0.8 us.
