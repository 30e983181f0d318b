.subckt lpf vctrl vss

* zero at 0.38 MHz: R 11.25 kohm for 2.6 MHz at tt, 2.3-3.3 MHz over corners, from the gain the loop sees (120 MHz/V at 4.50 GHz, tt) and Icp 392 uA
XR vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=47.65   $ wide for matching and low 1/f
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5      $ c1 36.8 pF in five plates, the zero low for the ILFD's 4.8 ns lag
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1e zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5

* pole at 15 MHz: 0.30 pF here and the vctrl node's own 0.6 pF (varactor channels), 0.9 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12    $ less lets more 2f0 ripple onto vctrl
.ends lpf
