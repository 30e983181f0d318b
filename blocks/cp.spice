* cp: replica-biased current-steering charge pump, Icp = (3 + icp_scale) x 100 uA, with hold and
* window comparators (architecture: Blocks; design review R5, R7, R10, R11, R12)
* Ports: vdd vss up upb dn dnb hold icp_s0 icp_s1 ib vctrl vlo vhi
*
* Sources never switch off: each steers its current either to vctrl or to vbuf, which a unity
* buffer holds at vctrl, so the source drains stay put and no charge is shared when a switch
* closes. A replica branch (half the pump: source, closed switch, closed switch, sink)
* has its middle node vrep held at vctrl by an amplifier (amp_rep) that sets the PMOS sources'
* gate vbp: at any vctrl the up current then equals the down current, which the NMOS sinks take
* from the 20 uA at ib (ratio 20 at icp_scale = 1).
* icp_scale = {icp_s1 icp_s0}: 300 uA fixed legs, +100 uA with icp_s0, +200 uA with icp_s1; the
* replica has the same legs at half, so it follows the scale.
* hold = 1: the sinks' gate vbn goes to vss and vbp to vdd (no pump current), the buffer's input
* goes from vctrl to the ladder's 0.85 V tap and its output is switched onto vctrl.
* vlo = 1 when vctrl < 0.35 V, vhi = 1 when vctrl > 1.35 V: two comparators on a resistor ladder
* from vdd (taps 0.194, 0.472 and 0.75 of vdd: 0.35, 0.85, 1.35 V at 1.8 V).
* Current from vdd at tt: 400 (pump) + 200 (replica) + 10 (PMOS bias) + 100 (buffer) + 2 (amp_rep)
* + 8 (comparators) + 8 (ladder) = about 0.73 mA; budget 0.9 mA.
.subckt cp vdd vss up upb dn dnb hold icp_s0 icp_s1 ib vctrl vlo vhi

* --- Control inverters (minimum size, static) --------------------------------------------------
XMh1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMh1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMs0p s0b icp_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMs0n s0b icp_s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMs1p s1b icp_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMs1n s1b icp_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* --- Bias: diode at ib (20 uA in), its copies for the amplifiers' tails ------------------------
* Mib: diode, unit of the sinks' mirror: w/l = 8/1 at 20 uA, overdrive about 0.15 V so the
* sinks (same l) keep saturation down to about 0.2 V
XMib ib ib ib_sw vss sky130_fd_pr__nfet_01v8 w=8 l=1
* Mib_k: copy of the sinks' leg switches at 1/20 (w=6 at 20 uA against 120 at 400 uA), so the
* diode sees the same source drop as the sinks and the ratio holds at 20
XMib_k ib_sw vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
* PMOS bias: 10 uA from ib into the diode Mpb gives vpb for the PMOS tails (1 uA per w=1 at l=1)
XMpbn vpb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
* Sinks' gate vbn = ib through a pass switch, pulled to vss in hold (the pump's current off while
* the amplifiers' tails, fed straight from ib, keep running)
XMbnp vbn holdb ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMbnh vbn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* --- Pump sinks: 400 uA = 20 x ib; legs of 300, 100 (icp_s0) and 200 (icp_s1) uA -------------
* Leg switches at the sources: w/l = 60/0.15 at 300 uA drop about 10 mV; the fixed leg's switch
* is always on so that all legs see the same drop
XMn_fix nsrc vbn nsw_fix vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12
XMn_s0 nsrc vbn nsw_s0 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
XMn_s1 nsrc vbn nsw_s1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8
XMnk_fix nsw_fix vdd vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6
XMnk_s0 nsw_s0 icp_s0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
XMnk_s1 nsw_s1 icp_s1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4
* Pump sources: 400 uA, w/l = 300/1 gives about 0.25 V overdrive (vsd >= 0.36 V at vctrl 1.35
* and 1.71 V, where vbp drops to keep the current: the replica loop takes up the triode);
* l = 1 for matching against the replica (about 0.3% of current for 1 sigma)
XMp_fix psrc vbp psw_fix vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=16
XMp_s0 psrc vbp psw_s0 vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=6
XMp_s1 psrc vbp psw_s1 vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10
XMpk_fix psw_fix vss vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12
XMpk_s0 psw_s0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
XMpk_s1 psw_s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8

* --- Steering switches: minimum length for speed and least channel charge --------------------
* The up pair (w=20) carries 400 uA with psrc about 0.3 V above vctrl at the window's top and works
* as a cascode (psrc about 1.2 V) at its bottom; at w=12 the up source ran out of headroom at ss,
* 1.71 V, -40 C and vctrl 1.35 V (up/down mismatch -1.8%, now -0.7%). The down pair (w=5) drops
* about 0.2 V at 0.85 V.
* The replica holds closed copies at half width, so the drops are the same on both sides.
* Up: psrc to vctrl while upb is low, else to vbuf (dummy, gate up)
XMsw_up vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=24 ps=24
XMsw_upd vbuf up psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=24 ps=24
* Down: vctrl to nsrc while dn is high, else vbuf (dummy, gate dnb)
XMsw_dn vctrl dn nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11 ps=11
XMsw_dnd vbuf dnb nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=11 ps=11

* --- Replica branch: half the pump (200 uA), switches closed, node vrep held at vctrl ---------
* Half, not a quarter: the replica's own mismatch against the pump is up/down mismatch; at a
* quarter scale with l = 0.5 sources it was 1.8% in one sample of 3 (pump bench, tt, seed 3)
XMrn_fix nrep vbn nrsw_fix vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6
XMrn_s0 nrep vbn nrsw_s0 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
XMrn_s1 nrep vbn nrsw_s1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
XMrnk_fix nrsw_fix vdd vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3
XMrnk_s0 nrsw_s0 icp_s0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
XMrnk_s1 nrsw_s1 icp_s1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
XMrp_fix prep vbp prsw_fix vdd sky130_fd_pr__pfet_01v8 w=75 l=1 nf=8
XMrp_s0 prep vbp prsw_s0 vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=3
XMrp_s1 prep vbp prsw_s1 vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5
XMrpk_fix prsw_fix vss vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6
XMrpk_s0 prsw_s0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
XMrpk_s1 prsw_s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
* Closed copies of the steering switches (half their width)
XMrsw_up vrep vss prep vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
XMrsw_dn vrep vdd nrep vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
* Hold: the replica's sources are off, so vrep would float; a minimum switch ties it to vbuf
XMrh vrep hold vbuf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* --- amp_rep: vbp rises with vrep - vctrl ------------------------------------------------------
* Symmetric OTA with complementary inputs: the NMOS pair works for vctrl above about 0.7 V, the
* PMOS pair below about 1.0 V; each pair's currents are mirrored to the output, so vbp can sit
* anywhere from 0.2 V to vdd - 0.2 V whatever vctrl is (vbp must reach about 0.5 V at vctrl 1.35 V
* and 1.71 V, where the sources run in triode, and about 1.0 V at vctrl 0.35 V).
* Its transconductance is kept low (1 uA tails, l = 2 inputs: about 20 uS) and vbp carries 8 pF:
* the loop's unity gain (gm_amp * gm_rep * R_rep / C_vbp) then sits below the pole at vrep
* (R_rep about 40 kohm against 0.1 pF); the loop only has to follow vctrl.
* NMOS pair: tail 1.25 uA (w/l 0.5/1 against ib's 8/1 at 20 uA)
XMan_t an_tail ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XMan_a an_a vrep an_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2
XMan_b an_b vctrl an_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2
* PMOS diode loads, 1:1 mirrors: an_a's current sources into vbp; an_b's goes to the NMOS
* diode an_c, which sinks it from vbp
XMan_la an_a an_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
XMan_oa vbp an_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
XMan_lb an_b an_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
XMan_ob an_c an_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
XMan_lc an_c an_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMan_oc vbp an_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
* PMOS pair: tail 1 uA from vpb (w=1 of Mpb's 10 at 10 uA)
XMap_t ap_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMap_a ap_a vrep ap_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=2
XMap_b ap_b vctrl ap_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=2
* NMOS diode loads: ap_a's current sinks from vbp; ap_b's goes to the PMOS diode ap_c, which
* sources it into vbp
XMap_la ap_a ap_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMap_oa vbp ap_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMap_lb ap_b ap_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMap_ob ap_c ap_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
XMap_lc ap_c ap_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
XMap_oc vbp ap_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
* Loop compensation and the sources' gate reservoir against switch kickback: 8 pF to vdd
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* Hold: vbp to vdd (sources off)
XMvbp_h vbp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* --- Buffer: vbuf follows bufin (vctrl, or the 0.85 V tap in hold); complementary inputs ------
* Tails 50 uA each: the buffer absorbs the dummy paths' net charge (the detector's up and dn
* edges are up to 70 ps apart, about 2 uA on average) and holds vbuf within about 5 mV of vctrl at
* tt (with 20 uA tails it sat 25-45 mV low under mismatch, which moved the static phase error by
* 20 ps through the charge shared at the switches); it drives vctrl in hold (slew 100 uA / 22 pF)
XMbn_t bn_tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
XMbn_a bn_d bufin bn_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
XMbn_b vbuf vbuf bn_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
XMbn_la bn_d bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
XMbn_lb vbuf bn_d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
XMbp_t bp_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1
XMbp_a bp_d bufin bp_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5
XMbp_b vbuf vbuf bp_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5
XMbp_la bp_d bp_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
XMbp_lb vbuf bp_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
* vbuf's reservoir: the dummy paths' charge at a switch edge moves it by millivolts only
XCvbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Buffer input: vctrl normally, the 0.85 V tap in hold (transmission gates, gates only behind)
XMbi1n bufin holdb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMbi1p bufin hold vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMbi2n bufin hold vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMbi2p bufin holdb vhold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
* Hold: vbuf onto vctrl; w for about 1 kohm, small against the buffer's output
XMho_n vctrl hold vbuf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMho_p vctrl holdb vbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15

* --- Reference ladder: 8 uA, res_high_po w=0.35 (about 1 kohm/um); taps 0.35, 0.85, 1.35 V -----
XRl1 vref_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=43.2
XRl2 vhold vref_lo vss sky130_fd_pr__res_high_po w=0.35 l=62.0
XRl3 vref_hi vhold vss sky130_fd_pr__res_high_po w=0.35 l=62.0
XRl4 vdd vref_hi vss sky130_fd_pr__res_high_po w=0.35 l=55.5

* --- vlo comparator: PMOS inputs (common mode near 0.35 V), tail 4 uA ------------------------
* Output clo high when vctrl < vref_lo (vctrl on the output side)
XMcl_t cl_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XMcl_a cl_d vref_lo cl_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMcl_b clo vctrl cl_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
XMcl_la cl_d cl_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMcl_lb clo cl_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMcl_i1p clo_b clo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMcl_i1n clo_b clo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMcl_i2p vlo clo_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMcl_i2n vlo clo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* --- vhi comparator: NMOS inputs (common mode near 1.35 V), tail 4 uA -------------------------
* Output chi high when vctrl > vref_hi (vctrl on the mirror's diode side)
XMch_t ch_tail ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1
XMch_a ch_d vctrl ch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMch_b chi vref_hi ch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMch_la ch_d ch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XMch_lb chi ch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XMch_i1p chi_b chi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMch_i1n chi_b chi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMch_i2p vhi chi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMch_i2n vhi chi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cp
