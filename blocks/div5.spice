* div5: static divide-by-5, 750 MHz in, 150 MHz fb out, duty 40% (architecture: Blocks)
* Ports: vdd vss clk rst_n q
* Three positive-edge transmission-gate flip-flops in a shift register q0 -> q1 -> q2 whose input
* is d0 = NOR(q1, q2). States {q0 q1 q2}: 000, 100, 110, 011, 001, then 000 again: five clk
* cycles. The unused states 010, 101 and 111 enter the loop within two cycles. q = q2, high for
* two of the five cycles: duty 40%, and its rising edge is one flip-flop delay after a rising
* edge of clk. rst_n = 0 puts every flip-flop at 0 (state 000) at once, whatever clk does.
* Junction areas are given as drawn with one contact row (0.29 um of diffusion beyond the gate).

* Flip-flop (used only by div5): master transparent while ck is low, slave while ck is high;
* Q = D at the rising edge of ck. Feedback through transmission gates, so no node fights another
* and it holds its state at any clock rate. Reset: the master's forward gate and the slave's
* feedback gate are NANDs with rst_n, which force mf = 1 and qb = 1 (Q = 0) in either clock phase.
* Ports: d in; ck, ckb the local clock and its complement; q = Q; qb = not Q, the slave's own
* node (light loads only: an output inverter's gate).
* Sizes: the critical path is ck rising -> slave TG -> Q -> NOR -> next master TG -> mf, which
* must settle in 1.25 ns at 0.8 GHz at ss_hot (1.71 V, 125 C) with the setup of the next master;
* minimum-length devices near the minimum width give clk-to-Q (through the local clock
* inverters) of 200 ps there and reach 2.2 GHz.
.subckt div5_ff vdd vss d ck ckb rst_n q qb
* Master input gate (on while ck = 0): 0.42/0.84 um, about 3 kohm into 3 fF: 10 ps at tt
XMtgmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Master forward NAND (mf = not m, or 1 in reset): series NMOS at twice the width of the
* inverter's to match its fall; it drives the slave gate and the master's feedback inverter
XMmfp1 mf m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmfp2 mf rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmfn1 mf m mf_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMmfn2 mf_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Master feedback inverter and gate (on while ck = 1): minimum size, it only holds m
XMmbp m_hold mf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmbn m_hold mf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgfn m_hold ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgfp m_hold ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slave input gate (on while ck = 1): as the master's, it is on the ck-to-Q path
XMtgsn mf ck qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgsp mf ckb qb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Slave forward inverter (Q = not qb): drives the next flip-flop's input gate, the NOR and the
* slave's feedback NAND, about 5 fF: 0.84/1.68 um for 55 ps edges (20-80%) at ss_hot
XMqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Slave feedback NAND (qb = not Q, or 1 in reset) and gate (on while ck = 0): minimum size, it
* only holds qb
XMsbp1 s_hold q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbp2 s_hold rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbn1 s_hold q sb_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbn2 sb_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgbn s_hold ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgbp s_hold ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends div5_ff

.subckt div5 vdd vss clk rst_n q
* Local clock: clk (from div2's q) sees one inverter's gate and the wire below, about 10 fF;
* ck and ckb each drive one gate of each of the 12 transmission gates, about 10 fF:
* 1/2 um inverters give 50 ps edges at ss_hot, so that the gates' on and off overlap is short
XMckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Next-state logic: d0 = NOR(q1, q2); minimum NMOS, PMOS stack at 1.68 um each so that its
* edges take 45-60 ps at ss_hot into the master gate's 2 fF
XMnorp1 nor_stack q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMnorp2 d0 q2 nor_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMnorn1 d0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnorn2 d0 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The three flip-flops (shift register q0 -> q1 -> q2)
Xff0 vdd vss d0 ck ckb rst_n q0 q0_b div5_ff
Xff1 vdd vss q0 ck ckb rst_n q1 q1_b div5_ff
Xff2 vdd vss q1 ck ckb rst_n q2 q2_b div5_ff
* Output: q = q2 through one inverter from the slave's node (not q2), so that the output load
* stays off the flip-flop's loop; it drives the PFD's fb input and the feedback div4's clock
* (about 15 fF): 1.5/3 um for 100 ps edges (20-80%) at ss_hot; q rises 290 ps after clk there
XMoutp q q2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMoutn q q2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Wire load: 50 um of met2 from div2's q to the clock inverter, 0.1 fF/um (goes when drawn)
Cw_clk clk vss 5f
.ends div5
