# Attempts: static phase error with mismatch (row static_phase_error)

The row asks for at most 60 ps at every corner, at -40 and 125 C, over 20 mismatch samples, from
the detector and pump bench (`benches/pump.py`: the error is the worst of vctrl 0.35, 0.85 and
1.35 V). The budget is 40 ps: mismatch 20, leakage 10, switch charge and skew 10. Source:
transistors (schematic netlists).

| # | What was tried | Figure | Run |
|---|---|---|---|
| 1 | quarter-size replica with l = 0.5 sources, a 20 uA unity buffer holding the dummy node | seeds 3 and 7 at tt moved the error by +38.6 and -31.7 ps at 0.35 V; 2.9% up/down mismatch from the replica; the dummy node sagged 25 to 45 mV | scratch pump bench at tt with the mismatch switch on |
| 2 | half-size replica, sources at l = 1, buffer tails at 50 uA | about +-15 ps of mismatch spread left at tt | the same scratch runs |
| 3 | up steering switches widened from 12 to 20 um for the up source's headroom at ss, 1.71 V, -40 C, vctrl 1.35 V | nominal 43.3 to 33.7 ps there; up/down mismatch -1.9 to -0.79% | `signoff sim signoff/hagli.toml pump --corner ss_hot` |
| 4 | the buffer's NMOS half (inputs and loads) from 20 to 80 um, since vbuf sat 71 mV below vctrl at 1.35 V at ss, 1.71 V, -40 C (its inputs in triode under the load diode's 1.14 V) | vbuf 40 mV low; 33.7 to 21.8 ps at 1.35 V, no mismatch | scratch pump and operating-point decks, ss, 1.71 V, -40 C |
| 5 | 4, and the up sources (pump and replica) twice as wide, for saturation at that headroom | 28.8 ps at 1.35 V: worse than 4 (more capacitance at the sources' drains); not kept | the same |
| 6 | 4, and the NMOS half's loads' gate an NMOS follower's Vgs below their diode's drain | vbuf 3 mV low, 6.5 ps at 1.35 V at -40 C; but -57.5 ps at 0.35 V at ss_hot, 125 C, where the NMOS pair is off and the shifted load sources into vbuf | `signoff sim signoff/hagli.toml pump --corner ss_hot --samples 20 --at temp=-40,125` (stopped after 8 samples) |
| 7 | 4, and a 0.35 V shift in place of the follower (res_high_po, 5 uA, the same 5 uA off vbuf), below any PMOS threshold | no mismatch: -23.1 / -3.2 / +10.2 ps at 0.35 / 0.85 / 1.35 V at ss, -40 C; -13.6 / -3.1 / +1.6 at ss, 125 C | scratch pump decks at the six corner and temperature pairs |
| 8 | 7, and the up and upb final stages' NMOS from 1.5 to 3 um (faster falls) | every point +4 to +6 ps: -17.5 / +1.6 / +10.4 ps at ss, -40 C, -10.8 / +5.6 / +8.3 at tt, -40 C, -11.1 / +1.9 / -2.8 at ff, 125 C; the whole stage at twice the width moved them by +25 ps, not kept | scratch pump decks, then the row's runs below |

## The row's runs of attempt 8

Before attempt 4 (commit 92449a9) the worst was 60.5 ps at ss_hot, -40 C, sample 19 (samples 1,
7 and 17: 56.1, 54.1 and 53.7 ps); tt at most 32.7 ps and ff_cold 25.1 ps.

`signoff sim signoff/hagli.toml pump --corner CORNER --samples 20 --at temp=-40,125 -j 2`
(commit of attempt 8). Worst of the three vctrl points, then worst of the 20 samples.

| Corner | Temperature | No mismatch | Worst sample | Spur (dBc) | Up/down mismatch, worst point | Icp, least point |
|---|---|---|---|---|---|---|
| ss_hot | -40 C | -17.5 / +1.6 / +10.4 | 40.5 (sample 10; sample 19: 35.2) | -61.7 | -0.79% at 1.35 V | 351 uA |
| ss_hot | 125 C | -8.9 / +1.3 / -0.4 | 29.8 (sample 10) | -63.7 | -0.37% at 1.35 V | 316 uA |
| tt | -40 C | -10.8 / +5.6 / +8.3 | 27.0 (sample 10) | -64.6 | -0.28% at 1.35 V | 389 uA |
| tt | 125 C | -8.1 / +1.7 / -0.7 | 23.2 (sample 10) | -65.6 | -0.15% at 0.35 V | 355 uA |
| ff_cold | -40 C | -4.2 / +7.2 / +9.1 | 18.2 (sample 7), 13 of 20 samples run | -65.3 | -0.22% at 1.35 V | 448 uA |
| ff_cold | 125 C | -11.1 / +1.9 / -2.8 | not run yet | -66.5 | +0.71% at 0.35 V | 412 uA |

The ff_cold run was stopped at 13 samples at -40 C, for time; its remaining samples are the next
run of the same command. The up/down mismatch over the window is the nominal run's (the cp bench
at tt, ss_hot and ff_cold: 0.18, 0.37 and 0.22% at worst). The pump's supply current in the cp
bench (bias block included) went from 1139 to 1150 uA at tt.

Analysis: the up source's headroom at vctrl 1.35 V and 1.71 V no longer sets the error; the
buffer holds vbuf within 11 mV of vctrl there. What is left is a spread of about +-25 ps between
samples that moves the three points together and follows the static up/down mismatch only
weakly (a sample at -2.4% moved by +4 ps, one at -0.3% by +12 ps), so it comes mostly from the
timing of up against dn: the detector's minimum-size devices are the next suspect, then the
replica amplifier's offset. The systematic part is the spread over the window, -17.5 to
+10.4 ps at ss, -40 C.

## The new draws (the detector's reset input)

The detector's reset input (blocks/pfd.spice, two more devices) moved the mismatch draw of every
device after it in the netlist, so the clean-clone CI run on commit 64d58ab drew 20 new samples of
the same pump. At ss_hot, -40 C sample 1 gives 216.3 ps: at vctrl 1.35 V its up/down mismatch is
51.9% (the pump's up current about 629 uA in that run's DC sweep, against a nominal 361 uA and the
down side's 370), and sample 17 gives 76.3 ps; the other 18 samples there give at most 31.9 ps, and
tt (28.5 ps), ff_cold (25.4 ps) and ss_hot at 125 C (33.0 ps) stay met. An up current far above
its nominal, rather than below it, points at the replica amplifier's regulation at the window's
top at ss, 1.71 V, -40 C rather than the up source's headroom. A rerun of that sample's static
deck (`pump_up.sp` of its run folder, with signoff's own `.spiceinit`: without its
`ngbehavior=hsa` the same deck gives 347.7 uA there) shows the replica loop out of regulation at
1.35 V: vrep 1.549 V against vctrl 1.35 V, vbp 0.254 V against 0.372 V at 0.85 V, with the
amplifier's PMOS pair off at that common mode and its NMOS half's nodes far from their nominal
(an_a 0.504 V, an_c 0.738 V); the state does not depend on the sweep's history. The amplifier's
devices are small (w 0.5 to 2 um, l 2 um, tails of 1 to 1.25 uA), so a mismatch draw moves its
mirrors far. | # | What was tried | Figure | Run |
|---|---|---|---|
| 9 | the replica amplifier's NMOS half loaded by low-threshold PMOS (pfet_01v8_lvt, the same sizes), so that its 1.2 V gate drive at ss, -40 C no longer pulls the pair's drains below its sources at vctrl 1.35 V | sample 1 at ss_hot, -40 C: up current at 1.35 V 358.6 uA (was 629.1) in its static deck; then the pump bench, 20 samples: met, worst 41.3 ps (ss_hot, -40 C, sample 1), 32.9 ps at ss_hot 125 C, 31.5 / 23.6 ps at tt (-40 / 125 C), 26.4 / 19.7 ps at ff_cold; nominal spurs unchanged (worst -59.9 dBc) | that sample's static deck with the cells file edited, signoff's `.spiceinit`; then `signoff sim signoff/hagli.toml pump --corner tt,ss_hot,ff_cold --samples 20 --at temp=-40,125` on commit a262399 |


## Mismatch samples in fewer runs

The row runs bench pump 120 times with a seed (20 samples, three corners, -40 and 125 C). Each
sample ran nine ngspice processes before: the static up and down decks, the filter's AC run, and
at each of the three vctrl points a run at dt = 0 and a second at the zero that it and the static
currents predict, each five reference periods long (two to settle, three measured), 30 simulated
periods in all.

A sample now runs three processes, and a fourth for about one sample in seven.

| Step | Runs | Periods a point (settle + measure) |
|---|---|---|
| Static up and down currents | one process, both switch states | 0.1 ns transients |
| At dt = 0 | one process, the three points | 1 + 1 |
| At the zero that this step and the static currents predict | one process, the three points | 2 + 1 |
| At the secant's zero, where the step before landed over 3 ps from it | one process, the three points | 2 + 1 |

The error is the secant's zero of the last two runs of each point. A sample skips the filter's
AC run and the VCO runs, which only the spur reads. The nominal run keeps the five-period runs,
now three points to a process, and printed the same figures as before at tt (-40 and 125 C) and
ss_hot (-40 C), the pairs compared.

One run a point is not enough. A sample's run cannot read the nominal's zero or slope, since
signoff runs each sample as a bench run of its own and benches share no results. The static
currents do not predict the zero either, since the spread between samples follows the
detector's timing more than the pump's mismatch (attempt 8). A single run at dt = 0 with the
static up or down current over the reference period as the slope misses the zero by up to 4.8 ps
(46.07 against 41.31 ps, ss_hot, -40 C, sample 1, 1.35 V), because the slope from 0 to the zero
is 1.02 to 1.25 times that current over the period, and up to 1.72 times where the zero lies
within 2 ps of 0. The first run therefore only places the second. The second landed within 3 ps
of the zero in 102 of the row's 120 samples; the other 18, each with an error of 17 ps or more at
some point, took the third.

### Check against the five-period secant

Old: the five-period secant (commit 0731c39, `signoff sim signoff/hagli.toml pump --corner ss_hot
--at temp=-40 --samples 5 -j 2` and the same at tt with two samples). New: the method above
(commit f5a2dbe, the row's run below), the same samples. Static phase error in ps, old / new.

| Corner | Sample | 0.35 V | 0.85 V | 1.35 V | Third run |
|---|---|---|---|---|---|
| ss_hot, -40 C | 1 | +19.47 / +19.50 | +29.23 / +29.15 | +41.31 / +41.04 | yes |
| ss_hot, -40 C | 2 | -11.70 / -11.70 | -0.34 / -0.39 | +4.82 / +4.87 | no |
| ss_hot, -40 C | 3 | -20.97 / -21.01 | +1.30 / +1.27 | +7.06 / +7.09 | no |
| ss_hot, -40 C | 4 | -25.02 / -25.01 | -4.14 / -4.14 | +4.90 / +4.89 | no |
| ss_hot, -40 C | 5 | -6.22 / -6.37 | +12.63 / +12.64 | +17.71 / +17.81 | no |
| tt, -40 C | 1 | +16.24 / +16.26 | +25.59 / +25.68 | +31.49 / +31.09 | yes |
| tt, -40 C | 2 | -5.07 / -5.12 | +3.63 / +3.68 | +6.55 / +6.54 | no |

The largest difference is 0.40 ps (tt, -40 C, sample 1, 1.35 V). Two five-period runs 0.5 ps
apart near three of the zeros put them at 41.32, 29.14 and 31.27 ps, where the old method reads
41.31, 29.23 and 31.49 and the new one 41.04, 29.15 and 31.09. The slope between the two runs
at 41.0 and 41.5 ps was 2.9 times the static current over the period, so the average current is
not smooth in dt at the scale of 0.3 ps of equivalent offset, most likely from the time-step grid
moving with the edges. That is the figure's resolution, and the two methods agree within it.

### The row's run

`signoff sim signoff/hagli.toml pump --corner tt,ss_hot,ff_cold --samples 20 --at temp=-40,125
-j 2` on commit f5a2dbe: 23 min 16 s on two workers, 42 min 16 s of CPU, 120 samples and the six
nominal runs; 18 samples took the third run. Worst of 20 samples and the three points, against
the run on a262399 above (attempt 9).

| Corner | -40 C | 125 C | Before (-40 / 125 C) |
|---|---|---|---|
| tt | 31.09 (sample 1) | 23.65 (sample 1) | 31.5 / 23.6 |
| ss_hot | 41.04 (sample 1) | 32.64 (sample 1) | 41.3 / 32.9 |
| ff_cold | 26.39 (sample 1) | 19.90 (sample 10) | 26.4 / 19.7 |

The row is met, worst 41.04 ps (ss_hot, -40 C, sample 1). The spur row reads the nominal runs,
unchanged at worst -59.88 dBc (ss_hot, -40 C).

One sample alone (ss_hot, -40 C, the bench's command run by hand with signoff's environment, on a
machine shared with other runs): sample 1, which takes the third run, 44.0 s wall and 42.9 s of
CPU before, 31.8 s and 31.3 s after; sample 2, 37.9 s and 36.7 s before, 19.2 s and 18.8 s after.
The nominal run alone (ss_hot, -40 C, the same way) took 93.0 s before and 93.6 s after, with the
same figures; about 60 s of it are the six VCO runs that the spur needs.

## Design failures in full

The notes of *Hagli design failures* whose attempts this record keeps, each in full under its note's
title (the runs are `signoff sim signoff/hagli.toml BENCH --corner X` unless named otherwise, and
"scratch" runs were hand runs of the block's bench deck).

### The replica amplifier could not reach low enough

Symptom: -4.4% up/down mismatch at vctrl 1.35 V at ss_hot, with the replica node at 1.296 V instead
of 1.35 V. Cause: two simple five-transistor halves tied at vbp; the NMOS half cannot pull vbp below
about vctrl - Vgs. Fix: a symmetric OTA whose pair currents are mirrored to the output: +0.24%. Run:
scratch `benches/cp.py` at ss_hot.

### Mismatch moved the static phase error by +-30 to 47 ps at vctrl 0.35 V

Symptom: +38.6 and -31.7 ps for seeds 3 and 7. Cause: the quarter-size replica with l = 0.5 sources
(2.9% up/down mismatch in the same deck), and a 20 uA buffer that let the dummy node sag by 25 to 45
mV. Fix: a half-size replica, sources at l = 1, buffer tails at 50 uA: about +-15 ps left. Run:
scratch pump bench with the mismatch switch on, seeds 3 and 7.

### The buffer sat 71 mV below vctrl at 1.35 V at ss, 1.71 V, -40 C

Symptom: static phase error 33.7 ps at 1.35 V there with no mismatch (60.5 ps with it). Cause: the
buffer's PMOS half is off at that vctrl, and the NMOS half's inputs ran in triode, their drains at
vdd less the load diode's 1.14 V against a 1.35 V gate. The up source, itself in triode at 0.36 V of
headroom, gives a current that follows psrc, and psrc moved by the buffer's error at every switch
edge. Fix: the NMOS half's loads take their gate 0.35 V below their diode's drain (res_high_po and 5
uA, the same 5 uA taken off vbuf): vbuf 11 mV low, the error 10.2 ps. Runs: scratch pump and
operating-point decks at ss, 1.71 V, -40 C.

### A follower as that level shift broke the buffer at low vctrl

Symptom: -57.5 ps at ss_hot, 125 C, 0.35 V. Cause: the follower shifted by about 0.9 V, more than
the PMOS threshold, so with the NMOS pair off the output load sourced current into vbuf. Fix: the
0.35 V resistor shift, below any corner's PMOS threshold. Run: `signoff sim signoff/hagli.toml pump
--corner ss_hot --samples 20 --at temp=-40,125` (stopped after its nominal runs and 8 samples).

### Up charge ahead at the window's low end

Symptom: -23 ps at 0.35 V at ss, 1.71 V, -40 C, and -9 to -16 ps at the other corners, against at
most +10 ps at 1.35 V. Fix: the up and upb final stages' NMOS from 1.5 to 3 um (faster falls): every
point moves by +4 to +6 ps, -17.5 ps at the worst. Twice the whole stage moved them by +25 ps. Runs:
scratch pump decks at ss, 1.71 V, -40 C; tt, -40 C; ff, 1.89 V, 125 C.

### The replica loop loses regulation at the window's top in a mismatch sample

Symptom: in the clean-clone run on 64d58ab, ss_hot at -40 C, sample 1 read 216.3 ps of static phase
error; at vctrl 1.35 V its up current was 629.1 uA against 369.9 down (nominal 361). The samples
were new draws: the detector's two new devices moved every later device's draw. Cause: at ss, 1.71
V, -40 C the replica amplifier's PMOS pair is off at 1.35 V, and its NMOS half's PMOS loads need
about 1.2 V of gate drive, which pulls the pair's drains (0.50 V) below its sources; vrep sat at
1.549 V and vbp at 0.254 V. Fix: low-threshold PMOS loads in the NMOS half; that sample's static
deck then gives 358.6 uA at 1.35 V, and the pump bench's 20 samples at three corners and both
temperature ends give at most 41.3 ps (`signoff sim ... pump --samples 20` on commit a262399).

### A deck rerun outside signoff gives other mismatch draws

Symptom: a sample's static pump deck, rerun by hand from its run folder, gave 347.7 uA where the
bench had read 629.1 uA. Cause: without signoff's `.spiceinit` (SPICE_USERINIT_DIR) ngspice runs
without `ngbehavior=hsa`, which changes how the kit's mismatch parameters are read. Fix: reruns take
signoff's own `.spiceinit`, and then agree. Run: the static deck of pump sample 1 at ss_hot, -40 C,
from the clean-clone run on 64d58ab.

### The detector and pump were balanced without junctions

Symptom: pfd, bias, ilfd_buf and drv gave their devices no diffusion areas (the kit's fet
subcircuits then take zero), cp gave them to 4 of its 98 devices, and pfd and cp carried no wire
loads. With the areas and the wire loads the detector's reset pulse went from 225 / 297 / 178 ps to
280 / 377 / 218 ps at tt / ss_hot / ff_cold, and the pump's nominal static phase error moved by +4
to +13 ps at every point; the worst of the 20 samples went from 41.0 to 59.1 ps (ss_hot, -40 C,
sample 1, vctrl 1.35 V), 0.9 ps inside the row. Cause: the detector's output edges at the switch
gates, which the dn stage's size had balanced at tt, moved with the added drain and wire
capacitance. Fix: the dn and dnb final PMOS from 10 to 12 um. The nominal errors are then within 5
ps of their old values at the three corners and both temperatures (tt, -40 C: -11.2 / 7.4 / 10.3 ps
at 0.35 / 0.85 / 1.35 V, against -10.6 / 5.7 / 8.3 ps; 8 um gave 4.2 / 18.5 / 20.8 and 14 um -19.9 /
0.8 / 3.7 ps), the worst sample is 52.9 ps (the same sample) and the reset pulse 286 / 382 / 223 ps.
Runs: `signoff sim signoff/hagli.toml pfd cp bias ilfd_buf drv --corner tt,ss_hot,ff_cold` and
`signoff sim signoff/hagli.toml pump --corner tt,ss_hot,ff_cold --samples 20` on ee24e28, on 65cc202
and with the 12 um stage; scratch pump runs at tt with 6, 8, 12 and 14 um.

The areas follow the kit's generator: each fet's source and drain are contacted strips 0.29 um long
(0.145 um from the gate to the contact's centre, half the 0.17 um contact, 0.06 um of diffusion
beyond it), one strip shared between fingers and the outer strips on the source. With wf = w / nf, a
device has nf / 2 drain strips and nf / 2 + 1 source strips for even nf and (nf + 1) / 2 of each for
odd nf, each strip wf x 0.29 um2 with 2 (wf + 0.29) um of perimeter. Wire loads at 0.1 fF/um: ref
100 um, fb 50 um, the reset net 20 um, and 30 um each for up, upb, dn and dnb.
