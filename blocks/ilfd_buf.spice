.subckt ilfd_buf vdd vss inp inn out outb

* coupling and self-bias, one chain a side for a balanced tank load
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4               $ 32 fF, 8x the gate: 2% of the tank's Q
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRfp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=50         $ 51 kohm: the gate at the trip point, settled in ns
XRfn an gn vss sky130_fd_pr__res_high_po w=0.35 l=50

* first inverter, small for its input capacitance
XM1p ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ p/n 2:1 in every stage: trip points near vdd/2
XM1n ap gp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM1pb an gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1nb an gn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second inverter, 2x, squares the first's 110-130 ps edges
XM2p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2n bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2pb bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2nb bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter, 3x, into the div2 clock: out, from inn's chain, follows inp
XM3p outb bp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ 40-60 ps edges into 10 fF
XM3n outb bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3pb out bn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3nb out bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads, 50 um of met3 from the ilfd tank and 50 um of met2 to the div2 clock
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_out out vss 5f
Cw_outb outb vss 5f
.ends ilfd_buf
