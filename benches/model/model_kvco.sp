Hagli VCO as the loop drives it, with the filter and the pump on vctrl (bench model)
* INCLUDES
* vctrl starts at its value (.ic) and keeps it through 1 Mohm, so the node has the filter's
* impedance at 2 f0, where the varactors put their ripple; a source on vctrl would short it.
* hold = 1: the pump's hold buffer sets vctrl, as in the band search (vctrl then starts at it).
* tmax = 3.8 ps: 50 steps a cycle up to 5.2 GHz; tstop: 5 ns to settle, then 16 ns.
.param band=8 vctrl=0.85 hold=0 tstop=21n tmax=3.8p
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}
.option method=trap klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Ikick tp tn PWL(0 0 20p 1m 60p 1m 80p 0)

Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* vctrl: filter, idle pump and its hold buffer, a weak source for the DC point
Vsrc vsrc 0 {vctrl}
Rsrc vsrc vctrl 1meg
.ic v(vctrl)={vctrl}
Xlpf vctrl 0 lpf
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 {hold*vdd}
Vs0 icp_s0 0 {vdd}
Vs1 icp_s1 0 0
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp

Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil tp tn vdd 0 coil_vco
* the CML buffer loads the tank and drives the ILFD's injection gates (code 5, trim low)
Xbuf vdd 0 tp tn injp injn vdd ib_cml cml_buf
Xilfd vdd 0 itp itn injp injn vdd 0 vdd 0 ib_ilfd tx_a tx_b ilfd
Xicoil itp itn vdd 0 coil_ilfd
Xicoil_tx tx_a tx_b 0 coil_tx

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata model_kvco.txt v(tp) v(tn) v(vctrl)
.endc
.end
