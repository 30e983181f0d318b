Hagli TSPC divide-by-2 (bench div2)
* INCLUDES
* An ideal 0/vdd clock at fin with edges tedge, as ilfd_buf's CMOS output; q loaded by drv's input
* and div5's clock (20 fF in all), qb by 5 fF. The block has its own supply source, so that
* i(Vdd) is its current alone. 50 time steps an input cycle.
.param fin=1.5e9 tedge=50p ncyc=60 cload_q=20f cload_qb=5f
.csparam tstep={1/fin/50}
.csparam tstop={ncyc/fin}
.option method=trap

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Xdiv2 vdd 0 clk vdd q qb div2
Cq q 0 {cload_q}
Cqb qb 0 {cload_qb}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata div2_wave.txt v(clk) v(q) v(qb) i(Vdd)
.endc
.end
