`timescale 1ns/1fs
module drv (
  input  logic in,
  output logic out
);
  import params::*;

  real t_delay;

  initial begin
    t_delay = param("drv_delay_ps") * 1e-3;
    out     = 0;
  end

  always @(in) out <= #(t_delay) in;
endmodule
