.subckt ilfd vdd vss tp tn injp injn c0 c1 c2 trim ib tx_a tx_b

* tail
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 100 uA reference
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=16 ad=9.3 as=10.4 pd=69 ps=78       $ 1.6 mA: widest range of 0.8-2.0 mA
XCib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                           $ holds the tail gate

* cross-coupled pair
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=7 as=8.1 pd=51 ps=60              $ still starts at ss_hot
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=7 as=8.1 pd=51 ps=60

* injection pair: gate at 3f0, source on the tail's 2f0 through coil_tx, drain current at f0
XMti tx_b ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=16 ad=9.3 as=10.4 pd=69 ps=78    $ 1.6 mA of its own: it cannot starve the core
XCtx tail tx_a sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          $ 1.8 pF: with coil_tx, range flat over 1.2-4.8 pF
XM3 tp gp tx_b vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.9 as=22 pd=154 ps=163    $ widest range of 96-192 um
XM4 tn gn tx_b vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.9 as=22 pd=154 ps=163
XCcp injp gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 5x the gate
XCcn injn gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRgp gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=20                                      $ the core's gate level: same overdrive
XRgn gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=20

* de-Q across the tank, 3 kohm: coil's Q 11 to 7.1 at tt
XRq tp tn vss sky130_fd_pr__res_high_po w=0.69 l=5.4                                       $ with the 1.6 mA core, widest of 2-4 kohm

* fixed capacitance
XCf1 tp tn sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14     $ 1.5 GHz at code 4 (tt), with the drawn wiring
XCf2 tn tp sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14

* trim: the locked range sits above the free-running frequency, so the trim state takes out
* what injection takes out; the gate falls to ib, not vss, when off
XMtg_p trim_g trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMtg_n trim_g trim ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCtrp tp trp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5                                        $ 1.2 % of f: centre -0.3 to +0.7 %
XCtrn tn trn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMtrs trp trim_g trn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XRtrp trp trim vss sky130_fd_pr__res_high_po w=0.35 l=16
XRtrn trn trim vss sky130_fd_pr__res_high_po w=0.35 l=16

* bank, a bit at 1 takes its capacitor out; switch gates fall to ib, not vss, when off
XMi0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi0n c0b c0 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi1n c1b c1 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi2n c2b c2 ib vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCb0p tp b0p sky130_fd_pr__cap_mim_m3_1 w=5.83 l=5.83                                    $ weights 1 : 1.88 : 3.76, code 3-4 in line
XCb0n tn b0n sky130_fd_pr__cap_mim_m3_1 w=5.83 l=5.83
XMs0 b0p c0b b0n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
XCb1p tp b1p sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
XCb1n tn b1n sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
XMs1 b1p c1b b1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
XCb2p tp b2p sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48
XCb2n tn b2n sky130_fd_pr__cap_mim_m3_1 w=11.48 l=11.48
XMs2 b2p c2b b2n vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=4
XRb0p b0p c0 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb0n b0n c0 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb1p b1p c1 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb1n b1n c1 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb2p b2p c2 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb2n b2n c2 vss sky130_fd_pr__res_high_po w=0.35 l=16
.ends ilfd
