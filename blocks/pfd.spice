* pfd: TSPC tri-state phase-frequency detector, 150 MHz, reset delay past the pump's switch time
* (architecture: Blocks)
* Ports: vdd vss ref fb up upb dn dnb
*
* Each side is a TSPC flip-flop with D = vdd: stage 1 (armx) is armed high while its clock is
* low, stage 2 (qb) falls on the clock's rising edge when armed. rst = up AND dn, delayed, disarms
* both sides; a side stays disarmed until its clock has gone low, so a reset never re-fires on a
* clock that is still high. The up/dn pulses in lock are as wide as the reset loop (about 250 ps at
* tt), longer than the pump's switch time (about 200 ps), so there is no dead zone.
* up rises when ref leads fb; dn when fb leads. upb, dnb are the complements, each from a matched
* path (one inverter plus an always-on transmission gate against two inverters), so the pump's
* steering switches change together.
.subckt pfd vdd vss ref fb up upb dn dnb

* --- ref side: TSPC stage 1, armref high while ref is low and rst is low -----------------------
* Stage devices: minimum length for speed at 150 MHz; the dynamic nodes hold for half a period
XMa1_ref arm_ref_p ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa2_ref armref rst arm_ref_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa3_ref armref rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* Stage 2: qbref falls on ref's rising edge when armed; charged back when disarmed
XMb1_ref qbref armref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMb2_ref qbref ref qb_ref_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb3_ref qb_ref_n armref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* upint = NOT qbref: the up state that feeds the reset AND and the output buffers
XMc1_ref upint qbref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMc2_ref upint qbref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15

* --- fb side: the same flip-flop on fb --------------------------------------------------------
XMa1_fb arm_fb_p fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa2_fb armfb rst arm_fb_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMa3_fb armfb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMb1_fb qbfb armfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMb2_fb qbfb fb qb_fb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMb3_fb qb_fb_n armfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMc1_fb dnint qbfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMc2_fb dnint qbfb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15

* --- Reset: rstb = NAND(upint, dnint), then three inverters -> rst ---------------------------
* The chain's length sets the up/dn pulse width in lock (about 250 ps at tt): it must exceed the
* pump's switch time (about 200 ps) so that both currents reach full value (no dead zone), and
* stay short because pump mismatch times the width is static phase error and ripple.
XMr1 rstb upint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMr2 rstb dnint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMr3 rstb upint rst_nand_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMr4 rst_nand_n dnint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* Delay inverters: minimum size, about 30 ps each (the reset delay's trim)
XMd1p rstd1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMd1n rstd1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMd2p rstd2 rstd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMd2n rstd2 rstd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* Last stage drives both sides' disarm devices (four gates): minimum length, 2x width
XMd3p rst rstd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMd3n rst rstd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* --- Output buffers: each output drives a steering switch and its dummy -----------------------
* up = upint through two inverters; upb = upint through an always-on transmission gate and one
* inverter: the gate stands in for the second inverter's delay, so up and upb cross together.
* Final stages: up/upb 3/1.5 and dn/dnb 10/5 (not equal): the pump's net charge per period at
* zero phase offset goes with the switches' gate edge rates (slower up edges: more up charge).
* With equal 4/2 stages it was -13 fC (33 ps of static phase error); these sizes bring it to
* -0.1 fC at tt and 0.85 V, +0.4 fC at ss_hot and 0.35 V, -3.2 fC at ff_cold and 1.35 V.
XMu1p up_1 upint vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMu1n up_1 upint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMu2p up up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMu2n up up_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XMu3n up_tg vdd upint vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMu3p up_tg vss upint vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMu4p upb up_tg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XMu4n upb up_tg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* dn, dnb: the same from dnint, final stages 10/5 (see above)
XMn1p dn_1 dnint vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn1n dn_1 dnint vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMn2p dn dn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMn2n dn dn_1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XMn3n dn_tg vdd dnint vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMn3p dn_tg vss dnint vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMn4p dnb dn_tg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMn4n dnb dn_tg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends pfd
