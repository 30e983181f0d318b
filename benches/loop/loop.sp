Hagli whole loop in transistors (bench loop)
* INCLUDES
* Every block in transistors, the coils and the spine load off-block (coils/). The band and the
* ILFD code come from the loop bench's own trim and band search at this corner, vctrl starts where
* the band's measured tuning curve puts 4.5 GHz. The dividers leave reset 0.15 ns after the first
* rising edge of the ILFD's clock after trel, where align releases them (bench align times the
* closure itself); the reference stays low until tref0, which the bench sets from the feedback's
* first edge for the closure's phase error.
.param fref=150e6 band=8 code=4 vctrl0=0.85 tstop=100n tmax=4.4p trel=40n tref0=1
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}
.csparam tstopc={tstop}
.csparam tmaxc={tmax}
.option method=trap

* one 1.8 V rail for the whole IP, so that its current is the power row's
Vdd vdd 0 {vdd}

* reference and its complement for the reference div4
Vref ref 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
Vrefb refb 0 pulse({vdd} 0 {tref0} 50p 50p {0.5/fref-50p} {1/fref})

* controls as the sequencer leaves them after its search: loop closed, Icp x1, trim off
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

* the dividers' release, retimed on the ILFD's clock as align retimes it
Vreq req 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
Arel_in [clk1g5 req] [clk_d req_d] rel_in
Arel req_d clk_d NULL NULL rel_d NULL rel_ff
Arel_out [rel_d] [rst_n] rel_out
.model rel_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model rel_ff d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model rel_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5     $ the spine's spare bias, as its user loads it
Xpfd vdd 0 ref fb rst_n up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp
Xlpf vctrl 0 lpf
Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil_vco tp tn vdd 0 coil_vco
Xcml vdd 0 tp tn injp injn en ib_cml cml_buf
Xilfd vdd 0 itp itn injp injn c0 c1 c2 trim ib_ilfd ilfd
Xcoil_ilfd itp itn vdd 0 coil_ilfd
Xilfdbuf vdd 0 itp itn clk1g5 clk1g5b ilfd_buf
Xdiv2 vdd 0 clk1g5 rst_n clk750 clk750b div2
Xdiv5 vdd 0 clk750 rst_n fb div5
Xdiv4ref vdd 0 refb rst_n ref4_q0 ref4_q1 div4
Xdiv4fb vdd 0 fb rst_n fb4_q0 fb4_q1 div4
Xdrv vdd 0 clk750 out drv
Xspine vdd 0 out spine_load

* start-up kicks: the deck's DC point is balanced, where a real tank starts from its noise
Ikick_vco tn tp pulse(0 1m 10p 20p 20p 60p 1)
Ikick_ilfd itn itp pulse(0 0.3m 30p 20p 20p 60p 1)

* before the release: 36 cycles of the VCO at vctrl0, and the ILFD's clock over the same time,
* a third of it once the ILFD has locked (about 30 ns after start-up at ff_cold)
.meas tran t_vco_a when v(tp)=v(tn) rise=1 td=28n
.meas tran t_vco_b when v(tp)=v(tn) rise=37 td=28n
.meas tran t_clk_a when v(clk1g5)='vdd/2' rise=1 td=28n
.meas tran t_clk_b when v(clk1g5)='vdd/2' rise=13 td=28n

* the filter starts at vctrl0, C1 too (its node in lpf is zero); the detector idle
.ic v(vctrl)={vctrl0} v(xlpf.zero)={vctrl0} v(xpfd.qbref)={vdd} v(xpfd.qbfb)={vdd}

.control
set num_threads=1
save v(ref) v(fb) v(vctrl) i(Vdd) v(clk1g5) v(rst_n) v(tp) v(tn)
tran 10p $&tstopc 0 $&tmaxc
wrdata loop.txt v(ref) v(fb) v(vctrl) i(Vdd)
wrdata loop_osc.txt v(tp) v(tn) v(clk1g5)
.endc
.end
