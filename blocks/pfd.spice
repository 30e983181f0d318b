.subckt pfd vdd vss ref fb rst_n up upb dn dnb

* ref flip-flop, tspc with d = vdd
XMa1_ref arm_ref_p ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15   $ minimum length, 150 MHz
XMa2_ref armref rst arm_ref_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa3_ref armref rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMb1_ref qbref armref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMb2_ref qbref ref qb_ref_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb3_ref qb_ref_n armref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMc1_ref upint qbref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMc2_ref upint qbref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15

* fb flip-flop
XMa1_fb arm_fb_p fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa2_fb armfb rst arm_fb_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa3_fb armfb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMb1_fb qbfb armfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMb2_fb qbfb fb qb_fb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb3_fb qb_fb_n armfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMc1_fb dnint qbfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMc2_fb dnint qbfb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15

* reset, nand, two inverters and a nand with rst_n
* the loop's delay is the pulse width in lock: above the pump's 200 ps switch time, no longer
* rst_n low holds rst high: both flip-flops disarmed, up and dn low
XMr1 rstb upint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMr2 rstb dnint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMr3 rstb upint rst_nand_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMr4 rst_nand_n dnint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMd1p rstd1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    $ about 30 ps a stage
XMd1n rstd1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMd2p rstd2 rstd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMd2n rstd2 rstd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMd3p rst rstd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15     $ drives four disarm gates
XMd3n rst rstd2 rst_hold_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMd4p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ minimum: a static hold, off the loop's edge
XMd4n rst_hold_n rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  $ on in lock, at the foot

* up and upb: two inverters, or a transmission gate and one inverter, crossing together
XMu1p up_1 upint vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMu1n up_1 upint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMu2p up up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMu2n up up_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15     $ fast fall: the pmos pair makes before it breaks
XMu3n up_tg vdd upint vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    $ always on, an inverter's delay
XMu3p up_tg vss upint vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMu4p upb up_tg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMu4n upb up_tg vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15

* dn and dnb, the same
XMn1p dn_1 dnint vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn1n dn_1 dnint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMn2p dn dn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15      $ net charge near zero at tt
XMn2n dn dn_1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XMn3n dn_tg vdd dnint vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMn3p dn_tg vss dnint vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn4p dnb dn_tg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMn4n dnb dn_tg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends pfd
