loop_behav: Hagli's whole loop on behavioural blocks (benches/behav.spice), 150 MHz x 30
* INCLUDES
* loop_swap.py puts here the corner header, benches/behav.spice, the real blocks it swaps in and
* the coils; by hand: .include /tmp/hdr/tt.spice, behav.spice and ../coils/*.spice.
.param fref=150e6 band=8 code=4 vctrl0=0.85 tstop=3u tref0=0 tmax=4.4p
.param hold=0 icp_scale=1
* Code bits, LSB first, each 0 or vdd
.param b0v={vdd*(floor(band)-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param c0v={vdd*(floor(code)-2*floor(code/2))} c1v={vdd*(floor(code/2)-2*floor(code/4))}
.param c2v={vdd*(floor(code/4)-2*floor(code/8))}
.param s0v={vdd*(floor(icp_scale)-2*floor(icp_scale/2))} s1v={vdd*(floor(icp_scale/2)-2*floor(icp_scale/4))}
.param holdv={vdd*hold}
.csparam tstop={tstop}
.csparam tmaxc={tmax}

* Supply (its current is the loop's supply current) and static controls
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vtrim trim 0 0
Vrst rst_n 0 {vdd}
Vhold hold 0 {holdv}
Vs0 icp_s0 0 {s0v}
Vs1 icp_s1 0 {s1v}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vc0 c0 0 {c0v}
Vc1 c1 0 {c1v}
Vc2 c2 0 {c2v}

* Reference: ideal 0/vdd square at fref from tref0, 50 ps edges, and its complement for the
* reference div4
Vref ref 0 PULSE(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
Vrefb refb 0 PULSE({vdd} 0 {tref0} 50p 50p {0.5/fref-50p} {1/fref})

* Bias; ib_buf (the spine's spare) into the benches' diode-connected load
Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias_b
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Phase detector, pump and filter
Xpfd vdd 0 ref fb rst_n up upb dn dnb pfd_b
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp_b
Xlpf vctrl 0 lpf_b

* VCO on its off-block coil (vco_b is the tank capacitance and pair, like the real vco, so both
* use the same coil instance); CML buffer into the ILFD's injection gates
Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco_b
Xcoil_vco tp tn vdd 0 coil_vco
Xcml vdd 0 tp tn injp injn en ib_cml cml_buf_b
* Start-up kick: 1 mA for 80 ps from tn to tp at 10 ps, for the noise a real tank starts from
* (the deck's DC point is balanced and would otherwise stay there)
Ikick tn tp PULSE(0 1m 10p 20p 20p 60p 1)

* ILFD /3 on its off-block coil, its buffer, and the dividers: 1.5 GHz -> 750 MHz -> 150 MHz
Xilfd vdd 0 ilfd_p ilfd_n injp injn c0 c1 c2 trim ib_ilfd ilfd_b
Xcoil_ilfd ilfd_p ilfd_n vdd 0 coil_ilfd
Xilfdbuf vdd 0 ilfd_p ilfd_n clk1g5 clk1g5b ilfd_buf_b
Xdiv2 vdd 0 clk1g5 rst_n clk750 clk750b div2_b
Xdiv5 vdd 0 clk750 rst_n fb div5_b
Xdiv4ref vdd 0 refb rst_n ref4_q0 ref4_q1 div4_b
Xdiv4fb vdd 0 fb rst_n fb4_q0 fb4_q1 div4_b

* Driver into the clock spine
Xdrv vdd 0 clk750 out drv_b
Xspine vdd 0 out spine_load

.ic v(vctrl)={vctrl0}
.option method=trap

.control
set num_threads=1
save v(fb) v(ref) v(vctrl) i(vsupply) v(out)
* 50 steps a cycle at the VCO: tmax = 1 / (50 x 4.5 GHz) = 4.4 ps
tran 20p $&tstop 0 $&tmaxc
* Written on a uniform 20 ps grid (a crossing interpolated on the 30-40 ps edges is good to ~1 ps)
linearize v(fb) v(ref) v(vctrl) i(vsupply) v(out)
wrdata loop.txt v(fb) v(ref) v(vctrl) i(vsupply) v(out)
.endc
.end
