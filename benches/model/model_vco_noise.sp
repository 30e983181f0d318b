Hagli VCO noise current into the tank at one point of the cycle (bench model)
* INCLUDES
* tp and tn held at one instant's voltages (vp, vn); the noise of every device and of the coil
* flows into their sources. Common-mode noise (the tail's) cancels in v(ip, in).
.param band=8 vc=0.85 vp=1.8 vn=1.8
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}
.option method=trap

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

Ven en 0 {vdd}
Vctrl vctrl 0 {vc}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Xvco vdd 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil tp tn vdd 0 coil_vco

Vtp tp 0 dc {vp} ac 1
Vtn tn 0 {vn}
Hp ip 0 Vtp 1
Hn in 0 Vtn 1

.control
set num_threads=1
noise v(ip, in) Vtp dec 10 1e3 1e10
setplot noise1
wrdata model_vco_noise.txt onoise_spectrum
.endc
.end
