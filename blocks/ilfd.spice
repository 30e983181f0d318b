* ilfd: divide-by-3 injection-locked LC divider at 1.5 GHz, second-harmonic-enhanced injection (architecture: Blocks)
* Ports: vdd vss tp tn injp injn c0 c1 c2 trim ib
* Tank: coil_ilfd (8 nH, off-block, centre tap to vdd) with 1.41 pF differential at 1.5 GHz.
* Injection: M3/M4 take 3f0 at their gates (injp/injn from cml_buf, common mode about 1.42 V) and sit on the
* core's tail node, which carries 2f0; their drain currents hold the f0 product 3f0 - 2f0
* (second-harmonic enhancement, the W-band divide-by-3 of IEEE MTT June 2012 at 1.5 GHz).
.subckt ilfd vdd vss tp tn injp injn c0 c1 c2 trim ib
* Diffusion areas and perimeters: 0.29 um contacted diffusion a finger, shared between fingers

* --- Core ---------------------------------------------------------------------------------
* Cross-coupled pair: wide (96 um) so that it keeps its negative resistance (> 2/Rp = 5.3 mS
* at Rp = 380 ohm) while the injection pair takes its share of the tail at each 3f0 peak;
* at 12-24 um beside a wide injection pair the injection quenched the oscillation (tt)
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
* Tail: 28 fingers of the diode's 4 um -> 2.8 mA (3 mA budget); 2x minimum length for output
* resistance; V_DS about 0.9 V at tt (the tail sits at vdd - V_GS of the pair).
* The tail's 2f0 (60-80 mV at tt) is set by the pair's commutation: 300 fF more on the tail
* changed it by under 10 %, so this drain's capacitance is not worth trading for headroom
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.3 nf=28 ad=16.2 as=17.4 pd=120 ps=129
* Bias diode: 100 uA from the bias block's ib_ilfd; 4 um at 2x minimum length puts ib inside
* the bias's 0.4-1.0 V window (2 um gave 1.02 V at tt)
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- Injection (mixer) pair -----------------------------------------------------------------
* Gate at 3f0, source on the tail node at 2f0: drain current at 3f0 - 2f0 = f0 into the tank.
* 2x the core's width: with gates at 1.45 V against the core's 1.8 V they still take a large
* share of the tail near each core crossing (the mixing window); lock range grew with this width
* (under +-0.5 % at 24 um, +-1.5 % at 192 um, no wider at 256-288 um; tt). Body tied to the
* source (tail), in its own p-well in deep n-well: no body effect at the 0.9 V tail, so a lower
* threshold and a wider lock range than with the body at vss.
XM3 tp injp tail tail sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.8 as=29 pd=206 ps=214
XM4 tn injn tail tail sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.8 as=29 pd=206 ps=214

* --- Fixed tank capacitance ---------------------------------------------------------------
* 2 x 0.53 pF MIM across the tank (one each way round, for symmetric bottom plates): with the
* devices, bank and coil, 1.5 GHz at code 4
XCf1 tp tn sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
XCf2 tn tp sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3

* --- De-Q resistor ------------------------------------------------------------------------
* 700 ohm across the tank: with the coil's 830 ohm, Rp = 380 ohm, Q from 11 to about 5, the
* swing from 1.5 V to 0.8 V differential peak; lock range = (1/2Q) m/sqrt(1-m^2) ~ I_inj wL/(2A)
* for small m, so the lower swing widens it (inside the lock range the noise is the VCO's)
XRdq tp tn vss sky130_fd_pr__res_high_po w=2.85 l=4.9

* --- 3-bit bank: a bit at 1 takes its capacitor out (switch off); 1.6 % a step ---------------
* Local inverters: switch gate = not(bit)
XMi0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMi2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMi2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* Unit (bit 0): 2 x 100 fF MIM in series through a differential switch; Ron about 40 ohm
* (estimate) against the branch's 2.4 kohm reactance: its Q about 60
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
