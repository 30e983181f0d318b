Hagli VCO at one band and vctrl, loaded by the CML buffer and the ILFD's injection pair (bench vco)
* INCLUDES
* band = {b3..b0} counts up in frequency, vctrl inside the window 0.35-1.35 V.
* tmax = 3.8 ps: 50 steps a cycle up to 5.2 GHz (the top band at ff_cold). tstop: 5 ns to settle,
* then 16 ns (over 60 cycles down to 3.9 GHz, the bottom band at ss_hot).
* dvctrl: a step of vctrl at tstep, 100 ps long (0: vctrl stays put).
.param band=8 vctrl=0.85 tstop=21n tmax=3.8p dvctrl=0 tstep=30n
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*floor(band/8)}
.option method=trap klu

Vdd vdd 0 {vdd}
* the vco and its coil on their own supply, for their current
Vvco vdd vdd_vco 0
Ven en 0 {vdd}
Vctrl vctrl 0 PWL(0 {vctrl} {tstep} {vctrl} {tstep+100p} {vctrl+dvctrl})
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
* a 40 ps kick starts the tank, balanced at its operating point
Ikick tp tn PWL(0 0 20p 1m 60p 1m 80p 0)

Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
* the bias's unused outputs, loaded as their blocks load them
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5

Xvco vdd_vco 0 tp tn vctrl b0 b1 b2 b3 en ib_vco vco
Xcoil tp tn vdd_vco 0 coil_vco
Xbuf vdd 0 tp tn injp injn vdd ib_cml cml_buf

* the ilfd's injection pair as the ilfd sizes and biases it, drains on vdd: leaving out the
* ilfd's core and tank moves the vco by under 0.05%
XMinj_ref ib_ilfd ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinj_tail inj_tail ib_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=16 ad=9.3 as=10.4 pd=69 ps=78
XCinj_p injp inj_gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinj_n injn inj_gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRinj_p inj_gp vdd 0 sky130_fd_pr__res_high_po w=0.35 l=20
XRinj_n inj_gn vdd 0 sky130_fd_pr__res_high_po w=0.35 l=20
XMinj_p vdd inj_gp inj_tail 0 sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.9 as=22 pd=154 ps=163
XMinj_n vdd inj_gn inj_tail 0 sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.9 as=22 pd=154 ps=163

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata vco.txt v(tp) v(tn) i(Vvco)
.endc
.end
