`timescale 1ns/1fs
// johnson: d0 = not q1, d1 = q0; {q1, q0} steps 00, 01, 11, 10
module div4 (
  input  logic clk,
  input  logic rst_n,
  output logic q0,
  output logic q1
);
  import params::*;

  real        t_delay;
  logic [1:0] s;

  initial begin
    t_delay = param("div4_delay_ps") * 1e-3;
    s       = 2'b00;
    {q1, q0} = 2'b00;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) s <= 2'b00;
    else s <= {s[0], ~s[1]};

  always @(s) {q1, q0} <= #(t_delay) s;
endmodule
