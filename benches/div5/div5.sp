Hagli static divide-by-5 (bench div5)
* INCLUDES
* clock as div2's q, q loaded by the pfd and the feedback div4 (15 fF)
* rst_n low until 3.25 input cycles, and from 36.6 to 39.25 while q is high (states 011 and 001
* follow the 6th and 7th edges after a release, and every 5 edges after): a reset in mid-count
* takes q low
.param fref=150e6 fin={5*fref} tedge=50p ncyc=100 cload=15f
.param trst1={3.25/fin} trst2={36.6/fin} trst3={39.25/fin}
.csparam tstep={1/fin/50}
.csparam tstop={ncyc/fin}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vrst rst_n 0 pwl(0 0 {trst1} 0 {trst1+tedge} {vdd} {trst2} {vdd} {trst2+tedge} 0 {trst3} 0
+ {trst3+tedge} {vdd})
Xdiv5 vdd 0 clk rst_n q div5
Cq q 0 {cload}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata div5_wave.txt v(clk) v(q) v(rst_n) i(Vdd)
.endc
.end
