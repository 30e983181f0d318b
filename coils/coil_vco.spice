* coil_vco: the VCO's centre-tapped coil, off-block, never drawn (architecture: Blocks, vco)
* Ports: p n ct vss. 1.2 nH between p and n, as two 0.6 nH halves to the centre tap.
* Q at 4.5 GHz is the corner's coil_q (10 at ss_hot, 11 at tt, 12 at ff_cold): each half's
* series resistance is w*L/Q at 4.5 GHz. The shunt capacitances are lossless, so the Q at the
* coil's own frequency is set by the series resistance alone.
.subckt coil_vco p n ct vss
.param lh=0.6n f0=4.5g rh={2*3.14159265*f0*lh/coil_q}
L1 p m1 {lh}
R1 m1 ct {rh}
L2 ct m2 {lh}
R2 m2 n {rh}
* Pi-model shunt capacitance of a 1.2 nH octagonal coil on met5 to the substrate, per side
Cp p vss 25f
Cn n vss 25f
.ends coil_vco
