# Hagli datasheet (first version)

A 4.5 GHz integer-N LC clock synthesiser on SKY130 giving a 750 MHz fabric clock from a 150 MHz
reference. This first version covers the loop in first-cut transistors at the typical corner; every
figure names its source (transistors: the schematic netlists of `blocks/`; model; extracted layout)
and the run that printed it. Nothing here is from a layout yet.

## Ports of the IP

| Port | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.8 V +-5% | one rail for every block |
| ref | in | CMOS, 146.7-153.3 MHz | reference clock (150 MHz nominal) |
| out | out | CMOS, 750 MHz | fabric clock, driving one clock-spine segment (`coils/spine_load.spice`) |
| en | in | CMOS | bias enable (1: on) |
| vco_en | in | CMOS | VCO enable; the CML buffer stays biased while the VCO is off [R3] |
| band[3:0] | in | CMOS | VCO band, counts up in frequency |
| code[2:0] | in | CMOS | ILFD bank code, counts up in frequency |
| hold | in | CMOS | opens the pump and ties vctrl to 0.85 V |
| icp_scale[1:0] | in | CMOS | Icp = (3 + icp_scale) x 100 uA; 1 (400 uA) unless a register says |
| vlo, vhi | out | CMOS | vctrl below 0.35 V / above 1.35 V [R5] |
| ref4_q0/q1, fb4_q0/q1 | out | CMOS, 37.5 MHz | Johnson phases of the reference (falling edges) and of the feedback, for the logic |

There is no top-level cell yet: the whole loop deck `benches/loop.sp` wires the blocks as the
architecture's diagram does. The logic (sequencer, registers) is not built yet: today the band,
code, hold and icp_scale are set by the benches as the architecture's sequence would set them.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| vdd | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 27 C | 125 C |
| reference | 146.7 MHz | 150 MHz | 153.3 MHz |
| coil Q (off-block) | 10 (ss_hot) | 11 (tt) | 12 (ff_cold) |

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high R and C), ff_cold (ff, 1.89 V,
-40 C, low R and C).

## Specification table

Source: transistors (schematic netlists, no layout), run: the clean-clone CI run of `.ci/run` on
commit 310cd91 (2026-12-20), each row at the corners its row names; the pump's rows at -40 and
125 C at each corner, the static phase error over 20 mismatch samples as well.

| Row | Limit | tt | ss_hot | ff_cold | Condition | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency | <= 4.40 GHz | 4.099 | 3.881 | 4.336 | band 0, vctrl 0.35 V, CML buffer as load | met |
| VCO highest frequency | >= 4.60 GHz | 4.905 | 4.681 | 5.152 | band 15, vctrl 1.35 V | met |
| VCO band overlap | >= 1 band | 1.79 | 1.76 | 1.90 | adjacent bands reaching 4.40-4.60 GHz, inside the window | met |
| Kvco at 4.5 GHz | (130 MHz/V target) | 147.9 | 160.4 | 139.1 | +-50 mV about the 4.5 GHz point | |
| VCO swing, differential peak | | 0.985 | 0.962 | 1.095 | at the Kvco point | |
| ILFD trimmed code | | 5 | 7 | 1 | trim with injection off, target 10 x fref + 3 counts | |
| ILFD lock, low edge | <= 4.40 GHz | 4.454 | 4.443 | 4.363 | at the trimmed code, CML buffer driven at 0.5 V a side | missed at tt, ss_hot |
| ILFD lock, high edge | >= 4.60 GHz | 4.584 | 4.504 | 4.551 | same | missed |
| ILFD current | (3 mA budget) | 2.86 | 2.97 | 2.88 | mA, in lock | |
| Reference spur, -40 / 125 C | <= -42 dBc | -64.1 / -64.3 | -61.2 / -63.1 | -64.2 / -65.0 | worst of vctrl 0.35, 0.85, 1.35 V, Kvco in band 8 | met (stretch -45 met) |
| Static phase error, nominal -40 / 125 C | | 15.0 / 10.0 | 33.7 / 11.6 | 7.7 / 13.1 | ps, worst of the three vctrl points | |
| Static phase error with mismatch | <= 60 ps | 32.7 | 60.5 | 25.1 | worst over 20 samples and both temperatures | missed at ss_hot (-40 C) |
| Icp, -40 / 125 C | (400 uA, tracking R) | 389 / 355 | 351 / 316 | 448 / 412 | uA, least of the three points | |
| Loop lock | <= 100 ppm | 95.7 | 4665 (not locked) | 19288 (not locked) | whole transistor deck, last 1 us | met at tt (`lock_typical`); missed at ss_hot and ff_cold (`lock_corners`): pending |
| Power while locked | <= 36 mW (tt) | 23.6 | | | whole deck, drivers and spine load, last 1 us | met |
| Integrated jitter, bandwidth, phase margin, lock time | | | | | | not built (model) |

The project's own rows (second review of the plan): `drift_window`, vctrl's least distance to the
window's edge after locking at one temperature end and moving to the other: 0.308 / 0.439 /
0.118 V (met); `ilfd_trim_reach`, trims that fail with the reference at 146.7 and 153.3 MHz:
0 / 1 / 0 (missed at ss_hot).

## Plots

- `docs/plots/vco_tuning_tt.png`: the VCO's 16 bands over the vctrl window at tt (transistors; made
  by `make plots` from bench `vco`).
- `docs/plots/lock_tt.png`: vctrl during the whole transistor loop's lock at tt (transistors; made
  by `make lock` from bench `loop`).

## The divider against the published one

The ILFD follows the W-band divide-by-three divider with second-harmonic enhancement (IEEE
Transactions on Microwave Theory and Techniques, June 2012): an NMOS cross-coupled core whose tail
node carries twice the output frequency, and an injection pair whose gates take the input at three
times the output frequency and whose common source sits on that tail node, so that the mixing of
3f0 at the gates with 2f0 at the source gives the f0 injection current. What changed, and why:

- **Frequency scale.** The published divider takes its input at W band; Hagli's takes 4.5 GHz,
  some twenty times lower, in a 130 nm kit. The tank is an 8 nH off-block coil with 1.41 pF, and
  the devices are wide (a 96 um core pair, a 192 um injection pair) to give the injection a share
  of the 2.8 mA tail at 1.5 GHz.
- **Coil Q.** The coil is an off-block pi model whose Q is 10 to 12 over the corners (`coil_q`). A
  700 ohm de-Q resistor across the tank brings its Q to about 5 (Rp = 380 ohm against the coil's
  wL = 75 ohm at 1.5 GHz): by the locking-range relation the range grows as Q falls, and inside the
  locked range the divider's phase noise is the VCO's.
- **No varactor device.** The kit's corner sections carry no varactor model, so the divider has no
  fine tuning: its 3-bit bank of MIM capacitors with NMOS switches (1.6 to 1.9% a step at tt) is
  set once by the trim, and the VCO's own varactors are MOS devices of the kit's transistors.
- **Corner spread.** Tank capacitance moves about +-11% over the corners; the bank spans about -6
  to +6% at tt and the trim takes up the rest. At ss_hot and ff_cold the trim lands on an end code
  at a 150 MHz reference, and a 153.3 MHz (ss_hot) or 146.7 MHz (ff_cold) reference is beyond the
  bank's reach (review case S3, row `ilfd_trim_reach`).
- **No resonance at 2f0.** The tail node, where the second harmonic mixes with the input, carries
  only 60 to 80 mV at 2f0: it is set by the core's commutation and loaded by about 690 um of device
  width. The survey's ways to raise it (isolating the node, resonating it at 2f0 with an inductor)
  are not in this first cut: a third coil would change the specification's two-coil plan.
- **Injection pulls the free-running frequency.** Driven off-lock, the divider runs 1.0 to 1.4%
  below its injection-off frequency, so its locked range is centred below the frequency that the
  trim measures; the trim aims 3 counts (1.2%) above 10 x fref to centre it (`benches/sequence.py`).

Locking range against the relation df/f = (1/2Q) m / sqrt(1 - m^2), with m = I_inj,eff / I_osc:
at tt the measured range is +-1.45% at Q of about 5 (element values of the schematic), which the
relation gives for m = 0.14; the +-4% design target needs m = 0.37 at that Q. The effective m here
is inferred from the measured range, not measured on its own. Figures: bench `ilfd` at tt
(`signoff sim signoff/hagli.toml ilfd --corner tt`, transistors); the comparison at ss_hot and
ff_cold stands on `signoff/pending` (`datasheet_ilfd`).

## Bring-up: the behavioural loop and the swaps

The loop was first closed on behavioural blocks (`benches/behav.spice`: one subcircuit a block with
the block's own ports; `benches/loop_behav.sp`: the whole loop), then each block was swapped in as
transistors one at a time with `benches/loop_swap.py --real BLOCK` at tt, the rest staying
behavioural. These were hand runs at tt with the corner header (`--corner-header`), 2 us each,
lock over the last 1 us:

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
were not swapped one at a time; the whole transistor deck (bench `loop`) runs every block.
