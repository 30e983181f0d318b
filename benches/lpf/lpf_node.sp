Hagli vctrl node capacitance with the VCO running and the pump idle (bench lpf)
* INCLUDES
* vctrl driven with vm at fm about v0: the current's quadrature part gives the capacitance at
* the filter's pole; two periods, the second measured once the varactor gates' bias has settled
.param band=9 v0=0.7 fm=18e6 vm=30m tmax=3.8p
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}
.csparam tstop={2/fm}
.csparam tstep={tmax}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 sin({v0} {vm} {fm})
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Ikick tp tn PWL(0 0 20p 1m 60p 1m 80p 0)

* the vco in one band, loaded by the cml buffer and the ilfd's injection pair
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil tp tn vdd 0 coil_vco
Xbuf vdd 0 tp tn injp injn vdd ib_cml cml_buf
Vinj_s inj_s 0 0.77
XMinjp vdd injp inj_s 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9
XMinjn vdd injn inj_s 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9

* the pump idle: switches open, hold off, Icp x1
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 0
Vs0 icp_s0 0 {vdd}
Vs1 icp_s1 0 0
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
linearize v(vctrl) i(Vctrl)
wrdata lpf_node.txt v(vctrl) i(Vctrl)
.endc
.end
