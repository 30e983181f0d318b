.subckt cp vdd vss up upb dn dnb hold icp_s0 icp_s1 ib vctrl vlo vhi

* control inverters
XMh1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMh1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs0p s0b icp_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMs0n s0b icp_s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1p s1b icp_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMs1n s1b icp_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* leg enables: in hold the pump's own legs open and the replica's stay on, so that vbp and
* vbn keep their values and a release needs no recovery
XMh2p leg_off holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ the fixed legs' gates, 0.4 pF in 0.5 ns
XMh2n leg_off holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh3p leg_on leg_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh3n leg_on leg_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0pa on_s0b icp_s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0pb on_s0b leg_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0na on_s0b icp_s0 on_s0_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0nb on_s0_x leg_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0ip on_s0 on_s0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe0in on_s0 on_s0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1pa on_s1b icp_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1pb on_s1b leg_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1na on_s1b icp_s1 on_s1_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1nb on_s1_x leg_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1ip on_s1 on_s1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe1in on_s1 on_s1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias from the 20 uA at ib
XMib ib ib ib_sw vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ sink unit, 0.15 V overdrive
XMib_k ib_sw vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ leg switch copy at 1/20
XMpbn vpb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 10 uA for the pmos tails
XMpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbnp vbn vdd ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ always on: its 0.9 kohm and the sinks' 3 pF filter ib's noise (93 against 139 pA/rtHz at 10 MHz)

* sinks, 300 + 100 (icp_s0) + 200 (icp_s1) uA
XMn_fix nsrc vbn nsw_fix vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06  $ 15x ib (20x with Mn_s0), l = 1 for matching
XMn_s0 nsrc vbn nsw_s0 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMn_s1 nsrc vbn nsw_s1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMnk_fix nsw_fix leg_on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32    $ off in hold, the same drop as the legs
XMnk_s0 nsw_s0 on_s0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMnk_s1 nsw_s1 on_s1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* sources, the same legs
XMp_fix psrc vbp psw_fix vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=16 ad=21.75 as=24.469 pd=154.64 ps=173.97  $ 0.25 V overdrive at tt
XMp_s0 psrc vbp psw_s0 vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=6 ad=7.25 as=9.667 pd=51.74 ps=68.987
XMp_s1 psrc vbp psw_s1 vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMpk_fix psw_fix leg_off vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMpk_s0 psw_s0 on_s0b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMpk_s1 psw_s1 on_s1b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* steering switches, each source to vctrl or to vbuf
XMsw_up vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 70 mV at ss, 1.35 V
XMsw_upd vbuf up psrc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMsw_dn vctrl dn nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsw_dnd vbuf dnb nsrc vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica, half the pump with its switches closed
XMrn_fix nrep vbn nrsw_fix vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32       $ half, not a quarter: its mismatch is the pump's
XMrn_s0 nrep vbn nrsw_s0 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMrn_s1 nrep vbn nrsw_s1 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMrnk_fix nrsw_fix vdd vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMrnk_s0 nrsw_s0 icp_s0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrnk_s1 nrsw_s1 icp_s1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMrp_fix prep vbp prsw_fix vdd sky130_fd_pr__pfet_01v8 w=75 l=1 nf=8 ad=10.875 as=13.594 pd=77.32 ps=96.65
XMrp_s0 prep vbp prsw_s0 vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=3 ad=4.833 as=4.833 pd=34.493 ps=34.493
XMrp_s1 prep vbp prsw_s1 vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMrpk_fix prsw_fix vss vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMrpk_s0 prsw_s0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMrpk_s1 prsw_s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMrsw_up vrep vss prep vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrsw_dn vrep vdd nrep vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* replica amplifier: vbp holds vrep at vctrl
* complementary pairs, each mirrored to vbp, so it works at any vctrl in the window
XMan_t an_tail ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.25 uA: about 20 uS, below the vrep pole
XMan_a an_a vrep an_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan_b an_b vctrl an_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan_la an_a an_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt: the pair's drains stay above its sources at 1.35 V, ss, -40 C
XMan_oa vbp an_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan_lb an_b an_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan_ob an_c an_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan_lc an_c an_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMan_oc vbp an_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap_t ap_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 1 uA
XMap_a ap_a vrep ap_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap_b ap_b vctrl ap_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap_la ap_a ap_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap_oa vbp ap_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap_lb ap_b ap_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap_ob ap_c ap_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap_lc ap_c ap_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMap_oc vbp ap_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63             $ 8 pF: compensation, kickback reservoir

* kick cancellation: a leg turning on lifts vbp by about 40 mV and pulls vbn down by about 100 mV
* through its devices' gates, which the replica amplifier's microamp takes about 200 ns to
* undo; each enable's own edge puts the opposite charge back through a capacitor sized as its leg
XCkp_fix vbp leg_off sky130_fd_pr__cap_mim_m3_1 w=8 l=8        $ 133 fF: the legs within 10% in 5 ns at three corners
XCkp_s0 vbp on_s0b sky130_fd_pr__cap_mim_m3_1 w=4.62 l=4.62    $ a third of the fixed leg's
XCkp_s1 vbp on_s1b sky130_fd_pr__cap_mim_m3_1 w=6.53 l=6.53    $ two thirds
XCkn_fix vbn leg_on sky130_fd_pr__cap_mim_m3_1 w=7 l=7        $ 102 fF
XCkn_s0 vbn on_s0 sky130_fd_pr__cap_mim_m3_1 w=4.04 l=4.04
XCkn_s1 vbn on_s1 sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72

* buffer: vbuf follows vctrl, or the 0.85 V tap in hold
* the nmos half's loads take their gate 0.35 V below bn_d, so its inputs keep saturation up to 1.35 V
XMbn_t bn_tail ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ 50 uA: absorbs the dummy paths' charge
XMbn_a bn_d bufin bn_tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMbn_b vbuf vbuf bn_tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMbn_la bn_d bn_g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XMbn_lb vbuf bn_g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XRbn bn_d bn_g vss sky130_fd_pr__res_high_po w=0.35 l=70        $ 0.35 V shift, below any pmos threshold
XMbn_fs bn_g ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 5 uA through the shift
XMbn_fo vbuf ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ the same 5 uA off the output
XMbp_t bp_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58     $ 50 uA
XMbp_a bp_d bufin bp_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMbp_b vbuf vbuf bp_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMbp_la bp_d bp_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbp_lb vbuf bp_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32            $ 2 pF against the switch edges
XMbi1n bufin holdb vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbi1p bufin hold vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbi2n bufin hold vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbi2p bufin holdb vhold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMho_n vctrl hold vbuf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 1 kohm: vbuf drives vctrl in hold
XMho_p vctrl holdb vbuf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ladder, 8 uA: taps 0.35, 0.85, 1.35 V at 1.8 V
XRl1 vref_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=43.2
XRl2 vhold vref_lo vss sky130_fd_pr__res_high_po w=0.35 l=62.0
XRl3 vref_hi vhold vss sky130_fd_pr__res_high_po w=0.35 l=62.0
XRl4 vdd vref_hi vss sky130_fd_pr__res_high_po w=0.35 l=55.5

* vlo: high when vctrl < vref_lo
XMcl_t cl_tail vpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ pmos inputs for 0.35 V, 4 uA
XMcl_a cl_d vref_lo cl_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcl_b clo vctrl cl_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcl_la cl_d cl_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcl_lb clo cl_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcl_i1p clo_b clo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcl_i1n clo_b clo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcl_i2p vlo clo_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMcl_i2n vlo clo_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vhi: high when vctrl > vref_hi
XMch_t ch_tail ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78       $ nmos inputs for 1.35 V, 4 uA
XMch_a ch_d vctrl ch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMch_b chi vref_hi ch_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMch_la ch_d ch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMch_lb chi ch_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMch_i1p chi_b chi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMch_i1n chi_b chi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMch_i2p vhi chi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMch_i2n vhi chi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, 30 um of met2 from the detector
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
.ends cp
