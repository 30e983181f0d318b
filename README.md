# Hagli: a 4.5 GHz integer-N LC clock synthesiser on SKY130

Hagli gives the 750 MHz fabric clock of a network-switch chip from a 150 MHz reference. It is built
on SKY130 at 1.8 V (5% either way), for -40 to 125 C. Its VCO runs at 4.5 GHz; the feedback divider
N = 30 starts with a divide-by-3 injection-locked frequency divider (ILFD) whose injection is
enhanced by the second harmonic at the mixer pair's common source, then a TSPC /2 and a static /5.
A SystemVerilog sequencer at 37.5 MHz trims the ILFD, searches the VCO's band, closes the loop with
a bounded phase error and watches lock and the reference. The specification's words are in the
shared `specification.md`; its limits are `signoff/hagli.limits.toml` (a locked copy).

This is the second issue's form: every analog block in transistors, the logic in SystemVerilog,
a real-number model of every block closing the loop around the real logic, and a Python noise and
loop budget, all run at the three corners. The ILFD's layout and the logic's flow come next;
`signoff/pending` lists all that is not built or not met.

## Block diagram

    ref 150 MHz --> pfd --up/dn--> cp --> lpf --vctrl--> vco ==4.5G==> cml_buf ==> ilfd /3
      |              ^             | vlo/vhi              ^ band[3:0]                ^ code[2:0], trim
      |              |             v                                                 | 1.5 GHz
      |              +-- fb 150 MHz <-- div5 <-- 750 MHz <-- div2 (TSPC) <-- ilfd_buf
      |                                 |   ^rst_n            |   ^rst_n       |
      +--> div4 (falling edges)         |   +---- align <-----+---------------+ (ref, 1.5 GHz)
      |      | clk_logic 37.5 MHz       +--> div4 (fb) --> fb4_q0, fb4_q1    ^ fbdiv_rst_n
      |      v                                                               |
      +--> ctrl (rtl/): vco_en, hold, band, code, icp_scale, fbdiv_rst_n, lock, lol, los, trim_fail
      drv (from div2) drives the clock spine; bias feeds every block; coils are off-block pi models

| Block | File | What it is |
|---|---|---|
| bias | `blocks/bias.spice` | constant-gm reference with start-up, and a V_GS/R branch for the pump |
| pfd | `blocks/pfd.spice` | TSPC tri-state phase-frequency detector |
| cp | `blocks/cp.spice` | replica-biased charge pump, hold switch, window comparators |
| lpf | `blocks/lpf.spice` | second-order passive filter (res_high_po, cap_mim_m3_1) |
| vco | `blocks/vco.spice` | NMOS cross-coupled LC VCO, MOS varactor slices, 4-bit MIM bank |
| cml_buf | `blocks/cml_buf.spice` | resistor-loaded CML buffer, VCO to the ILFD's injection gates |
| ilfd | `blocks/ilfd.spice` | divide-by-3 ILFD, second-harmonic-enhanced injection, 3-bit bank, trim capacitance |
| ilfd_buf | `blocks/ilfd_buf.spice` | AC-coupled self-biased inverters, 1.5 GHz sine to CMOS |
| div2 | `blocks/div2.spice` | TSPC divide-by-2 with reset |
| div5 | `blocks/div5.spice` | static divide-by-5 |
| div4 | `blocks/div4.spice` | static Johnson divide-by-4 (reference and feedback, for the logic) |
| align | `blocks/align.spice` | the loop's closure: releases div2, div5 and the feedback div4 on a retimed ILFD edge after a reference edge |
| drv | `blocks/drv.spice` | tapered inverters into the clock spine (`coils/spine_load.spice`) |
| ctrl | `rtl/ctrl.sv` | the sequencer, its counters, loss-of-reference detector and registers |

## Results

RESULTS_TABLE

## Commands

The main job, the loop locking at the typical corner (prints its figures and draws
`docs/plots/lock_tt.png`: vctrl and the phase error at the detector, the settling run and the ten
transistor cycles; about 45 minutes):

    make lock

The tests (the measurement and budget code's tests, the logic's reset test, then
`signoff run signoff/hagli.toml`):

    make test

Hagli needs the sign-off command `signoff` (on this machine's image), ngspice 45, Icarus Verilog 13,
the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib. The last line of
`signoff run` is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
failure stands on the pending list `signoff/pending`, which CI prints.

While designing: `make sim BENCH=vco CORNER=tt` runs one bench at one corner (benches: vco, ilfd,
pump, loop, model, logic, drift, and one per block: bias, pfd, cp, lpf, cml_buf, ilfd_buf, div2,
div5, div4, align, drv); `make logic` runs the logic bench and the reset test; `make plots` redraws
the plots; `make crossings` runs each block's shortest bench at the corners that the ranges allow
beyond the three of sign-off (`docs/crossings.md`, once and outside CI); `make clean` removes the
build.

## Folders

`blocks/` one subcircuit a block · `coils/` off-block coil pi models and the spine load ·
`benches/` ngspice decks, the scripts that run them, the measurement module (`measure.py`) ·
`rtl/` the logic · `tb/` its bench and reset test · `model/` real-number SystemVerilog models, the
model runner and the Python budget · `signoff/` configuration and pending list · `tests/`
measurement and budget tests · `docs/` datasheet, design-failure notes, review table, attempts,
crossings, plots.
