.subckt bias vdd vss en ib_cp ib_vco ib_cml ib_ilfd ib_buf

* enable inverter
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* constant-gm core, 20 uA a branch
XMcore1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ w/l 4: V_GS 0.78 V, above threshold
XMcore2 pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ k = 4: gm1 = 1/Rcore by the square law
XRcore nsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=8.6                                            $ 4.6 kohm, the filter's material
XMcore3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ l = 1 for low lambda
XMcore4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 77 fF: pbias's start-up fall kicks nbias 95 mV below vss without it

* start-up
XMsu_pu sense enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ 1 uA, l = 10: the l = 20 bin fails the ss model at -40 C
XMsu_det sense nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ a copy of Mcore1, outpulls Msu_pu above 1 uA
* the injector sinks pbias to vss: tied across pbias and nbias it would hold the core at 5 uA
* a branch at -40 C
XMsu_inj pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsu_off sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCsense sense vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ 134 fF: the en step's dip at sense 70 mV, not 0.5 V

* off switches
XMoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ a few kohm against the 20 uA diodes
XMoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pmir pmir en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pcp pcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_nfb nfb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, 5 uA
XMcas_n pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ Mcore1 / 4
XMcas_p pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pcas 1.46 V below vdd: output to 1.0 V at 1.71 V

* mirror reference, cascoded as the outputs
XMref_n pmir nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_pc pmir pcas pmir_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref_p pmir_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* outputs, 20 um per 20 uA
XMvco_p vco_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74        $ l = 1 as Mref_p
XMvco_c ib_vco pcas vco_x vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74   $ l = 0.5, it only sets V_SD
XMcml_p cml_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMcml_c ib_cml pcas cml_x vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMilfd_p ilfd_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMilfd_c ib_ilfd pcas ilfd_x vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
XMbuf_p buf_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMbuf_c ib_buf pcas buf_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pump current, V_GS of Mvgs over Rcp
XMfb_p fb_x pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ 20 uA into nfb
XMfb_c nfb pcas fb_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMvgs nfb vgs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ w/l 4 at 20 uA: 0.78 V, +-1.1% over PVT
XMinv pcp nfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ makes the loop's gain negative

* compensation, Miller across Mvgs
XRz nfb nfb_cc vss sky130_fd_pr__res_high_po w=0.69 l=20       $ 9.9 kohm over 1/gm: zero in the left half-plane
XCc nfb_cc vgs sky130_fd_pr__cap_mim_m3_1 w=30 l=30           $ 1.8 pF: unity gain near 20 MHz

* force
XMcpd pcp pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMforce_p force_x pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMforce_c vgs pcas force_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRcp vgs vss vss sky130_fd_pr__res_high_po w=0.69 l=81.6       $ 39 kohm: 20 uA, spread as the filter's R

* ib_cp output
XMcp_p cp_x pcp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcp_c ib_cp pcas cp_x vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias
