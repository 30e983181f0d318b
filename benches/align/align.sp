Hagli loop closure: align releasing div2, div5 and the feedback div4 (bench align)
* INCLUDES
* reference, and a clock at 10 fref as ilfd_buf's with its rising edges phi later
* the request rises 0.5 ns after a falling reference edge, as clk_logic raises it, and falls at
* trq_off: rst_n follows it at once
.param fref=150e6 fclk={10*fref} phi=0 tedge=50p tref0=1n nref=5.4
.param trq_on={tref0+0.5/fref+0.5n} trq_off={tref0+5.2/fref}
.csparam tstep={1/fclk/50}
.csparam tstop={tref0+nref/fref}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vclk clk 0 pulse(0 {vdd} {tref0+phi} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vrq rst_req_n 0 pwl(0 0 {trq_on} 0 {trq_on+tedge} {vdd} {trq_off} {vdd} {trq_off+tedge} 0)

Xalign vdd 0 ref clk rst_req_n rst_n align
Xdiv2 vdd 0 clk rst_n clk750 clk750b div2
Xdiv5 vdd 0 clk750 rst_n fb div5
Xdiv4fb vdd 0 fb rst_n fb4_q0 fb4_q1 div4
* drv's input on div2's q, the PFD's fb input on div5's q; 20 um of met2 on rst_n
Cclk750 clk750 0 5f
Cfb fb 0 3f
Crst rst_n 0 2f

* the watchdog's flops start clear, as a reference edge leaves them
.ic v(xalign.w0)=0 v(xalign.w1)=0 v(xalign.w2)=0 v(xalign.w3)=0 v(xalign.lost)=0
+ v(xalign.w0_b)={vdd} v(xalign.w1_b)={vdd} v(xalign.w2_b)={vdd} v(xalign.w3_b)={vdd} v(xalign.lost_qb)={vdd}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
wrdata align_wave.txt v(ref) v(clk) v(rst_n) v(clk750) v(fb) v(rst_req_n)
.endc
.end
