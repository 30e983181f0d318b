ilfd alone: trim state, injection gates at the cml buffer's output level, coil off-block
* INCLUDES
.param code=0 vinj=1.478 rinj=102.3 cinj=26.3f rbuf=16.1k cbuf=4.55f ib=100.2u tstop=60n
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

* the bias's ib_ilfd output
Iib vdd ib_ilfd {ib}

* the cml buffer's outputs with the vco off: their level behind their own resistance and
* capacitance, which the gates' f0 swing sees (an ideal source raises every code by 1.3 to 1.9%)
Vinjp injp_s 0 {vinj}
Vinjn injn_s 0 {vinj}
Rinjp injp_s injp {rinj}
Rinjn injn_s injn {rinj}
Cinjp injp 0 {cinj}
Cinjn injn 0 {cinj}

* the ilfd_buf's inputs, their resistance and capacitance a side at 1.5 GHz; the resistance
* returns to the tank's own dc level
Rbufp tp vdd_ilfd {rbuf}
Rbufn tn vdd_ilfd {rbuf}
Cbufp tp 0 {cbuf}
Cbufn tn 0 {cbuf}

* a 0.5 ns differential kick starts the tank in a symmetric simulation
Ikick tn tp PULSE(0 100u 0.1n 50p 50p 0.5n 1)

Xilfd vdd_ilfd 0 tp tn injp injn c0 c1 c2 trim ib_ilfd tx_a tx_b ilfd
Xcoil tp tn vdd_ilfd 0 coil_ilfd
Xcoil_tx tx_a tx_b 0 coil_tx

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata ilfd_alone.txt v(tp)-v(tn) v(tp) v(tn) i(vilfd)
.endc
.end
