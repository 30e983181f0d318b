.subckt cml_buf vdd vss inp inn outp outn en ib

* bias and enable
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 100 uA reference
XMen ib en vbias_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15                                   $ with Cbias, a 0.3 GHz low-pass
XMoff vbias_tail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCbias vss vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=6

* tail and pair
XMtail tail vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=60 ad=34.8 as=35.4 pd=258 ps=263   $ 6 mA
XMp outn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7         $ steers 6 mA on the vco's +-0.48 V
XMn outp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* loads, 112 ohm a side: pole near 8 GHz into the injection gates
XRLp1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLp2 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLp3 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLn1 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLn2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.7
XRLn3 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.7

* wire loads, 60 um of met3 from the vco tank and 150 um to the injection gates
Cw_inp inp vss 6f
Cw_inn inn vss 6f
Cw_outp outp vss 15f
Cw_outn outn vss 15f
.ends cml_buf
