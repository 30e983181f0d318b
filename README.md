# Hagli: a 4.5 GHz integer-N LC clock synthesiser on SKY130

Hagli gives the 750 MHz fabric clock of a network-switch chip from a 150 MHz reference. It is built
on SKY130 at 1.8 V (5% either way), for -40 to 125 C. Its VCO runs at 4.5 GHz; the feedback divider
N = 30 starts with a divide-by-3 injection-locked frequency divider (ILFD) whose injection is
enhanced by the second harmonic at the mixer pair's common source, then a TSPC /2 and a static /5.
The specification's words are in the shared `specification.md`; its limits are
`signoff/hagli.limits.toml` (a locked copy).

This is the first issue's form: every analog block in first-cut transistors, closed into one loop
that locks at the typical corner. The logic, the models, the other corners' figures, the ILFD's
layout and the logic's flow come next; `signoff/pending` lists all that is not built or not met.

## Block diagram

    ref 150 MHz --> pfd --up/dn--> cp --> lpf --vctrl--> vco ==4.5G==> cml_buf ==> ilfd /3
      |              ^                                    ^ band[3:0]                ^ code[2:0]
      |              |                                                               | 1.5 GHz
      |              +-- fb 150 MHz <-- div5 <-- 750 MHz <-- div2 (TSPC) <-- ilfd_buf
      |                                 |                      |
      +--> div4 (falling edges)         +--> div4 (fb)         +--> drv --> clock spine (750 MHz)
      bias feeds every block; coils are off-block pi models (coils/)

| Block | File | What it is |
|---|---|---|
| bias | `blocks/bias.spice` | constant-gm reference with start-up, and a V_GS/R branch for the pump |
| pfd | `blocks/pfd.spice` | TSPC tri-state phase-frequency detector |
| cp | `blocks/cp.spice` | replica-biased charge pump, hold switch, window comparators |
| lpf | `blocks/lpf.spice` | second-order passive filter (res_high_po, cap_mim_m3_1) |
| vco | `blocks/vco.spice` | NMOS cross-coupled LC VCO, MOS varactor, 4-bit MIM bank |
| cml_buf | `blocks/cml_buf.spice` | resistor-loaded CML buffer, VCO to the ILFD's injection gates |
| ilfd | `blocks/ilfd.spice` | divide-by-3 ILFD, second-harmonic-enhanced injection, 3-bit bank |
| ilfd_buf | `blocks/ilfd_buf.spice` | AC-coupled self-biased inverters, 1.5 GHz sine to CMOS |
| div2 | `blocks/div2.spice` | TSPC divide-by-2 |
| div5 | `blocks/div5.spice` | static divide-by-5 |
| div4 | `blocks/div4.spice` | static Johnson divide-by-4 (reference and feedback, for the logic) |
| drv | `blocks/drv.spice` | tapered inverters into the clock spine (`coils/spine_load.spice`) |

## Results

Every figure below comes from the transistors (the schematic netlists of `blocks/`, no layout
yet), printed by the clean-clone CI run of `.ci/run` on commit 310cd91 (2026-12-20) unless the row
says otherwise; the model, the logic and the layout are not built yet. Worst over the corners tt,
ss_hot and ff_cold (and -40 and 125 C, and 20 mismatch samples, where the row asks).

| Row (limit) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|
| VCO lowest frequency (<= 4.40 GHz) | 4.099 | 3.881 | 4.336 | met |
| VCO highest frequency (>= 4.60 GHz) | 4.905 | 4.681 | 5.152 | met |
| VCO band overlap (>= 1 band) | 1.79 | 1.76 | 1.90 | met |
| ILFD lock, low edge (<= 4.40 GHz) | 4.454 | 4.443 | 4.363 | missed at tt and ss_hot: pending |
| ILFD lock, high edge (>= 4.60 GHz) | 4.584 | 4.504 | 4.551 | missed: pending |
| Reference spur (<= -42 dBc; stretch -45), -40 / 125 C | -64.1 / -64.3 | -61.2 / -63.1 | -64.2 / -65.0 | met, stretch met |
| Static phase error, 20 samples (<= 60 ps), worst | 32.7 | 60.5 | 25.1 | missed at ss_hot (-40 C, sample 19): pending |
| Lock of the whole transistor loop (<= 100 ppm) | 95.7 | 4665 (not locked) | 19288 (not locked) | met at tt (`lock_typical`); missed at ss_hot and ff_cold (`lock_corners`): pending |
| Power while locked, tt (<= 36 mW) | 23.6 | | | met |
| Jitter, bandwidth, phase margin, lock time | | | | not built: the model |
| Logic rows, flow rows | | | | not built: the logic and its flow |

The project's own rows for the second review of the plan (`docs/review.md`): vctrl's margin to
the window's edge after a -40 to 125 C swing in lock, `drift_window` (>= 0 V): 0.308 / 0.439
/ 0.118 V, met; the ILFD trim with the reference at 146.7 and 153.3 MHz, `ilfd_trim_reach`
(no trim fails): fails at ss_hot (153.3 MHz beyond the bank's top code), pending.

At tt the loop is still settling inside the microsecond that the lock row measures: vctrl's mean
over each 0.1 us moves from 0.915 V (0.5 us) to 0.97 V (0.7 us) and stays within 0.966 to 0.980 V
from 0.7 to 1.3 us, so the row is met by a small margin (95.7 of 100 ppm; the same run). At ss_hot
and ff_cold the loop does not lock; why is not traced yet (`signoff/pending`).

The ILFD trim aims 3 counts (1.2%) above ten times the reference, where the specification says
"the code nearest ten times the reference": injection pulls the divider's own frequency 1.0 to
1.4% down, and a trim on 10 x fref itself left 4.5 GHz on the top edge of its locked range
(`benches/sequence.py`, `docs/failures.md`). This stands on `signoff/pending` for the
specification's owner to confirm.

Plots: `docs/plots/vco_tuning_tt.png` (the VCO's bands at tt, from `signoff sim
signoff/hagli.toml vco --corner tt` of the same commit's design; `make plots` redraws it) and
`docs/plots/lock_tt.png` (vctrl in the loop bench's run at tt of the clean-clone run; `make lock`
redraws it).

## Commands

The main job, the whole transistor loop locking at the typical corner (prints its figures and draws
`docs/plots/lock_tt.png`):

    make lock

The tests (the measurement code's tests, then `signoff run signoff/hagli.toml`):

    make test

Hagli needs the sign-off command `signoff` (on this machine's image), ngspice 45, the SKY130 kit
under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib. The last line of `signoff run` is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure stands on the
pending list `signoff/pending`, which CI prints.

While designing: `make sim BENCH=vco CORNER=tt` runs one bench at one corner (benches: vco, ilfd,
pump, loop, and one per block: bias, pfd, cp, lpf, cml_buf, ilfd_buf, div2, div5, div4, drv);
`make plots` redraws the plots; `make clean` removes the build.

## Folders

`blocks/` one subcircuit a block · `coils/` off-block coil pi models and the spine load ·
`benches/` ngspice decks, the scripts that run them, the measurement module (`measure.py`) ·
`signoff/` configuration and pending list · `tests/` measurement-code tests · `docs/` datasheet,
design-failure notes, review table, attempts, plots.
