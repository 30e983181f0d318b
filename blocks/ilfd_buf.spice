* ilfd_buf: AC-coupled self-biased inverters, the ILFD's 1.5 GHz tank sine to CMOS
* (architecture: Blocks)
* Ports: vdd vss inp inn out outb
* Two equal chains, one a side, so that the ILFD tank sees a balanced load. Three inversions:
* out comes from the inn side's chain and so follows inp; it drives the TSPC div2's clock,
* outb is its complement and balance.
.subckt ilfd_buf vdd vss inp inn out outb
* Coupling: MIM 4 x 4 um, 32 fF, about 8x the first inverter's gate (4 fF with Miller), so the
* gate follows the tank's full swing; the tank sees 0.6 fF and 20 kohm a side beyond its wire
* (tt; the resistance is Rf's signal current fed back), against the ILFD tank's 2.8 pF and
* 0.4 kohm a side (2% of its Q)
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Self-bias: res_high_po 0.35 x 50 um (51 kohm: 994 ohm/um of body plus 0.7 kohm of heads) from
* the first inverter's output to its input holds the gate at the trip point; the high-pass corner
* (51 kohm over the loop gain, with 36 fF) sits far below 1.5 GHz and the bias settles in ns
XRfp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=50
XRfn an gn vss sky130_fd_pr__res_high_po w=0.35 l=50
* First inverter: small, for input capacitance and class-A current at the trip point; p/n 2:1 in
* every stage puts the trip points together near vdd/2 (duty cycle)
XM1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1n ap gp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1pb an gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1nb an gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Second inverter: 2x the first, squares the first stage's slow (110-130 ps) edges
XM2p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2pb bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2nb bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Output inverter: 3x the second, drives the div2 clock (10 fF) and its wire with 10-90% edges of
* 40-60 ps (a TSPC stage wants sharp clock edges)
XM3p outb bp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3n outb bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3pb out bn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3nb out bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Wire load: 50 um of met3 from the ILFD tank to the coupling capacitors, 0.1 fF/um (goes when
* drawn)
Cw_inp inp vss 5f
Cw_inn inn vss 5f
* Wire load: 50 um of met2 to the div2 clock input, 0.1 fF/um (goes when drawn)
Cw_out out vss 5f
Cw_outb outb vss 5f
.ends ilfd_buf
