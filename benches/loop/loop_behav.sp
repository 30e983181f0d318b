Hagli loop settling run, oscillator and dividers behavioural (bench loop)
* INCLUDES
* KIT CELLS
* hagli_settle is blocks/hagli.spice with the oscillator's and the dividers' instances named for
* their cells in behav.spice (loop_swap.py writes it). The request rises as the logic raises it,
* 0.5 ns after a falling reference edge; the reference's next rising edge, at tarm, arms align,
* which releases the dividers and the detector on the ILFD's clock. The reference's later edges
* start at tref0, which the bench sets from the first feedback edge for the closure's phase error.
* With held = 1 the loop starts in hold, as the band search leaves it, and hold falls one clk_logic
* period after the request, 0.5 ns after the falling reference edge four periods on.
* fref: the reference frequency, which the bench sets from its one source
.param band=8 code=4 vctrl0=0.85 tarm=5n tref0={5n+1/fref} tstop=20n held=0
* 10 ps steps at most: the pump's pulses within 1 ps, the feedback's edges within 0.2 ps of a run
* at 5 ps; at 15 ps lock_settled read 4.99 ps at ff_cold where 10 ps gave 2.69 (tt: 8.24 and 8.39)
.param tmax=10p
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}
.param treq={tarm-0.5/fref+0.5n} thold={tref0+2.5/fref+0.5n}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}
.option method=trap klu

* one 1.8 V rail for the whole IP
Vdd vdd 0 {vdd}

* reference: the arming edge, then every edge from tref0; 50 ps edges
Varm ref ref_later pulse(0 {vdd} {tarm} 50p 50p {0.5/fref-50p} 1)
Vref ref_later 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
Brefb refb 0 V = {vdd}-v(ref)

* the logic's request and hold, each from a kit buffer
Vreq_in req_in 0 pwl(0 0 {treq-100p} 0 {treq} {vdd})
Xreq req_in 0 0 vdd vdd rst_req_n sky130_fd_sc_hd__buf_2
Vhold_in hold_in 0 pwl(0 {held*vdd} {thold-100p} {held*vdd} {thold} 0)
Xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* controls as the sequencer leaves them after its search: Icp x1, trim off
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vc0 c0 0 {c0*vdd}
Vc1 c1 0 {c1*vdd}
Vc2 c2 0 {c2*vdd}
Vis0 icp_s0 0 {vdd}
Vis1 icp_s1 0 0
Ven en 0 {vdd}
Vtrim trim 0 0

Xhagli vdd 0 ref refb out ib_buf en hold b0 b1 b2 b3 c0 c1 c2 trim icp_s0 icp_s1
+ rst_req_n ref4_q0 ref4_q1 fb4_q0 fb4_q1 vlo vhi en hagli_settle
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5    $ the spine's spare bias, as its user loads it

* the filter starts at vctrl0, C1 too, which the bench sets to the hold voltage with held = 1; the
* detector idle; align's lost-reference count clear
.ic v(xhagli.vctrl)={vctrl0} v(xhagli.xlpf.zero)={vctrl0} v(xhagli.xpfd.qbref)={vdd}
+ v(xhagli.xpfd.qbfb)={vdd}
+ v(xhagli.xalign.w0)=0 v(xhagli.xalign.w1)=0 v(xhagli.xalign.w2)=0 v(xhagli.xalign.w3)=0
+ v(xhagli.xalign.lost)=0 v(xhagli.xalign.w0_b)={vdd} v(xhagli.xalign.w1_b)={vdd}
+ v(xhagli.xalign.w2_b)={vdd} v(xhagli.xalign.w3_b)={vdd} v(xhagli.xalign.lost_qb)={vdd}

.control
set num_threads=1
save v(xhagli.fb) v(ref) v(xhagli.vctrl) i(Vdd) v(xhagli.up) v(xhagli.dn) v(xhagli.rst_n) v(hold) v(vlo) v(vhi)
tran 10p $&tstopc 0 $&tmaxc
* a uniform 10 ps grid, on which crossings of the 40-50 ps edges interpolate to a fraction of a ps
linearize v(xhagli.fb) v(ref) v(xhagli.vctrl) i(Vdd) v(xhagli.up) v(xhagli.dn) v(xhagli.rst_n) v(hold) v(vlo) v(vhi)
wrdata loop.txt v(xhagli.fb) v(ref) v(xhagli.vctrl) i(Vdd) v(xhagli.up) v(xhagli.dn) v(xhagli.rst_n) v(hold) v(vlo) v(vhi)
.endc
.end
