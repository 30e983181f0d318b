ilfd bench: divide-by-3 ILFD driven through the CML buffer (free-running at ain = 0, else locking)
* INCLUDES
.param code=4 fin=4.5e9 ain=0.5 tstop=90n
* code {c2 c1 c0} as 0 / vdd levels
.param c0v={vdd*(code-2*floor(code/2))} c1v={vdd*(floor(code/2)-2*floor(code/4))} c2v={vdd*floor(code/4)}
.param tmax={1/(50*fin)}
.option method=trap

Vdd vdd 0 {vdd}
* The ILFD (core and coil) draws its supply through this 0 V source: i(vilfd) is its current
Vilfd vdd vdd_ilfd 0
Vc0 c0 0 {c0v}
Vc1 c1 0 {c1v}
Vc2 c2 0 {c2v}
* trim = not vco_en: on in the trim state (ain = 0), off while the VCO drives the buffer
Vtrim trim 0 {ain > 0 ? 0 : vdd}
* The VCO's differential output at fin: ain per side around vdd (its tank's centre tap), ramped
* in from 10 to 15 ns, after the ILFD has started free-running, as in the loop (trim first).
* ain = 0 is the trim state [R3]: VCO off, CML buffer biased, its inputs at vdd.
Binp vinp 0 V = {vdd} + {ain}*min(1, max(0, (time-10n)/5n))*sin(6.283185307*{fin}*time)
Binn vinn 0 V = {vdd} - {ain}*min(1, max(0, (time-10n)/5n))*sin(6.283185307*{fin}*time)
* A 0.5 ns differential kick starts the free-running tank in a symmetric simulation
Ikick tn tp PULSE(0 100u 0.1n 50p 50p 0.5n 1)

Xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
* The spare ib_buf output's load: a diode-connected nfet
Xibuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
* The CP and VCO outputs of the bias unused here: loaded by diodes as their blocks would
Xicp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xivco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xcml vdd 0 vinp vinn injp injn vdd ib_cml cml_buf
Xilfd vdd_ilfd 0 tp tn injp injn c0 c1 c2 trim ib_ilfd ilfd
Xcoil tp tn vdd_ilfd 0 coil_ilfd
Xbuf vdd 0 tp tn out outb ilfd_buf

.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
run
wrdata ilfd.txt v(injp)-v(injn) v(tp)-v(tn) v(out) i(vilfd)
.endc
.end
