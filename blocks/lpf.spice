.subckt lpf vctrl vss

* zero at 0.6 MHz: R 9.0 kohm for 2.9 MHz at the 155 MHz/V measured at 4.60 GHz and Icp 392 uA
XR vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=38      $ wide for matching and low 1/f
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5      $ c1 29.5 pF in four plates
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=60.5 l=60.5

* pole at 18 MHz: 0.38 pF here and the vctrl node's own 0.64 pF (varactor channels), 1.02 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
.ends lpf
