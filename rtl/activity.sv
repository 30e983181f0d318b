// a 2-bit gray count of clk_logic cycles: the sign of life of the reference
module activity (
  input  logic       clk,
  input  logic       rst_n,
  output logic [1:0] gray
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gray <= 2'b00;
    else gray <= {gray[0], ~gray[1]};

endmodule
