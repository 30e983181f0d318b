Hagli TSPC divide-by-2 (bench div2)
* INCLUDES
* clock as ilfd_buf's output, q loaded by drv and div5 (20 fF), qb by 5 fF
* rst_n low until 1.25 input cycles, from 6.25 to 8.25 (released with clk high) and from 11.25
* to 13.6 (released with clk low): q rises on the first rising clk edge after each release
.param fref=150e6 fin={10*fref} tedge=50p ncyc=60 cload_q=20f cload_qb=5f
.param tr0={1.25/fin} tr1={6.25/fin} tr2={8.25/fin} tr3={11.25/fin} tr4={13.6/fin}
.csparam tstep={1/fin/50}
.csparam tstop={ncyc/fin}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vrst rst_n 0 pwl(0 0 {tr0} 0 {tr0+tedge} {vdd} {tr1} {vdd} {tr1+tedge} 0 {tr2} 0 {tr2+tedge} {vdd}
+ {tr3} {vdd} {tr3+tedge} 0 {tr4} 0 {tr4+tedge} {vdd})
Xdiv2 vdd 0 clk rst_n q qb div2
Cq q 0 {cload_q}
Cqb qb 0 {cload_qb}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata div2_wave.txt v(clk) v(q) v(qb) i(Vdd)
.endc
.end
