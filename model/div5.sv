`timescale 1ns/1fs
// shift register q0 -> q1 -> q2 fed with nor(q1, q2): 000, 100, 110, 011, 001; q = q2
module div5 (
  input  logic clk,
  input  logic rst_n,
  output logic q
);
  import params::*;

  real        t_delay;
  logic [2:0] s;

  initial begin
    t_delay = param("div5_delay_ps") * 1e-3;
    s       = 3'b000;
    q       = 0;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) s <= 3'b000;
    else s <= {~(s[1] | s[0]), s[2], s[1]};

  always @(s[0]) q <= #(t_delay) s[0];
endmodule
