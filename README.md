# Hagli: a 4.5 GHz integer-N LC clock synthesiser on SKY130

Hagli gives the 750 MHz fabric clock of a network-switch chip from a 150 MHz reference. It is built
on SKY130 at 1.8 V (5% either way), for -40 to 125 C. Its VCO runs at 4.5 GHz; the feedback divider
N = 30 starts with a divide-by-3 injection-locked frequency divider (ILFD) whose injection is
enhanced by the second harmonic at the mixer pair's common source, then a TSPC /2 and a static /5.
A SystemVerilog sequencer at 37.5 MHz trims the ILFD, searches the VCO's band, closes the loop with
a bounded phase error and watches lock and the reference. The specification's words are in the
shared `specification.md`; its limits are `signoff/hagli.limits.toml` (a locked copy).

Every analog block is in transistors and the ILFD is drawn and extracted; the logic is in
SystemVerilog; a real-number model of every block closes the loop around the real logic, beside a
Python noise and loop budget; all run at the three corners. The logic's flow comes next;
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
| pfd | `blocks/pfd.spice` | TSPC tri-state phase-frequency detector, held idle by align's rst_n with the feedback dividers |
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
| hagli | `blocks/hagli.spice` | the top-level subcircuit: every analog block above wired once, with the coils; its ports the IP's pins and the logic's controls |
| ctrl | `rtl/ctrl.sv` | the sequencer, its counters, loss-of-reference detector and registers |

## Results

Figures from the clean-clone CI run of `.ci/run` on commit 43d12fb (2026-12-21), except the rows
that name another run: transistors are the schematic netlists of `blocks/` with the ILFD's
extracted layout in their place (every bench that lists the ILFD simulates its extracted netlist:
vco, ilfd, pump, model and loop); figures in brackets are the ILFD's schematic, from the
clean-clone run on 64d58ab; model figures are estimates of the real-number models and the Python
budget, fitted to the block benches at that corner. Each row at tt, ss_hot and ff_cold; the pump's
rows at -40 and 125 C as well, the static phase error over 20 mismatch samples too.

| Row (limit) | Source | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| VCO lowest frequency (<= 4.40 GHz) | transistors, extracted ILFD | 4.106 | 3.887 | 4.342 | met |
| VCO highest frequency (>= 4.60 GHz) | transistors, extracted ILFD | 4.917 | 4.691 | 5.164 | met |
| VCO band overlap (>= 1 band) | transistors, extracted ILFD | 1.88 | 1.81 | 1.98 | met |
| ILFD lock, low edge (<= 4.40 GHz) | extracted layout (schematic) | 4.3961 (4.4197) | 4.3836 (4.3901) | 4.4297 (4.3823) | missed at ff_cold: pending |
| ILFD lock, high edge (>= 4.60 GHz) | extracted layout (schematic) | 4.6158 (4.5965) | 4.5964 (4.5764) | 4.6365 (4.5372) | missed at ss_hot: pending |
| Reference spur, worst of -40 / 125 C (<= -42 dBc; stretch -45) | transistors; Kvco with the extracted ILFD as load | -62.6 / -63.0 | -59.9 / -60.6 | -64.5 / -63.7 | met, stretch met |
| Static phase error, 20 samples, worst of -40 / 125 C (<= 60 ps) | transistors | 31.5 / 23.6 | 41.3 / 32.9 | 26.4 / 19.7 | met (216.3 ps at ss_hot, -40 C in the run on 64d58ab, before the replica amplifier's mend) |
| Integrated jitter, 10 kHz to 40 MHz (<= 1.5 ps; stretch 1.2) | model | 0.38 | 0.54 | 0.34 | met, stretch met |
| Bandwidth, worst of 4.40 / 4.50 / 4.60 GHz (2 to 4 MHz) | model | 2.32 | 2.82 | 2.14 | met |
| Phase margin, worst of the three (>= 55 deg) | model | 65.4 | 65.1 | 60.9 | met |
| Lock time from power-up (<= 30 us) | model around the real logic | 17.5 | 17.5 | 17.5 | met |
| Loop lock, last 1 us of the settling run (<= 100 ppm) | two runs: behavioural settling, fitted at the corner; ten cycles on transistors; extracted ILFD | 0.59 (1.44) | 6e-8 (6e-8) | 0.95 (0.016) | met at every corner (`lock_typical`, `lock_corners`); the whole transistor loop at tt, once outside CI on the ILFD's schematic: 77.2 ppm over its last 1 us (pending `whole_loop`) |
| Power while locked, tt (<= 36 mW) | transistors, extracted ILFD, ten reference cycles | 25.86 (25.95) | | | met; 27.7 mW over the last 1 us of the whole transistor loop at tt (ILFD's schematic) |
| Logic bench: failures (0), scenarios (>= 4) | RTL around the models | 0 failures, 21 scenarios | | | met |
| Model against the transistor loop, phase and frequency step (<= 20%) | model and transistors, tt only, outside CI (`make step-compare`) | 45.2 / 10.5 | | | phase step missed on vctrl's settling time, the phase error within 5.7%: pending |
| Flow rows | | | | | not built: the fourth issue |

The ILFD is drawn (`layout/ilfd.tcl`, `make layout`): DRC and LVS clean, 17691 um2, 837 fF of
wiring, and its own row on the extracted block alone, `ilfd_code_reach` (`signoff/ilfd.toml`):
+5.09 / +0.21 / +0.16% at tt / ss_hot / ff_cold, met, SIGNOFF PASS for that configuration in the
clean-clone run on 43d12fb. The extracted ILFD and its schematic of the run on 64d58ab differ in
more than the layout: the drawn wiring took the tank 7.7% down, so Cf1 and Cf2 were cut, and the
coil's model now couples its halves (docs/failures.md, ILFD layout). The model's rows, the spur and
the static phase error read the same on both to the figures shown.

The project's own rows: `drift_window` (vctrl's least margin to the window's edge after a -40 to
125 C swing in lock, >= 0 V): 0.240 / 0.430 / 0.378 V at tt / ss_hot / ff_cold, met; `ilfd_trim_reach` (trims that fail with the reference at 146.7
and 153.3 MHz): 0 at every corner, met; `band_search` and `p1_band` (the model's search ends on the
nearest band, also after the VCO parked on the band furthest from the answer): met at every
corner; `lock_time_ref_low` and `lock_time_ref_high` (lock from power-up with the reference at
146.7 and 153.3 MHz, <= 30 us, model): 17.9 / 17.1 us at tt and ss_hot, 21.8 / 17.1 us at ff_cold,
met.

The loop bench takes the specification's two runs at every corner: a settling run of 2.3 us from
the closure's worst phase error with the oscillator and dividers behavioural, fitted to their
benches at that corner, and ten reference cycles with every block in transistors from the same
start. The behavioural ILFD cannot unlock, so the bench checks the real one: within the ten
transistor cycles the transistor run's ILFD must divide by three in every period, and after them
the settling run's VCO must stay inside the range. On the extracted ILFD the settling run's VCO
stays inside it by 1.65 / 1.39 / 1.02% at tt / ss_hot / ff_cold, and the transistor run's ILFD
divides by three throughout at each. The whole transistor loop takes about an hour a corner: 64 minutes for 1.343 us at tt at one
thread beside the CI run (`make whole-loop`, once and outside CI; 77.2 ppm over its last 1 us,
0.34 to 1.34 us, with the phase error still returning from its -85 ps undershoot; the ILFD divided
by three in all 1950 of its periods). The model simulates 4.8 microseconds of loop a CPU second; the
transistor cycles run at 0.00029 to 0.00039 microseconds a CPU second, and the behavioural settling
run at 0.0099 (bench `model` and bench `loop` at tt in the clean-clone run on 64d58ab).

Plots: `docs/plots/lock_tt.png` (vctrl and the phase error at the detector, bench `loop` at tt),
`docs/plots/lock_whole_tt.png` (the whole transistor loop at tt, the run above outside CI),
`docs/plots/model_vs_transistor_tt.png` (model against transistors, phase and frequency steps at
tt, `make step-compare`), `docs/plots/vco_tuning_tt.png` (the VCO's bands, bench `vco` at tt) and
`docs/plots/phase_noise_tt.png` (phase noise by source, bench `model` at tt, model estimate) and
`docs/plots/ilfd_layout.png` (the drawn ILFD, `make layout-plot`). The lock, VCO and phase-noise
plots are drawn from the folders of the clean-clone run on 43d12fb; `make plots` redraws them. The
whole transistor loop and the step comparison ran on the ILFD's schematic.

At the four crossings (`docs/crossings.md`) every block works; the ILFD's range misses 4.40-4.60
GHz at each, by 9 to 62 MHz, and the CML buffer's input pair exceeds 1.98 V at ff_hot_1v71 and
ss_rc_low (listed in `signoff/pending`, `crossings`).

## Commands

The main job, the loop locking at the typical corner (prints its figures and draws
`docs/plots/lock_tt.png`, vctrl and the phase error at the detector in the settling run and the
phase step, and `docs/plots/model_vs_transistor_tt.png`; about 40 minutes):

    make lock

The tests (the measurement and budget code's tests, the logic's reset test, the ILFD's layout and
its own sign-off `signoff run signoff/ilfd.toml`, then `signoff run signoff/hagli.toml`):

    make test

Hagli needs the sign-off command `signoff` (on this machine's image), ngspice 45, Icarus Verilog 13,
Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib
(`make layout-plot` also needs the klayout module of `$PYTHON_EXE`). The last line of
`signoff run` is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
failure stands on the pending list `signoff/pending`, which CI prints.

While designing: `make sim BENCH=vco CORNER=tt` runs one bench at one corner (benches: vco, ilfd,
pump, loop, model, logic, drift, and one per block: bias, pfd, cp, lpf, cml_buf, ilfd_buf, div2,
div5, div4, align, drv); `make logic` runs the logic bench and the reset test; `make plots` redraws
the plots; `make crossings` runs each block's shortest bench at the corners that the ranges allow
beyond the three of sign-off (`docs/crossings.md`, once and outside CI); `make whole-loop` runs
the whole transistor loop at tt for 1.3 us (about an hour, once and outside CI); `make clean`
removes the build.

## Folders

`blocks/` one subcircuit a block, and the top-level subcircuit `hagli` that wires them ·
`coils/` off-block coil pi models and the spine load · `benches/` one folder a bench (its ngspice
decks and the script that runs them), `benches/lib/` the measurement, simulation and sequence
helpers they share · `plots/` one script a plot of `docs/plots/`, named after it · `rtl/` the
logic · `tb/` its bench and reset test · `model/` real-number SystemVerilog models, the model
runner, the comparison with the transistors and the Python budget · `layout/` the ILFD's Magic
script · `signoff/` configurations and pending list · `tests/` measurement, count and budget
tests, the layout's planted fault · `docs/` datasheet, design-failure notes, review table,
attempts, crossings, model parameters, plots.
