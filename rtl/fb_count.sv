// feedback cycles seen by the logic: two gray counts of fb4 cycles on opposite fb4 edges,
// read in the clk_logic domain with the johnson phase {q1, q0} (00, 01, 11, 10), which says
// which count is still. the fall count copies the rise count, so that the two agree whatever
// the phase at which they start.
module fb_count #(
  parameter int CW = 8
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          fb_rst_n,
  input  logic          fb4_q0,
  input  logic          fb4_q1,
  output logic [CW+1:0] n
);

  logic [CW-1:0] rise_gray, fall_gray;
  logic [CW-1:0] rise_gray_s, fall_gray_s;
  logic [1:0]    phase_s;
  logic [CW-1:0] rise_bin, fall_bin;
  logic [1:0]    phase_index;

  // rise steps on 00 -> 01, fall on 11 -> 10
  gray_counter #(.W(CW)) u_rise (.clk(fb4_q0), .rst_n(fb_rst_n), .gray(rise_gray));

  always_ff @(negedge fb4_q0 or negedge fb_rst_n)
    if (!fb_rst_n) fall_gray <= '0;
    else fall_gray <= rise_gray;

  // one sampling edge for all of them, so that the values belong together
  sync2 #(.W(CW)) u_sync_rise  (.clk(clk), .rst_n(rst_n), .d(rise_gray), .q(rise_gray_s));
  sync2 #(.W(CW)) u_sync_fall  (.clk(clk), .rst_n(rst_n), .d(fall_gray), .q(fall_gray_s));
  sync2 #(.W(2))  u_sync_phase (.clk(clk), .rst_n(rst_n), .d({fb4_q1, fb4_q0}), .q(phase_s));

  function automatic logic [CW-1:0] gray_to_bin(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  always_comb begin
    rise_bin = gray_to_bin(rise_gray_s);
    fall_bin = gray_to_bin(fall_gray_s);
    case (phase_s)
      2'b00: phase_index = 2'd0;
      2'b01: phase_index = 2'd1;
      2'b11: phase_index = 2'd2;
      2'b10: phase_index = 2'd3;
    endcase
  end

  // q1 = 1: the fall counter may be stepping (11 -> 10 is next or just past), read rise;
  // q1 = 0: the rise counter may be stepping (00 -> 01), read fall
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) n <= '0;
    else if (phase_s[1]) n <= {rise_bin - 1'b1, phase_index};
    else n <= {fall_bin, phase_index};

endmodule
