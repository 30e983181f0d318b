Hagli ILFD alone in the trim state, the VCO off and the CML buffer biased (bench ilfd_alone)
* INCLUDES
.param code=0 tstop=60n
.param c0v={vdd*(code-2*floor(code/2))} c1v={vdd*(floor(code/2)-2*floor(code/4))} c2v={vdd*floor(code/4)}
.param tmax={1/(200*1.8e9)}
.option method=trap klu

Vdd vdd 0 {vdd}
* the ILFD and its coil draw their supply through Vilfd
Vilfd vdd vdd_ilfd 0
Vc0 c0 0 {c0v}
Vc1 c1 0 {c1v}
Vc2 c2 0 {c2v}
Vtrim trim 0 {vdd}

* the bias's outputs that the ilfd and the buffer do not take, loaded as their blocks load them
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* the vco off: its tank rests at vdd through the coil's centre tap
Xcml vdd 0 vdd vdd injp injn vdd ib_cml cml_buf

* a 0.5 ns differential kick starts the tank in a symmetric simulation
Ikick tn tp PULSE(0 100u 0.1n 50p 50p 0.5n 1)

Xilfd vdd_ilfd 0 tp tn injp injn c0 c1 c2 trim ib_ilfd tx_a tx_b ilfd
Xcoil tp tn vdd_ilfd 0 coil_ilfd
Xcoil_tx tx_a tx_b 0 coil_tx
Xbuf vdd 0 tp tn out outb ilfd_buf

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata ilfd_alone.txt v(tp)-v(tn) v(tp) v(tn) i(vilfd)
.endc
.end
