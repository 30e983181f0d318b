* cml_buf bench: ideal VCO-tank sine in, ILFD injection gates as load (architecture: Verification)
* INCLUDES
.param fin=4.6e9
.param vin=0.5
.param ncyc=30
.param en_v={vdd}
.param vinj_s=0.35
.option method=trap
* Supplies: the buffer on its own source so that its current is read apart from the bias's
Vdd vdd 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Ven en 0 {en_v}
* Bias block (or its scratch stand-in); its other outputs into diode loads as the blocks have them
Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* VCO tank: common mode vdd (coil centre tap), vin a side, differential
Vinp inp 0 sin({vdd} {vin} {fin})
Vinn inn 0 sin({vdd} {-vin} {fin})
Xbuf vdd_buf 0 inp inn outp outn en ib_cml cml_buf
* ILFD injection gates: nfet 30/0.15 nf=6, drains on the ILFD tank (vdd), sources on the core's
* tail node (fixed DC)
Vinj_d inj_d 0 {vdd}
Vinj_s inj_s 0 {vinj_s}
XMinjp inj_d outp inj_s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
XMinjn inj_d outn inj_s 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
.tran {1/(50*fin)} {ncyc/fin} 0 {1/(50*fin)}
.control
set num_threads=1
run
wrdata cml_buf.dat v(outp) v(outn) v(inp) i(Vinp) i(Vdd_buf) v(ib_cml)
.endc
.end
