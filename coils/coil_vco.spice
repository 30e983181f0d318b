.subckt coil_vco p n ct vss
* 1.2 nH between p and n as two coupled halves; a centre-tapped octagon couples its halves, so the
* common mode sees lh*(1-k) a side. Q at 4.5 GHz is the corner's coil_q: f0 is the coil's design
* frequency, a property of the coil that stays whatever the reference
.param k=0.6 lh={0.6n/(1+k)} f0=4.5g rh={2*3.14159265*f0*0.6n/coil_q}
L1 p m1 {lh}
R1 m1 ct {rh}
L2 ct m2 {lh}
R2 m2 n {rh}
K1 L1 L2 {k}
* shunt capacitance of a 1.2 nH octagon on met5, per side
Cp p vss 25f
Cn n vss 25f
.ends coil_vco
