Hagli charge pump against a swept vctrl (bench cp)
* INCLUDES
.param vup=0 vdn=0 vhold=0 vs0=1 vs1=0 rsrc=1e-3
.option method=trap
Vdd vdd 0 {vdd}
* bias, ib_cp into the pump and the other outputs into diodes
Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDilfd ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* static switch states, vup or vdn = 1 closes the up or down switch
Vup up 0 {vup*vdd}
Vupb upb 0 {(1-vup)*vdd}
Vdn dn 0 {vdn*vdd}
Vdnb dnb 0 {(1-vdn)*vdd}
Vhold hold 0 {vhold*vdd}
Vs0 icp_s0 0 {vs0*vdd}
Vs1 icp_s1 0 {vs1*vdd}
* vctrl forced through rsrc (1 mohm), or left to the pump in hold (rsrc = 10 Mohm)
Vctrl vsrc 0 0.85
Rsrc vctrl vsrc {rsrc}
Xcp vdd 0 up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp
.control
set num_threads=1
dc Vctrl 0.2 1.5 0.025
wrdata cp_dc.txt i(Vctrl) v(vctrl) v(vlo) v(vhi) i(Vdd)
.endc
.end
