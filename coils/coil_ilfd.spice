.subckt coil_ilfd p n ct vss
.param lh=8n f0=1.5g rh={2*3.14159265*f0*lh/coil_q}
L1 p m1 {lh}
R1 m1 ct {rh}
L2 ct m2 {lh}
R2 m2 n {rh}
* shunt capacitance of a 16 nH octagon on met5, per side
Cp p vss 80f
Cn n vss 80f
.ends coil_ilfd
