* ilfd: divide-by-3 injection-locked LC divider at 1.5 GHz, second-harmonic-enhanced injection (architecture: Blocks)
* Ports: vdd vss tp tn injp injn c0 c1 c2 ib
* Tank: coil_ilfd (8 nH, off-block, centre tap to vdd) with 1.41 pF differential at 1.5 GHz.
* Injection: M3/M4 take 3f0 at their gates (injp/injn, about 1.45 V common mode) and sit on the
* core's tail node, which carries 2f0; their drain currents hold the f0 product 3f0 - 2f0
* (second-harmonic enhancement, the W-band divide-by-3 of IEEE MTT June 2012 at 1.5 GHz).
.subckt ilfd vdd vss tp tn injp injn c0 c1 c2 ib
* Diffusion areas and perimeters: 0.29 um contacted diffusion a finger, shared between fingers

* --- Core ---------------------------------------------------------------------------------
* Cross-coupled pair: wide (96 um) so that it keeps its negative resistance (> 2/Rp = 6 mS
* at Rp = 320 ohm) while the injection pair takes its share of the tail at each 3f0 peak;
* narrower (24-64 um) it was quenched by the injection or held the lock range under +-1 %
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
* Tail: 28x the 100 uA diode -> 2.8 mA (3 mA budget); 2x minimum length for output resistance.
* The 2f0 at the tail (about 70 mV) is set by the pair's commutation, not by this drain's capacitance
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.3 nf=14 ad=8.12 as=9.28 pd=60.1 ps=68.6
* Bias diode: 100 uA from the bias block's ib_ilfd, about 0.75 V at tt
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Injection (mixer) pair -----------------------------------------------------------------
* Gate at 3f0, source on the tail node at 2f0: drain current at 3f0 - 2f0 = f0 into the tank.
* 2x the core's width: with gates at 1.45 V against the core's 1.8 V they still take a large
* share of the tail near each core crossing (the mixing window); lock range grew with this width
* (+-0.3 % at 24 um, +-2 % at 192 um, tt). Body tied to the source (tail), in its own p-well
* in deep n-well: no body effect, 0.2 V lower threshold at a 0.9 V source, wider lock range.
XM3 tp injp tail tail sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.8 as=29 pd=206 ps=214
XM4 tn injn tail tail sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.8 as=29 pd=206 ps=214

* --- Fixed tank capacitance ---------------------------------------------------------------
* 2 x 0.53 pF MIM across the tank (one each way round, for symmetric bottom plates): with the
* devices, bank and coil, 1.5 GHz at code 4
XCf1 tp tn sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
XCf2 tn tp sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3

* --- De-Q resistor ------------------------------------------------------------------------
* 700 ohm across the tank: Q from 11 to about 5, the amplitude from 1.5 V to 0.75 V peak;
* lock range ~ I_inj wL / (2 A) so the lower swing widens it (in lock the noise is the VCO's)
XRdq tp tn vss sky130_fd_pr__res_high_po w=2.85 l=4.9

* --- 3-bit bank: a bit at 1 takes its capacitor out (switch off); 1.6 % a step ---------------
* Local inverters: switch gate = not(bit)
XMi0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* Unit (bit 0): 2 x 100 fF MIM in series through a differential switch; Ron 40 ohm keeps its Q > 40
XCb0p tp b0p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCb0n tn b0n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMs0 b0p c0b b0n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* Bit 1: twice the unit
XCb1p tp b1p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCb1n tn b1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs1 b1p c1b b1n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* Bit 2: four times the unit
XCb2p tp b2p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCb2n tn b2n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMs2 b2p c2b b2n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* Switch nodes biased from the bit itself through 20 kohm (>> the branch's 1.1 kohm reactance):
* 0 V when on, vdd when off (junctions reverse biased, least off capacitance)
XRb0p b0p c0 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb0n b0n c0 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb1p b1p c1 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb1n b1n c1 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb2p b2p c2 vss sky130_fd_pr__res_high_po w=0.35 l=16
XRb2n b2n c2 vss sky130_fd_pr__res_high_po w=0.35 l=16

* Wire load: 60 um of met4 from the pair to the coil pad, 0.1 fF/um (goes when drawn)
Cw_tp tp vss 6f
Cw_tn tn vss 6f
.ends ilfd
