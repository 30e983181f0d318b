* div4: static Johnson divide-by-4, q0 q1 a 2-bit Gray phase of clk/4 (architecture: Blocks, R2)
* Ports: vdd vss clk rst_n q0 q1
* Two positive-edge transmission-gate flip-flops in a twisted ring: d0 = not q1, d1 = q0. Each
* rising edge of clk steps {q1 q0} through 00, 01, 11, 10 and back, one bit at a time (a Gray
* sequence), so that the logic reads the phase as part of one Gray code with its own counter.
* q0 and q1 are square waves at clk/4 (37.5 MHz at 150 MHz), q1 a quarter period behind q0.
* rst_n = 0 puts both at 0, whatever clk does. Two instances: the reference's (clocked by the
* inverted reference, so it counts its falling edges) and the feedback's (clocked by fb).
* Junction areas are given as drawn with one contact row (0.29 um of diffusion beyond the gate).

* Flip-flop (used only by div4): master transparent while ck is low, slave while ck is high;
* Q = D at the rising edge of ck. Feedback through transmission gates, so no node fights another
* and it holds its state at any clock rate. Reset: the master's forward gate and the slave's
* feedback gate are NANDs with rst_n, which force mf = 1 and qb = 1 (Q = 0) in either clock phase.
* Ports: d in; ck, ckb the local clock and its complement; q = Q; qb = not Q, the slave's own
* node (light loads only: an output inverter's gate).
* Sizes: div5's flip-flop at minimum widths: at 150 MHz div4 has 6.7 ns a cycle, so its current
* is only what its nodes' charge costs (budget 0.1 mA).
.subckt div4_ff vdd vss d ck ckb rst_n q qb
* Master input gate (on while ck = 0): minimum widths, a few kohm into 2 fF: about 10 ps
XMtgmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Master forward NAND (mf = not m, or 1 in reset): drives the slave gate and the master's
* feedback inverter, about 2 fF; minimum widths
XMmfp1 mf m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmfp2 mf rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmfn1 mf m mf_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmfn2 mf_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Master feedback inverter and gate (on while ck = 1): minimum size, it only holds m
XMmbp m_hold mf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMmbn m_hold mf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgfn m_hold ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgfp m_hold ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slave input gate (on while ck = 1): minimum widths, as the master's
XMtgsn mf ck qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgsp mf ckb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slave forward inverter (Q = not qb): drives the next flip-flop's input gate and the slave's
* feedback NAND, about 3 fF: 0.42/0.84 um for 150 ps edges (20-80%) at ss_hot
XMqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Slave feedback NAND (qb = not Q, or 1 in reset) and gate (on while ck = 0): minimum size, it
* only holds qb
XMsbp1 s_hold q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbp2 s_hold rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbn1 s_hold q sb_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbn2 sb_stack rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgbn s_hold ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtgbp s_hold ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends div4_ff

.subckt div4 vdd vss clk rst_n q0 q1
* Local clock: clk sees one minimum inverter's gate (about 2 fF on fb or on the reference);
* ck and ckb each drive one gate of each of the 8 transmission gates, about 5 fF: minimum
* inverters give edges under 100 ps at ss_hot, short against the 3.3 ns half-period
XMckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The twisted ring: d0 = not q1 (the second flip-flop's own node), d1 = q0
Xff0 vdd vss q1_b ck ckb rst_n q0_int q0_b div4_ff
Xff1 vdd vss q0_int ck ckb rst_n q1_int q1_b div4_ff
* Outputs: q0, q1 through one inverter each from the slaves' nodes, so that the output load stays
* off the flip-flops' loops; each drives the logic's synchroniser input and its wire (about 10 fF
* at 37.5 MHz): 0.42/0.84 um for 200 ps edges (20-80%) at ss_hot, q0 rising 370 ps after clk
XMq0p q0 q0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMq0n q0 q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMq1p q1 q1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMq1n q1 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends div4
