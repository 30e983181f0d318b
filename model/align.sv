`timescale 1ns/1fs
// rst_n follows rst_req_n down at once; it rises on the first clk edge align_delay_ns after a
// reference edge, so that the first feedback edge lands near the next reference edge. while the
// dividers are held, a reference that stands still for LOST clk cycles releases them until its
// next edge, so that the feedback /4 runs to see the loss.
module align (
  input  logic ref_clk,
  input  logic clk,
  input  logic rst_req_n,
  output logic rst_n
);
  import params::*;

  localparam int LOST = 16;

  real  t_delay, t_cq;
  logic rel, lost;
  int   still;

  initial begin
    t_delay = param("align_delay_ns");
    t_cq    = param("align_tcq_ps") * 1e-3;
    rel     = 0;
    lost    = 0;
    still   = 0;
  end

  assign rst_n = rel || lost;

  always @(negedge rst_req_n) rel <= 1'b0;

  always begin
    while (!(rst_req_n && !rel)) @(rst_req_n or rel);
    @(posedge ref_clk);
    #(t_delay);
    @(posedge clk);
    if (rst_req_n) begin
      rel <= #(t_cq) 1'b1;
      #(t_cq);
    end
  end

  // clk cycles since the reference's last edge, counted while the dividers are held
  always @(ref_clk) begin
    still = 0;
    lost <= 1'b0;
  end

  always @(posedge clk)
    if (!rel && !lost) begin
      still++;
      if (still == LOST) lost <= #(t_cq) 1'b1;
    end
endmodule
