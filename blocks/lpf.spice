* lpf: second-order passive loop filter, R = 12 kohm in series with C1 = 22 pF, and C2, from vctrl
* to vss (architecture: Blocks; design review R10, R11)
* Ports: vctrl vss
*
* C2 total at vctrl is 0.75 pF [R11]: 0.55 pF here plus the vctrl node's own capacitance (the
* VCO's varactor and the pump's switch drains), taken as 0.2 pF until it is measured.
* Zero 1/(2 pi R C1) = 0.60 MHz, pole 1/(2 pi R C1 C2 / (C1 + C2)) = 18 MHz: phase margin about
* 69 deg at 2.8 MHz (C1/C2 = 29).
.subckt lpf vctrl vss
* R: res_high_po w = 1.41 (wide, for matching and low 1/f), 12.0 kohm at tt: head 0.22 kohm plus
* 0.231 kohm/um of body (the kit's model: 325 ohm/sq)
XR vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=50.8
* C1 = 22 pF: four MIM plates of 52.2 um square at 2.02 fF/um^2, top plate (c0) on the zero node
XC1a zero vss sky130_fd_pr__cap_mim_m3_1 w=52.2 l=52.2
XC1b zero vss sky130_fd_pr__cap_mim_m3_1 w=52.2 l=52.2
XC1c zero vss sky130_fd_pr__cap_mim_m3_1 w=52.2 l=52.2
XC1d zero vss sky130_fd_pr__cap_mim_m3_1 w=52.2 l=52.2
* C2 = 0.55 pF: 16.5 um square, top plate on vctrl; with the node's 0.2 pF, 0.75 pF in all
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
.ends lpf
