.subckt drv vdd vss in out

* four inverters, taper 3, p/n 2:1 for the duty cycle
XM1p s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ 3 fF on the div2 output
XM1n s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM4p out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74         $ 70 fF of gate into the spine's 225 fF
XM4n out s3 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* wire load, 30 um of met2 from the div2 output
Cw_in in vss 3f
.ends drv
