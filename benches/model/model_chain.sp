Hagli ILFD buffer, dividers and driver from an ideal ILFD tank (bench model)
* INCLUDES
* each block on its own supply, for its current; fb loaded as in bench div5, the feedback div4
* as the logic's synchronisers load it
.param fref=150e6 fin={10*fref} vin=0.4 tstop=100n
.csparam tstop={tstop}
.csparam tstep={1/fin/100}
.option method=trap klu

Vdd vdd 0 {vdd}
Vbuf vdd vdd_buf 0
Vd2 vdd vdd_d2 0
Vd5 vdd vdd_d5 0
Vdrv vdd vdd_drv 0
Vd4 vdd vdd_d4 0
* ilfd tank, vin a side about vdd
Vinp inp 0 sin({vdd} {vin} {fin})
Vinn inn 0 sin({vdd} {-vin} {fin})
Xbuf vdd_buf 0 inp inn clk clkb ilfd_buf
Xdiv2 vdd_d2 0 clk vdd q qb div2
Xdiv5 vdd_d5 0 q vdd fb div5
Cfb fb 0 15f
Xdiv4 vdd_d4 0 fb vdd q0 q1 div4
Cq0 q0 0 10f
Cq1 q1 0 10f
Xdrv vdd_drv 0 q out drv
Xspine vdd_drv 0 out spine_load

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata model_chain.txt v(inp) v(inn) v(clk) v(q) v(fb) v(xspine.s3) v(q0) v(q1) i(Vbuf) i(Vd2) i(Vd5) i(Vdrv)
.endc
.end
