module regs #(
  parameter int          NW         = 10,
  // bands 2a and 2a + 1 on code a: the ilfd's steps are two bands wide, and on the fitted curves
  // the pair lies from 1.3% below to 2.1% above the code's trim-state frequency
  parameter logic [47:0] CODE_TABLE = {3'd7, 3'd7, 3'd6, 3'd6, 3'd5, 3'd5, 3'd4, 3'd4,
                                       3'd3, 3'd3, 3'd2, 3'd2, 3'd1, 3'd1, 3'd0, 3'd0}
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          psel,
  input  logic          penable,
  input  logic          pwrite,
  input  logic [3:0]    paddr,
  input  logic [7:0]    pwdata,
  output logic [7:0]    prdata,
  output logic          restart,
  output logic          code_ovr_en,
  output logic [2:0]    code_ovr,
  output logic          band_ovr_en,
  output logic [3:0]    band_ovr,
  output logic [1:0]    icp_scale,
  output logic [47:0]   code_table,
  input  logic          lock,
  input  logic          lol,
  input  logic          los,
  input  logic          trim_fail,
  input  logic [3:0]    state_code,
  input  logic [2:0]    trim_code,
  input  logic [3:0]    band_found,
  input  logic [NW-1:0] last_count
);

  logic       write;
  logic [1:0] events;

  assign write = psel && penable && pwrite;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart     <= 1'b0;
      code_ovr_en <= 1'b0;
      band_ovr_en <= 1'b0;
      code_ovr    <= 3'd4;
      band_ovr    <= 4'd8;
      icp_scale   <= 2'd1;
      code_table  <= CODE_TABLE;
      events      <= '0;
    end else begin
      restart <= write && paddr == 4'd0 && pwdata[0];
      events  <= events | {los, lol};
      if (write)
        unique case (paddr)
          // control: restart, code override, band override
          4'd0: {band_ovr_en, code_ovr_en} <= pwdata[2:1];
          4'd1: {band_ovr, code_ovr} <= {pwdata[7:4], pwdata[2:0]};
          // icp = (3 + icp_scale) x 100 ua
          4'd2: icp_scale <= pwdata[1:0];
          // loss of lock, loss of reference since cleared: write 1 to clear
          4'd7: events <= (events & ~pwdata[1:0]) | {los, lol};
          // the code that the band search sets for bands 2a and 2a + 1
          4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15:
            code_table[6*paddr[2:0] +: 6] <= {pwdata[6:4], pwdata[2:0]};
          default: ;
        endcase
    end

  always_comb
    unique case (paddr)
      4'd0: prdata = {5'd0, band_ovr_en, code_ovr_en, 1'b0};
      4'd1: prdata = {band_ovr, 1'b0, code_ovr};
      4'd2: prdata = {6'd0, icp_scale};
      // status, result, the last window's count
      4'd3: prdata = {state_code, trim_fail, los, lol, lock};
      4'd4: prdata = {band_found, 1'b0, trim_code};
      4'd5: prdata = last_count[7:0];
      4'd6: prdata = 8'(last_count >> 8);
      4'd7: prdata = {6'd0, events};
      default: prdata = {1'b0, code_table[6*paddr[2:0]+3 +: 3], 1'b0, code_table[6*paddr[2:0] +: 3]};
    endcase

endmodule
