Hagli vctrl node capacitance and pump noise (bench model)
* INCLUDES
* mode 0: AC admittance of the node (pump idle, VCO enabled in its band, filter left out);
* mode 1: .noise of the current into vctrl with up and dn both on, at the lock point vc.
* the vco at its DC point: with the tank oscillating, its own 25 MHz residue is as large as a
* 10-20 mV signal on vctrl
.param band=8 vc=0.85 mode=0
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}
.csparam mode={mode}
.option method=trap

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* pump at icp_scale = 1, loop closed, switches held
Vup up 0 {mode*vdd}
Vupb upb 0 {(1-mode)*vdd}
Vdn dn 0 {mode*vdd}
Vdnb dnb 0 {(1-mode)*vdd}
Vhold hold 0 0
Vs0 icp_s0 0 {vdd}
Vs1 icp_s1 0 0
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp

* vco in its band with its coil
Ven en 0 {vdd}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil tp tn vdd 0 coil_vco

* vctrl held; isense is the current into the node, 1 V/A
Vctrl vctrl 0 dc {vc} ac 1
Hsense isense 0 Vctrl 1

.control
set num_threads=1
if mode > 0
  noise v(isense) Vctrl dec 10 1e3 1e9
  setplot noise1
  wrdata model_pump_noise.txt onoise_spectrum
else
  ac dec 10 1e5 1e9
  let yim = -imag(i(Vctrl))
  wrdata model_vctrl_ac.txt yim
end
.endc
.end
