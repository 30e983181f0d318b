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

The logic (sequencer, registers) is not built yet: today the band, code, hold and icp_scale are
set by the benches as the architecture's sequence would set them.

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

SPEC_TABLE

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

ILFD_CHANGES
