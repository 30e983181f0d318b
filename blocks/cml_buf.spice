* cml_buf: resistor-loaded CML buffer, VCO tank (4.5 GHz) to the ILFD's injection gates
* (architecture: Blocks; design review R3, R9)
* Ports: vdd vss inp inn outp outn en ib
* Inputs direct from the VCO tank (common mode vdd through the coil's centre tap, +-0.5 V a side):
* no coupling capacitor, so the tank sees only the pair's gates. Outputs sit near vdd - 0.37 V to
* bias the ILFD's injection gates; en = 0 takes the tail's gate to vss.
.subckt cml_buf vdd vss inp inn outp outn en ib
* Bias: ib (100 uA from the bias) into a diode, mirrored 45:1 to a 4.5 mA tail [R9]
* Diode: 4 um at 2x minimum length, the tail's unit finger; V_GS 0.89 V (the ib window is 0.4-1.0 V)
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1
* Enable: pass switch from the diode to the tail's gate (about 2 kohm on: with Cbias a 0.3 GHz
* low-pass against the 2f ripple that the tail's C_GD brings back), pull-down when en = 0
XMen ib en vbias_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMoff vbias_tail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* en inverter: minimum size, static control only
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* Cbias: MOS capacitor about 0.3 pF on the tail's gate, holds it against the tail node's ripple
XCbias vss vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=6
* Tail: 45 fingers of the diode's 4 um (4.5 mA = 45 x 100 uA); 2x minimum length for output
* resistance, V_DS about 1.0 V at tt (the pair's source sits at vdd - V_GS)
XMtail tail vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.3 nf=45
* Pair: 14 um at minimum length steers the tail with +-0.5 V a side, 0.76 V differential peak at
* ss_hot (12 um left 0.68 V: the on side runs in triode at the swing's bottom and the off side
* still conducts); input 21 fF a side (C_GS plus C_GD times 1.8 by Miller), 1% of the tank's 2 pF
XMp outn inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4
XMn outp inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4
* Loads: 168 ohm a side (two res_high_po 2.85 x 1.7 um in parallel, 337 ohm each: 325 ohm/sq
* body plus 115 ohm of heads): 2.25 mA x 168 = 0.38 V drop, common mode 1.42 V at tt; full
* switching gives 4.5 mA x 168 = 0.76 V differential peak, and R rises 20% at ss_hot
XRLp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLn1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLn2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.7
* Wire load: 60 um of met3 from the VCO tank to the pair's gates, 0.1 fF/um (goes when drawn)
Cw_inp inp vss 6f
Cw_inn inn vss 6f
* Wire load: 150 um of met3 from the loads to the ILFD's injection gates, 0.1 fF/um (goes when
* drawn)
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends cml_buf
