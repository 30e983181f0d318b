Hagli ILFD buffer from an ideal ILFD tank into the div2 clock (bench ilfd_buf)
* INCLUDES
.param fref=150e6 fin={10*fref}
.param vin=0.4
.param ncyc=40
.option method=trap
.option klu
Vdd vdd 0 {vdd}
* ilfd tank, vin a side about vdd
Vinp inp 0 sin({vdd} {vin} {fin})
Vinn inn 0 sin({vdd} {-vin} {fin})
Xbuf vdd 0 inp inn out outb ilfd_buf
* div2 clock input, 10 fF, and its balance on outb
Cclk out 0 10f
Cclkb outb 0 10f
.tran {1/(100*fin)} {ncyc/fin} 0 {1/(100*fin)}
.control
set num_threads=1
run
wrdata ilfd_buf.dat v(out) v(outb) v(inp) i(Vinp) i(Vdd)
.endc
.end
