Hagli phase detector pulse widths at a phase offset (bench pfd)
* INCLUDES
.param fref=150e6 dt=100e-12 tr=50e-12 cload=40f trel=0
.csparam tstop={5/fref}
.option method=trap
.option klu
* ref and fb: ideal clocks at fref; fb lags ref by dt (dt < 0: fb leads)
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {1/fref} {tr} {tr} {0.5/fref-tr} {1/fref})
Vfb fb 0 pulse(0 {vdd} {1/fref+dt} {tr} {tr} {0.5/fref-tr} {1/fref})
* rst_n: low until trel, then high (trel = 0: high throughout)
.param rst0={trel > 0 ? 0 : vdd}
Vrst rst_n 0 pulse({rst0} {vdd} {trel} {tr} {tr} 1 2)
Xpfd vdd 0 ref fb rst_n up upb dn dnb pfd
* the detector's stage-2 nodes float while both clocks are low: start them precharged
.ic v(xpfd.qbref)={vdd} v(xpfd.qbfb)={vdd}
* a steering switch and its dummy on each output, 40 fF
Cup up 0 {cload}
Cupb upb 0 {cload}
Cdn dn 0 {cload}
Cdnb dnb 0 {cload}
.control
set num_threads=1
* 5 reference periods: 2 to settle, 3 measured; 5 ps steps at most (10 across an edge)
tran 1p $&tstop 0 5p
wrdata pfd_out.txt v(up) v(upb) v(dn) v(dnb) i(Vdd)
.endc
.end
