.subckt coil_tx a b vss
* 1.4 nH from the ilfd's tail capacitor to its injection pair's sources: series-tuned near 2f0
.param l=1.4n f0=3g rs={2*3.14159265*f0*l/coil_q}
L1 a m {l}
R1 m b {rs}
* shunt capacitance of a 1.4 nH octagon on met5, per side
Ca a vss 20f
Cb b vss 20f
.ends coil_tx
