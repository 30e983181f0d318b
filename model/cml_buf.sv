`timescale 1ns/1fs
module cml_buf (
  input  logic inp,
  output logic outp,
  input  logic en,
  input  real  ib
);
  import params::*;

  real t_delay;

  initial begin
    t_delay = param("cml_buf_delay_ps") * 1e-3;
    outp    = 0;
  end

  always @(inp) outp <= #(t_delay) (en && ib > 0.0) ? inp : 1'b0;
endmodule
