.subckt vco vdd vss tp tn vctrl b0 b1 b2 b3 en ib

* bias and enable
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16      $ 100 uA at 0.85 V, inside the bias's window
XMen ib en tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ with the tail's gate, a mirror filter
XMoff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_invp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_invn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail
XMtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=231 l=0.3 nf=77 ad=33.93 as=33.93 pd=256.74 ps=256.74   $ 4 mA, 2x lmin for flicker
XCtail tail vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                          $ best swing of 0.03-1 pF

* cross-coupled pair
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06    $ gm 3x tank loss at Q 10
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* varactor gate ladder, 187 kohm
XRvb0 vdd vb_hi vss sky130_fd_pr__res_high_po w=0.35 l=20                   $ 0.89 vdd: gate 1.96 V over vctrl 0.35 V at ff_cold
XRvb1 vb_hi vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40                  $ taps 0.22 vdd apart: the slices keep their spacing
XRvb2 vb_mid vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
XRvb3 vb_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=84
XCvb_hi vb_hi vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15                      $ holds the taps at 2f0
XCvb_mid vb_mid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCvb_lo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* varactor, four AC-coupled slices a side, centres staggered for a straight f(vctrl)
XCc_n_hi_p tp vg_n_hi_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                       $ 5x the slice: the gate takes the swing
XMv_n_hi_p vctrl vg_n_hi_p vctrl vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9   $ centre near vctrl 0.95 V
XRv_n_hi_p vg_n_hi_p vb_hi vss sky130_fd_pr__res_high_po w=0.35 l=40                               $ 2% of the tank's loss
XCc_n_hi_n tn vg_n_hi_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_hi_n vctrl vg_n_hi_n vctrl vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XRv_n_hi_n vg_n_hi_n vb_hi vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_mid_p tp vg_n_mid_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_mid_p vctrl vg_n_mid_p vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45   $ centre near 0.55 V, half size
XRv_n_mid_p vg_n_mid_p vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_mid_n tn vg_n_mid_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_mid_n vctrl vg_n_mid_n vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XRv_n_mid_n vg_n_mid_n vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_lo_p tp vg_n_lo_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_lo_p vctrl vg_n_lo_p vctrl vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77   $ centre near 0.2 V
XRv_n_lo_p vg_n_lo_p vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_lo_n tn vg_n_lo_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_lo_n vctrl vg_n_lo_n vctrl vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_n_lo_n vg_n_lo_n vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_p_hi_p tp vg_p_hi_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_p_hi_p vctrl vg_p_hi_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77   $ accumulation, centre near 1.45 V
XRv_p_hi_p vg_p_hi_p vb_hi vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_p_hi_n tn vg_p_hi_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_p_hi_n vctrl vg_p_hi_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_p_hi_n vg_p_hi_n vb_hi vss sky130_fd_pr__res_high_po w=0.35 l=40

* bank, a bit at 1 takes its capacitor out, bands about 1% apart
* an off switch's gate falls to ib, not vss: its switched nodes swing about vdd, so a gate at
* 0 V would see 2.5 V, while at ib it stays 0.4 V below their lowest point and off
XMi0p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0n b0_b b0 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n b1_b b1 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n b2_b b2 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n b3_b b3 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb0p tp sw0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85                                               $ 50 fF, 2.4% of the tank
XCb0n tn sw0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMs0 sw0p b0_b sw0n vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24     $ Q 30 on, 14% residue off
XRs0p sw0p b0 vss sky130_fd_pr__res_high_po w=0.35 l=20                                               $ 0 V on, vdd off: junctions reversed
XRs0n sw0n b0 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb1p tp sw1p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCb1n tn sw1n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XMs1 sw1p b1_b sw1n vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
XRs1p sw1p b1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs1n sw1n b1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb2p tp sw2p sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84
XCb2n tn sw2n sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84
XMs2 sw2p b2_b sw2n vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=16 ad=9.86 as=11.092 pd=72.64 ps=81.72
XRs2p sw2p b2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs2n sw2n b2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCb3p tp sw3p sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
XCb3n tn sw3n sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
XMs3 sw3p b3_b sw3n vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=32 ad=19.72 as=20.952 pd=145.28 ps=154.36
XRs3p sw3p b3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs3n sw3n b3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* fixed capacitance, one each way round for symmetric bottom plates
XCfix1 tp tn sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73     $ band 15 at 4.9 GHz (tt)
XCfix2 tn tp sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73

* wire load, 50 um of met3 to the coil pad
Cw_tp tp vss 5f
Cw_tn tn vss 5f
.ends vco
