`timescale 1ns/1fs
module ilfd_buf (
  input  logic inp,
  output logic out
);
  import params::*;

  real t_delay;

  initial begin
    t_delay = param("ilfd_buf_delay_ps") * 1e-3;
    out     = 0;
  end

  always @(inp) out <= #(t_delay) inp;
endmodule
