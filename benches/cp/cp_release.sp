Hagli charge pump released from hold (bench cp)
* INCLUDES
* KIT CELLS
.param vup=1 vs0=1 vs1=0 vc=0.85 thold=20n tstop=6u
.option method=trap
Vdd vdd 0 {vdd}

* bias, ib_cp into the pump and the other outputs into diodes
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* one leg steered to vctrl throughout: the source with vup = 1, the sink with vup = 0
Vup up 0 {vup*vdd}
Vupb upb 0 {(1-vup)*vdd}
Vdn dn 0 {(1-vup)*vdd}
Vdnb dnb 0 {vup*vdd}
Vs0 icp_s0 0 {vs0*vdd}
Vs1 icp_s1 0 {vs1*vdd}

* hold from a kit buffer, as the logic drives it: high from the start, falling at thold
Vhold_in hold_in 0 pwl(0 {vdd} {thold} {vdd} {thold+100p} 0)
Xhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Cw_hold hold 0 10f    $ 100 um of met2 from the logic

Vctrl vctrl 0 {vc}
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp

.csparam tstopc={tstop}
.control
set num_threads=1
tran 0.1n $&tstopc 0 1n
wrdata cp_release.txt i(Vctrl) v(hold)
.endc
.end
