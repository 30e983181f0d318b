* behav: behavioural stand-ins for Hagli's twelve blocks, one subcircuit each, named BLOCK_b,
* with exactly the ports of blocks/BLOCK.spice (architecture: Blocks). They close the loop before
* the transistors do and let loop_swap.py put the real blocks in one at a time.
* Elements: B-sources, ideal R/C, XSPICE digital gates with every delay set (they default to 1 ns).
* Each source carries the equation it stands for. Logic inputs are read as
*   s(x) = (1 + tanh((v(x) - vdd/2) / 50 mV)) / 2     (0 or 1, smooth for the solver)
* Each block's ib pin stands for its diode-connected NMOS: a resistor that drops 0.7 V at the
* nominal current, so the block's currents scale as I(ib) / I_nominal = v(ib) / 0.7 V.
* A constant current from vdd stands for the budget current (architecture: Budgets) of the parts
* a stand-in does not model, so the loop's supply current reads close to the budget.
* Needs the corner header (vdd, coil_q). Logic models are local to each subcircuit.
* The loop bench fits the pump current, the filter and the VCO's tuning in its band to the
* transistor benches at its corner through these parameters; vco_f0 = 0 keeps the generic VCO.
.param icp_a=400u lpf_r=9k lpf_c1=29.5p lpf_c2=1.02p vco_f0=0 vco_k1=0 vco_k2=0

* ---------------------------------------------------------------------------------------------
* bias_b: ideal mirrored currents, each sourced out of its ib_* pin while en = 1
* I(ib_x) = I_x * s(en) * tanh(v(vdd, ib_x) / 0.1 V): a PMOS output that runs out of headroom
* within 0.1 V of vdd
.subckt bias_b vdd vss en ib_cp ib_vco ib_cml ib_ilfd ib_buf
Bon on vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bcp vdd ib_cp I = 20u*v(on,vss)*tanh(v(vdd,ib_cp)/0.1)
Bvco vdd ib_vco I = 100u*v(on,vss)*tanh(v(vdd,ib_vco)/0.1)
Bcml vdd ib_cml I = 100u*v(on,vss)*tanh(v(vdd,ib_cml)/0.1)
Bilfd vdd ib_ilfd I = 100u*v(on,vss)*tanh(v(vdd,ib_ilfd)/0.1)
Bbuf vdd ib_buf I = 20u*v(on,vss)*tanh(v(vdd,ib_buf)/0.1)
* Beta multiplier, start-up and V_GS/R branch: 0.3 mA budget
Bq vdd vss I = 0.3m*v(on,vss)
.ends bias_b

* ---------------------------------------------------------------------------------------------
* pfd_b: tri-state phase-frequency detector. up <- 1 on a rising ref edge, dn <- 1 on a rising
* fb edge, both <- 0 when up AND dn; the AND's 170 ps plus the flip-flop's 30 ps reset give the
* ~200 ps reset delay (both outputs high for 200 ps in lock), >= the pump's switch time.
* rst_n = 0 holds both at 0.
.subckt pfd_b vdd vss ref fb rst_n up upb dn dnb
* Input gate load, 2 fF each
Cref ref vss 2f
Cfb fb vss 2f
Crst rst_n vss 2f
Ain [ref fb rst_n] [ref_d fb_d rstn_d] pfd_in
Ahi hi_d pfd_one
Aup hi_d ref_d NULL rst_d up_d upb_d pfd_ff
Adn hi_d fb_d NULL rst_d dn_d dnb_d pfd_ff
Aboth [up_d dn_d] both_d pfd_and
Arst [both_d ~rstn_d] rst_d pfd_or
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.model pfd_and d_and(rise_delay=170p fall_delay=20p input_load=0)
.model pfd_or d_or(rise_delay=1p fall_delay=1p input_load=0)
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
* TSPC flip-flops and reset gate: 0.2 mA budget
Bq vdd vss I = 0.2m
.ends pfd_b

* ---------------------------------------------------------------------------------------------
* cp_b: charge pump, Icp = icp_a (3 + icp_scale)/4 x I(ib)/20 uA, icp_scale = 2 s(icp_s1) + s(icp_s0)
* I(vctrl) = Icp (s(up) - s(dn)) (1 - s(hold)), each side losing its current within 0.1 V of its rail
* hold = 1: vctrl tied to 0.85 V (the window's middle) through 1 mS
* vlo = vdd when vctrl < 0.35 V, vhi = vdd when vctrl > 1.35 V (comparators, 5 mV wide)
.subckt cp_b vdd vss up upb dn dnb hold icp_s0 icp_s1 ib vctrl vlo vhi
* ib diode stand-in: 20 uA at 0.7 V
Rib ib vss 35k
* Switch gate loads, 2 fF each
Cup up vss 2f
Cupb upb vss 2f
Cdn dn vss 2f
Cdnb dnb vss 2f
Bsup sup vss V = 0.5*(1+tanh((v(up,vss)-0.5*v(vdd,vss))/0.05))
Bsdn sdn vss V = 0.5*(1+tanh((v(dn,vss)-0.5*v(vdd,vss))/0.05))
Bshold shold vss V = 0.5*(1+tanh((v(hold,vss)-0.5*v(vdd,vss))/0.05))
Bicp icp vss V = icp_a/4*(3+0.5*(1+tanh((v(icp_s0,vss)-0.5*v(vdd,vss))/0.05))+(1+tanh((v(icp_s1,vss)-0.5*v(vdd,vss))/0.05)))*v(ib,vss)/0.7
Bup vdd vctrl I = v(icp)*v(sup)*(1-v(shold))*max(tanh(v(vdd,vctrl)/0.1),0)
Bdn vctrl vss I = v(icp)*v(sdn)*(1-v(shold))*max(tanh(v(vctrl,vss)/0.1),0)
Bhold vctrl vss I = 1m*v(shold)*(v(vctrl,vss)-0.85)
Bvlo vlo vss V = v(vdd,vss)*0.5*(1+tanh((0.35-v(vctrl,vss))/0.005))
Bvhi vhi vss V = v(vdd,vss)*0.5*(1+tanh((v(vctrl,vss)-1.35)/0.005))
* Replica amplifier, steering branches and comparators: 0.9 mA budget
Bq vdd vss I = 0.9m
.ends cp_b

* ---------------------------------------------------------------------------------------------
* lpf_b: Z(s) = (R + 1/sC1) || 1/sC2; C2 is the whole vctrl node, as the stand-ins put no
* capacitance of their own on vctrl
.subckt lpf_b vctrl vss
R1 vctrl zero {lpf_r}
C1 zero vss {lpf_c1}
C2 vctrl vss {lpf_c2}
.ends lpf_b

* ---------------------------------------------------------------------------------------------
* vco_b: the VCO's tank capacitance and cross-coupled pair; the coil is the bench's coil_vco
* (1.2 nH, centre tap to vdd), as for the real vco, so either one drops into the same deck.
* Frequency: f = 4.5 GHz x 1.011^(band - 8) x (1 + Kv (vctrl - 0.85 V)), Kv = 130 MHz/V / 4.5 GHz
* band = 8 s(b3) + 4 s(b2) + 2 s(b1) + s(b0) (a bit at 1 takes a capacitor out: f rises)
* Tank per side: C = 1 / ((2 pi f)^2 Lh (1 + 1/coil_q^2)), Lh = 0.6 nH (the coil's series loss
* lowers the resonance by that factor), less 25 fF coil shunt and 10 fF cml_buf_b input.
* C = Cfix + Cvar: Cfix an ideal 1.55 pF, Cvar = 1 pF x k(band, vctrl) from the charge
* q = k x 1 pF x v(tp, vdd) of an auxiliary ideal capacitor, copied onto tp by a CCCS.
* Pair: I(tp -> vss) = It/2 (1 + tanh(4/V x v(tn, tp))), It = 4 mA x I(ib)/100 uA x s(en):
* differential swing 4/pi x It/2 x Rp = 0.95 V peak (0.48 V a side) with Rp = Q w L = 373 ohm;
* small-signal loop gain It x 4/V x Rp / 2 = 3.
.subckt vco_b vdd vss tp tn vctrl b0 b1 b2 b3 en ib
* ib diode stand-in: 100 uA at 0.7 V
Rib ib vss 7k
Bband band vss V = 0.5*(1+tanh((v(b0,vss)-0.5*v(vdd,vss))/0.05))+(1+tanh((v(b1,vss)-0.5*v(vdd,vss))/0.05))+2*(1+tanh((v(b2,vss)-0.5*v(vdd,vss))/0.05))+4*(1+tanh((v(b3,vss)-0.5*v(vdd,vss))/0.05))
* fitted: f = vco_f0 + vco_k1 (vctrl - 0.85 V) + vco_k2 (vctrl - 0.85 V)^2 in the band chosen
Bfreq freq vss V = vco_f0 > 0 ? (vco_f0+vco_k1*(v(vctrl,vss)-0.85)+vco_k2*pow(v(vctrl,vss)-0.85,2))/1e9 : 4.5*pow(1.011,v(band,vss)-8)*(1+(0.13/4.5)*(v(vctrl,vss)-0.85))
* k = (C_side - 35 fF - Cfix) / 1 pF, C_side in pF with freq in GHz; kept >= 0.01
Bk k vss V = max(1/(pow(6.283185307*v(freq,vss),2)*0.6*(1+1/(coil_q*coil_q)))*1000-0.035-1.55, 0.01)
Cfix_p tp vss 1.55p
Cfix_n tn vss 1.55p
Bq_p qp vss V = v(k,vss)*v(tp,vdd)
Caux_p qp qps 1p
Vaux_p qps vss 0
Fvar_p tp vdd Vaux_p 1
Bq_n qn vss V = v(k,vss)*v(tn,vdd)
Caux_n qn qns 1p
Vaux_n qns vss 0
Fvar_n tn vdd Vaux_n 1
Bon on vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bit it vss V = 4m*v(ib,vss)/0.7*v(on,vss)
Bpair_p tp vss I = 0.5*v(it,vss)*(1+tanh(4*v(tn,tp)))
Bpair_n tn vss I = 0.5*v(it,vss)*(1+tanh(4*v(tp,tn)))
.ends vco_b

* ---------------------------------------------------------------------------------------------
* cml_buf_b: resistor-loaded pair, a gain-limited copy of the VCO into the ILFD's injection gates
* I(outn -> vss) = It/2 (1 + tanh(5/V x v(inp, inn))), It = 6 mA x I(ib)/100 uA x s(en)
* Loads 112 ohm: output common mode vdd - 112 x It/2 = 1.46 V; swing +-0.34 V a side
* (0.67 V differential); small-signal gain It/2 x 5/V x 112 ohm = 1.7
.subckt cml_buf_b vdd vss inp inn outp outn en ib
* ib diode stand-in: 100 uA at 0.7 V
Rib ib vss 7k
* Input gate capacitance, 10 fF a side (counted in vco_b's tank)
Cin_p inp vss 10f
Cin_n inn vss 10f
Bon on vss V = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.05))
Bit it vss V = 6m*v(ib,vss)/0.7*v(on,vss)
RL_p vdd outp 112
RL_n vdd outn 112
Bpair_p outn vss I = 0.5*v(it,vss)*(1+tanh(5*v(inp,inn)))
Bpair_n outp vss I = 0.5*v(it,vss)*(1+tanh(5*v(inn,inp)))
* Output nodes' own capacitance, 20 fF a side: pole 1/(2 pi 112 ohm 20 fF) = 71 GHz
Co_p outp vss 20f
Co_n outn vss 20f
.ends cml_buf_b

* ---------------------------------------------------------------------------------------------
* ilfd_b: divide-by-3 of the injection v(injp, injn): its rising zero crossings are counted by an
* XSPICE divider; the third-rate square s (0/1) steers I0 between the two tank sides; the tank
* (the bench's coil_ilfd, 16 nH, centre tap to vdd) filters it to a 1.5 GHz sine about vdd.
* I(tp -> vss) = I0 s, I(tn -> vss) = I0 (1 - s), I0 = 1.2 mA x I(ib)/100 uA: fundamental of the
* 1/3-duty square 4/pi sin(pi/3) I0 into Rp/2 = Q w L / 2 = 830 ohm: 1.1 V differential peak
* Tank per side: C = 1 / ((2 pi f0)^2 Lh (1 + 1/coil_q^2)), Lh = 8 nH,
* f0 = 1.5 GHz x 1.0235^(code - 3.5), code = 4 s(c2) + 2 s(c1) + s(c0) (a bit at 1 takes a
* capacitor out), less 80 fF coil shunt and 10 fF ilfd_buf_b input; C = 1.0 pF + 1 pF x k.
* It does not free-run: without injection its tank rests at vdd (no trim with this stand-in).
.subckt ilfd_b vdd vss tp tn injp injn c0 c1 c2 trim ib
* ib diode stand-in: 100 uA at 0.7 V
Rib ib vss 7k
* Injection gate capacitance, 10 fF a side
Cinj_p injp vss 10f
Cinj_n injn vss 10f
Binj injd vss V = v(injp,injn)
Ain [injd] [inj_d] ilfd_in
Adiv inj_d s_d ilfd_div3
Aout [s_d] [s] ilfd_out
.model ilfd_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model ilfd_div3 d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model ilfd_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
Bi0 i0 vss V = 1.2m*v(ib,vss)/0.7
Bdrv_p tp vss I = v(i0,vss)*v(s,vss)
Bdrv_n tn vss I = v(i0,vss)*(1-v(s,vss))
Bcode code vss V = 0.5*(1+tanh((v(c0,vss)-0.5*v(vdd,vss))/0.05))+(1+tanh((v(c1,vss)-0.5*v(vdd,vss))/0.05))+2*(1+tanh((v(c2,vss)-0.5*v(vdd,vss))/0.05))
Bfreq freq vss V = 1.5*pow(1.0235,v(code,vss)-3.5)
* k = (C_side - 90 fF - 1.0 pF) / 1 pF, freq in GHz; kept >= 0.01
Bk k vss V = max(1/(pow(6.283185307*v(freq,vss),2)*8*(1+1/(coil_q*coil_q)))*1000-0.09-1.0, 0.01)
Cfix_p tp vss 1.0p
Cfix_n tn vss 1.0p
Bq_p qp vss V = v(k,vss)*v(tp,vdd)
Caux_p qp qps 1p
Vaux_p qps vss 0
Fvar_p tp vdd Vaux_p 1
Bq_n qn vss V = v(k,vss)*v(tn,vdd)
Caux_n qn qns 1p
Vaux_n qns vss 0
Fvar_n tn vdd Vaux_n 1
* Core pair and injection pair beyond I0: 2.7 mA in all
Bq vdd vss I = 1.5m*v(ib,vss)/0.7
.ends ilfd_b

* ---------------------------------------------------------------------------------------------
* ilfd_buf_b: squares the 1.5 GHz sine: out = vdd s(v(inp, inn) + vdd/2), outb = vdd - out,
* through 200 ohm (an inverter's output resistance)
.subckt ilfd_buf_b vdd vss inp inn out outb
* AC-coupled inverter inputs, 10 fF a side (counted in ilfd_b's tank)
Cin_p inp vss 10f
Cin_n inn vss 10f
Bo outi vss V = v(vdd,vss)*0.5*(1+tanh(v(inp,inn)/0.05))
Bob outbi vss V = v(vdd,vss)*0.5*(1-tanh(v(inp,inn)/0.05))
Ro outi out 200
Rob outbi outb 200
* Self-biased inverters: 0.5 mA budget
Bq vdd vss I = 0.5m
.ends ilfd_buf_b

* ---------------------------------------------------------------------------------------------
* div2_b: toggles q on each rising clk edge (q <- qb), clock to q 50 ps
.subckt div2_b vdd vss clk rst_n q qb
* Clock gate load, 2 fF
Cclk clk vss 2f
Ain [clk] [clk_d] div2_in
Aff qb_d clk_d NULL NULL q_d qb_d div2_ff
Aout [q_d qb_d] [q qb] div2_out
.model div2_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div2_ff d_dff(clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model div2_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
* TSPC stages: 0.3 mA budget
Bq vdd vss I = 0.3m
.ends div2_b

* ---------------------------------------------------------------------------------------------
* div5_b: three-stage shift register q0 -> q1 -> q2 with d0 = NOR(q1, q2): states
* (q0 q1 q2) 000 100 110 011 001, self-starting; q = q1 (high 2 of 5 clocks); rst_n = 0 clears
.subckt div5_b vdd vss clk rst_n q
* Clock and reset gate loads, 2 fF each
Cclk clk vss 2f
Crst rst_n vss 2f
Ain [clk rst_n] [clk_d rstn_d] div5_in
Ainv rstn_d rst_d div5_inv
Anor [q1_d q2_d] d0_d div5_nor
A0 d0_d clk_d NULL rst_d q0_d q0b_d div5_ff
A1 q0_d clk_d NULL rst_d q1_d q1b_d div5_ff
A2 q1_d clk_d NULL rst_d q2_d q2b_d div5_ff
Aout [q1_d] [q] div5_out
.model div5_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div5_inv d_inverter(rise_delay=10p fall_delay=10p input_load=0)
.model div5_nor d_nor(rise_delay=20p fall_delay=20p input_load=0)
.model div5_ff d_dff(clk_delay=80p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model div5_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p)
* Static flip-flops: 0.5 mA budget
Bq vdd vss I = 0.5m
.ends div5_b

* ---------------------------------------------------------------------------------------------
* div4_b: 2-bit Johnson counter on rising clk edges, q0 <- not q1, q1 <- q0:
* (q0 q1) 00 10 11 01, a Gray phase; rst_n = 0 clears
.subckt div4_b vdd vss clk rst_n q0 q1
* Clock and reset gate loads, 2 fF each
Cclk clk vss 2f
Crst rst_n vss 2f
Ain [clk rst_n] [clk_d rstn_d] div4_in
Ainv rstn_d rst_d div4_inv
A0 q1b_d clk_d NULL rst_d q0_d q0b_d div4_ff
A1 q0_d clk_d NULL rst_d q1_d q1b_d div4_ff
Aout [q0_d q1_d] [q0 q1] div4_out
.model div4_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model div4_inv d_inverter(rise_delay=10p fall_delay=10p input_load=0)
.model div4_ff d_dff(clk_delay=80p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model div4_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p)
* Static flip-flops: 0.1 mA budget
Bq vdd vss I = 0.1m
.ends div4_b

* ---------------------------------------------------------------------------------------------
* drv_b: non-inverting buffer with an inverter's output stage, 50 ohm each way:
* I(vdd -> out) = s(in) v(vdd, out) / 50 ohm, I(out -> vss) = (1 - s(in)) v(out, vss) / 50 ohm
.subckt drv_b vdd vss in out
* Input gate load of the first taper stage, 5 fF
Cin in vss 5f
Bsin sin vss V = 0.5*(1+tanh((v(in,vss)-0.5*v(vdd,vss))/0.05))
Bpu vdd out I = v(sin,vss)*v(vdd,out)/50
Bpd out vss I = (1-v(sin,vss))*v(out,vss)/50
* Inner taper stages: 0.5 mA (1.0 mA budget less the spine load's own charge)
Bq vdd vss I = 0.5m
.ends drv_b
