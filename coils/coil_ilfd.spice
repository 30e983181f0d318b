* coil_ilfd: the ILFD's centre-tapped coil, off-block, never drawn (architecture: Blocks, ilfd)
* Ports: p n ct vss. 8 nH between p and n, as two 4 nH halves to the centre tap.
* Q at 1.5 GHz is the corner's coil_q: each half's series resistance is w*L/Q at 1.5 GHz.
.subckt coil_ilfd p n ct vss
.param lh=4n f0=1.5g rh={2*3.14159265*f0*lh/coil_q}
L1 p m1 {lh}
R1 m1 ct {rh}
L2 ct m2 {lh}
R2 m2 n {rh}
* Pi-model shunt capacitance of an 8 nH coil on met5 to the substrate, per side
Cp p vss 60f
Cn n vss 60f
.ends coil_ilfd
