Hagli whole loop in transistors (bench loop)
* INCLUDES
* Every block in transistors, the coils and the spine load off-block (coils/). The band and the
* ILFD code come from the loop bench's own trim and band search at this corner; vctrl starts
* at the value that the VCO's measured tuning curve predicts for 4.5 GHz in that band, and the
* reference's first rising edge (tref0) meets the feedback's first rising edge, which the loop
* bench finds in a first, short run with the reference still: a phase-aligned start.
.param fref=150e6 band=8 code=4 vctrl0=0.85 tstop=1.3u tmax=10p trel=20n tref0=1
* About 320 transistors at a 4.5 GHz step: device bypass and a 0.2% tolerance halve the run time
* (the figures are ratios of feedback to reference edges and a mean current)
.option bypass=1 reltol=2e-3
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)}
.option method=trap

* Supply: one 1.8 V rail for the whole IP, so that its current is the power row's
Vdd vdd 0 {vdd}

* Reference: an ideal 150 MHz clock with 50 ps edges from tref0 on, and its complement for the
* reference /4
Vref ref 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
Vrefb refb 0 pulse({vdd} 0 {tref0} 50p 50p {0.5/fref-50p} {1/fref})

* Static controls as the sequencer leaves them after its search: loop closed, Icp x1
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
* The ILFD's trim state is off while the VCO runs (trim = not vco_en)
Vtrim trim 0 0
* The dividers are held in reset for the first 20 ns while the oscillators start and the ILFD
* locks
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})

Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
* ib_buf: the spare output for the clock spine, loaded as its user's diode would load it
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xpfd vdd 0 ref fb up upb dn dnb pfd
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

* Start-up kicks: the deck's DC point is balanced, where a real tank starts from its noise
Ikick_vco tn tp pulse(0 1m 10p 20p 20p 60p 1)
Ikick_ilfd itn itp pulse(0 0.3m 30p 20p 20p 60p 1)

* The filter's capacitors start at the predicted vctrl, C1 too (its node inside lpf is `zero`);
* the detector starts idle (its TSPC nodes float at DC)
.ic v(vctrl)={vctrl0} v(xlpf.zero)={vctrl0} v(xpfd.qbref)={vdd} v(xpfd.qbfb)={vdd}
.tran 1n {tstop} 0 {tmax}

* The feedback's first rising edge after the dividers' reset
.meas tran t_fb1 when v(fb)='vdd/2' rise=1 td='trel'
* Lock: 140 feedback periods inside the last 1 us; power: the supply current over the last 1 us,
* which is 150 whole reference periods
.meas tran t_first when v(fb)='vdd/2' rise=1 td='tstop-1u'
.meas tran t_last when v(fb)='vdd/2' rise=141 td='tstop-1u'
.meas tran idd_avg avg i(Vdd) from='tstop-1u' to='tstop'
.meas tran vctrl_end avg v(vctrl) from='tstop-1u' to='tstop'

.control
set num_threads=1
save v(fb) v(vctrl) i(Vdd)
run
linearize v(vctrl)
wrdata loop_vctrl.txt v(vctrl)
.endc
.end
