Hagli bias currents, start-up and compliance (bench bias)
* INCLUDES
.param ten=100n
.param toff=2.2u
.param vdd0=vdd
.param tramp=1n
* gear, not trap: under trap the ammeters' currents drift by up to 2% after every node has
* settled, and this bench has no oscillation for gear's damping to hide
.option method=gear
.option klu

* supply, a step to vdd (vdd0 = vdd) or a ramp from vdd0 = 0 over tramp
Vsup vdd 0 PWL(0 {vdd0} {tramp} {vdd})
* en high from ten to toff with 1 ns edges; ten = 0 and toff past the end tie it to the supply
Ben en 0 V={v(vdd)*min(max((time-ten)/1n, 0), 1)*min(max((toff-time)/1n, 0), 1)}

Xbias vdd 0 en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias

* loads, the users' diodes through 0 V ammeters, w=2 for 20 uA and w=10 for 100 uA
Vam_cp ib_cp ld_cp 0
XLcp ld_cp ld_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Vam_vco ib_vco ld_vco 0
XLvco ld_vco ld_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Vam_cml ib_cml ld_cml 0
XLcml ld_cml ld_cml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Vam_ilfd ib_ilfd ld_ilfd 0
XLilfd ld_ilfd ld_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Vam_buf ib_buf ld_buf 0
XLbuf ld_buf ld_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

* compliance, a second instance with every output held at vout
Vsup2 vdd2 0 {vdd}
Xbias2 vdd2 0 vdd2 q_cp q_vco q_cml q_ilfd q_buf bias
Vout vout 0 0.7
Vq_cp q_cp vout 0
Vq_vco q_vco vout 0
Vq_cml q_cml vout 0
Vq_ilfd q_ilfd vout 0
Vq_buf q_buf vout 0

* resistors fed 100 uA: 12 kohm at w=0.69, and the lpf's own (w=1.41 l=47.65)
Irl 0 rl 100u
XRl rl 0 0 sky130_fd_pr__res_high_po w=0.69 l=24.4
Irlpf 0 rlpf 100u
XRlpf rlpf 0 0 sky130_fd_pr__res_high_po w=1.41 l=47.65

.control
set num_threads=1
op
let r12k_ohm = v(rl) / 100u
let rlpf_ohm = v(rlpf) / 100u
print r12k_ohm rlpf_ohm
dc Vout 0.4 1.0 0.05
wrdata dc.txt i(Vq_cp) i(Vq_vco) i(Vq_cml) i(Vq_ilfd) i(Vq_buf)
tran 1n 3u
wrdata tran.txt i(Vsup) i(Vam_cp) i(Vam_vco) i(Vam_cml) i(Vam_ilfd) i(Vam_buf)
.endc
.end
