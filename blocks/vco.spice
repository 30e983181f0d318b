* vco: NMOS cross-coupled LC VCO, 4.40-4.60 GHz over 16 bands (architecture: Blocks)
* Ports: vdd vss tp tn vctrl b0 b1 b2 b3 en ib
* Tank: coil_vco (1.2 nH differential, off-block, centre tap to vdd) with about 2.1 pF a side at
* 4.5 GHz: fixed MIM, a 4-bit binary MIM bank (16 bands, about 1% apart, 4.10-4.91 GHz at tt) and
* AC-coupled MOS varactor slices (Kvco +125 to +150 MHz/V at 4.5 GHz at tt, f rising with
* vctrl). The varactor gates are biased through res_high_po so that vctrl (on the slices' sources
* and drains) tunes over the window 0.35-1.35 V around the hold voltage 0.85 V [R7, R8, R10].
* band = {b3..b0} counts up in frequency: a bit at 1 takes its capacitor out (its switch off).
* Diffusion: 0.29 um contacted diffusion a finger, shared between fingers.
.subckt vco vdd vss tp tn vctrl b0 b1 b2 b3 en ib

* --- Bias and enable -------------------------------------------------------------------------
* Diode: 100 uA from the bias's ib_vco; V_GS 0.85 V at tt, inside the bias's 0.4-1.0 V window
* (4 um gave 0.89 V, 2 um 1.02 V); 2x minimum length like the tail it mirrors to
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Enable: pass switch from the diode to the tail's gate, pull-down when en = 0 (the VCO stops;
* the diode keeps its 100 uA); the tail's 0.5 pF gate with this switch's 2 kohm filters the mirror
XMen ib en tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en inverter: minimum size, static control only
XMen_invp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_invn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Tail: 77 of the diode's 3 um fingers (38.5:1) at 2x minimum length for low flicker noise and
* output resistance; V_DS 0.82 V at the operating point, where it carries 3.84 mA, about 4.0 mA
* on average while oscillating (architecture budget 4 mA); V_DSAT 0.16 V
XMtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=231 l=0.3 nf=77 ad=33.93 as=33.93 pd=256.74 ps=256.74
* Tail capacitor 0.25 pF: holds the tail node at 2f0, so the pair draws its current in pulses at
* the swing's peaks; the best of 0.03-1 pF (differential swing at tt, band 9, vctrl 0.69 V:
* 0.955 V at 0.03 pF, 0.988 V at 0.25 pF, 0.973 V at 0.46 pF, 0.948 V at 1 pF)
XCtail tail vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* --- Cross-coupled pair -------------------------------------------------------------------------
* gm = 16.1 mS each at 1.92 mA (tt), 3.0x the tank loss 2/Rp = 5.4 mS (Rp = 373 ohm differential
* at Q 11), for start-up at ss_hot's Q 10; 64 um gave no more swing (0.977 against 0.973 V, tt,
* band 9). The swing, about 1.0 V differential peak at 4.5 GHz (tt), is the tail's limit
* (2/pi) I Rp = 0.95 V at Q 11 plus what the tail capacitor adds: more needs more current or a
* better coil
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* --- Varactor: four AC-coupled slices a side --------------------------------------------------
* One slice's C-V, smeared by the +-0.5 V swing on its gate, spans about 1 V of vctrl and peaks
* in slope at its centre; the slices' centres are staggered so that their sum is near linear over
* the window (tt, band 8, slope over each quarter of 0.35-1.35 V: 124, 142, 132, 134 MHz/V;
* one slice, in an early run, gave 98, 164, 166, 104). Small-signal C-V centres (the swing
* widens each):
*   n_hi  nfet, gate at vdd:     centre near vctrl 1.1 V
*   n_mid nfet, gate at vb_mid:  centre near 0.7 V (half size: the middle is where the others
*                                overlap)
*   n_lo  nfet, gate at vb_lo:   centre near 0.35 V
*   p_hi  pfet in accumulation (n-well and source/drain at vctrl), gate at vdd: centre near 1.6 V,
*         carries the window's top where the nfet slices, whose gates cannot go above vdd, run out
* Each slice: MIM coupling capacitor 0.52 pF from the tank, 5x the slice's own capacitance or
* more, so the gate takes most of the tank's swing; gate biased through 41 kohm of res_high_po
* (four a side in parallel, 10 kohm across 186 ohm of tank: 1.8% of the tank's loss).
* R (Cc + Cvar) = 25 ns: a vctrl change faster than about 6 MHz reaches the varactor reduced by
* Cvar/(Cc + Cvar), up to 15%.
* Gate bias ladder: 183 kohm from vdd, 10 uA; vb_mid 1.40 V, vb_lo 0.99 V at tt
XRvb1 vdd vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40
XRvb2 vb_mid vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
XRvb3 vb_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100
* Ladder decoupling: 0.46 pF each holds the taps against the slices' 2f0 currents
XCvb_mid vb_mid vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCvb_lo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Slice n_hi: 18/0.5 nf=9 (9 um^2 of gate, about 75 fF inverted)
XCc_n_hi_p tp vg_n_hi_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_hi_p vctrl vg_n_hi_p vctrl vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XRv_n_hi_p vg_n_hi_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_hi_n tn vg_n_hi_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_hi_n vctrl vg_n_hi_n vctrl vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XRv_n_hi_n vg_n_hi_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
* Slice n_mid: 8/0.5 nf=4
XCc_n_mid_p tp vg_n_mid_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_mid_p vctrl vg_n_mid_p vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XRv_n_mid_p vg_n_mid_p vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_mid_n tn vg_n_mid_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_mid_n vctrl vg_n_mid_n vctrl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
XRv_n_mid_n vg_n_mid_n vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=40
* Slice n_lo: 24/0.5 nf=12
XCc_n_lo_p tp vg_n_lo_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_lo_p vctrl vg_n_lo_p vctrl vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_n_lo_p vg_n_lo_p vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_n_lo_n tn vg_n_lo_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_n_lo_n vctrl vg_n_lo_n vctrl vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_n_lo_n vg_n_lo_n vb_lo vss sky130_fd_pr__res_high_po w=0.35 l=40
* Slice p_hi: 24/0.5 nf=12; its n-well sits at vctrl (a well of its own)
XCc_p_hi_p tp vg_p_hi_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_p_hi_p vctrl vg_p_hi_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_p_hi_p vg_p_hi_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=40
XCc_p_hi_n tn vg_p_hi_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMv_p_hi_n vctrl vg_p_hi_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.77 as=3.77 pd=29.77 ps=29.77
XRv_p_hi_n vg_p_hi_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=40

* --- 4-bit bank: a bit at 1 takes its capacitor out; bands about 1% apart -----------------------
* Each bit: a MIM capacitor from each tank node to a switched node, an nfet switch between the two
* switched nodes (their midpoint a virtual ground), 50/100/200/400 fF a side; bit 0 is 2.4% of the
* tank's 2.1 pF a side, about 1% in f once the off switch's own capacitance is counted.
* Switches: Ron 800 ohm um / w at V_GS 1.8 V, so Ron C stays the same in every bit: Q 30 at 4.5 GHz
* (bit 0: 47 ohm, 24 ohm a side, with 50 fF); off, their diffusion (biased at vdd) leaves 14% of
* the capacitance in (tt: the bank takes out 642 of its 749 fF a side; bit 0 42 fF).
* Switched nodes biased from the bit itself through 21 kohm of res_high_po: 0 V when on (the
* switch at V_GS = vdd), vdd when off (junctions reverse biased, switch held off over the swing).
* Local inverters: switch gate = not(bit); minimum size, static control only
* Bit 0
XMi0p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0n b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb0p tp sw0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCb0n tn sw0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMs0 sw0p b0_b sw0n vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24
XRs0p sw0p b0 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs0n sw0n b0 vss sky130_fd_pr__res_high_po w=0.35 l=20
* Bit 1: twice bit 0
XMi1p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb1p tp sw1p sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCb1n tn sw1n sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XMs1 sw1p b1_b sw1n vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4
XRs1p sw1p b1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs1n sw1n b1 vss sky130_fd_pr__res_high_po w=0.35 l=20
* Bit 2: four times bit 0
XMi2p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb2p tp sw2p sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84
XCb2n tn sw2n sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84
XMs2 sw2p b2_b sw2n vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=16 ad=9.86 as=11.092 pd=72.64 ps=81.72
XRs2p sw2p b2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs2n sw2n b2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* Bit 3: eight times bit 0
XMi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb3p tp sw3p sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
XCb3n tn sw3n sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
XMs3 sw3p b3_b sw3n vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=32 ad=19.72 as=20.952 pd=145.28 ps=154.36
XRs3p sw3p b3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRs3n sw3n b3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* --- Fixed tank capacitance ---------------------------------------------------------------------
* 2 x 0.33 pF MIM across the tank (one each way round, for symmetric bottom plates), 1.32 pF a
* side: sets band 15 at vctrl 1.35 V to 4.91 GHz at tt with the CML buffer's load
XCfix1 tp tn sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73
XCfix2 tn tp sky130_fd_pr__cap_mim_m3_1 w=12.73 l=12.73

* Wire load: 50 um of met3 from the pair to the coil pad, 0.1 fF/um (goes when drawn)
Cw_tp tp vss 5f
Cw_tn tn vss 5f
.ends vco
