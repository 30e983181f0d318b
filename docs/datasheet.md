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
   at step 2. While the feedback dividers are held for the closure, fb4 stands still with them,
   so `align` counts ILFD cycles from the reference's last edge and frees the dividers after 16.
   fb4 then runs and sets `los` as above, at most 336 ILFD cycles (16, and 8 fb4 cycles) after
   the reference's last edge. The dividers run while `los` is set, so that it clears. The
   reference's return holds them again until `align` releases them on its retimed edge, and the
   sequence restarts at step 2 and locks. Bench `align` (schematic, `signoff sim` at tt, ss_hot
   and ff_cold on commit 8109752) gives 17.7, 18.1 and 17.4 ILFD cycles from the last edge to the
   release, the reference stopped low or high. The logic bench's scenario `los_close` (model
   around the real logic, same commit) loses the reference as the hold begins, half-way through it
   and as the request rises. Each time `los` follows 261 ILFD cycles after the last edge and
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
run at k = 0.6 only. The VCO's coil model (`coils/coil_vco.spice`, 1.2 nH) keeps uncoupled halves.

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V,
-40 C, low R and C). `docs/crossings.md` adds each block's shortest bench at four crossings of
these (ss at -40 C, ff at 1.71 V and 125 C, ff with high R and C, ss with low R and C). Every block
works there. The ILFD's locked range at its trimmed code spans 4.386-4.591, 4.462-4.637,
4.431-4.601 and 4.436-4.618 GHz at ss_cold, ff_hot_1v71, ff_rc_high and ss_rc_low (transistors,
`make crossings`), short of 4.40-4.60 GHz as at the three corners. The CML buffer's input pair
reaches 2.01 and 2.08 V in lock at ff_hot_1v71 and ss_rc_low, above the devices' 1.98 V: not yet
mended (`signoff/pending`, `crossings`).

## Specification table

Source and run: the clean-clone CI run of `.ci/run` on commit ea7fe4c (2026-12-22); transistors
are the schematic netlists of `blocks/` with the ILFD's extracted layout in its place, in every
bench that lists the ILFD (vco, ilfd, pump, model, loop); model figures are estimates.

| Row | Limit | Source | tt | ss_hot | ff_cold | Condition | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency | <= 4.40 GHz | transistors | 4.106 | 3.887 | 4.342 | band 0, vctrl 0.35 V, the CML buffer loaded by the ILFD's injection pair (within 0.012% of the whole extracted ILFD as load, docs/attempts/vco_load.md) | met |
| VCO highest frequency | >= 4.60 GHz | transistors | 4.917 | 4.690 | 5.164 | band 15, vctrl 1.35 V | met |
| VCO band overlap | >= 1 band | transistors | 1.88 | 1.81 | 1.98 | adjacent bands reaching 4.40-4.60 GHz, inside the window | met |
| VCO gain as the loop sees it, 4.5 GHz | (design 130 MHz/V) | transistors, the whole deck's two starts | 119.5 | 152.1 | 116.1 | vctrl through the filter: 0.91 to 0.93 of the source-fed gain (the varactors' 2f0 on vctrl) | |
| Varactor memory | | transistors | 0.944, 78 ns | 0.951, 97 ns | 0.947, 103 ns | share of a 50 mV vctrl step at once, the rest through one pole | |
| ILFD lock, low edge | <= 4.40 GHz | extracted layout | 4.3975 | 4.3853 | 4.4302 | trimmed code (4, 6, 2), 200-period lock test, driven by the CML buffer through the VCO's tank at its swing | missed at ff_cold |
| ILFD lock, high edge | >= 4.60 GHz | extracted layout | 4.6169 | 4.5954 | 4.6353 | same | missed at ss_hot |
| Reference spur, -40 / 125 C | <= -42 dBc | transistors | -61.2 / -61.6 | -58.4 / -59.2 | -63.1 / -62.3 | worst of vctrl 0.35, 0.85, 1.35 V, Kvco in band 8, the retuned filter | met (stretch -45 met) |
| Static phase error with mismatch, -40 / 125 C | <= 60 ps | transistors | 31.1 / 23.7 | 41.0 / 32.6 | 26.4 / 19.9 | worst over 20 samples and the three vctrl points | met |
| Integrated jitter, 10 kHz to 40 MHz | <= 1.5 ps (stretch 1.2) | model | 0.40 | 0.58 | 0.32 | pump .noise, VCO impulse sensitivity, dividers, reference floor -150 dBc/Hz (assumed), the loop with memory and lag | met |
| Bandwidth | 2-4 MHz | model | 2.49 | 3.30 | 2.30 | the one furthest from 3 MHz of 4.40, 4.50, 4.60 GHz; the VCO's gain through the filter | met |
| Phase margin | >= 55 deg | model | 62.0 | 58.5 | 62.0 | worst of the three, with the varactors' memory and the ILFD's lag | met |
| Lock time from power-up | <= 30 us | model around the real logic | 17.5 | 17.5 | 17.5 | trim, band search, closure, two lock windows | met |
| Loop lock, last 1 us of the settling run | <= 100 ppm | settling run: bias, pfd, cp, lpf, align in transistors, the oscillator and dividers behavioural in the phase domain | 1.98 | 3.41 | 0.73 | from the closure's worst error, 0.5 ns; the ILFD locks at the run's lowest and highest VCO frequency | met |
| VCO periods a feedback period | difference from 30: 0 | transistors on `hagli`, phase step of 0.8 us | 0 | 0 | 0 | every feedback period of both steps; the ILFD divides by three in every period | met |
| Correction | 1 | transistors on `hagli` | 1 | 1 | 1 | vctrl moves the way that shrinks the phase error, which shrinks over ten cycles | met |
| Power while locked | <= 36 mW (tt) | transistors, extracted ILFD | 26.23 | (25.13) | | the phase step's last 40 reference periods, drivers and spine load included | met |
| Logic bench | 0 failures, >= 4 scenarios | RTL around the models | 0, 21 | | | no corner bears on it | met |
| Model against the transistor loop, phase step | <= 20% | model fitted in bench loop, transistors on `hagli` | 11.2 | 19.2 | 29.2 | largest error of peak, peak time and settling time of vctrl and the phase error; 2% band | met at tt and ss_hot, missed at ff_cold (vctrl's peak, peak time or settling): pending |
| Model against the transistor loop, frequency step | <= 20% | same | not settled | not settled | 35.5 | vctrl 50 mV above the lock point; at tt and ss_hot the transistors' phase error does not settle within 1% of its peak in the 0.8 us record | missed: pending |

The model's lock time is the sequence's fixed windows at every corner (the same count of windows),
which is why it reads the same; with the reference at 146.7 MHz at ff_cold the trim runs on to code
0 and lock takes 21.8 us. The model's parameters that stay nominal are listed in
`docs/model_params.md`.

## Plots

- `docs/plots/vco_tuning_tt.png`: the VCO's bands over the vctrl window at tt (transistors,
  the ILFD's injection pair as the buffer's load; the bands that bench `vco` runs, drawn by
  `plots/vco_tuning_tt.py` from the clean-clone run on dc2601d; `make plots` redraws it).
- `docs/plots/lock_tt.png`: vctrl and the phase error at the detector at tt, the settling run
  (oscillator and dividers behavioural, fitted at tt; bias, pfd, cp, lpf and align in
  transistors) and the phase step on the whole transistor deck from the closure's worst error
  (`plots/lock_tt.py` from bench `loop` of the same run; `make lock`).
- `docs/plots/phase_noise_tt.png`: the output's phase noise by source at tt (model estimate,
  `plots/phase_noise_tt.py` from bench `model` of the same run).
- `docs/plots/lock_whole_tt.png`: the whole transistor loop at tt for 1.343 us from the closure's
  +0.5 ns error, with the ILFD's schematic and the filter before its retune
  (`plots/lock_whole_tt.py`, from a scratch run of the whole deck made once outside CI on the
  netlists of 324adfc; `make whole-loop` runs today's deck, not rerun).
- `docs/plots/ilfd_layout.png`: the drawn ILFD (`make layout-plot`).
- `docs/plots/model_vs_transistor_tt.png`: the model against the whole transistor loop, the
  phase step and the frequency step at tt (`plots/model_vs_transistor_tt.py` from bench `loop` of
  the clean-clone run on dc2601d; `make lock`).

## The divider against the published one

The ILFD follows the W-band divide-by-three divider with second-harmonic enhancement (IEEE
Transactions on Microwave Theory and Techniques, June 2012): an NMOS cross-coupled core whose tail
node carries twice the output frequency, and an injection pair whose gates take the input at three
times the output frequency and whose common source sees that second harmonic, so that the mixing
of 3f0 at the gates with 2f0 at the source gives the f0 injection current. What changed, and why:

- **Frequency scale.** The published divider takes its input at W band; Hagli's takes 4.5 GHz in a
  130 nm kit. The tank is a 16 nH off-block coil, the largest wL that the bank and devices leave
  room for at 1.5 GHz, since the locking range grows with wL at a given injection current.
- **Coil Q.** The coil is an off-block pi model whose Q is 10 to 12 over the corners (`coil_q`),
  with no de-Q resistor: with 16 nH the tank's own loss sets the swing, which the tail holds below
  the devices' 1.98 V limit at ff_cold. Its two halves are coupled (k = 0.6), as a centre-tapped
  octagon's are: the common mode then sees 1 nH instead of 4, and its
  resonance moves from 3.05 to 6.10 GHz (a scratch AC run, not committed, of the extracted ILFD at tt, code 4), far from
  the 2f0 that the published divider resonates at its common source instead; with uncoupled halves and the drawn wiring it sat on 2f0 and
  moved the locked range off the trim state.
- **No varactor device.** The kit's corner sections carry no varactor model, so the divider has no
  fine tuning: its 3-bit bank of MIM capacitors with NMOS switches, weighted 1 : 2.0 : 4.2 for
  near-equal steps of 2.0 to 2.6% on the schematic (1.6 to 3.0% drawn), is set once by the trim, and a `trim` capacitance switched in
  with injection off stands for the capacitance that injection adds, so the trimmed code's locked
  range is centred on 10 x fref.
- **Injection on a tail of its own.** On the core's shared tail a stronger injection pair took the
  core's current at each 3f0 peak and stopped the oscillation at ss_hot; here the injection pair
  has its own tail, AC-coupled to the core's tail node so that it still sees the core's 2f0, and
  its gates are AC-coupled from the CML buffer and biased at the core's own gate level.
- **No resonance at 2f0.** The published divider lifts the second harmonic at the common source
  with a resonance there; Hagli's specification has two coils, so the tail's 2f0 stays at 56 to
  110 mV, set by the core's commutation, and the injection ratio stays below what +-4.4% needs.
- **Corner spread.** Tank capacitance moves about +-11% over the corners; the bank spans more than
  +-8.2% and the trim reaches 10 x fref for a 146.7 and a 153.3 MHz reference at every corner
  (row `ilfd_trim_reach`).

Locking range against the relation df/f = (1/2Q) m / sqrt(1 - m^2), with m = I_inj / I_osc. Source:
the extracted layout (`layout/ilfd.tcl`, capacitance only), bench `ilfd` in the clean-clone CI run
on 73a4ee6; m is the ratio of the injection pair's f0 drain current to the core pair's, read on
the extracted devices (found by their terminal nets, parallel fingers summed) in the locked run at
3 x the trim-state frequency, and Q is the corner's coil Q.

| Corner | Trimmed code | Trim-state frequency (MHz) | Locked range (GHz) | Measured half-range | Centre against 3 f_trim | m | Relation | Peak device voltage (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1502.7 | 4.3961-4.6158 | +-2.44% | -0.05% | 0.164 | +-0.76% | 1.855 |
| ss_hot | 6 | 1497.7 | 4.3836-4.5964 | +-2.37% | -0.07% | 0.161 | +-0.82% | 1.793 |
| ff_cold | 2 | 1515.7 | 4.4297-4.6365 | +-2.28% | -0.30% | 0.169 | +-0.72% | 1.932 |

The same bench on the schematic before the layout (uncoupled coil halves, Cf at 10.45 um, clean-clone
CI run on 64d58ab) gave +-1.96 / +-2.08 / +-1.74% with m of 0.070 / 0.073 / 0.181. The drawn ILFD
locks wider and centred on its trim state because the coil model's halves are now coupled, which
lifts the tank's common-mode resonance off 2f0 (docs/failures.md, ILFD layout).

The measured range is about three times what the relation gives for the measured m: the f0
current of the injection pair alone misses part of the mechanism (the injection pair also
modulates the tail's 2f0 that the core commutes), so m read this way is a lower bound and the
comparison says only that the range is set by injection and Q as the relation's form has it. Read
the other way, the measured +-2.3 to 2.4% at Q of 10 to 12 is an effective m of about 0.43 to 0.48;
the rows' +-4.4% needs about 0.7, which the published divider reaches with its resonance at 2f0.
With the range met at tt, the rows miss where the trimmed code lies off 10 x fref: at ff_cold code 2
runs 1.04% high and the low edge is 4.4297 GHz; at ss_hot the high edge is 4.5964 GHz. The rows
`ilfd_lock_low` and `ilfd_lock_high` stay on `signoff/pending` with eight attempts in
`docs/attempts/ilfd_lock_range.md`.

### The drawing

`layout/ilfd.tcl` places the kit's own device generators in Magic and wires them on hand-placed
third-metal tracks: the core pair and the injection pair each as halves in a b b a order between
shorted dummies inside one substrate ring, every other NMOS in its own ring and each PMOS in an
n-well ring, the MIM capacitors above the devices, and the coil's two ends and its centre tap on
top-metal pads. 17691 um2; DRC clean in the kit's KLayout deck and Magic's rules, LVS matched to
`blocks/ilfd.spice`, 837 fF of wiring (140 fF on each tank end, 35 fF of it between them); plot
`docs/plots/ilfd_layout.png` (`make layout-plot`). With the wiring Cf1 and Cf2 are 9.33 um
instead of 10.45. The ILFD alone (`signoff/ilfd.toml`, row `ilfd_code_reach`, its coil off-block,
the trim state, the injection gates at the CML buffer's level): codes 0 to 7 span 1380.7-1609.4,
1306.9-1536.2 and 1464.5-1691.6 MHz at tt, ss_hot and ff_cold, a reach of +5.09, +0.21 and +0.16%
beyond 10 x 146.7 and 10 x 153.3 MHz (met; clean-clone CI run on 73a4ee6). The drawn bank's steps
are 1.6 to 3.0%, the step from code 3 to 4 the widest, above the plan's 2.6%.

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
