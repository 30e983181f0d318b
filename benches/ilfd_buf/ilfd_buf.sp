* ilfd_buf bench: ideal ILFD-tank sine in, the div2 clock as load (architecture: Verification)
* INCLUDES
.param fref=150e6 fin={10*fref}
.param vin=0.4
.param ncyc=40
.option method=trap
.option klu
Vdd vdd 0 {vdd}
* ILFD tank: common mode vdd (coil centre tap), vin a side, differential
Vinp inp 0 sin({vdd} {vin} {fin})
Vinn inn 0 sin({vdd} {-vin} {fin})
Xbuf vdd 0 inp inn out outb ilfd_buf
* TSPC div2 clock input, about 10 fF, on each output (outb's is its balance)
Cclk out 0 10f
Cclkb outb 0 10f
.tran {1/(100*fin)} {ncyc/fin} 0 {1/(100*fin)}
.control
set num_threads=1
run
wrdata ilfd_buf.dat v(out) v(outb) v(inp) i(Vinp) i(Vdd)
.endc
.end
