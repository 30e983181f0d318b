# Benches

Each bench is a folder of `benches/` that holds its ngspice decks and the Python script that runs
them. `signoff sim signoff/hagli.toml BENCH --corner C` runs the script with the corner's header and
the bench's cells in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and `make sim BENCH=vco CORNER=tt`
does the same while designing. A deck's first line is its title, and its `.param` defaults let it
run by hand. The script prints one figure a line as `name = number` in the unit that the name gives,
and it exits non-zero when ngspice fails or a measure is missing. Notes on what a run found go to
standard error.

This page gives each bench's method, its runs and what it prints. The figures themselves, with the
run that made them, are in the datasheet.

## Shared code

`benches/lib/spice.py` builds a deck from `benches/*/NAME.sp`, replaces its `* INCLUDES` line with
the corner's models, the bench's cells and the off-block coils, and sets `fref` from the one source
of the reference, `sequence.FREF`. Each ngspice run writes its deck and log into the run folder and
runs in batch on one thread. Any ngspice error, a non-zero exit or a failed measure stops the bench.
A failed gmin stepping that a later stepping completes is no error, since the TSPC nodes float at
DC. Every run waits for one of as many slots as the machine has cores, so that the machine runs one
simulation a core. Sixteen runs at once on 8 cores cost 1.3 times the CPU time of eight (*Attempts:
the benches' time in CI*). The loop bench's runs take slots first, within all but two: no other
run takes a slot that a waiting loop run could take. Its step, settling and release runs are CI's
longest, and its settling run waits for its side runs (the ILFD's range, the fits), so they start
first while the two slots left keep the other benches going.

Within `make test`, a deck runs once. Before a run, `spice.run` hashes the deck's text with every
project file that it includes and, of the bench's cells, those that it instantiates at any depth;
the kit's files count by their paths. Where a run with the same hash has ended without error, the
run takes that run's log and the files that its deck names and wrote, and does not start ngspice.
Two benches that reach the same deck at once wait for one run; a run takes the deck's lock only once
it holds a slot, so that no run waits on one that is itself waiting for a slot. The hash is of the
deck before its probe for device voltages, which saves the devices' nets and prints their peaks and
leaves the solution as it is: an unprobed deck takes any equal run's files, a probed deck only a
probed run's, whose log holds the peaks that the recording bench reads. The ILFD's decks, the VCO's
runs for its drive and bench align's closures are probed in every bench, so that benches ilfd,
model and loop run the ILFD's trim-state runs and its locked range's two chains once a corner, and
bench loop's closure sweep serves bench align. The bench loop and the bench model share the pump's
and filter's sweeps this way too. A planted fault's rerun reuses every run whose deck the patch
does not change, and reruns the rest. A bench that runs through
`spice.main` prints `cache_hits`, its runs taken this way, and `run_s` and `cpu_s`, its wall time
and its CPU time with that of its ngspice runs, which no row judges; each reused run is listed in
`cache_hits.txt` in its run folder.

`benches/lib/measure.py` holds the measurement functions. A frequency comes from interpolated
crossings over a whole number of cycles, never from one period. Each function raises an error when
its input cannot give a true figure, for example too few crossings, a missing or garbled ngspice
file or an empty search, so that a bench never prints a zero or a pass in place of a figure that it
could not measure.

`benches/lib/sequence.py` applies the start-up sequence as the logic makes it, with the same count
windows, targets and searches, on counts quantised as the logic counts them. A count window is 256
reference cycles. The ILFD trim is a 3-step successive approximation with injection off, then the
untested neighbour, and it aims at ten times the reference frequency. The band search is a 4-step
successive approximation with vctrl held at 0.85 V, then the neighbour, counting the VCO through the
chain.

`benches/lib/device_voltage.py` applies the device-voltage rule to every MOSFET of every deck that a
bench runs. abs(V_GS), abs(V_GD) and abs(V_DS) stay within 1.98 V. The reverse bias of each source
or drain junction to its bulk stays within 5.0 V, the range in which the kit's models of those
junctions are valid (SkyWater SKY130 PDK documentation, Device Details, Diodes). The code finds the
MOSFETs in the deck and the files that it includes, saves their terminal nets, and has ngspice take
the peak of each pair after each transient, DC sweep or operating point, so that no waveform is
written. A bench that records device voltages prints `vdev_max_v` and `vjunction_max_v`, the largest
over all its runs, and names the device and run that set each on standard error.

## bias

The bias block drives diode loads. The first run raises `en` at 100 ns and lowers it at 2.2 us on a
steady supply. Its output currents and supply current are averaged from 1.9 to 2.15 us and give
`ib_cp_ua`, `ib_vco_ua`, `ib_cml_ua`, `ib_ilfd_ua`, `ib_buf_ua` and `core_ua`, the block's own
current. An output below half its nominal current fails the bench. `startup_ns` is the time from
`en` to 90% of the settled `ib_vco`, and `settle_ns` the time after which every output stays within
2% of its settled value. `off_ua` is the largest output current while `en` is low, and `off_core_ua`
the largest supply current from 0.5 us after it falls. The same run measures a 12 kohm res_high_po
of w = 0.69 (`r12k_kohm`) and a copy of the filter's own resistor (w = 1.41, l = 47.65). `icp_r_v`
is the pump's 20 times copy of `ib_cp` times the first, and `icp_rlpf_v` times the second. A second
instance has each output swept from 0.4 to 1.0 V, and `compliance_pct` is the largest departure from
the current at 0.7 V. The second run ramps vdd from zero in 1 us with `en` tied to it and gives
`powerup_ib_vco_ua` and `powerup_ns`, the time to 90% of the settled `ib_vco`.

## pfd

Ideal clocks at the reference frequency with 50 ps edges drive the detector, whose outputs carry 40
fF, a steering switch and its dummy. Each run settles for two reference periods and measures three.
`reset_ps` is the mean width of the up and down pulses with the clocks aligned. It is the reset
loop's delay, and it must exceed the pump's switch time of about 200 ps for no dead zone.
`up_dn_skew_ps` is up's rise less dn's rise with the clocks aligned. Runs with fb offset by +100 and
-100 ps give `gain`, the change of the up width less the down width per ps of offset (1 is ideal),
and `offset_ps`, their mean. `wide_ps` is the up width at an offset of 2 ns, less 2 ns. `idd_ua` is
the supply current with the clocks aligned. Two more runs hold `rst_n` low through two ref and fb
edges, with fb leading and lagging by 300 ps, and release it 1 ns after the second reference edge as
align releases it. `rst_hold_ok` is 1 when no pulse comes while it is held and the first pair after
the release gives up time less down time of the offset's sign, within a factor of two of the offset.
That difference over the first pair's period is `rst_first_lead_ps` and `rst_first_lag_ps`.

## cp

The pump runs as DC sweeps of vctrl with its switches held static, fed by the bias block. Four
sweeps hold up on, down on, both off and hold on. In the hold sweep vctrl is fed through 10 Mohm so
that the buffer sets it, since an open node does not converge at ff_cold. At 0.35, 0.85 and 1.35 V
the bench prints `icp_up_ua_035`, `icp_dn_ua_035`, `mismatch_pct_035` and the same at the other two
points. `mismatch_pct` is the largest mismatch, `leak_na` the largest idle current into vctrl over
the window, and `hold_v` the mean vctrl in hold. `vlo_trip_v` and `vhi_trip_v` are the window
comparators' trip points, and `idd_ua` the supply current at 0.85 V with the switches off.

Two transients release the pump from hold as the logic does, through a kit buffer
(sky130_fd_sc_hd__buf_2) with 100 ps edges, with vctrl at 0.85 V and the source or the sink
steered to it. The current into vctrl is taken as a 2 ns running mean, since under trap it
alternates by 2 to 3% from one time point to the next. `release_up_ns` and `release_dn_ns` are the
times from hold's fall until each current stays within 10% of the DC sweep's value at 0.85 V, and
`release_ns` the larger (row `pump_release`, at most 30 ns). A current still outside that band at
the run's 6 us end prints the run's length, a lower bound. `release_up_frac_100ns` and the other
fractions give the current at 100 ns and 1 us as a share of its DC value. Bench model fits the
model's pump to the same runs.

## lpf

An AC run gives the filter's admittance at vctrl, Y(s) = s C2 + s C1 / (1 + s R C1). At 1 kHz the
filter is a capacitor C1 + C2. At 1 GHz the 7 ohm of C1 is small against R, so Re(Y) is 1/R and
Im(Y) is w C2 + 1/(w R^2 C1). Twenty fixed-point steps solve the three values exactly from the two
frequencies and give `r_kohm`, `c1_pf` and `c2_pf`. A transient of the vctrl node with the VCO
running in band 9 at 0.7 V, the loop's operating point at tt, and the pump idle gives the node's own
capacitance `c_node_pf`, from the node's current in quadrature with a small drive at the pole
frequency, 18 MHz. Two running means of ten VCO periods take out the varactors' far larger current
at f0 and 2 f0, and the sine fit leaves out the first half period and the last 5 ns. `c2_total_pf`
is C2 with the node, and `zero_mhz` and `pole_mhz` are the filter's zero and pole with it.

## vco

The VCO is loaded by the CML buffer, which drives the ILFD's injection pair. Each run is one
transient of `vco.sp` at one band and one vctrl. The frequency of v(tp) - v(tn) comes from its
rising zero crossings over the last 16 ns, at least 60 cycles, after 5 ns to settle. The swing is
the differential peak over the last 20 cycles, and the supply current, block and coil centre tap, is
averaged after settling. The bench runs only the points that its figures read. It runs bands 0 and
15 at both ends of the window, predicts the other bands from them with 1/f^2 linear in the code, and
runs both ends of each band that reaches 4.40 to 4.60 GHz and of one band either side, until the
bands beside the set are measured to miss that span.

`f_low_ghz` is band 0 at 0.35 V and `f_high_ghz` band 15 at 1.35 V. `overlap_bands` is the least
overlap of adjacent bands that reach 4.40 to 4.60 GHz, in steps between the bands' centres, over
bands `overlap_first_band` to `overlap_last_band`. `kvco_mhz_per_v` is the slope from two runs 50 mV
either side of the vctrl that gives 4.5 GHz, in the band that holds 4.5 GHz nearest the window's
middle (`kvco_band`, `kvco_vctrl_v`). `swing_v` and `idd_ma` are the mean of those two runs, and
`swing_min_v` and `swing_max_v` the least and largest swing of all runs. `vpeak_vco_v` is the
largest voltage between two terminals of a VCO device, in the run of largest swing and in the run of
largest swing at 0.35 V. `runs` counts the transients. The bench writes `bands.csv` with every run's
band, vctrl and frequency for `plots/vco_tuning.py`.

Other benches import its runs. `memory` steps vctrl by 50 mV at 30 ns from a source and subtracts
the same run without the step. The cycles gained over 300 ns are fitted as a part of the change that
comes at once and the rest through one pole, and the two runs go at once. `kvco_loop` feeds vctrl
through the loop filter, whose impedance at 2 f0 lets the varactors' channel charge put a ripple on
it that a source would short, and takes the slope of f against vctrl's mean from two runs 50 mV
either side.

## cml_buf

An ideal VCO-tank sine drives the buffer, loaded by the ilfd block, for 30 cycles of which the last
20 are measured. `swing_v` is the differential swing at the injection gates at 4.6 GHz and
`swing_4g5_v` the same at 30 times the reference. `vcm_out_v` is their common mode and `i_ma` the
buffer's own supply current, its 100 uA reference coming from the bias. `cin_ff` is the input
capacitance a side with its wire, from the input current's quadrature part. `vib_v` is the ib node's
voltage and `i_off_ua` the supply current with `en` low.

## ilfd

The ILFD's trim runs as the logic makes it, on the trim-state frequency of each code that the search
asks for, with injection off. It gives `trim_code`, `trim_fail` and `f_free_mhz`. The same trim with
the reference at 146.7 and 153.3 MHz gives `trim_code_ref_low`, `trim_code_ref_high` and
`trim_reach_fails`.

The ILFD is driven by the CML buffer through the VCO's tank. The bench first finds the VCO's band at
the hold voltage as the logic does and runs the VCO, loaded as bench vco loads it, for its
fundamental's swing (`vco_swing_v`), its tank's resistance (`vco_tank_ohm`) and its frequency
(`vco_ghz`). The ILFD's runs drive the buffer at that swing and resistance. Injection ramps in from
10 to 15 ns. A run is locked when, over 200 output periods after 40 ns more, the phase of the output
edges against every third input edge stays within a tenth of an output period of its mean and the
output's frequency lies within 10 ppm of a third of the input's.

The locked start at three times the trim-state frequency writes every device's terminals and the
core and injection pairs' drain currents. It gives `vpeak_ilfd_v` and `vpeak_cml_v`, the largest
voltage between two terminals of a device. It also gives `i_inj_ratio`, the injection pair's drain
current at f0 against the core pair's, and `relation_pct`, the range that the locking relation
(1/2Q) m / sqrt(1 - m^2) gives for it at the corner's coil Q.

Each edge of the locked range starts with a run 3.5% out. Short runs of 60 periods read the rate at
which the output slips. The square of that rate falls linearly to zero at the edge, and the next run
goes near the edge that it gives. Whole runs then close in until a locked and an unlocked input lie
no more than 0.05% of the start frequency apart, in ten runs a side at most. The two edges run at
once. `lock_low_ghz` and `lock_high_ghz` are the last locked inputs and `unlock_low_ghz` and
`unlock_high_ghz` the nearest unlocked ones. `lock_centre_ghz`, `lock_range_pct` (the half-width)
and `centre_offset_pct` (against three times the trim-state frequency) follow from them, and
`edge_runs` counts the runs.

The trim pairs are every code that the trim can pick for a reference from 146.7 to 153.3 MHz, taking
both outcomes of each count. Each code runs at 30 times its lowest reference less the closure's
swing limit, and at 30 times its highest plus it. `trim_pair_failures` of `trim_pair_tests` fail to
lock, over codes `trim_pair_code_low` to `trim_pair_code_high`, and each unlocked pair is named on
standard error. `i_ilfd_ma`, `i_cml_ma`, `v_gate_v`, `v_vco_v` and `swing_v`, the supply currents
and the swings of the gates, the input and the tank, are read from the locked run at three times
the trimmed code's free-running frequency.

## ilfd_alone

This bench belongs to `signoff/ilfd.toml`. The ILFD runs alone in the trim state with its coil
off-block, the VCO off and the CML buffer biased, beside the real bias, CML buffer and ilfd_buf
(their schematics where the bench's cells do not list them). Each of codes 0 to 7 runs for 60 ns,
the eight at once, and is measured from 30 ns. A run whose two halves differ by more than 0.05% in
frequency or 2% in amplitude fails as not settled. The bench prints each code's frequency
(`f_code0_mhz` to `f_code7_mhz`) and `reach_margin_pct`, the smaller margin of the lowest code below
ten times 146.7 MHz and of the highest above ten times 153.3 MHz, as a share of ten times the
reference. `step_min_pct` and `step_max_pct` are the least and largest step between codes,
`swing_min_v` the least differential swing, `start_max_ns` the longest time to 90% of it, and
`i_ilfd_ma` the mean supply current.

## ilfd_buf

An ideal ILFD-tank sine at ten times the reference drives the buffer, loaded by div2's clock, for 40
cycles of which the first 15 settle. At 0.4 V a side the bench prints `duty_pct` and `duty_b_pct` of
the two outputs, `f_out_mhz`, and `cin_ff` and `rin_kohm`, the input capacitance and parallel
resistance a side from the input current's quadrature and in-phase parts. At 0.8 V a side it prints
`duty_hi_pct` and `duty_b_hi_pct`. `i_ma` is the larger supply current of the two. `min_in_mv` is
the smallest swing a side that still gives rail-to-rail outputs at the input's frequency, found by
seven bisection steps from 10 to 400 mV.

## div2

An ideal clock drives the TSPC divide-by-2 with 50 ps edges, shortened in proportion above 1.5 GHz.
The divider divides when every output period after 20 input cycles lies within 5% of two input
periods and both outputs swing below 10% and above 90% of vdd. At 1.5 GHz the bench prints
`f_out_mhz`, `duty_pct` and `i_ma`. `reset_ok` is 1 when q stays low in reset and rises on the first
rising clock edge after each release, one release in the clock's high phase and one in its low
phase. `band_ok` is 1 when it also divides at 1.3 and 1.7 GHz, beyond the ILFD's trim range.
`f_max_ghz` is the highest input that it divides, found by nine bisection steps from 0.5 to 10 GHz.

## div5

An ideal clock at 750 MHz drives the static divide-by-5. It divides when every period after 45 input
cycles lies within 5% of five input periods and q swings rail to rail. The bench prints `f_out_mhz`,
`duty_pct` and `i_ma`. `reset_ok` is 1 when a reset in mid-count takes q low within one input cycle
and the count restarts from 000, so that q's next rise follows the third clock edge after the
release. `f_max_ghz` is the highest input that it divides, found by eight bisection steps from 0.3
to 6 GHz.

## div4

An ideal clock at the reference frequency drives the static Johnson divide-by-4 for 60 cycles. The
bench prints `f_out_mhz` of q0 and `i_ma`. `gray_ok` is 1 when {q1 q0} steps 00, 01, 11, 10 only,
one step a rising clock edge, rail to rail and with no extra edges, and sits at 00 in reset, also
after a reset in mid-count.

## drv

A 750 MHz clock drives the driver and the clock spine's load for 12 cycles, of which the first four
settle. The bench prints `rise_ps` and `fall_ps`, the 10 to 90% times at the spine's far end,
`duty_pct` there, and `i_ma`, the supply current of the driver and the spine load together.

## align

The loop's closure runs on transistors, align releasing div2, div5 and the feedback div4, with an
ideal reference and an ideal clock at ten times it as ilfd_buf gives it in lock. The clock's phase
against the reference is swept over one clock period in eight steps, two runs at a time. Four
bisection steps, 5 ps, then find the phase at which the sampling edge changes, where the first
feedback edge jumps by a clock period from the latest to the earliest that it can be.
`first_err_min_ns` and `first_err_max_ns` are the least and greatest first feedback edge less the
nearest reference edge, positive when the feedback is late, and `first_err_worst_ns` the larger in
size. `release_margin_ns` is the least time from `rst_n`'s rise to the next rising clock edge, of
which div2 needs 0.17 ns at ss_hot. `fb_ok` is 1 when every phase gives three feedback periods of
one reference period after the first edge, and `reset_ok` 1 when `rst_n` falls within 1 ns of the
request at every phase. Two more runs stop the reference, low and then high, with the request low.
`lost_cycles_low` and `lost_cycles_high` are the clock cycles from its last edge to `rst_n`'s rise.
`lost_ok` is 1 when `rst_n` stayed low until then and rose once, the dividers ran, and `rst_n` fell
within 1 ns of the reference's return. The loop bench measures its closure with the same sweep.

## pump

The detector and pump run with the filter replaced by a DC source at vctrl of 0.35, 0.85 and 1.35 V,
the three points in one ngspice process. ref and fb are ideal clocks at the reference frequency with
fb late by dt, and the static phase error is the dt at which the mean current into the source over
whole periods after settling is zero. A run at dt = 0 and a run at the zero that it and the static
up and down currents predict give a secant. Where the second run lands more than 3 ps from the
secant's zero, a third run goes there and the zero comes from the two nearest it. The up and down
currents come from the same deck with the switches held static, so that a mismatch sample is the
same sample as in the clocked runs. At each point the bench prints `spe_ps_085` and
`mismatch_pct_085` and the like, and `spe_ps`, `icp_ua` and `mismatch_pct` are the worst of the
three.

The reference spur takes the pump's current at the zero, interpolated between the two runs, and its
fundamental at the reference frequency (`i1_ua_085`). That current through the filter's impedance at
fref gives the ripple V1, and the spur is 20 log10(Kvco V1 / (2 fref)). The impedance uses R, C1 and
C2 of the filter's AC run and an assumed 0.2 pF of the vctrl node's own, below the 0.55 to 0.64 pF
that benches lpf and model measure, so that the spur reads high (`z_fref_ohm`). Kvco is the slope
from two VCO runs 50 mV either side of each point, in the band that holds 4.5 GHz at the corner
(`kvco_band`), chosen as bench vco chooses it. That search runs beside the pump's runs. The bench
prints `spur_dbc_085` and `kvco_mhz_per_v_085` at each point and the worst, `spur_dbc` and
`kvco_mhz_per_v`. A mismatch sample, a run with a seed, measures the static phase error alone on
shorter runs. Its run at dt = 0 measures one period after one, since it only places the next run,
and the runs near the zero one period after two.

## drift

The bench asks whether vctrl stays inside its window when the chip warms or cools after lock. At the
corner's process and supply it locks at -40 C and then warms to 125 C, and locks at 125 C and then
cools to -40 C, the two directions at once. For each it searches the band at the starting
temperature as the logic does. It then finds the vctrl that gives 30 times the reference in that
band at the other temperature, from the band's tuning at the window's middle and at the end on the
target's side, linear between them and beyond that end. `vctrl_margin_v` is the least distance from
that vctrl to the nearer edge of the window of 0.35 to 1.35 V, the worse of the two directions. A
negative margin means that vctrl leaves the window, loss of lock fires and the running clock stops.
For each direction, `cold_to_hot` and `hot_to_cold`, the bench prints the band, the vctrl after the
change and the transients run.

## loop

The loop runs at one corner in two ways. A settling run puts the oscillator and the dividers in
behavioural form in the phase domain, fitted in the bench, around bias, pfd, cp, lpf and align in
transistors. Two steps of 0.6 us run the whole IP on transistors (`blocks/hagli.spice`) from the
settled codes and vctrl, a phase step from the closure's worst phase error, which also shows the
count and the correction, and a frequency step 50 mV above the lock point. The phase step runs
whole at the corners in `STEP_CORNERS` (tt) and the frequency step beside it at those in
`FREQ_STEP_CORNERS` (none in CI); `make steps CORNER=X` sets both through `HAGLI_STEP_CORNERS` and
`HAGLI_FREQ_STEP_CORNERS`. At the other corners the phase step's deck runs the specification's ten
reference cycles alone (12 reference periods), which give the count and the correction, and
`model_phase_step` prints no figure there; `model_freq_step` prints none in CI
(`docs/attempts/ci_time.md`). The whole transistor loop
would take about 106 minutes a corner to settle, too long for CI (*Hagli design failures*, loop
(whole transistor deck)).

The ILFD trim, the band search with the band's tuning fit, the filter's values and the closure's
sweep (bench align's) start at once. The ILFD's range edges start as soon as the trim gives the
code, from three times the trim-state frequency as bench ilfd finds them, on the same decks, so
that make test runs each once for benches loop and model. The tuning fit runs the band at the window's three points at the loop's own time step. The
start's phase error is the worst of the closure's, at least 0.5 ns, with the sign that pushes the
VCO towards the nearer edge of the ILFD's range. Each step's start is a run of the whole deck up to
the feedback's first edge, with vctrl corrected by the VCO's slope until the VCO runs within 0.05%
of 30 times the reference, in three runs at most. The second start, 50 mV above the first, runs
beside it only where the phase step runs whole. That run's operating point is found on sparse and
handed to klu as a nodeset, since klu's own operating point fails at ff_cold. While the steps run,
the bench fits the pump, the vctrl node's capacitance with the idle pump, the varactors' own
capacitance and the varactors' memory.

A release run beside the settling run starts as the band search leaves the loop, in hold at the hold
voltage (the bench's own DC sweep of the pump in hold), with the closure's phase error as the
settling run has it. The request rises 0.5 ns after a falling reference edge, and hold falls one
clk_logic period later, 0.5 ns after the falling reference edge four periods on, each from a kit
buffer (sky130_fd_sc_hd__buf_2). From hold's fall to the end of the sequencer's first lock window,
160 reference periods, `release_margin_v` is vctrl's least distance inside the window comparators'
trips from the same sweep (row `release_window`), and `release_flagged` is 1 when vlo or vhi rose
there. `release_f_vco_min_ghz` and `release_f_vco_max_ghz` give the oscillator's range over the
window, a reference period at a time. The release run shares the settling run's deck, fit and
delays, with a largest time step of 20 ps against the settling run's 10 ps: at tt the margin is
0.1691 V at 10 ps (`signoff sim` on d0b2ae0) and 0.1697 V at 20 ps (on ad18f19), in about two thirds
of the CPU time. The settling run keeps 10 ps, since its figures are picoseconds of phase: on the
settling decks of the CI run on 2344151, 15 ps gave `lock_phase_pp_ps` 4.99 ps at ff_cold where 10
ps gave 2.69 (`docs/attempts/ci_time.md`).

The settling run's oscillator takes the whole deck's frequency at the start's vctrl, its slope
between the two starts (where there is one start, the band's slope from bench vco's curve) and the
band's curvature from bench vco. It loads vctrl with the varactors'
own capacitance, since the pump is on transistors, and its ILFD carries the lag that the range
gives. The dividers take their clock-to-q from one closure of bench align's deck on transistors. The
oscillator is checked free-running against its curve, within 0.02%, and the delays within 1 ps. A
first run finds the feedback's first edge after align's release, and the run proper moves the
reference's edges so that the first comes the start's phase error before it. It runs 2.05 us from
that reference edge, at a largest time step of 10 ps. `lock_ppm` is the feedback's frequency error over the last 1 us, and
`lock_phase_pp_ps` the peak to peak phase error at the detector, one value a reference cycle, from
1.0 to 2.0 us after the release. `ilfd_locked_at_min` and `ilfd_locked_at_max` run the ILFD at the
settling run's lowest and highest VCO frequency.

For each step `phase_step_count_err` and `freq_step_count_err` give the largest difference from 30
of the VCO periods in a feedback period, and `phase_step_ilfd_divides` and `freq_step_ilfd_divides`
whether the ILFD divides by three in every period. The correction compares the phase step's first
ten cycles with the model run from the same start. `correction_ok` is 1 when vctrl moves the way
that shrinks the phase error and both the shrink and vctrl's change lie within 30% of the model's.
`power_mw` is the supply power over the phase step's last 40 reference periods. `lock_ppm` is
printed only when the steps run count 30, the ILFD keeps dividing, the correction holds and the ILFD
locks at the settling run's extremes. The bench names what failed otherwise.

The model, fitted to what the bench measured, runs from each step's measured start. For vctrl and
the phase error, one value a feedback edge, the bench compares the peak, the peak time and the
settling time, and prints the largest relative error as `phase_step_err_pct` and
`freq_step_err_pct`. The settling band is 2% of the transistors' initial deviation, or 1% where an
extremum of either response lies within half a point of 2%. The final value is that of an
exponential fitted to the record's last half, and a response still outside its band at the record's
end settles where that fit enters it, marked as extrapolated. A tail that does not decay leaves its
step without a figure. The bench writes the traces and starts that `plots/lock_tt.py` and
`plots/model_vs_transistor_tt.py` draw.

## model

The model bench measures what the loop model needs at the corner, fits the model's parameters, runs
the SystemVerilog model around the real logic and computes the Python budget. The runs are the
pump's sweeps with the hold voltage and the hold buffer's resistance, the pump's release from hold
as bench cp runs it, whose currents at 0 to 5000 ns after hold's fall the model's pump follows
(`cp_release_up_*ns_frac`, `cp_release_dn_*ns_frac`), the VCO's bands 0, 1, 2, 4 and
8 at the hold voltage with vctrl through the filter and the hold buffer, and Kvco at 4.40, 4.50 and
4.60 GHz, two runs 50 mV either side with vctrl through the filter. The bank's other bands follow
from the sum of its bits in 1/f^2, and every band runs where the sum misses the operating points by
more than 0.1%. The ILFD runs every code in the trim state, then its range at the trimmed code as
bench ilfd finds it, on the same decks, one run 5% out each side for the output's frequency off
lock, and its delays in the locked run. The filter, the
detector, the chain from the ILFD's sine to the feedback and the output, the vctrl node with the
pump's noise, and the varactors' memory run too. The VCO's impulse sensitivity comes from 32 charge
kicks of 10 fC, each at its own phase, and its noise from eight bias points over half a cycle.
*Model parameters* lists what each parameter is fitted to. The bench writes them to `params.txt` in
its run folder.

The budget is a linear, continuous-time model of the loop, and every figure that it gives is an
estimate. The bandwidth and phase margin at 4.40, 4.50 and 4.60 GHz include the varactors' memory
and the ILFD's lag. `bw_mhz` is the one furthest from 3 MHz and `pm_deg` the least. The integrated
jitter from 10 kHz to 40 MHz at 4.5 GHz comes by source. The pump's noise with both switches on
counts for the detector's reset duty. The VCO's comes from its impulse sensitivity. The reference
floor is an assumed -150 dBc/Hz. The dividers and the driver add their edges' thermal jitter, and
the filter resistor adds its own noise. The ILFD follows the VCO within its locking range, beyond 40
MHz, so its own noise is left out.

`model/sim.py` runs one case of the model around the real logic in Icarus Verilog, as `python3
model/sim.py --params FILE --case power_up|closed [--set name=value ...] [--out DIR]`. It prints
`name = number` and exits non-zero on any failure. A power-up that does not lock prints
`model_locked = 0` and `lock_us` equal to the power-up window, a lower bound and never a measured
time, and exits 1. The bench runs power-ups at the nominal reference and at 146.7 and 153.3 MHz for
`lock_us`, `lock_us_ref_low` and `lock_us_ref_high`, and one from the band furthest from the answer
(`p1_band_ok`). `closure_swing_pct` is the largest deviation of one VCO cycle from 30 times the
reference after align's release in the three power-ups. `closure_ilfd_margin_pct_ref_nom` and its
like give the margin to the model ILFD's range at the code that each run's trim picked. The bench
prints every figure that it measured and then exits non-zero if a step failed.

## logic

The logic bench runs the sequencer's scenarios in Icarus Verilog, each in a run of its own. Most run
the real logic around the block models (`tb/tb_loop.sv`), and the count's scenarios feed it ideal
clocks (`tb/tb_count.sv`). Each run takes the default parameters merged as `model/sim.py` merges
them, with the reference from `sequence.FREF`. The band search also runs with the models fitted at
tt and at ss_hot. A scenario that stops early, prints no result or trips an assertion counts as a
failure. The bench prints `failures` and `scenarios`, the scenarios run to their end. `make logic`
also runs the reset test, which fails on any unknown output of the logic from the first clock edge
after reset.

## flow

`flow/run.sh` runs the logic through OpenROAD-flow-scripts on sky130hd into `build/flow`, with the
design config `flow/config.mk` and the constraints `flow/constraint.sdc`, and the flow's own corners
slow and fast. The flow's `make lvs` fails as installed and is left out. The bench then reads the
flow's reports. `setup_slack_ns` is the worst setup or recovery slack at the slow corner and
`hold_slack_ns` the worst hold or removal slack at the fast corner, both from `6_corners.rpt` on
the routed layout's parasitics. `drc_violations` counts the detailed router's markers in
`5_route_drc.rpt`, which must agree with the count that ends its log. A missing report, a path
without its type, corner or slack, or a flow that fails stops the bench with an error.

## crossings

`make crossings` runs each block's shortest bench once, outside CI, at corners beyond the three of
sign-off, and writes the page *Crossings*, which describes its method.

## whole_loop

`make whole-loop` runs the whole IP on transistors at tt once, outside CI. It makes bench loop's
trim, band search and start, then runs 195 reference cycles, 1.3 us, from the closure's 0.5 ns
error, or the count of cycles given as `python3 benches/whole_loop/whole_loop.py CYCLES`. It takes
the tt corner's header from a run of bench div4. It prints `lock_ppm` and `power_mw` over the last 1
us, the band and code, the count and the ILFD's division, and the phase error at the detector at its
least and at the end.
