// runs on fb4, which keeps running without the reference: los when the reference's activity
// counter, synchronised and compared with its last sample, stands still for STILL fb4 cycles;
// clear after CLEAR fb4 cycles of activity, with never two still samples in a row
module los_detect #(
  // 4 still + 2 synchroniser + 1 compare: los 6 to 7 fb4 cycles after the last activity, within
  // 8 of the reference's last edge; fb4 at 1.16 x clk_logic stands still 2 samples at most
  parameter int STILL = 4,
  parameter int CLEAR = 1024
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] activity,
  output logic       los
);

  localparam int SW = $clog2(STILL + 1);
  localparam int RW = $clog2(CLEAR + 1);

  logic [1:0]    activity_s, activity_last, filled;
  logic          stood;
  logic [SW-1:0] still;
  logic [RW-1:0] run;

  sync2 #(.W(2)) u_sync (.clk(clk), .rst_n(rst_n), .d(activity), .q(activity_s));

  // the synchroniser's first two samples after reset are its reset value, not the activity
  assign stood = filled[1] && activity_s == activity_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      filled        <= '0;
      activity_last <= '0;
      still         <= '0;
      run           <= '0;
      los           <= 1'b0;
    end else begin
      filled        <= {filled[0], 1'b1};
      activity_last <= activity_s;
      if (!stood) still <= '0;
      else if (still != SW'(STILL)) still <= still + 1'b1;
      if (!los) begin
        run <= '0;
        if (stood && still == SW'(STILL - 1)) los <= 1'b1;
      end else if (stood && still != '0) begin
        run <= '0;
      end else if (run == RW'(CLEAR - 1)) begin
        run <= '0;
        los <= 1'b0;
      end else begin
        run <= run + 1'b1;
      end
    end

endmodule
