Hagli ILFD driven through the CML buffer from a VCO tank (bench ilfd)
* INCLUDES
* ain = 0: the trim state
.param fref=150e6 code=4 fin={30*fref} ain=1.0 rvco=300 tstop=90n
.param c0v={vdd*(code-2*floor(code/2))} c1v={vdd*(floor(code/2)-2*floor(code/4))} c2v={vdd*floor(code/4)}
.param tmax={ain > 0 ? 1/(50*fin) : 1/(50*1.6e9)}
* the vco tank: coil_vco tuned to fin with the buffer's input; rvco, the vco's tank resistance as
* measured, is the coil's loss in parallel with rxvco
.param lvco=1.2n cvco={1/(pow(6.283185307*fin,2)*lvco) - 12.5f - 18f}
* the coil's loss from its Q at 4.5 GHz, the coil's own design frequency (as coil_vco), not N fref
.param rsvco={6.283185307*4.5e9*lvco/coil_q} rpvco={pow(6.283185307*fin*lvco,2)/rsvco}
.param rxvco={1/(1/rvco - 1/rpvco)}
.option method=trap klu

Vdd vdd 0 {vdd}
* the ILFD and its coil draw their supply through Vilfd, the buffer through Vcml
Vilfd vdd vdd_ilfd 0
Vcml vdd vdd_cml 0
Vc0 c0 0 {c0v}
Vc1 c1 0 {c1v}
Vc2 c2 0 {c2v}
* trim = not vco_en: high in the trim state, VCO off and the buffer biased
Vtrim trim 0 {ain > 0 ? 0 : vdd}

* the VCO: a Norton current into its own tank, ain differential peak at the tank, ramped in
* from 10 to 15 ns after the ILFD has started, as in the loop (trim first)
Bvco vinn vinp I = {ain/rvco}*min(1, max(0, (time-10n)/5n))*sin(6.283185307*{fin}*time)
Rxvco vinp vinn {rxvco}
* its centre tap through 50 ohm: the VCO's pair damps the tank's common mode, which else rings
Xvcoil vinp vinn vct 0 coil_vco
Rvct vct vdd 50
Cvco vinp vinn {cvco}
* a 0.5 ns differential kick starts the ILFD tank in a symmetric simulation
Ikick tn tp PULSE(0 100u 0.1n 50p 50p 0.5n 1)

Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
* the bias's outputs unused here, loaded by diodes as their blocks load them
XDbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2
Xcml vdd_cml 0 vinp vinn injp injn vdd ib_cml cml_buf
Xilfd vdd_ilfd 0 tp tn injp injn c0 c1 c2 trim ib_ilfd tx_a tx_b ilfd
Xcoil tp tn vdd_ilfd 0 coil_ilfd
Xcoil_tx tx_a tx_b 0 coil_tx
Xbuf vdd 0 tp tn out outb ilfd_buf

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata ilfd.txt v(vinp)-v(vinn) v(tp)-v(tn) v(xilfd.gp)-v(xilfd.gn) i(vilfd) i(vcml)
.endc
.end
