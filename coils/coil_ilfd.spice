.subckt coil_ilfd p n ct vss
* 16 nH between p and n as two coupled halves; a centre-tapped octagon couples its halves, so the
* common mode sees lh*(1-k) a side and resonates far above 2f0. Q at f0 is the corner's coil_q:
* f0 is the coil's design frequency, a property of the coil that stays whatever the reference
.param k=0.6 lh={8n/(1+k)} f0=1.5g rh={2*3.14159265*f0*8n/coil_q}
L1 p m1 {lh}
R1 m1 ct {rh}
L2 ct m2 {lh}
R2 m2 n {rh}
K1 L1 L2 {k}
* shunt capacitance of a 16 nH octagon on met5, per side
Cp p vss 80f
Cn n vss 80f
.ends coil_ilfd
