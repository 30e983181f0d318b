.subckt hagli vdd vss ref refb out ib_buf en hold b0 b1 b2 b3 c0 c1 c2 trim icp_s0 icp_s1
+ rst_req_n ref4_q0 ref4_q1 fb4_q0 fb4_q1 vlo vhi vco_en

* bias and the loop's front end
Xbias vdd vss en ib_cp ib_vco ib_cml ib_ilfd ib_buf bias
Xpfd vdd vss ref fb rst_n up upb dn dnb pfd
Xcp vdd vss up upb dn dnb hold icp_s0 icp_s1 ib_cp vctrl vlo vhi cp
Xlpf vctrl vss lpf

* oscillator, buffer and injection-locked divide-by-3, coils off-block
Xvco vdd vss tp tn vctrl b0 b1 b2 b3 vco_en ib_vco vco   $ off alone for the ilfd trim
Xcoil_vco tp tn vdd vss coil_vco
Xcml vdd vss tp tn injp injn en ib_cml cml_buf
Xilfd vdd vss itp itn injp injn c0 c1 c2 trim ib_ilfd tx_a tx_b ilfd
Xcoil_ilfd itp itn vdd vss coil_ilfd
Xcoil_tx tx_a tx_b vss coil_tx
Xilfdbuf vdd vss itp itn clk1g5 clk1g5b ilfd_buf

* feedback dividers, released together by align on a retimed 1.5 GHz edge
Xalign vdd vss ref clk1g5 rst_req_n rst_n align
Xdiv2 vdd vss clk1g5 rst_n clk750 clk750b div2
Xdiv5 vdd vss clk750 rst_n fb div5
Xdiv4fb vdd vss fb rst_n fb4_q0 fb4_q1 div4

* the logic's clock: the reference's falling edges
Xdiv4ref vdd vss refb vdd ref4_q0 ref4_q1 div4

* the 750 MHz output into the clock spine
Xdrv vdd vss clk750 out drv
.ends hagli
