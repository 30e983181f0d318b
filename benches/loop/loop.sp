Hagli loop on transistors (bench loop)
* INCLUDES
* hagli as the sequencer leaves it after its search: band and ILFD code set, loop closed, Icp x1,
* trim off, vctrl at vctrl0. The reference runs from tref0. The request rises 0.5 ns after the
* falling reference edge before the nbefore-th rising one, which arms align; align releases the
* dividers on a retimed ILFD edge, so that the first feedback edge meets the next reference edge
* within the closure's error. That reference edge and all after it come tjump late: a phase step
* of the reference at the closure, which sets the start's phase error.
* fref: the reference frequency, which the bench sets from its one source
.param band=8 code=4 vctrl0=0.85 tstop=100n tmax=4.4p
.param tref0=1n nbefore=7 tjump=0 tedge=100p
.param trq={tref0+(nbefore-1.5)/fref+0.5n}
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}
* klu from a nodeset: klu's own operating point fails at ff_cold, so the bench finds it on
* sparse first and gives it as the nodeset (loop.py, operating_point)
.option method=trap klu

* one 1.8 V rail for the whole IP, so that its current is the power row's
Vdd vdd 0 {vdd}

* reference and its complement: a clock buffer's 100 ps edges, its 50 ohm and 50 fF of wire
Vref1 ref_a 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {0.5/fref-tedge} {1/fref} {nbefore})
Vref2 ref_s ref_a pulse(0 {vdd} {tref0+nbefore/fref+tjump} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref ref_s ref 50
Cref ref 0 50f
Vrefb1 refb_a 0 pulse({vdd} 0 {tref0} {tedge} {tedge} {0.5/fref-tedge} {1/fref} {nbefore})
Vrefb2 refb_s refb_a pulse(0 {-vdd} {tref0+nbefore/fref+tjump} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rrefb refb_s refb 50
Crefb refb 0 50f

* the sequencer's request, a flop's edge on clk_logic
Vreq rst_req_n 0 pwl(0 0 {trq} 0 {trq+tedge} {vdd})

* controls as the sequencer leaves them
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vhold hold 0 0
Vis0 icp_s0 0 {vdd}
Vis1 icp_s1 0 0
Ven en 0 {vdd}
Vtrim trim 0 0

Xhagli vdd 0 ref refb out ib_buf en hold b0 b1 b2 b3 c0 c1 c2 trim icp_s0 icp_s1
+ rst_req_n ref4_q0 ref4_q1 fb4_q0 fb4_q1 vlo vhi en hagli

* loads: the clock spine, the spine's spare bias as its user loads it, the logic's synchronisers
Xspine vdd 0 out spine_load
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cref4_q0 ref4_q0 0 5f
Cref4_q1 ref4_q1 0 5f
Cfb4_q0 fb4_q0 0 5f
Cfb4_q1 fb4_q1 0 5f
Cvlo vlo 0 5f
Cvhi vhi 0 5f

* start-up kicks: the deck's DC point is balanced, where a real tank starts from its noise
Ikick_vco xhagli.tn xhagli.tp pulse(0 1m 10p 20p 20p 60p 1)
Ikick_ilfd xhagli.itn xhagli.itp pulse(0 0.3m 30p 20p 20p 60p 1)

* before the request: 36 cycles of the VCO at vctrl0, and the ILFD's clock over the same time,
* a third of it once the ILFD has locked (about 30 ns after start-up at ff_cold)
.meas tran t_vco_a when v(xhagli.tp)=v(xhagli.tn) rise=1 td=28n
.meas tran t_vco_b when v(xhagli.tp)=v(xhagli.tn) rise=37 td=28n
.meas tran t_clk_a when v(xhagli.clk1g5)='vdd/2' rise=1 td=28n
.meas tran t_clk_b when v(xhagli.clk1g5)='vdd/2' rise=13 td=28n

* the filter starts at vctrl0, C1 too; the detector idle; align's lost-reference count clear
.ic v(xhagli.vctrl)={vctrl0} v(xhagli.xlpf.zero)={vctrl0} v(xhagli.xpfd.qbref)={vdd}
+ v(xhagli.xpfd.qbfb)={vdd}
+ v(xhagli.xalign.w0)=0 v(xhagli.xalign.w1)=0 v(xhagli.xalign.w2)=0 v(xhagli.xalign.w3)=0
+ v(xhagli.xalign.lost)=0 v(xhagli.xalign.w0_b)={vdd} v(xhagli.xalign.w1_b)={vdd}
+ v(xhagli.xalign.w2_b)={vdd} v(xhagli.xalign.w3_b)={vdd} v(xhagli.xalign.lost_qb)={vdd}

.control
set num_threads=1
save v(ref) v(xhagli.fb) v(xhagli.vctrl) i(Vdd) v(xhagli.clk1g5) v(xhagli.tp) v(xhagli.tn) v(xhagli.up) v(xhagli.dn) v(xhagli.rst_n)
tran 10p $&tstopc 0 $&tmaxc
wrdata loop.txt v(ref) v(xhagli.fb) v(xhagli.vctrl) i(Vdd)
wrdata loop_osc.txt v(xhagli.tp) v(xhagli.tn) v(xhagli.clk1g5)
wrdata loop_pump.txt v(xhagli.up) v(xhagli.dn) v(xhagli.rst_n)
.endc
.end
