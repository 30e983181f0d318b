Hagli CML buffer from an ideal VCO tank into the ILFD (bench cml_buf)
* INCLUDES
.param fin=4.6e9
.param vin=0.5
.param ncyc=30
.param en_v={vdd}
.param code=4
.param c0v={vdd*(code-2*floor(code/2))} c1v={vdd*(floor(code/2)-2*floor(code/4))} c2v={vdd*floor(code/4)}
.option method=trap
* the buffer on its own supply, for its current
Vdd vdd 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Ven en 0 {en_v}
* bias, its other outputs into diodes as their blocks load them
Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* vco tank, vin a side about vdd
Vinp inp 0 sin({vdd} {vin} {fin})
Vinn inn 0 sin({vdd} {-vin} {fin})
Xbuf vdd_buf 0 inp inn outp outn en ib_cml cml_buf
* the ilfd block as load, running at code with its coils, injection on
Vc0 c0 0 {c0v}
Vc1 c1 0 {c1v}
Vc2 c2 0 {c2v}
Vtrim trim 0 0
Xilfd vdd 0 tp tn outp outn c0 c1 c2 trim ib_ilfd tx_a tx_b ilfd
Xcoil tp tn vdd 0 coil_ilfd
Xcoil_tx tx_a tx_b 0 coil_tx
Ikick tn tp PULSE(0 100u 0.1n 50p 50p 0.5n 1)
.tran {1/(50*fin)} {ncyc/fin} 0 {1/(50*fin)}
.control
set num_threads=1
run
wrdata cml_buf.dat v(xilfd.gp) v(xilfd.gn) v(inp) i(Vinp) i(Vdd_buf) v(ib_cml)
.endc
.end
