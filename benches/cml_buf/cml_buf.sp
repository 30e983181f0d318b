* cml_buf bench: ideal VCO-tank sine in, ILFD injection gates as load (architecture: Verification)
* INCLUDES
.param fin=4.6e9
.param vin=0.5
.param ncyc=30
.param en_v={vdd}
.param vinj_s=1.0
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
* the ILFD's injection gates as the ilfd block has them: AC-coupled, biased at vdd, drains on the
* ILFD tank (vdd), sources on its tail node (fixed DC)
Vinj_s inj_s 0 {vinj_s}
XCcp outp gp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCcn outn gn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRgp gp vdd 0 sky130_fd_pr__res_high_po w=0.35 l=20
XRgn gn vdd 0 sky130_fd_pr__res_high_po w=0.35 l=20
XMinjp vdd gp inj_s 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
XMinjn vdd gn inj_s 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.9 as=15.1 pd=103 ps=112
.tran {1/(50*fin)} {ncyc/fin} 0 {1/(50*fin)}
.control
set num_threads=1
run
wrdata cml_buf.dat v(gp) v(gn) v(inp) i(Vinp) i(Vdd_buf) v(ib_cml)
.endc
.end
