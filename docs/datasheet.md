# Hagli datasheet

Hagli is a 4.5 GHz integer-N LC clock synthesiser on SKY130. It gives the 750 MHz fabric clock of a
network-switch chip from a 150 MHz reference, at 1.8 V +-5% and from -40 to 125 C. The feedback
divider N = 30 is a divide-by-3 injection-locked frequency divider (ILFD) with
second-harmonic-enhanced injection, a TSPC /2 and a static /5. A sequencer in SystemVerilog at 37.5
MHz trims the ILFD, searches the VCO's band, closes the loop and watches lock and the reference.

Every analog block is a hand-written SPICE subcircuit in `blocks/`. The ILFD is also drawn
(`layout/ilfd.tcl`) and extracted. A real-number model of every block, fitted to the block benches
at each corner, closes the loop around the real logic. Every figure below names its source.

| Source | What was simulated |
|---|---|
| schematic | the subcircuits of `blocks/` as written, at the kit's solver defaults |
| extracted layout | the ILFD as `layout/ilfd.tcl` draws it, extracted by signoff with its wiring capacitance (no wire resistance), in place of its schematic in every deck that instantiates it |
| model | the real-number models of `model/` around the real logic of `rtl/`, and the Python budget, each fitted at the corner in the same bench from that bench's own runs of the blocks. Every model figure is an estimate |

The specification's tables under *Specification* are from the clean-clone CI run on 32a6f54
(`.ci/run`, 2785 s, verdict SIGNOFF OPEN with every failure on `signoff/pending`) but where a row
names another run. Unless a line names another run, the other figures are from the clean-clone CI
run on 78e3c99 (3307 s, the same verdict). Each run's folders hold each bench's `command.log` at
each corner. Signoff's own table of that
run reads "on the schematic" for every row, and its notes list the cells simulated from their
netlist without layout. The ILFD is not among them.

## Pins of the IP

The IP is the analog macro `hagli` (`blocks/hagli.spice`) and the logic `ctrl` (`rtl/ctrl.sv`).
`model/hagli.sv` wires the two as the IP, with the models in place of the macro's blocks.

| Pin | Direction | Level | Meaning |
|---|---|---|---|
| vdd, vss | supply | 1.8 V +-5% | one rail for every block |
| ref, refb | in | CMOS, 146.7 to 153.3 MHz | the reference (150 MHz nominal) and its complement, as the reference's receiver gives them |
| out | out | CMOS, 750 MHz | the fabric clock, driving one clock-spine segment (`coils/spine_load.spice`) |
| ib_buf | out | 20 uA | a spare bias current, sourced into the user's diode-connected NMOS |
| rst_n | in | CMOS | the logic's reset (0: reset) |
| psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | CMOS, clk_logic domain | register port |
| prdata[7:0] | out | CMOS | register read data |
| lock, lol, los, trim_fail | out | CMOS, clk_logic domain | status (see Registers) |

The detector takes ref. The logic's clock clk_logic is the reference divided by 4 on the rising
edges of refb, that is the falling edges of ref.

### Pins of the analog macro

| Pin | Driven by | Meaning |
|---|---|---|
| en | the chip's enable | enables the bias and the CML buffer |
| vco_en | ctrl `vco_en` | enables the VCO alone, so that the ILFD free-runs on its bias with injection off during the trim |
| hold | ctrl `hold` | opens the pump's legs and ties vctrl to the hold voltage (0.85 V at tt); the pump's bias stays up, so that its currents return within 5 ns of the fall |
| b0 to b3 | ctrl `band[3:0]` | the VCO's 4-bit MIM bank |
| c0 to c2 | ctrl `code[2:0]` | the ILFD's 3-bit bank |
| trim | ctrl `vco_en`, inverted | the ILFD's trim state, 1.2% of f taken out while injection is off |
| icp_s0, icp_s1 | ctrl `icp_scale[1:0]` | the pump's current, (3 + icp_scale) x 100 uA |
| rst_req_n | ctrl `fbdiv_rst_n` | asks `align` to hold the feedback dividers and the detector |
| ref4_q0, ref4_q1 | to ctrl | the reference /4 in Johnson phases, ref4_q0 being clk_logic |
| fb4_q0, fb4_q1 | to ctrl | the feedback /4 in Johnson phases |
| vlo, vhi | to ctrl | vctrl below or above the pump's window, 0.35 to 1.35 V by design (trips under Block figures) |

The VCO has its own enable, `vco_en`, so that the ILFD runs on its bias and the CML buffer's
common mode while the VCO is off, as in its trim state (`model/hagli.sv` wires it so). Bench loop
ties `en` and `vco_en` high. The trim itself is run on the ILFD's transistors by bench ilfd, and
on the macro only in the model.

## Registers

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | control | 0 restart (write 1, reads 0), 1 code override enable, 2 band override enable | 0 | |
| 1 | override | 2:0 code, 7:4 band | code 4, band 8 | the values used while their override is enabled |
| 2 | icp_scale | 1:0 | 1 | Icp = (3 + icp_scale) x 100 uA |
| 3 | status | 0 lock, 1 lol, 2 los, 3 trim_fail, 7:4 state | | read only |
| 4 | result | 2:0 trimmed code, 7:4 band found | | read only |
| 5, 6 | count | the last window's count, low byte and bits 9:8 | | read only |
| 7 | events | 0 lol, 1 los, since cleared | 0 | write 1 to clear |
| 8 to 15 | code table | 2:0 the ILFD code for band 2a, 6:4 for band 2a + 1, a = address - 8 | code = band / 2, rounded down | the code that the band search sets while it counts through the ILFD |

The state field reads 0 wait, 1 and 2 trim (settle, count), 3 and 4 band search (settle, count), 5
closure, 6 release, 7 acquire, 8 locked, 9 failed.

## Logic

`rtl/ctrl.sv` holds the sequencer (`seq`), the register block (`regs`), the feedback counter
(`fb_count`) and the loss-of-reference detector (`los_detect`). It has two clocks.

| Clock | Source | Frequency | Runs |
|---|---|---|---|
| clk_logic | the reference /4 (div4 on refb) | 37.5 MHz | the sequencer, the registers, the counter's read side |
| fb4_q0 | the feedback /4 (div4 on fb) | 37.5 MHz in lock | the feedback counts and the loss-of-reference detector |

Each crossing between them has its own small module. The feedback counts cross into clk_logic as
Gray codes through `sync2`. A 2-bit Gray count of clk_logic (`activity`) crosses into fb4_q0 for
`los_detect`. The window comparators' outputs and `los` pass `sync2` into clk_logic. Each domain has
its own `reset_sync`. The sequencer's assertions on sequencing and code ranges stand beside its code
and run in every logic and model simulation.

The logic's bench (`benches/logic/logic.py`, the models around the real logic) runs 22 scenarios
over ILFD trim, band search, loss of reference and relock, with no failed check or assertion. The
reset test (`tb/reset_test.sv`) passes 304 checks with no unknown output.

### The logic after place and route

`flow/run.sh` (`make flow`) takes `ctrl` through OpenROAD-flow-scripts on sky130hd, reading the
SystemVerilog with Yosys's `read_slang`. The constraints (`flow/constraint.sdc`) time clk_logic at
26.0 ns, the period at the reference's top of 153.3 MHz, and fb4 at 22.4 ns, its period with the
ILFD free-running at its top code. Both carry 5% early and late derates. The ports' budgets count
from the clock tree's mean arrival. The crossings between the two clocks are bounded at 4 ns, not
cut. The flow times its slow library corner (ss, 100 C, 1.60 V) and its fast one (ff, -40 C,
1.95 V). The kit has no view at 1.71 V or 125 C, so these lie outside the IP's conditions on either
side. The flow's own `make lvs` fails as installed and is not run. The figures below come from bench
flow in the release run on 9e7d5f3 (`signoff run signoff/hagli.toml --release`), and the flow's
reports in that run.

| Figure | Value | Source |
|---|---|---|
| Worst setup or recovery slack, slow corner | 0.800 ns (row `flow_setup`, at least 0) | the routed layout's parasitics |
| Worst hold or removal slack, fast corner | 0.090 ns (row `flow_hold`, at least 0), a removal check at the power-on reset's synchroniser | the routed layout's parasitics |
| Violations left by the detailed router | 0 (row `flow_drc`, at most 0) | the router's report |
| Standard cells | 2157 with 511 tap cells, fill left out: 275 flip-flops, 1119 gates, 111 inverters, 41 clock buffers and 100 port or repair buffers | the flow's final report |
| Cell area | 17398 um2, 46% of the core's 37844 um2 (die 39434 um2) | the flow's final report |
| Power, slow corner | 1.77 mW, 0.37 mW of it in the clock tree | the flow's estimate |
| Power, fast corner | 2.55 mW, 0.53 mW of it in the clock tree | the flow's estimate |

The power is the flow's estimate with OpenSTA's default switching activity, since the flow is
given no activity file, and it is stated apart from the macro's power. In lock the sequencer's
state stands still while its counters run, so this estimate is likely above the logic's power in
lock. No simulated workload was run to measure it.
`docs/plots/logic_layout.png` shows the routed layout (metal 1 to 4).

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| vdd | 1.71 V | 1.8 V | 1.89 V |
| temperature | -40 C | 27 C | 125 C |
| reference | 146.7 MHz | 150 MHz | 153.3 MHz |
| coil Q (off-block) | 10 (ss_hot) | 11 (tt) | 12 (ff_cold) |

| Corner | Devices | vdd | Temperature | Resistors, capacitors | Coil Q |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 11 |
| ss_hot | ss | 1.71 V | 125 C | high | 10 |
| ff_cold | ff | 1.89 V | -40 C | low | 12 |

Bench `pump` also runs each corner at -40 and 125 C with 20 mismatch samples.

The coils are the integrator's, off-block, as their models in `coils/` give them.

| Coil | Between | Inductance | Shunt to substrate | Coupling |
|---|---|---|---|---|
| coil_vco | the VCO's tp and tn, centre tap to vdd | 1.2 nH, Q at 4.5 GHz | 25 fF a side | halves coupled, k = 0.6 |
| coil_ilfd | the ILFD's tp and tn, centre tap to vdd | 16 nH, Q at 1.5 GHz | 80 fF a side | halves coupled, k = 0.6 (5 nH each) |
| coil_tx | the ILFD's tx_a and tx_b | 1.4 nH, Q at 3 GHz | 20 fF a side | |

The coupling is a requirement on the coils, as a centre-tapped octagon couples its halves. It leaves
the ILFD tank's common mode a quarter of the inductance that uncoupled halves would, so that its
resonance lies at twice their frequency, well above 2f0. With uncoupled halves it sat at 3.48 GHz on
the schematic and at 2.98 GHz with the drawn wiring, where the locked range left the trim state
(*Attempts: the drawn ILFD's trim reach*). The ILFD has been run at k = 0.6 only.

`docs/crossings.md` adds each block's shortest bench at four crossings of the corners (ss at -40 C,
ff at 1.71 V and 125 C, ff with high R and C, ss with low R and C), outside CI (`make crossings`).
Its runs are on 9dd2ce0 (vco and ilfd, the ILFD's extracted layout), 6da0718 (cml_buf) and d60a25f
(the other blocks, schematic).

| Crossing | ILFD locked range at its trimmed code (GHz) | Trim pairs failed | CML swing at 4.6 GHz (V) |
|---|---|---|---|
| ss_cold | 4.349 to 4.682 | 3 of 6 | 0.534 |
| ff_hot_1v71 | 4.444 to 4.607 | 6 of 8 | 0.618 |
| ff_rc_high | 4.372 to 4.697 | 4 of 6 | 0.469 |
| ss_rc_low | 4.411 to 4.587 | 6 of 6 | 0.673 |

The ILFD misses 4.40 GHz at ff_hot_1v71 and ss_rc_low and 4.60 GHz at ss_rc_low. It also misses
4.40 GHz at ff, 1.89 V and 125 C with low R and C, a crossing of supply and temperature that these
runs leave out: there, at the code that it trims to at 150 MHz, it does not lock at 4.40 GHz. At
ss, 1.71 V and -40 C with high R and C, adjacent VCO bands overlap by less than one band, so
vco_overlap is missed at ss_cold, the least overlap between bands 10 and 11; the crossings' short
VCO bench runs only bands 0 and 15 and does not show it. The ILFD meets its trim reach at all four.
The CML swing stays below its 0.7 V design target at all four. Device voltages in
vco and cml_buf peak at 1.901 V. div2, div4, div5 and align exceed 1.98 V at the crossings as at the
corners, and pfd at ff_rc_high (2.029 V).

## Start-up sequence

1. Power-up. `rst_n` is released and the sequencer waits 75 clk_logic cycles (2.0 us) while the bias
   and the oscillators settle.
2. ILFD trim, with injection off. The VCO is off, the CML buffer biased and `trim` on. A 3-step
   successive approximation on `code` counts the ILFD's output over windows of 64 clk_logic cycles
   (256 reference cycles), each after 8 cycles to settle. The untested neighbour follows where there
   is one. The code whose count lies nearest 256 wins, that is 10 x fref. No oscillation, or an end
   code more than half a step from the target, sets `trim_fail` and the trim is retried once.
3. Band search, with `hold` = 1 and the VCO on. A 4-step successive approximation on `band` and its
   neighbour count in the same windows, the ILFD code following the band through the code table. The
   trimmed code then returns.
4. Closure. `fbdiv_rst_n` falls for 2 cycles, and `align` holds the feedback dividers and the
   detector. The detector's own reset, `rst_n` of block pfd, follows align's output with div2, div5
   and the feedback /4. `align` releases them on an ILFD edge retimed after a reference edge, and
   `hold` falls one clk_logic period after the request, about 20 ns after the release. The pump's
   legs then carry their current within 5 ns, since its bias stays up through hold.
5. Lock. After 8 cycles to settle, two windows of 32 cycles in a row within +-1 count of 128 with
   vctrl inside its window set `lock`. Loss of lock, a count beyond +-3 or vctrl outside the window
   for a whole window, restarts at step 2. So do 16 windows without lock.

Loss of reference is its own path. The Gray count of clk_logic, synchronised into the feedback /4's
domain, stands still for 4 fb4 cycles behind the two-flop synchroniser, and `los` rises within 8 fb4
cycles of the reference's last edge. The logic bench measures 5.6 to 6.8 fb4 cycles. `los` raises
`hold` and holds the sequencer in reset, and the ILFD free-runs on its trimmed code. `los` clears
after 1024 fb4 cycles of activity (27.3 us), and the sequence restarts at step 2.

While the feedback dividers are held for the closure, fb4 stands still with them. `align` then
counts ILFD cycles from the reference's last edge and frees the dividers after 16, so that fb4 runs
and sets `los`. Bench `align` gives 17.7, 18.1 and 17.4 ILFD cycles from the last edge to the
release at tt, ss_hot and ff_cold (schematic), the reference stopped low or high. The dividers run
while `los` is set, so that it clears. The reference's return holds them again until `align`
releases them on its retimed edge. The logic bench's scenario `los_close` loses the reference as the
hold begins, half-way through it and as the request rises (model around the real logic). Each time
`los` follows 261 ILFD cycles after the last edge and clears 27.4 us after the return, and the
sequence restarts at step 2 and locks.

### Timing

| Step | clk_logic cycles | Time at 150 MHz | Model at tt, from power-up |
|---|---|---|---|
| wait | 75 | 2.0 us | 0 to 2.04 us |
| each trim or search trial | 8 settle + 64 count | 1.92 us | |
| ILFD trim | 3 or 4 trials | 5.76 or 7.68 us | codes 4, 6, 5, trimmed 4, 2.04 to 7.80 us |
| band search | 4 or 5 trials | 7.68 or 9.60 us | bands 8, 4, 6, 7, found 8, 7.80 to 15.48 us |
| closure | 2 held, then the release | about 0.08 us | align releases at 15.54 us |
| lock | 8 settle + 2 x 32 | 1.92 us | `lock` at 17.48 us |

The model's times are from its power-up case at tt, rerun with the parameters that bench `model`
fitted in the clean-clone CI run on 78e3c99. It locks at 17.48 us as in that run, and the trim and
search take the same number of trials at ss_hot and ff_cold (codes 6 and 2, bands 13 and 2). A 146.7
MHz reference stretches every cycle by 2.2%, for 17.87 us. At ff_cold with that reference the trim
and search take two more trials, for 21.80 us. Plot: `docs/plots/lock_power_up_tt.png`.

## Specification

Each row of `signoff/hagli.limits.toml` at each corner, from the clean-clone CI run on 32a6f54 but
where a row's source names another run; a figure in parentheses is from a run outside CI or outside
the row's corners. The bench in parentheses printed the figure. The specification's eight binding rows are the VCO's bands
(vco_low, vco_high, vco_overlap), the ILFD's lock (ilfd_lock_low, ilfd_lock_high), jitter, ref_spur,
static_phase_error, bandwidth with phase_margin, lock_time and power.

| Row | Limit | Source (bench) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency of band 0 at vctrl 0.35 V (GHz) | <= 4.40 | schematic (vco) | 4.121 | 3.884 | 4.374 | met |
| vco_high, highest frequency of band 15 at vctrl 1.35 V (GHz) | >= 4.60 | schematic (vco) | 4.940 | 4.702 | 5.185 | met |
| vco_overlap, least overlap of adjacent bands that reach 4.40 to 4.60 GHz (bands) | >= 1 | schematic (vco) | 1.48 | 1.51 | 1.55 | met |
| ilfd_lock_low, lowest input locked at the trimmed code (GHz) | <= 4.40 | extracted layout (ilfd) | 4.3446 | 4.3652 | 4.3687 | met |
| ilfd_lock_high, highest input locked at the trimmed code (GHz) | >= 4.60 | extracted layout (ilfd) | 4.6482 | 4.6205 | 4.6946 | met |
| ilfd_trim_pairs, lock tests failed across the closure's swing | 0 | extracted layout (ilfd) | 4 of 6 | 4 of 6 | 1 of 8 | missed |
| jitter, integrated 10 kHz to 40 MHz (ps rms) | <= 1.5 | model (model) | 0.48 | 0.69 | 0.38 | met |
| ref_spur, worst of vctrl 0.35, 0.85, 1.35 V at -40 / 125 C (dBc) | <= -42 | schematic (pump) | -55.9 / -54.8 | -51.9 / -50.6 | -59.3 / -57.3 | met |
| static_phase_error, worst of 20 mismatch samples and three vctrl at -40 / 125 C (ps) | <= 60 | schematic (pump) | 24.2 / 23.2 | 31.4 / 29.8 | 22.7 / 20.8 | met |
| bandwidth, the open loop's unity-gain frequency, the one furthest from 3 MHz of 4.40, 4.50, 4.60 GHz (MHz) | 2 to 4 | model (model) | 2.53 | 3.30 | 2.31 | met |
| phase_margin, worst of the three (deg) | >= 55 | model (model) | 63.4 | 59.5 | 63.2 | met |
| lock_time, from power-up, trim and band search included (us) | <= 30 | model (model) | 17.48 | 17.48 | 17.48 | met |
| power, supply power while locked, drivers and spine load included (mW) | <= 36 at tt | schematic with the extracted ILFD (loop) | 27.26 | (26.12) | (29.44) | met |
| lock_typical, lock_corners, frequency error over the last 1 us of the settling run (ppm) | <= 100 | schematic and behavioural (loop) | 7.06 | 6.13 | 1.75 | met |
| lock_settled, phase error peak to peak 1.0 to 2.0 us after the release (ps) | <= 15 | schematic and behavioural (loop) | 8.40 | 7.11 | 2.26 | met |
| lock_count, largest difference from 30 of the VCO periods in a feedback period | 0 | schematic with the extracted ILFD (loop) | 0 | 0 | 0 | met |
| lock_correction, vctrl's response within 30% of the model's | 1 | schematic with the extracted ILFD, and model (loop) | 1 | 1 | 1 | met |
| model_phase_step, largest error against the transistor loop (%) | <= 20 | model against schematic with the extracted ILFD (loop; ss_hot and ff_cold outside CI, 0.8 us steps on e5bd031) | 15.9 | (21.9) | (57.1) | met at tt; missed at ss_hot and ff_cold |
| model_freq_step, largest error against the transistor loop (%) | <= 20 | model against schematic with the extracted ILFD (loop, outside CI, 0.8 us steps on e5bd031) | (18.2) | (21.4) | (8.5) | missed at ss_hot |
| closure_swing, largest VCO cycle's deviation from 30 fref after the release, worst of three references (%) | <= 2.22 | model (model) | 0.80 | 1.27 | 0.77 | met |
| logic_failures, failed checks and assertions | 0 | model around the real logic (logic) | 0 | | | met |
| logic_scenarios, scenarios run to their end | >= 4 | model around the real logic (logic) | 22 | | | met |
| flow_setup, worst setup slack at the slow library corner (ns) | >= 0 | the flow's routed layout (flow) | 0.800 | | | met |
| flow_hold, worst hold slack at the fast library corner (ns) | >= 0 | the flow's routed layout (flow) | 0.090 | | | met |
| flow_drc, violations left by the router | 0 | the flow's routed layout (flow) | 0 | | | met |
| device_v_BENCH, device_vs_BENCH, junction_v_BENCH | <= 1.98 V, 5 V | each bench | | | | see Device voltages |

The logic rows run once, since no process corner bears on RTL. Power is judged at tt only, and the
figures in parentheses are the same run's at the other corners.

Each source in detail follows.

- Bench `vco` runs the VCO, the CML buffer and the bias on their schematic. The buffer ends on the
  ILFD's injection pair as the ILFD sizes and biases it, which moves the VCO by under 0.012% from
  the whole extracted ILFD as load (*Attempts: the vco bench's load behind the CML buffer*).
- Bench `ilfd` drives the extracted ILFD through the CML buffer, itself driven through the VCO's
  tank at the swing and tank resistance that the schematic VCO gives in the same run. Its lock test
  is 200 output periods.
- Bench `pump` runs the detector, the pump and the filter on their schematic, with the Kvco of the
  band that holds 4.5 GHz at the corner from the schematic VCO.
- Bench `model` fits every block's model from its own runs of the schematic blocks and the extracted
  ILFD at the corner, then runs the budget and the model around the real logic.
- Bench `loop` runs the macro `hagli` with every block in transistors and the ILFD extracted, and a
  settling run whose oscillator and dividers are behavioural (How the loop rows are measured).

### Stretch rows

| Row | Limit | Source | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| jitter_stretch (ps rms) | <= 1.2 | model | 0.49 | 0.71 | 0.38 | met |
| ref_spur_stretch, -40 / 125 C (dBc) | <= -45 | schematic | -55.9 / -54.8 | -51.9 / -50.6 | -59.3 / -57.3 | met |

### The project's own rows

| Row | Limit | Source (bench) | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| drift_window, vctrl's least margin to its window after a -40 to 125 C swing in lock (V) | >= 0 | schematic (drift) | 0.337 | 0.217 | 0.125 | met |
| ilfd_trim_reach, trims that fail with the reference at 146.7 and 153.3 MHz | 0 | extracted layout (ilfd) | 0 | 0 | 0 | met |
| band_search, the search ends on the band nearest 30 fref | 1 | model (model) | 1 | 1 | 1 | met |
| p1_band, the same after the VCO stood on the band furthest from it | 1 | model (model) | | 1 | 1 | met |
| lock_time_ref_low, lock from power-up at 146.7 MHz (us) | <= 30 | model (model) | 17.87 | 17.87 | 21.80 | met |
| lock_time_ref_high, lock from power-up at 153.3 MHz (us) | <= 30 | model (model) | 17.10 | 17.10 | 17.10 | met |
| ilfd_code_reach, the bank's margin beyond 10 x 146.7 and 10 x 153.3 MHz (%) | >= 0 | extracted layout (ilfd_alone) | 4.96 | 0.79 | 0.95 | met |
| pump_release, time after hold falls until the pump's source and sink stay within 10% of their DC currents (ns) | <= 30 | schematic (cp) | 3.8 | 4.8 | 1.8 | met |
| release_window, vctrl's least margin inside the window comparators' trips from hold's fall to the first lock window's end (V) | >= 0 | schematic and behavioural (loop) | 0.1698 | 0.0967 | 0.1057 | met |

`p1_band` runs at the two extreme corners, where the answer lies furthest from the search's first
trial. `pump_release` and `release_window` follow the pump's release from hold (issue 31's fault and
mend, *Hagli design failures*, cp (the release from hold)). Bench loop's release run at ss_hot and
ff_cold has not yet ended inside a CI run: in the clean-clone run on 92464f1 signoff stopped the bench
at its 90 minutes, after the release run at ff_cold had held vctrl at 0.468 to 0.896 V through the
first lock window (its standard error; the figures are printed only at the bench's end). `ilfd_code_reach` is the one row of `signoff/ilfd.toml`, the ILFD alone with its coil
off-block. It passed in the clean-clone CI run on 78e3c99 (SIGNOFF PASS for that configuration), and
its figures are from `signoff sim signoff/ilfd.toml ilfd_alone` on 23bbb4c.

### Device voltages

The largest abs(V_GS), abs(V_GD) or abs(V_DS) of any MOSFET over each bench's runs (at most 1.98 V)
and the largest junction reverse bias (at most 5.0 V). The sources are schematic, with the ILFD's
extracted layout in benches ilfd and cml_buf.

| Bench | tt (V) | ss_hot (V) | ff_cold (V) | Junction, worst (V) | Status |
|---|---|---|---|---|---|
| bias | 1.864 | 1.766 | 1.963 | 1.959 | met |
| pfd | 1.944 | 1.837 | 2.038 | 2.038 | missed at ff_cold |
| cp | 1.800 | 1.710 | 1.890 | 1.890 | met |
| pump | 1.939 | 1.838 | 2.042 | 2.658 | missed at ff_cold |
| lpf | 1.819 | 1.732 | 1.925 | 2.564 | met |
| vco | 1.825 | 1.742 | 1.963 | 2.658 | met |
| cml_buf | 1.876 | 1.812 | 1.972 | 2.492 | met |
| ilfd | 1.890 | 1.824 | 1.972 | 2.554 | met |
| ilfd_buf | 1.869 | 1.772 | 1.958 | 1.958 | met |
| div2 | 2.166 | 2.038 | 2.306 | 2.212 | missed |
| div5 | 2.137 | 2.026 | 2.209 | 2.237 | missed |
| div4 | 2.027 | 1.906 | 2.192 | 2.135 | missed at tt and ff_cold |
| align | 2.142 | 2.079 | 2.280 | 2.294 | missed |
| drv | 1.894 | 1.809 | 1.975 | 1.975 | met |
| drift | 1.831 | 1.740 | 1.932 | 2.706 | met |

Every junction is within its 5.0 V. The excess in div2, div4, div5, align and pfd is clock
feedthrough at dynamic and flip-flop nodes. Bench pump holds the detector. The sustained rows
(`device_vs_*`, a value held for 50 ps or more) are not built.

## What is not met

The release run (`signoff run signoff/hagli.toml --release` on 9e7d5f3, clean clone) refused these
rows and no others: SIGNOFF FAIL, with all four planted faults caught and every row's figure as in
the clean-clone CI run on 78e3c99. None is marked out of reach in the specification.

| Row | Limit | Figure | Where it stands | Record |
|---|---|---|---|---|
| model_phase_step | <= 20% | 15.9% at tt (0.6 us, CI on 32a6f54); 21.9 / 57.1% at ss_hot / ff_cold (0.8 us, e5bd031, outside CI since) | the phase error's peak at ss_hot. At ff_cold vctrl's settling, the transistors' extrapolated to 1221 ns against the model's 523 ns | *Attempts: the model against the whole transistor loop*, seven attempts |
| model_freq_step | <= 20% | 18.2 / 21.4 / 8.5% (0.8 us, e5bd031, outside CI since) | vctrl's undershoot at ss_hot | the same |
| ilfd_trim_pairs | 0 | 4 of 6 / 4 of 6 / 1 of 8 | every failing pair faces the next code, 3.35 to 3.87% from three times its code's trim-state frequency | *Attempts: the ILFD's locking range*, no mend yet |
| device_v_pfd | <= 1.98 V | 2.038 V at ff_cold | qbref's kick when ref rises. A further 9 fF at qbref gave 2.019 V (signoff sim on 577444c) | *Attempts: peak device voltages* |
| device_v_pump | <= 1.98 V | 2.042 V at ff_cold | the detector that the bench holds | the same |
| device_v_div2 | <= 1.98 V | 2.166 / 2.038 / 2.306 V | M2p's drain to source in steady division | the same, no mend yet |
| device_v_div4 | <= 1.98 V | 2.027 V at tt, 2.192 V at ff_cold | held flip-flop nodes kicked through the transmission gates | the same, no mend yet |
| device_v_div5 | <= 1.98 V | 2.137 / 2.026 / 2.209 V | the reset NAND's stack node. The rst_n device moved gave 2.021 V at tt (on 577444c) | the same |
| device_v_align | <= 1.98 V | 2.142 / 2.079 / 2.280 V | div2's devices in the bench's chain. Align's own reach 2.172 V at ff_cold | the same |

Figures are tt / ss_hot / ff_cold. The rows' full statements stand in `signoff/pending`.

| Not built | What stands in its place |
|---|---|
| device_vs_* | no bench prints the sustained device voltage yet |
| the whole transistor loop in CI | lock_typical and lock_corners are judged on the specification's two runs. One whole transistor run at tt, outside CI on the netlists of 324adfc, gave 77.2 ppm over its last 1 us |

## Block figures

Each block's own bench in the clean-clone CI run on 78e3c99 (schematic, with the extracted ILFD in
bench ilfd).

| Block | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias | ib_vco, ib_cml, ib_ilfd (uA) | 100.2 | 104.3 | 100.6 |
| bias | ib_cp, ib_buf (uA) | 20.0, 20.0 | 16.8, 20.8 | 23.9, 20.2 |
| bias | en to ib_vco at 90% (ns) | 243 | 313 | 183 |
| pfd | reset pulse (ps) | 308 | 425 | 235 |
| cp | Icp up / down at vctrl 0.85 V (uA) | 391.6 / 392.0 | 329.5 / 330.3 | 468.0 / 468.0 |
| cp | up/down mismatch, worst over 0.35 to 1.35 V (%) | 0.18 | 0.36 | 0.22 |
| cp | hold voltage (V) | 0.854 | 0.812 | 0.896 |
| cp | window trips vlo / vhi (V) | 0.3375 / 1.3625 | 0.3375 / 1.2875 | 0.3625 / 1.4375 |
| lpf | R (kohm), C1 (pF), C2 (pF) | 11.25, 36.8, 0.30 | 13.47, 41.1, 0.34 | 9.40, 32.6, 0.26 |
| lpf | vctrl node (pF) | 0.66 | 0.65 | 0.67 |
| lpf | zero, pole (MHz) | 0.38, 15.2 | 0.29, 12.3 | 0.52, 18.6 |
| vco | supply current (mA) | 4.02 | 4.24 | 4.02 |
| vco | differential peak swing at 4.5 GHz (V) | 0.979 | 0.938 | 1.078 |
| vco | Kvco of the band that holds 4.5 GHz (MHz/V) | 121.5 (band 8) | 151.2 (band 13) | 106.0 (band 2) |
| cml_buf | differential swing at the injection gates, 4.5 / 4.6 GHz (V) | 0.580 / 0.593 | 0.681 / 0.676 | 0.521 / 0.525 |
| cml_buf | supply current (mA) | 5.79 | 5.84 | 5.82 |
| ilfd | supply current (mA) | 3.29 | 3.37 | 3.37 |
| ilfd | trimmed code, trim-state frequency (MHz) | 4, 1497.73 | 6, 1502.55 | 2, 1502.83 |
| ilfd_buf | duty cycle (%) | 49.7 | 51.1 | 49.0 |
| div2 | highest input that it divides (GHz) | 6.77 | 5.29 | 8.16 |
| div5 | highest input that it divides (GHz) | 2.91 | 2.19 | 3.88 |
| align | first feedback edge less the nearest reference edge, worst (ns) | 0.335 | 0.334 | 0.335 |
| drv | rise / fall into the spine (ps) | 114 / 80 | 132 / 102 | 98 / 61 |

## How the loop rows are measured

Bench `loop` runs the specification's two runs at every corner, both on the macro `hagli`, because
the whole transistor loop takes about an hour a corner.

The settling run lasts 2.05 us from the closure's worst phase error of 0.5 ns. It keeps bias, pfd,
cp, lpf and align in transistors. The oscillator (VCO, CML buffer, ILFD, ilfd_buf) and the dividers
are behavioural in the phase domain. The phase is integrated from vctrl through the band's tuning
curve fitted at the corner, and the dividers' edges come at the divided phase with div2's and div5's
clock-to-q measured on transistors there. The curve is the whole deck's VCO frequency at the phase
step's start, its slope between the two steps' starts at tt (121.8 MHz/V) and the band's slope from
bench vco's curve at ss_hot and ff_cold (140.9 and 106.5 MHz/V; the clean-clone CI run on
32a6f54, as the capacitances and the lag that follow), with the band's curvature from bench vco. The oscillator loads vctrl with the
varactors' own capacitance measured at the corner (0.388, 0.410 and 0.372 pF). Its ILFD follows a
third of the injected phase through the lag fitted to the extracted ILFD's locked range there (3.14
ns at tt). A free-running check holds the behavioural oscillator within 0.02% of the curve that it
was given (0.0002% at tt), a check of its code and not of the curve.

The whole-transistor runs start from the trimmed code, the band found and the vctrl at which the
deck's own VCO runs within 0.05% of 4.5 GHz (425 ppm fast at tt). The reference and its complement
come through 50 ohm with 100 ps edges, and `align` releases the dividers from a request. The phase
step places the first feedback edge 0.5 ns from the reference (late at tt, early at ss_hot and
ff_cold). The frequency step starts vctrl 50 mV above the lock point with no phase error. Each lasts
0.6 us. The phase step gives `lock_count`, `lock_correction` and the power row. In CI the phase step
runs at tt only and the frequency step not at all. At ss_hot and ff_cold CI runs the phase step's
deck for the specification's ten reference cycles alone (12 reference periods from the first
compared edge), which give `lock_count` and `lock_correction`. So `model_phase_step` prints no
figure at ss_hot and ff_cold in CI, and `model_freq_step` none at any corner, for CI's time
(`docs/attempts/ci_time.md`); `make steps CORNER=X` runs both steps and the comparison at a corner.
The two rows' figures outside CI's are from the clean-clone CI runs on e5bd031 and a0941fc, the last
to run them there, with 0.8 us steps.

The correction runs the model from the deck's measured start. It holds the phase error's shrink over
ten cycles and the change of vctrl's mean across the release each within 30% of the model's, with
vctrl moving the way that shrinks the error (the clean-clone CI run on 32a6f54):

| Correction | tt | ss_hot | ff_cold |
|---|---|---|---|
| shrink over ten cycles, transistors against the model | 0.92 | 0.91 | 0.94 |
| vctrl's first step, transistors against the model | 0.85 | 0.80 | 0.79 |

`lock_ppm` is printed only when the correction holds, the transistor runs (the phase step at tt,
the ten cycles at the other corners) count 30 VCO periods in every feedback period with the ILFD
dividing by three, and the ILFD locks by the 200-period test at the
settling run's lowest and highest VCO frequency. The model is fitted in the same bench and run from
the same starts. `model_phase_step` and `model_freq_step` compare the peak, peak time and settling
time of vctrl and of the phase error. Settling is taken to 2% of the step's size. Each final value
is that of an exponential fitted to the record's last half, and a settling time past the record's
end is extrapolated from that fit and labelled so in the log.

The VCO's gain with vctrl driven through the real filter differs from a source-driven one, since the
varactors put 2f0 on vctrl, which a source shorts. Bench `model` measures both at 4.50 GHz.

| VCO gain (MHz/V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl through the filter | 122.1 | 147.4 | 107.9 |
| vctrl from a source | 120.8 | 149.6 | 106.3 |
| the varactors' fast share, their memory (ns) | 0.943, 96 | 0.947, 109 | 0.937, 76 |

The filter (R 11.25 kohm, C1 36.8 pF, C2 0.30 pF at tt) was retuned when the gain in the loop read
0.91 to 0.93 of the source-driven one in earlier runs (docs/failures.md, "lpf (retuned for the
loop's gain)"). In this run the two agree within 1.5%.

## The closure's swing

Bench `model` records every rising VCO edge from align's release to the end of its three runs from
power-up, with the reference at 146.7, 150 and 153.3 MHz. Row `closure_swing` is the largest
deviation of one VCO cycle's frequency from 30 times the reference in those runs. The margin is the
distance from the highest and lowest cycle to the model ILFD's range at the code that the run's trim
picked, as a share of 30 times the reference (model, an estimate).

| Corner | Reference (MHz) | ILFD code | Swing up, down (%) | Largest, after the release (ns) | Margin to the ILFD's range (%) |
|---|---|---|---|---|---|
| tt | 146.7 / 150 / 153.3 | 3 / 4 / 5 | +0.25, -0.58 / +0.81, -0.12 / +0.27, -0.12 | 1 / 37 / 1 | 2.69 / 2.47 / 3.01 |
| ss_hot | 146.7 / 150 / 153.3 | 5 / 6 / 7 | +0.22, -0.07 / +1.04, -0.14 / +1.27, -0.58 | 27 / 38 / 50 | 2.21 / 1.63 / 1.81 |
| ff_cold | 146.7 / 150 / 153.3 | 1 / 2 / 3 | +0.78, -0.34 / +0.60, -0.13 / +0.47, -0.12 | 25 / 37 / 43 | 2.10 / 2.81 / 3.04 |

At the release the VCO runs at its band's frequency at the hold voltage, within the band search's
resolution of 30 times the reference. About 20 ns later `hold` falls. The first detector pulses lift
vctrl by up to 0.57 V, so that the VCO overshoots in the next 20 to 30 ns. Each pump pulse steps the
voltage on C2 and shows as a saw on the cycle's frequency. The swing falls within 0.1% in 80 to 550
ns, and the model's ILFD stays locked in every run. The model gives every code the range that bench
`model` measures at the trimmed code, in per cent. Bench `ilfd` tests the codes that the trim picks
on the extracted layout across the row's 2.22% (row `ilfd_trim_pairs`, missed at every corner),
which lies above the largest swing measured here, 1.27%. Those pairs were not tested across the
measured swing. Plot: `docs/plots/closure_swing_ss_hot.png`.

## Jitter by source

Each source's integrated jitter, 10 kHz to 40 MHz at the 750 MHz output, from bench `model` (model
estimate). The pump's term takes its noise from `.noise` of the pump with the detector's reset as
its duty. The VCO's takes the impulse sensitivity of the VCO deck. The reference floor of -150
dBc/Hz is assumed.

| Source (ps rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump | 0.465 | 0.688 | 0.358 |
| VCO | 0.054 | 0.064 | 0.049 |
| reference floor (assumed) | 0.113 | 0.124 | 0.109 |
| dividers and driver | 0.042 | 0.064 | 0.030 |
| filter resistor | 0.046 | 0.065 | 0.035 |
| total | 0.486 | 0.708 | 0.380 |
| the detector's reset (ps) | 308 | 425 | 235 |

The pump sets the jitter through its bias noise, the 20 uA reference copied twenty times into its
sinks and sources (*Attempts: the jitter*). The VCO's impulse sensitivity is in doubt by a factor of
three, since the VCO's frequency still drifts in its run, and its term is small either way.

The total rose from 0.40 / 0.58 / 0.32 ps on 9360f8c to its figures here. The pump's term carries
the whole rise. Its current noise reaches vctrl for the reset's duty, and the reset grew from 225 /
297 / 178 ps with the junction work on the detector and pump (65cc202, 3d30c94) and the reset device
moved to vdd with 9 fF at the dynamic nodes (577444c). A run on ea615bd, after the junction work and
before 577444c, gave 0.465 / 0.669 / 0.369 ps and a reset of 286 / 382 / 223 ps, so the junction
work made 70 to 82% of the rise and 577444c the rest. These runs are `signoff sim signoff/hagli.toml
model --corner C` on each commit in a scratch worktree.

## Plots

| Plot | What it shows | Source | Drawn by, from |
|---|---|---|---|
| `docs/plots/vco_tuning.png` | the VCO's frequency against vctrl for each band that bench vco runs, at tt, ss_hot and ff_cold, with the window and the loop's span | schematic | `plots/vco_tuning.py`, bench vco of the clean-clone CI run on 78e3c99 |
| `docs/plots/lock_power_up_tt.png` | the codes, the VCO's and three times the ILFD's frequency and vctrl from power-up to lock at tt | model | `plots/lock_power_up.py`, the model's power-up case rerun on cc2995d (model and logic as on 78e3c99) with the parameters fitted in the clean-clone CI run on 78e3c99 |
| `docs/plots/lock_tt.png` | vctrl and the phase error at the detector at tt, the settling run and the phase step | schematic and behavioural, schematic with the extracted ILFD | `plots/lock_tt.py`, bench loop of the clean-clone CI run on 78e3c99 |
| `docs/plots/model_vs_transistor_tt.png` | the model against the whole transistor loop, the phase step and the frequency step at tt | model, schematic with the extracted ILFD | `plots/model_vs_transistor_tt.py`, bench loop of the clean-clone CI run on 78e3c99 |
| `docs/plots/phase_noise_tt.png` | the output's phase noise by source at tt | model | `plots/phase_noise_tt.py`, bench model of the clean-clone CI run on 78e3c99 |
| `docs/plots/closure_swing_ss_hot.png` | each VCO cycle's frequency after align's release at ss_hot in the three runs from power-up, with the model ILFD's range at each run's code | model | `plots/closure_swing.py`, bench model of the clean-clone CI run on 78e3c99 |
| `docs/plots/ilfd_range.png` | the ILFD's locked range at its trimmed code at three corners against the locking-range relation | extracted layout | `plots/ilfd_range.py`, bench ilfd of the clean-clone CI run on 78e3c99 |
| `docs/plots/ilfd_layout.png` | the drawn ILFD with a scale | layout | `plots/ilfd_layout.py`, `make layout` on cc2995d (layout as on 78e3c99) |
| `docs/plots/lock_whole_tt.png` | the whole transistor loop at tt for 1.343 us from the closure's +0.5 ns error, with the ILFD's schematic and the filter before its retune | schematic | `plots/lock_whole_tt.py`, a scratch run outside CI on the netlists of 324adfc, not rerun |

`make lock` redraws `lock_tt.png` and `model_vs_transistor_tt.png` from a new run at tt. `make
plots` also redraws the power-up, phase noise and tuning plots, the last from the folders of the
last `make signoff`. `make ilfd-range-plot` and `make layout-plot` redraw the ILFD's.

## The divider against the published one

The ILFD follows the W-band divide-by-three divider with second-harmonic enhancement (IEEE
Transactions on Microwave Theory and Techniques, June 2012). An NMOS cross-coupled core's tail node
carries twice the output frequency. An injection pair's gates take the input at three times the
output frequency, and its common source sees that second harmonic, so that the mixing of 3f0 at the
gates with 2f0 at the source gives the f0 injection current. What changed, and why:

- **Frequency scale.** The published divider takes its input at W band. Hagli's takes 4.5 GHz in a
  130 nm kit. The tank is a 16 nH off-block coil, the largest wL that the bank and devices leave
  room for at 1.5 GHz, since the locking range grows with wL at a given injection current. Its two
  halves are coupled (k = 0.6), as a centre-tapped octagon's are, which keeps the tank's common mode
  far above 2f0.
- **Coil Q.** The coil is an off-block pi model whose Q is 10 to 12 over the corners. A 3 kohm de-Q
  resistor across the tank (res_high_po) loads it to about 7. With the core's tail at 1.6 mA it
  widens the range that the divider acquires from a fixed input, where neither alone did.
  Fixed-input runs of the schematic at tt, code 2, gave +-2.61% before, +-2.60% with 1.6 mA alone
  and +-3.13% with both (*Attempts: the ILFD's locking range*, ninth attempt).
- **Series-tuned coupling of the second harmonic.** The published divider resonates the common
  source at 2f0. Here the core's tail reaches the injection pair's common source through 1.8 pF in
  series with an off-block 1.4 nH coil (`coils/coil_tx.spice`, pins tx_a and tx_b), resonant near
  2f0. The path's reactance is small beside the injection pair's source resistance, so its pull
  follows the 2f0 current that the path passes. Without the path the range is about +-1.6%. Its
  tuning matters little once it is there, since 1.2 to 3.5 pF and 0.7 to 2.8 nH move the range by
  about 0.3 points.
- **No varactor device.** The kit's corner sections carry no varactor model, so the divider has no
  fine tuning. A 3-bit bank of MIM capacitors with NMOS switches, weighted 1 : 1.88 : 3.76 for
  near-equal steps, is set once by the trim. Fixed MIM bits give steps that grow with the code, 1.83
  to 2.60% at tt, 1.93 to 2.81% at ss_hot and 1.70 to 2.35% at ff_cold (bench model). The trim state
  takes out 1.2% of f with injection off, standing for what injection takes out, so that the trimmed
  code's locked range is centred on 10 x fref.
- **Injection on a tail of its own.** The injection pair has its own 1.6 mA tail, so a strong
  injection cannot starve the core. Its gates are AC-coupled from the CML buffer and biased at the
  core's own gate level.
- **Corner spread.** The same code runs 4.4% lower at ss_hot and 4.5% higher at ff_cold than at tt
  (code 4, bench model). The eight codes' trim-state frequencies span 1382.7 to 1607.7 MHz at tt,
  1316.5 to 1544.7 MHz at ss_hot and 1452.8 to 1670.6 MHz at ff_cold. The trim therefore reaches 10
  x fref for a 146.7 and a 153.3 MHz reference at every corner (row `ilfd_trim_reach`).

### Locking range against the relation

The locking-range relation is df/f = (1/2Q) m / sqrt(1 - m^2), with m the ratio of injection to
oscillator current. Bench `ilfd` (extracted layout) measures the range with the 200-period lock
test. The pair's m is the injection pair's f0 drain current against the core pair's, read on the
extracted devices in the locked run, and the bench gives the relation's range for it at the coil's
own Q. The loaded Q with the de-Q is about 7.1 at tt, 6.7 at ss_hot and 7.4 at ff_cold (*Attempts:
the ILFD's locking range*, ninth attempt). The effective m is the ratio at which the relation gives
the measured width at that loaded Q.

| Corner | Trimmed code, trim-state f (MHz) | Locked range (GHz) | Half-width | Centre against 3 f_trim | m of the pair, relation at the coil's Q | Effective m at the loaded Q |
|---|---|---|---|---|---|---|
| tt | 4, 1497.73 | 4.3446 to 4.6482 | +-3.38% | +0.07% | 0.24, +-1.12% | 0.43 |
| ss_hot | 6, 1502.55 | 4.3652 to 4.6205 | +-2.84% | -0.33% | 0.15, +-0.78% | 0.36 |
| ff_cold | 2, 1502.83 | 4.3687 to 4.6946 | +-3.60% | +0.51% | 0.32, +-1.40% | 0.47 |

The pair's own f0 current explains under half the width. The rest of the pull comes through the
pair's 3f0-modulated capacitance and conductance on the tank, which that ratio leaves out, so the
comparison says only that the range is set by injection and Q as the relation's form has it. Both
range rows are met at the three corners because the trimmed code lands within 0.2% of 1.5 GHz at
each. The width stays under the budget's +-3.7% (2.22% of input, half a step, the centring), and one
trim capacitor cannot centre all three corners within +-0.3% (ss_hot sits at -0.33% and ff_cold at
+0.51%). Plot `docs/plots/ilfd_range.png` draws the relation at the coil's own Q (10, 11, 12)
without the de-Q, so the m at which it meets the measured width lies higher there (0.49 to 0.65)
than at the loaded Q.

### The drawing

`layout/ilfd.tcl` places the kit's own device generators in Magic, each device's sizes read from
`blocks/ilfd.spice`, as two mirror-image halves about the cross-coupled and injection pairs. Each
side's fixed, trim and bank capacitors and its coil pad sit beside its own tank node. The switches
that join the two sides and the de-Q resistor sit on the axis. tp and tn run on the two lowest
third-metal tracks, adjacent and of equal length (71.8 um). The coils stay off-block on top-metal
pads (tp, tn, the centre tap, tx_a, tx_b). The cell is 236.6 x 81.7 um, 19334 um2. It is DRC clean
in the kit's KLayout deck and Magic's rules and LVS matched to `blocks/ilfd.spice` (`signoff run
signoff/ilfd.toml`, SIGNOFF PASS in the clean-clone CI run on 78e3c99, its planted layout fault
caught). Plot `docs/plots/ilfd_layout.png` (`make layout-plot`).

Wiring capacitance per net, summed from the extraction that the benches of the clean-clone CI run on
78e3c99 simulate. Each coupling capacitance is counted on both its nets, and the MIMs' own
plate-edge capacitance is included.

| Net | fF | Net | fF |
|---|---|---|---|
| tp / tn | 131.1 / 131.6 (24.4 between them) | gp / gn | 85.5 / 82.8 |
| tail | 142.9 | ib | 67.5 |
| tx_b / tx_a | 106.7 / 102.0 | injp / injn | 46.8 / 46.9 |
| vss / vdd | 336.8 / 46.1 | b2p / b2n, b1p / b1n, b0p / b0n | 38.5 / 35.4, 27.9 / 26.5, 22.2 / 22.8 |
| trp / trn | 19.7 / 21.8 | trim, c0, c1, c2 | 32.3, 31.3, 30.0, 32.4 |
| c0b, c1b, c2b, trim_g | 18.2, 20.9, 22.1, 18.6 | all nets, each capacitance once | 873.6 |

The wiring took code 4 down 6.6% at tt on the drawing of ad1724c (the schematic at 1591.6 MHz
against 1485.8 MHz extracted), and the bank's fixed capacitors were cut for it. The ILFD alone
(`signoff/ilfd.toml`, row `ilfd_code_reach`) runs its coil off-block in the trim state, driven by
the real bias, CML buffer and ilfd_buf.

## Bring-up: the behavioural loop and the swaps

The loop was first closed on behavioural blocks, one subcircuit a block with the block's own ports.
Each block was then swapped in as transistors one at a time at tt, the rest staying behavioural.
These were hand runs of the first version's blocks with the corner header, 2 us each, lock over the
last 1 us.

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
| ilfd | 13273, not locked | 1.761 |

The ILFD swap failed the same way as the first whole transistor run (docs/failures.md, "loop (whole
transistor deck)"). Its locked range lay below 4.5 GHz at the trimmed code. div4 and vco were not
swapped one at a time. The swap script and those first behavioural blocks are gone.
`benches/loop/loop_swap.py` now writes the settling run's variant of `hagli`, and bench `loop` runs
every block in transistors for the phase and frequency steps.
