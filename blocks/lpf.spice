.subckt lpf vctrl vss

* zero at 0.38 MHz
XR vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=47.65   $ 11.25 kohm: 2.6 MHz loop bandwidth at tt, wide for low 1/f
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5      $ c1 36.8 pF in five plates, the zero low for the ILFD's 4.8 ns lag
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1e zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5

* pole at 15 MHz: 0.30 pF here and the vctrl node's own 0.6 pF (varactor channels), 0.9 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ less lets more 2f0 ripple onto vctrl
.ends lpf
