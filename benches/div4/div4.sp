Hagli static Johnson divide-by-4 (bench div4)
* INCLUDES
* clock as the inverted reference or fb, q0 and q1 loaded by the logic's synchronisers (10 fF)
* rst_n low until 1.25 input cycles, and from 7.6 to 9.25 while {q1 q0} = 11 (after the 7th
* edge): a reset in mid-count takes both to 0
.param fref=150e6 fin={fref} tedge=50p ncyc=60 cload=10f
.param trst1={1.25/fin} trst2={7.6/fin} trst3={9.25/fin}
.csparam tstep={1/fin/50}
.csparam tstop={ncyc/fin}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vrst rst_n 0 pwl(0 0 {trst1} 0 {trst1+tedge} {vdd} {trst2} {vdd} {trst2+tedge} 0 {trst3} 0
+ {trst3+tedge} {vdd})
Xdiv4 vdd 0 clk rst_n q0 q1 div4
Cq0 q0 0 {cload}
Cq1 q1 0 {cload}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata div4_wave.txt v(clk) v(q0) v(q1) v(rst_n) i(Vdd)
.endc
.end
