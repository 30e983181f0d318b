module gray_counter #(
  parameter int W = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  output logic [W-1:0] gray
);

  logic [W-1:0] bin;
  logic [W-1:0] bin_next;

  assign bin_next = bin + 1'b1;

  // the gray output comes straight from a register: one bit changes an edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);
    end

`ifndef SYNTHESIS
  logic [W-1:0] gray_last;
  always @(gray) begin
    logic [W-1:0] step;
    step = gray ^ gray_last;
    if (rst_n)
      assert (step != '0 && (step & (step - 1'b1)) == '0) else $error("gray_counter: %b to %b", gray_last, gray);
    gray_last = gray;
  end
`endif

endmodule
