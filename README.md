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

Figures from the clean-clone CI run of `.ci/run` on commit a0941fc (2026-12-23, 3405 s, 57
minutes). Its verdict was SIGNOFF OPEN: every failure was on `signoff/pending`. In the rows: transistors are the schematic netlists of `blocks/`
with the ILFD's extracted layout in their place (every bench that lists the ILFD simulates its
extracted netlist: vco, ilfd, pump, model and loop); model figures are estimates of the real-number
models and the Python budget, fitted at that corner in the same bench. Each row at tt, ss_hot and
ff_cold; the pump's rows at -40 and 125 C as well, the static phase error over 20 mismatch samples
too.

| Row (limit) | Source | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| VCO lowest frequency (<= 4.40 GHz) | transistors, extracted ILFD | 4.121 | 3.884 | 4.374 | met |
| VCO highest frequency (>= 4.60 GHz) | transistors, extracted ILFD | 4.940 | 4.702 | 5.185 | met |
| VCO band overlap (>= 1 band) | transistors, extracted ILFD | 1.48 | 1.51 | 1.55 | met |
| ILFD lock, low edge (<= 4.40 GHz) | extracted layout, 200-period lock test | 4.3446 | 4.3652 | 4.3687 | met |
| ILFD lock, high edge (>= 4.60 GHz) | extracted layout, 200-period lock test | 4.6482 | 4.6205 | 4.6946 | met |
| ILFD trim pairs across the closure, tests failed (0) | extracted layout, 200-period lock test | 4 of 6 | 4 of 6 | 1 of 8 | missed (`signoff/pending`): each failing pair faces the next code, 3.35 to 3.87% from three times its code's trim-state frequency |
| Reference spur, worst of -40 / 125 C (<= -42 dBc; stretch -45) | transistors; Kvco of the band that holds 4.5 GHz at the corner | -55.9 / -54.8 | -52.0 / -50.7 | -59.3 / -57.4 | met, stretch met |
| Static phase error, 20 samples, worst of -40 / 125 C (<= 60 ps) | transistors | 26.0 / 22.2 | 38.6 / 32.3 | 23.1 / 18.0 | met |
| Integrated jitter, 10 kHz to 40 MHz (<= 1.5 ps; stretch 1.2) | model | 0.49 | 0.71 | 0.38 | met, stretch met |
| Bandwidth, the one furthest from 3 MHz of 4.40 / 4.50 / 4.60 GHz (2 to 4 MHz) | model, the VCO's gain as the loop sees it | 2.53 | 3.30 | 2.31 | met |
| Phase margin, worst of the three (>= 55 deg) | model, with the varactors' memory and the ILFD's lag | 63.4 | 59.5 | 63.2 | met |
| Lock time from power-up (<= 30 us) | model around the real logic | 17.5 | 17.5 | 17.5 | met |
| Closure's swing, worst of 146.7 / 150 / 153.3 MHz (<= 2.22%) | model around the real logic | 0.81 | 1.27 | 0.78 | met |
| Loop lock, last 1 us of the settling run (<= 100 ppm) | settling run: bias, pfd, cp, lpf, align in transistors, oscillator and dividers behavioural with the varactors' load and the ILFD's lag; extracted ILFD | 3.51 | 3.43 | 0.89 | met (`lock_typical`, `lock_corners`) |
| Settled phase error, peak to peak 1.0 to 2.0 us after the release (<= 15 ps) | the settling run | 8.28 | 6.10 | 2.48 | met (`lock_settled`) |
| VCO periods a feedback period, largest difference from 30 (0) | transistors on `hagli`, the phase step | 0 | 0 | 0 | met (`lock_count`) |
| Correction, shrink over ten cycles and vctrl's first step within 30% of the model's (1) | transistors on `hagli`, the phase step; the model from the deck's measured start | 1 | 1 | 1 | met (`lock_correction`): shrink 0.92 / 0.86 / 0.93 and vctrl's step 0.85 / 0.79 / 0.79 of the model's |
| Power while locked, tt (<= 36 mW) | transistors, extracted ILFD, the phase step's last 40 reference periods | 27.26 | | | met |
| Logic bench: failures (0), scenarios (>= 4) | RTL around the models | 0 failures, 22 scenarios | | | met |
| Model against the transistor loop, phase step (<= 20%) | model fitted in bench loop and run from the deck's measured start; transistors on `hagli`, 0.8 us; final values from the tail's fit | 16.1 | 21.9 | 57.1 | met at tt; missed at ss_hot (the phase error's peak) and ff_cold (vctrl's settling time, the transistors' extrapolated to 1221 ns against the model's 523): pending |
| Model against the transistor loop, frequency step (<= 20%) | as the phase step | 18.2 | 21.4 | 8.5 | met at tt and ff_cold, missed at ss_hot (vctrl's undershoot): pending |
| Flow rows | | | | | not built: the fourth issue |

The ILFD is drawn (`layout/ilfd.tcl`, `make layout`) as mirror-image halves with its sizes read
from its netlist: DRC and LVS clean, 19334 um2, 864.5 fF of wiring summed on the drawing before the
final sizes (ad1724c) (262 fF on the tank's two ends),
and its own row on the extracted block alone, `ilfd_code_reach` (`signoff/ilfd.toml`), met at the
three corners, SIGNOFF PASS for that configuration in the same run (its layout fault caught). Its
second harmonic reaches the injection pair through 1.8 pF and an off-block 1.4 nH coil
(`coils/coil_tx.spice`); the datasheet's ILFD section compares the range with the locking-range
relation (`docs/plots/ilfd_range.png`).

Device voltages (rows `device_v_BENCH` and `junction_v_BENCH`, every transistor bench but loop and
model): abs(V_GS), abs(V_GD) and abs(V_DS) within 1.98 V at the three corners in bias, cp, lpf,
vco, cml_buf, ilfd, ilfd_buf, drv and drift; over it, pending, in pfd and pump at ff_cold (2.038,
2.042 V) and in div2, div4, div5 and align (2.03 to 2.31 V, clock feedthrough at their dynamic
and flip-flop nodes); every junction within the kit's 5.0 V.

The project's own rows: `drift_window` (vctrl's least margin to the window's edge after a -40 to
125 C swing in lock, >= 0 V): 0.337 / 0.217 / 0.125 V at tt / ss_hot / ff_cold, met;
`ilfd_trim_reach` (trims that fail with the reference at 146.7 and 153.3 MHz): 0 at every corner,
met; `band_search` and `p1_band` (the model's search ends on the nearest band, also after the VCO
parked on the band furthest from the answer): met at every corner; `lock_time_ref_low` and
`lock_time_ref_high` (lock from power-up with the reference at 146.7 and 153.3 MHz, <= 30 us,
model): 17.9 / 17.1 us at tt and ss_hot, 21.8 / 17.1 us at ff_cold, met.

The loop bench takes the specification's two runs at every corner, both on the top-level
subcircuit `hagli`. The settling run (2.3 us from the closure's worst phase error of 0.5 ns) keeps
bias, pfd, cp, lpf and align in transistors; the oscillator (VCO, CML buffer, ILFD, ilfd_buf) and
the dividers are behavioural in the phase domain: the phase is integrated from vctrl through the
band's tuning curve fitted at the corner, and the dividers' edges come at the divided phase with
div2's and div5's clock-to-q measured on transistors there. The oscillator's curve is the whole
deck's frequency at the phase step's start and its slope between the two starts (121.8 MHz/V at
tt), with the band's curvature from bench vco; it loads vctrl with the varactors' own capacitance
measured at the corner (0.388 pF at tt; the node with the idle pump's output reads 0.615, and the
pump is on transistors in this run), and its ILFD follows a
third of the injected phase through the lag fitted to the ILFD's locked range there (3.14 ns at
tt). A free-running check holds the behavioural oscillator within 0.02% of the curve it was given
(0.0002% at tt), a check of its code and not of the curve. The whole-transistor runs start from the trimmed code,
the band found and the vctrl at which the deck's own VCO runs within 0.05% of 4.5 GHz, with the
reference and its complement through 50 ohm with 100 ps edges and `align` releasing the dividers
from a request: the phase step (the first feedback edge 0.5 ns from the reference) and the
frequency step (vctrl 50 mV above the lock point, no phase error), 0.8 us each, at once, on klu
from the operating point that the same deck finds on sparse (klu's own fails at ff_cold). The phase
step gives `lock_count` (the VCO periods between consecutive feedback edges, every one 30),
`lock_correction` and the power row. The correction runs the model from the deck's measured start
(its first phase error and its frequency offset, 425 ppm fast at tt) and holds the phase error's
shrink over ten cycles and the change of vctrl's mean from the reference period before the release
to the first after it each within 30% of the model's, with vctrl moving the way that shrinks the
error. lock_ppm is printed only when the correction holds, both steps count 30 in every period and
keep the ILFD dividing by three, and the ILFD locks, by the 200-period test, at the settling run's
lowest and highest VCO frequency. `lock_settled` is the settling run's phase error at the
detector, one value a reference cycle, peak to peak from 1.0 to 2.0 us after the release. The model is fitted in the same bench (the band's curve moved to
the deck's own VCO and its slope between the two starts, the pump's current, the filter with the
vctrl node, the ILFD's range measured beside the steps and its lag from it, the varactors' memory
from a 50 mV step of the VCO deck) and run from the same starts: `model_phase_step` and
`model_freq_step` compare the peak, peak time and settling time of vctrl and of the phase error,
settling taken to 2% of the step's size, or 1% where an extremum of either response lies within
half a point of 2%. Both sides are scored on the same record, one row a feedback edge, and each
final value is that of an exponential fitted to the record's last half (its residual printed); a
settling time past the record's end is extrapolated from that fit and labelled so in the log, and
the model's own figure on a 3 us record is printed beside as the method's check. Only a response
whose tail does not decay may leave a step without a figure; any other failure fails the bench. The whole transistor loop at tt was run once outside CI before this
revision, on the ILFD's schematic (64 minutes for 1.343 us, 77.2 ppm over its last 1 us;
`make whole-loop` repeats it on today's deck, not rerun).

The VCO's gain as the loop sees it is 0.91 to 0.93 of bench vco's: the varactors put 80 to 110 mV
peak to peak of 2f0 on vctrl, which the bench's source shorts (docs/failures.md, "vco (its gain in
the loop)"). Bench model measures it with vctrl through the real filter, the budget takes it with
the varactors' memory and the ILFD's lag, and the filter was retuned for it: R 11.25 kohm, C1
36.8 pF, C2 0.30 pF (zero 0.38 MHz, pole 15 MHz with the node's 0.64 pF), where 9.0 kohm and
29.5 pF left 1.95 MHz at ff_cold.

Plots: `docs/plots/lock_tt.png` (vctrl and the phase error at the detector, the settling run and
the phase step, bench `loop` at tt), `docs/plots/model_vs_transistor_tt.png` (the model against
the transistors, phase and frequency steps, bench `loop` at tt), `docs/plots/vco_tuning_tt.png`
(the bands that bench `vco` runs at tt), `docs/plots/phase_noise_tt.png` (phase noise by source,
bench `model` at tt, model estimate) and `docs/plots/ilfd_layout.png` (the drawn ILFD, `make
layout-plot`). The first four are drawn from the folders of the clean-clone run on dc2601d; `make
plots` redraws them. `docs/plots/lock_whole_tt.png` is the whole transistor loop at tt of the run
outside CI named above.

At the four crossings (`docs/crossings.md`; the VCO and the ILFD on 9dd2ce0 with the ILFD's
extracted layout, the other blocks on earlier commits) every block works; the ILFD at its trimmed
code misses 4.40 GHz at ff_hot_1v71 and ss_rc_low (4.444 and 4.411 GHz) and 4.60 GHz at ss_rc_low
(4.587 GHz), and its trim pairs fail at all four (listed in `signoff/pending`, `crossings`).

## What CI runs

`.ci/run` installs numpy, pytest and matplotlib and runs `make test`: the measurement, count and
budget tests, the logic's reset test, the ILFD's layout and its own sign-off (`signoff run
signoff/ilfd.toml`), then `signoff run signoff/hagli.toml`, every bench at tt, ss_hot and ff_cold,
the pump's at -40 and 125 C with 20 mismatch samples each. It prints each bench's wall and CPU
time. The clean-clone run on a0941fc took 3405 s (57 minutes) and 6.84 CPU-hours of bench time on
8 cores (5231 s and 10.3 CPU-hours on e5bd031); the run on 78e3c99, whose loop bench's runs are
all urgent, took 3307 s (55 minutes) with the same figures. Every ngspice run of every bench waits for one of
as many slots as the machine has cores, so that the machine runs one simulation a core: sixteen
at once on the 8 cores cost 1.3 times the CPU time of eight (`docs/attempts/ci_time.md`). The loop
bench is the longest chain, 52 to 53 minutes a corner: its runs take slots first but leave two
to the other benches, and it starts the ILFD's range edges and its fits beside its starts, so that
its two 0.8 us whole-transistor steps began 4 to 10 minutes in and its three settling runs about
33 minutes in, once the steps had ended. Bench ilfd took 16 to 30 minutes a corner and bench model 32 to 37. Alone at tt the loop
bench took 1602 s. Time-outs: loop 90 minutes, model 70, ilfd 60.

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
