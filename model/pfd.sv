`timescale 1ns/1fs
// tri-state: ref sets up, fb sets dn, both together reset both after the reset delay
module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  output logic up,
  output logic dn
);
  import params::*;

  real t_reset, t_delay;

  initial begin
    t_reset = param("pfd_reset_ps") * 1e-3;
    t_delay = param("pfd_delay_ps") * 1e-3;
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk) if (rst_n) up <= #(t_delay) 1'b1;
  always @(posedge fb)      if (rst_n) dn <= #(t_delay) 1'b1;

  always @(posedge (up && dn)) begin
    up <= #(t_reset) 1'b0;
    dn <= #(t_reset) 1'b0;
  end

  always @(negedge rst_n) begin
    up <= 1'b0;
    dn <= 1'b0;
  end
endmodule
