* behavioural oscillator and dividers of the loop's settling run, each with its block's ports
.global clk1g5_phase
.param vco_f0={30*fref} vco_k1=134e6 vco_k2=0 vco_cvar=0.6p ilfd_lag=4.8n div2_delay=100p
+ div5_delay=150p
* the ILFD's clock at ten times the reference, which the deck sets; the lag's start at the VCO's
* frequency at the deck's vctrl0
.param fclk={10*fref}
.param ilfd_phase0={(vco_f0+vco_k1*(vctrl0-0.85)+vco_k2*(vctrl0-0.85)*(vctrl0-0.85))*ilfd_lag/3}
* div4's outputs feed the logic alone, so its delay stays nominal
.param div4_delay=200p

* The oscillator runs in the phase domain: vco_b integrates its frequency into a phase of 1 V a
* cycle, which tp, injp and the ILFD's tp carry down the chain in place of the tank's waveforms, and
* ilfd_buf_b turns into the ILFD's clock. No node swings at 4.5 GHz, so the detector and the pump
* set the time step. Constant delays of the chain are a constant phase, which the closure's first
* feedback edge, measured, takes in.
.subckt vco_b vdd vss tp tn vctrl b0 b1 b2 b3 en ib
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2    $ the bias's load, as in vco
Cvar vctrl vss {vco_cvar}    $ the varactors' load on vctrl, measured at the corner
* d(phase)/dt = f(vctrl), the fitted curve of the band that the bench chose; 0 at the start
Bf vss phase I = time > 0 ? 1p*(vco_f0+vco_k1*(v(vctrl,vss)-0.85)+vco_k2*pow(v(vctrl,vss)-0.85,2)) : 0
Cphase phase vss 1p
Bstart phase vss I = time > 0 ? 0 : v(phase,vss)
Btp tp vss V = v(phase,vss)
Vtn tn vss 0
.ends vco_b

.subckt coil_vco_b p n ct vss
.ends coil_vco_b

.subckt cml_buf_b vdd vss inp inn outp outn en ib
XMdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3    $ the bias's load, as in cml_buf
Boutp outp vss V = v(inp,vss)
Voutn outn vss 0
.ends cml_buf_b

* locked: a third of the injected phase through a first-order lag of ilfd_lag (Adler's, fitted
* to the locked range at the corner); at the start the lag holds its steady state at the VCO's
* first frequency, so the clock runs at a third of it from time 0
.subckt ilfd_b vdd vss tp tn injp injn c0 c1 c2 trim ib tx_a tx_b
XMd ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3    $ the bias's load, as in ilfd
Blag vss tp I = time > 0 ? 1p*(v(injp,vss)/3-v(tp,vss))/ilfd_lag : 0
Ctp tp vss 1p
Bstart tp vss I = time > 0 ? 0 : v(tp,vss)+ilfd_phase0
Vtn tn vss 0
.ends ilfd_b

.subckt coil_ilfd_b p n ct vss
.ends coil_ilfd_b

.subckt coil_tx_b a b vss
.ends coil_tx_b

* rising edges a quarter cycle into each cycle of the phase, 40 ps from 10 to 90%; the phase also
* onto the global node clk1g5_phase, whose cycles the dividers count
.subckt ilfd_buf_b vdd vss inp inn out outb
Bout out vss V = v(vdd,vss)*0.5*(1-tanh(cos(6.283185307*v(inp,vss))/0.17))
Boutb outb vss V = v(vdd,vss)*0.5*(1+tanh(cos(6.283185307*v(inp,vss))/0.17))
Bphase clk1g5_phase 0 V = v(inp,vss)
.ends ilfd_buf_b

* The dividers count the clock's cycles from its first rising edge after their release: rel follows
* the clock's phase within 5 ps while rst_n is low and holds it once rst_n rises. Their outputs are
* squares of that count with edges of 40 ps from 10 to 90%, each edge its clock edge plus the
* clock-to-q delays that the bench measured, taken as a phase of the clock.

* q rises on the first rising clk edge after the release and toggles on each one after it
.subckt div2_b vdd vss clk rst_n q qb
Cclk clk vss 3f    $ div2's clock gates
Bon on vss V = 0.5*(1+tanh((v(rst_n,vss)-0.5*v(vdd,vss))/0.05))
Brel vss rel I = 0.2*(1-v(on,vss))*(v(clk1g5_phase)-v(rel,vss))
Crel rel vss 1p
Bn n vss V = v(clk1g5_phase)-floor(v(rel,vss)-0.25)-1.25-div2_delay*fclk
Bq q vss V = v(vdd,vss)*v(on,vss)*0.5*(1+tanh(sin(3.141592654*v(n,vss))/0.0858))
Bqb qb vss V = v(vdd,vss)-v(q,vss)
.ends div2_b

* states 000 100 110 011 001 on div2's rising edges: q = q2 rises on the fifth rising edge of the
* ILFD's clock after the release, then every tenth, high for four of them
.subckt div5_b vdd vss clk rst_n q
Cclk clk vss 10f    $ div5's clock inverter and its wire
Bon on vss V = 0.5*(1+tanh((v(rst_n,vss)-0.5*v(vdd,vss))/0.05))
Brel vss rel I = 0.2*(1-v(on,vss))*(v(clk1g5_phase)-v(rel,vss))
Crel rel vss 1p
Bn n vss V = (v(clk1g5_phase)-floor(v(rel,vss)-0.25)-5.25-(div2_delay+div5_delay)*fclk)/10
Bq q vss V = v(vdd,vss)*v(on,vss)*0.5*(1+tanh((cos(6.283185307*(v(n,vss)-0.2))-0.309017)/0.0163))
.ends div5_b

* johnson counter on fb, q0 <- not q1, q1 <- q0: q0 rises on fb's first rising edge, q1 on its second
.subckt div4_b vdd vss clk rst_n q0 q1
Cclk clk vss 2f    $ div4's clock inverter
Bon on vss V = 0.5*(1+tanh((v(rst_n,vss)-0.5*v(vdd,vss))/0.05))
Brel vss rel I = 0.2*(1-v(on,vss))*(v(clk1g5_phase)-v(rel,vss))
Crel rel vss 1p
Bn n vss V = (v(clk1g5_phase)-floor(v(rel,vss)-0.25)-5.25-(div2_delay+div5_delay+div4_delay)*fclk)/10
Bq0 q0 vss V = v(vdd,vss)*v(on,vss)*0.5*(1+tanh(sin(1.570796327*v(n,vss))/0.0043))
Bq1 q1 vss V = v(vdd,vss)*v(on,vss)*0.5*(1+tanh(sin(1.570796327*(v(n,vss)-1))/0.0043))
.ends div4_b

* the spine's driver is outside the loop: its input load alone
.subckt drv_b vdd vss in out
Cin in vss 5f    $ the taper's first gates
Rout out vss 1k
.ends drv_b
