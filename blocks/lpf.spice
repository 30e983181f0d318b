.subckt lpf vctrl vss

* zero at 0.47 MHz: R 11.5 kohm for 2.7 MHz at tt, 2.35-3.4 MHz over corners, from the gain the loop sees (120 MHz/V at 4.50 GHz, tt) and Icp 392 uA
XR vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=48.75   $ wide for matching and low 1/f
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5      $ c1 29.5 pF in four plates
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5

* pole at 14 MHz: 0.38 pF here and the vctrl node's own 0.6 pF (varactor channels), 1.0 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7    $ kept: less lets more 2f0 ripple onto vctrl
.ends lpf
