* div2: TSPC divide-by-2, 1.5 GHz CMOS clock in, 750 MHz q and qb out (architecture: Blocks)
* Ports: vdd vss clk rst_n q qb
* A positive-edge true-single-phase-clock flip-flop (three dynamic stages) whose third stage's
* output, the complement of its input, is fed back to its input: it toggles on every rising edge
* of clk. Stage 1 samples while clk is low, stage 2 evaluates and stage 3 drives while clk is high.
* Dynamic nodes hold for at most half an input period (0.38 ns at 1.3 GHz). Junction areas are
* given as drawn with one contact row (0.29 um of diffusion beyond the gate).
.subckt div2 vdd vss clk rst_n q qb
* Stage 1 (clk low: sample = not toggle). Its pull-up is two PMOS in series, the slowest edge of
* the cell: 1.5 um each charges stage 2's gate and its own drains in about 60 ps at ss_hot,
* a fifth of the 0.29 ns low half-period at 1.7 GHz.
XM1p stack1 toggle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2p sample clk stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Its pull-down, one NMOS: 0.84 um gives the same edge as the PMOS stack (mobility about 2.5x)
XM3n sample toggle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Stage 2 (clk low: precharge eval high; clk high: eval = not sample). The precharge PMOS has
* the whole low half-period: 1 um. The two-NMOS discharge starts the slower of toggle's two
* edges (eval falls, then M7p lifts toggle), while toggle's fall is stage 3's NMOS alone; 2.5 um
* each here, with M7p at 3 um and stage 3's NMOS at 1 um, equalises the two edges so that q's
* duty stays within 50 +- 1% (46% with both paths at 1.5 um)
XM4p eval clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5n eval sample stack2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6n stack2 clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Stage 3 (clk high: toggle = not eval; clk low: toggle holds). It drives stage 1's gates and the
* two output buffers' inputs, about 8 fF: PMOS 3 um for the rise (after eval's fall, see above),
* NMOS stack 1 um each for the fall, about 60 ps at ss_hot
XM7p toggle eval vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8n toggle clk stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9n stack3 eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Output q (toggle through two inverters): q drives drv's input and div5's clock, about 20 fF.
* First inverter small (1 fF on the dynamic node), second 2.5x up: 2.5/1.2 um gives 80 ps edges
* (20-80%) into 20 fF at ss_hot, an eighth of the 0.67 ns half-period
XMq1p toggle_b toggle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq1n toggle_b toggle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMq2p q toggle_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMq2n q toggle_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Output qb (toggle through one inverter, so its edges lead q's by the first inverter's delay,
* 76 ps at ss_hot): a spare complement for the clock spine, sized for 5 fF
XMqbp qb toggle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqbn qb toggle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The clock's wire from ilfd_buf (50 um of met2) is the wire load at ilfd_buf's output
.ends div2
