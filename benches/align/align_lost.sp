Hagli loop closure: a reference lost while align holds the dividers (bench align)
* INCLUDES
* the request stays low; the reference runs nrun periods, stands still for toff, low (level 0)
* or high (level 1), then returns; a clock at 10 fref as ilfd_buf's
.param fref=150e6 fclk={10*fref} tedge=50p tref0=1n nrun=4 level=0 toff=40n nback=2
.param tfall={tref0+(nrun-0.5)/fref} tback={tfall+toff}
.csparam tstep={1/fclk/50}
.csparam tstop={tback+nback/fref}
.option method=trap
.option klu

Vdd vdd 0 {vdd}
Vref ref_a 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {0.5/fref-tedge} {1/fref} {nrun})
Vstill ref_s ref_a pwl(0 0 {tfall} 0 {tfall+tedge} {level*vdd})
Vback ref ref_s pulse(0 {vdd*(1-2*level)} {tback} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vclk clk 0 pulse(0 {vdd} {tref0+0.3/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vrq rst_req_n 0 0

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
wrdata align_lost_wave.txt v(ref) v(clk) v(rst_n) v(fb)
.endc
.end
