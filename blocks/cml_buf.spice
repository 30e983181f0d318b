.subckt cml_buf vdd vss inp inn outp outn en ib

* bias and enable
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 100 uA reference
XMen ib en vbias_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15                                   $ with Cbias, a 0.3 GHz low-pass
XMoff vbias_tail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCbias vss vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=6 l=6

* input coupling: the gates sit at vcm, apart from the tank, whose nodes peak near 2.7 V
XCc_p inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10                 $ 0.2 pF, 0.76 of the swing on the gate
XCc_n inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRg_p gp vcm vss sky130_fd_pr__res_high_po w=0.35 l=20            $ 40 MHz corner, 1% of the tank's loss
XRg_n gn vcm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcm_hi vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=20         $ 0.8 vdd: V_GS 1.72 V at the largest swing
XRcm_lo vcm vcm_en vss sky130_fd_pr__res_high_po w=0.35 l=80
XMcm_en vcm_en en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       $ no divider current with en low
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail and pair
XMtail tail vbias_tail vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=60 ad=34.8 as=35.4 pd=258 ps=263   $ 6 mA
XMp outn gp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.8   $ steers 6 mA on the vco's +-0.48 V, tail saturated at vcm
XMn outp gn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.8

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
