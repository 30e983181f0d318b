# Hagli: a 4.5 GHz integer-N LC clock synthesiser on SKY130

Hagli gives the 750 MHz fabric clock of a network-switch chip from a 150 MHz reference. It is built
on SKY130 at 1.8 V +-5%, for -40 to 125 C. Its LC VCO runs at 4.5 GHz. The feedback divider N = 30
starts with a divide-by-3 injection-locked frequency divider (ILFD), whose injection is enhanced by
the second harmonic at the mixer pair's common source, then a TSPC /2 and a static /5. A
SystemVerilog sequencer at 37.5 MHz trims the ILFD, searches the VCO's band, closes the loop with a
bounded phase error and watches lock and the reference.

Every analog block is a hand-written SPICE subcircuit, and the ILFD is also drawn and extracted. A
real-number model of every block closes the loop around the real logic, beside a Python noise and
loop budget, at three corners. The datasheet, `docs/datasheet.md`, holds the pins, registers,
start-up sequence, every row at every corner and the ILFD against the published divider.
`signoff/pending` lists what is not met or not built.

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
      drv (from div2) drives the clock spine. bias feeds every block. The coils are off-block.

| Block | File | What it is |
|---|---|---|
| bias | `blocks/bias.spice` | constant-gm reference with start-up, and a V_GS/R branch for the pump |
| pfd | `blocks/pfd.spice` | TSPC tri-state phase-frequency detector, held idle by align's rst_n with the feedback dividers |
| cp | `blocks/cp.spice` | replica-biased charge pump, hold switch, window comparators |
| lpf | `blocks/lpf.spice` | second-order passive filter (res_high_po, cap_mim_m3_1) |
| vco | `blocks/vco.spice` | NMOS cross-coupled LC VCO with a tail source, MOS varactor slices, 4-bit MIM bank |
| cml_buf | `blocks/cml_buf.spice` | resistor-loaded CML buffer, VCO to the ILFD's injection gates |
| ilfd | `blocks/ilfd.spice`, `layout/ilfd.tcl` | divide-by-3 ILFD with second-harmonic-enhanced injection, 3-bit bank and trim capacitance |
| ilfd_buf | `blocks/ilfd_buf.spice` | AC-coupled self-biased inverters, 1.5 GHz sine to CMOS |
| div2 | `blocks/div2.spice` | TSPC divide-by-2 with reset |
| div5 | `blocks/div5.spice` | static divide-by-5 |
| div4 | `blocks/div4.spice` | static Johnson divide-by-4 (reference and feedback, for the logic) |
| align | `blocks/align.spice` | the loop's closure, releasing div2, div5 and the feedback div4 on a retimed ILFD edge after a reference edge |
| drv | `blocks/drv.spice` | tapered inverters into the clock spine (`coils/spine_load.spice`) |
| hagli | `blocks/hagli.spice` | the analog macro, every block above wired once with the coils |
| ctrl | `rtl/ctrl.sv` | the sequencer, its counters, the loss-of-reference detector and the registers |

## Results

Figures from the clean-clone CI run on 32a6f54 (`.ci/run`, 2785 s, verdict SIGNOFF OPEN with every
failure on `signoff/pending`) but where a row's source names another run; a figure in parentheses is
from a run outside CI or outside the row's corners. Sources are schematic (the
netlists of `blocks/`), extracted layout (the ILFD as drawn, wiring capacitance extracted) and model
(the real-number models around the real logic and the Python budget, fitted at the corner in the
same bench, estimates). The bench that printed each figure stands in parentheses.

| Row (limit) | Source (bench) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| VCO lowest frequency, GHz (<= 4.40) | schematic (vco) | 4.121 | 3.884 | 4.374 | met |
| VCO highest frequency, GHz (>= 4.60) | schematic (vco) | 4.940 | 4.702 | 5.185 | met |
| VCO band overlap, bands (>= 1) | schematic (vco) | 1.48 | 1.51 | 1.55 | met |
| ILFD lock, low edge, GHz (<= 4.40) | extracted layout (ilfd) | 4.3446 | 4.3652 | 4.3687 | met |
| ILFD lock, high edge, GHz (>= 4.60) | extracted layout (ilfd) | 4.6482 | 4.6205 | 4.6946 | met |
| ILFD trim pairs across the closure, tests failed (0) | extracted layout (ilfd) | 4 of 6 | 4 of 6 | 1 of 8 | missed |
| Integrated jitter 10 kHz to 40 MHz, ps rms (<= 1.5, stretch 1.2) | model (model) | 0.48 | 0.69 | 0.38 | met, stretch met |
| Reference spur at -40 / 125 C, dBc (<= -42, stretch -45) | schematic (pump) | -55.9 / -54.8 | -51.9 / -50.6 | -59.3 / -57.3 | met, stretch met |
| Static phase error, 20 mismatch samples, at -40 / 125 C, ps (<= 60) | schematic (pump) | 24.2 / 23.2 | 31.4 / 29.8 | 22.7 / 20.8 | met |
| Bandwidth, the open loop's unity-gain frequency, the one furthest from 3 MHz of 4.40, 4.50, 4.60 GHz, MHz (2 to 4) | model (model) | 2.53 | 3.30 | 2.31 | met |
| Phase margin, deg (>= 55) | model (model) | 63.4 | 59.5 | 63.2 | met |
| Lock from power-up, us (<= 30) | model (model) | 17.48 | 17.48 | 17.48 | met |
| Power while locked, mW (<= 36 at tt) | schematic with the extracted ILFD (loop) | 27.26 | (26.12) | (29.44) | met |
| Loop lock, last 1 us of the settling run, ppm (<= 100) | schematic and behavioural (loop) | 7.06 | 6.13 | 1.75 | met |
| Settled phase error, peak to peak, ps (<= 15) | schematic and behavioural (loop) | 8.40 | 7.11 | 2.26 | met |
| VCO periods a feedback period, difference from 30 (0) | schematic with the extracted ILFD (loop) | 0 | 0 | 0 | met |
| Correction against the model (1) | schematic with the extracted ILFD, and model (loop) | 1 | 1 | 1 | met |
| Model against the transistor loop, phase step, % (<= 20) | model against schematic with the extracted ILFD (loop; ss_hot and ff_cold outside CI, 0.8 us steps on e5bd031) | 15.9 | (21.9) | (57.1) | met at tt; missed at ss_hot and ff_cold |
| Model against the transistor loop, frequency step, % (<= 20) | model against schematic with the extracted ILFD (loop, outside CI, 0.8 us steps on e5bd031) | (18.2) | (21.4) | (8.5) | missed at ss_hot |
| Closure's swing, % (<= 2.22) | model (model) | 0.80 | 1.27 | 0.77 | met |
| Logic bench, failures (0) and scenarios (>= 4) | model around the real logic (logic) | 0, 22 | | | met |
| Device voltage, worst bench, V (<= 1.98) | schematic (each bench) | 2.166 | 2.079 | 2.306 | missed in pfd, pump, div2, div4, div5, align |
| Junction reverse bias, worst bench, V (<= 5.0) | schematic (each bench) | 2.477 | 2.347 | 2.706 | met |
| The logic after place and route: setup slack at slow, hold slack at fast, ns; router violations | the flow's routed layout (flow) | 0.800, 0.090, 0 | | | met |

The project's own rows are met at every corner. They are vctrl's margin after a -40 to 125 C swing
in lock (0.337 / 0.217 / 0.125 V, schematic), the ILFD's trim reach at 146.7 and 153.3 MHz
(extracted layout), the band search and its worst start (model), and lock from power-up at 146.7 and
153.3 MHz (17.87 / 17.87 / 21.80 us and 17.10 us at every corner, model). The ILFD is 19334 um2, DRC
and LVS clean, with its own row `ilfd_code_reach` met (`signoff/ilfd.toml`, SIGNOFF PASS in the same
run).

Plots, each named in the datasheet with its run: `docs/plots/vco_tuning.png` (the VCO's bands at
three corners), `docs/plots/lock_power_up_tt.png` (lock from power-up, model),
`docs/plots/lock_tt.png` (the loop's lock at tt), `docs/plots/model_vs_transistor_tt.png`,
`docs/plots/phase_noise_tt.png` (phase noise by source, model),
`docs/plots/closure_swing_ss_hot.png`, `docs/plots/ilfd_range.png` (the ILFD's range against the
locking-range relation), `docs/plots/ilfd_layout.png` and `docs/plots/lock_whole_tt.png` (one whole
transistor run outside CI).

## Commands

The main job, the loop locking at the typical corner. It prints bench loop's figures and draws
`docs/plots/lock_tt.png` and `docs/plots/model_vs_transistor_tt.png`. Bench loop alone at tt took
1602 s on a0941fc.

    make lock

The tests. They run the measurement and budget code's tests, the logic's reset test, the ILFD's
layout and its own sign-off (`signoff run signoff/ilfd.toml`), then `signoff run
signoff/hagli.toml`, every bench at tt, ss_hot and ff_cold.

    make test

The last line of `signoff run` is the verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every failure stands on the pending list `signoff/pending`, which CI prints.

While designing, `make sim BENCH=vco CORNER=tt` runs one bench at one corner. The benches are vco,
ilfd, pump, loop, model, logic and drift, and one a block (bias, pfd, cp, lpf, cml_buf, ilfd_buf,
div2, div5, div4, align, drv). `make logic` runs the logic bench and the reset test. `make plots`
redraws the plots, the tuning curves from the folders of the last `make signoff`. `make crossings`
runs each block's shortest bench at four corners beyond the three of the sign-off, once and outside
CI (`docs/crossings.md`). `make whole-loop` runs the whole transistor loop at tt for 1.3 us, about
an hour, once and outside CI. `make clean` removes the build.

Hagli needs the sign-off command `signoff` (on this machine's image), ngspice 45, Icarus Verilog 13,
Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, the SKY130
kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib. `make layout-plot` and `make
logic-layout-plot` also need the klayout module of `$PYTHON_EXE`. `make flow` runs the logic's flow
alone; the flow's own `make lvs` fails as installed and is not run.

## What CI runs

`.ci/run` installs numpy, pytest and matplotlib and runs `make test` from a clean clone. It then
prints each bench run's wall and CPU time. The run on 32a6f54 took 2785 s (46 minutes) and 5.19
CPU-hours of bench time on 8 cores, the cores busy most of the time, so CI's time follows its work;
the specification aims at 30 minutes (`ci_time` on `signoff/pending`). Every ngspice run waits for
one of as many slots as the machine has cores; bench loop's runs take them first, within all but
two. Within `make test` a deck that a bench has already run, with the same text and included files,
is not run again, a deck probed for device voltages only where the run was probed too
(`docs/benches.md`): benches ilfd, model and loop run the ILFD's range once a corner. Bench loop runs its 0.6 us phase step on
transistors at tt only and the specification's ten reference cycles at ss_hot and ff_cold, and no
frequency step, so `model_phase_step` prints no figure at those two corners in CI and
`model_freq_step` none (`make steps CORNER=X` runs both steps at a corner). The run on 978c3e5 did
not end within 7200 s on CI's machine, whose ILFD configuration took 268 s of spec where this
machine took 81 to 113 s (`docs/attempts/ci_time.md`).

The sign-off's faults check plants four slips, each a patch in `tests/faults/` applied to a copy
of the project, and needs each to turn a passing row into a failing one.

| Fault | The slip | Caught by |
|---|---|---|
| `ilfd_gate_on_gp.patch` | the riser of one injection gate lands on the other side's track | LVS of the ILFD (`signoff/ilfd.toml`) |
| `lpf_short_resistor.patch` | the filter's resistor drawn 37.65 um long in place of 47.65 um | `bandwidth` (1.91 MHz at ff_cold with the patch, model) |
| `vco_fixed_cap_narrow.patch` | one fixed tank capacitor drawn 11.73 um wide in place of 12.73 um | `vco_low` (4.4195 GHz at ff_cold with the patch, schematic) |
| `seq_farther_code.patch` | the search picks the farther of the two codes around the target | `logic_failures` (6 with the patch) |

## Release

`signoff run signoff/hagli.toml --release` was run once, from a clean clone of 9e7d5f3 with an
empty HOME, after the unit tests, the reset test and the layout. Its verdict is **SIGNOFF FAIL**.
All four planted faults were caught, and 53 of the 77 row items passed. The 24 that failed are the
rows on `signoff/pending`. They are `model_phase_step` and `model_freq_step` (seven recorded
attempts each), `ilfd_trim_pairs` (no mend tried yet), the instant device-voltage rows of pfd,
pump, div2, div4, div5 and align, and the sixteen sustained device-voltage rows, which no bench
prints yet. None of them is marked out of reach in the specification, so the release bars refuse
them. `signoff run signoff/ilfd.toml --release` gave SIGNOFF PASS in the same run. The run took
5372 s, its rows 3847 s and its faults 1298 s, on a machine that ran other jobs beside it. Each
row's figure at each corner equals the clean-clone CI run's on 78e3c99, and the flow's three rows
are new (`values.csv` of the two runs compared).

## Folders

| Folder | What it holds |
|---|---|
| `blocks/` | one subcircuit a block, and the macro `hagli` that wires them |
| `coils/` | the off-block coil pi models and the spine load |
| `layout/` | the ILFD's Magic script |
| `flow/` | the logic's OpenROAD-flow-scripts configuration, constraints and run script |
| `benches/` | one folder a bench (its ngspice decks and the script that runs them), `benches/lib/` the measurement, simulation and sequence helpers they share |
| `rtl/` | the logic |
| `tb/` | the logic's bench and reset test |
| `model/` | real-number SystemVerilog models, the model runner, the comparison with the transistors and the Python budget |
| `plots/` | one script a plot of `docs/plots/` |
| `signoff/` | the sign-off configurations and the pending list |
| `tests/` | measurement, count, budget and flow-report tests; `tests/faults/` the four planted faults |
| `docs/` | the datasheet, the blocks' design notes (`blocks.md`), the benches' methods (`benches.md`), design-failure notes, review table, attempts, crossings, model parameters, plots |
