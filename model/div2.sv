`timescale 1ns/1fs
module div2 (
  input  logic clk,
  input  logic rst_n,
  output logic q
);
  import params::*;

  real  t_delay;
  logic state;

  initial begin
    t_delay = param("div2_delay_ps") * 1e-3;
    state   = 0;
    q       = 0;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) state <= 1'b0;
    else state <= ~state;

  always @(state) q <= #(t_delay) state;
endmodule
