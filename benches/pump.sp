* pump bench: detector and pump in lock against a DC vctrl; the current into vctrl over whole
* reference periods (static phase error, reference spur)
* INCLUDES
.param fref=150e6 dt=0 vc=0.85 tr=50e-12
.option method=trap
Vdd vdd 0 {vdd}
* Bias: the bias block feeds ib_cp (20 uA) into the pump's diode; the other outputs into diodes
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* ref and fb: ideal 150 MHz clocks with 50 ps edges; fb lags ref by dt
Vref ref 0 pulse(0 {vdd} {0.5/fref} {tr} {tr} {0.5/fref-tr} {1/fref})
Vfb fb 0 pulse(0 {vdd} {0.5/fref+dt} {tr} {tr} {0.5/fref-tr} {1/fref})
Xpfd vdd 0 ref fb up upb dn dnb pfd
* The detector's stage-2 nodes float while both clocks are low: start them precharged (up = dn = 0)
.ic v(xpfd.qbref)={vdd} v(xpfd.qbfb)={vdd}
* Pump at icp_scale = 1 (400 uA), loop closed (hold = 0)
Vhold hold 0 0
Vs0 icp_s0 0 {vdd}
Vs1 icp_s1 0 0
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp
* The filter replaced by a DC source at vctrl: i(Vctrl) is the pump's current into vctrl
Vctrl vctrl 0 {vc}
.control
set num_threads=1
* 5 reference periods (33.3 ns): 2 to settle the detector's state and the replica loop's response
* to the kicks, 3 measured; 10 ps steps at most (about 23 across an up/down pulse: the charge per
* period agrees within 0.3% with 5 ps steps, but is 5% off with 20 ps)
tran 1p 33.3333n 0 10p
wrdata pump_i.txt i(Vctrl)
.endc
.end
