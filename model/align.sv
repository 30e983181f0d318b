`timescale 1ns/1fs
// rst_n follows rst_req_n down at once; it rises on the first clk edge align_delay_ns after a
// reference edge, so that the first feedback edge lands near the next reference edge
module align (
  input  logic ref_clk,
  input  logic clk,
  input  logic rst_req_n,
  output logic rst_n
);
  import params::*;

  real t_delay, t_cq;

  initial begin
    t_delay = param("align_delay_ns");
    t_cq    = param("align_tcq_ps") * 1e-3;
    rst_n   = 0;
  end

  always @(negedge rst_req_n) rst_n <= 1'b0;

  always begin
    while (!(rst_req_n && !rst_n)) @(rst_req_n or rst_n);
    @(posedge ref_clk);
    #(t_delay);
    @(posedge clk);
    if (rst_req_n) begin
      rst_n <= #(t_cq) 1'b1;
      #(t_cq);
    end
  end
endmodule
