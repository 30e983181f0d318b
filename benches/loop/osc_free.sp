Hagli behavioural oscillator and dividers free-running at a held vctrl (bench loop)
* INCLUDES
* the settling run's oscillator chain alone, its dividers released at trel, with the loads that
* the top level puts on the clocks: align's clock input on clk1g5, the detector's fb input.
* fref: the reference frequency, which the bench sets from its one source
.param vctrl0=0.85 trel=5.2n tstop=205n
.csparam tstopc={tstop}
.option method=trap klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vctrl0}
Vrst rst_n 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})

Xvco vdd 0 tp tn vctrl 0 0 0 0 en ib_vco vco_b
Xcml vdd 0 tp tn injp injn en ib_cml cml_buf_b
Xilfd vdd 0 itp itn injp injn 0 0 0 0 ib_ilfd tx_a tx_b ilfd_b
Xilfdbuf vdd 0 itp itn clk1g5 clk1g5b ilfd_buf_b
Xdiv2 vdd 0 clk1g5 rst_n clk750 clk750b div2_b
Xdiv5 vdd 0 clk750 rst_n fb div5_b
Xdiv4fb vdd 0 fb rst_n fb4_q0 fb4_q1 div4_b
Xdrv vdd 0 clk750 out drv_b
Cclk1g5 clk1g5 0 6f
Cfb fb 0 3f

.control
set num_threads=1
tran 10p $&tstopc 0 10p
wrdata osc_free.txt v(clk1g5) v(clk750) v(fb)
.endc
.end
