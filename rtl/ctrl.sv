module ctrl #(
  parameter int CW = 8
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       fb4_q0,
  input  logic       fb4_q1,
  input  logic       vlo,
  input  logic       vhi,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       vco_en,
  output logic       hold,
  output logic [3:0] band,
  output logic [2:0] code,
  output logic [1:0] icp_scale,
  output logic       lock,
  output logic       lol,
  output logic       los,
  output logic       trim_fail,
  output logic       fbdiv_rst_n
);

  localparam int NW = CW + 2;

  logic          por_n, seq_rst_n, fb_rst_n, count_rst_n;
  logic [1:0]    activity_gray;
  logic [NW-1:0] n;
  logic          vlo_s, vhi_s, los_s;
  logic          hold_seq, fbdiv_rst_n_seq;
  logic          restart, code_ovr_en, band_ovr_en;
  logic [2:0]    code_ovr, trim_code;
  logic [3:0]    band_ovr, band_found, state_code;
  logic [47:0]   code_table;
  logic [NW-1:0] last_count;

  // resets: power-on in both domains; loss of reference holds the sequencer
  reset_sync u_por_sync (.clk(clk_logic), .rst_n(rst_n), .rst_sync_n(por_n));
  reset_sync u_seq_sync (.clk(clk_logic), .rst_n(rst_n && !los), .rst_sync_n(seq_rst_n));
  reset_sync u_fb_sync  (.clk(fb4_q0), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // the counters restart with the feedback dividers, which stand still meanwhile
  assign count_rst_n = fb_rst_n && fbdiv_rst_n;

  activity   u_activity (.clk(clk_logic), .rst_n(por_n), .gray(activity_gray));
  los_detect u_los      (.clk(fb4_q0), .rst_n(fb_rst_n), .activity(activity_gray), .los(los));

  fb_count #(.CW(CW)) u_count (
    .clk(clk_logic), .rst_n(por_n), .fb_rst_n(count_rst_n),
    .fb4_q0(fb4_q0), .fb4_q1(fb4_q1), .n(n)
  );

  sync2 #(.W(3)) u_sync_status (.clk(clk_logic), .rst_n(por_n), .d({vlo, vhi, los}), .q({vlo_s, vhi_s, los_s}));

  seq #(.NW(NW)) u_seq (
    .clk(clk_logic), .rst_n(seq_rst_n), .por_n(por_n), .n(n), .vlo(vlo_s), .vhi(vhi_s),
    .restart(restart), .code_ovr_en(code_ovr_en), .code_ovr(code_ovr),
    .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .code_table(code_table),
    .vco_en(vco_en), .hold(hold_seq), .fbdiv_rst_n(fbdiv_rst_n_seq), .band(band), .code(code),
    .lock(lock), .lol(lol), .trim_fail(trim_fail), .trim_code(trim_code),
    .band_found(band_found), .last_count(last_count), .state_code(state_code)
  );

  regs #(.NW(NW)) u_regs (
    .clk(clk_logic), .rst_n(por_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .restart(restart),
    .code_ovr_en(code_ovr_en), .code_ovr(code_ovr), .band_ovr_en(band_ovr_en),
    .band_ovr(band_ovr), .icp_scale(icp_scale), .code_table(code_table),
    .lock(lock), .lol(lol), .los(los_s), .trim_fail(trim_fail), .state_code(state_code),
    .trim_code(trim_code), .band_found(band_found), .last_count(last_count)
  );

  // loss of reference raises hold at once, without the stopped clock; the feedback dividers run
  // meanwhile (align frees them after 16 ilfd cycles of a still reference), so that los can clear
  assign hold        = hold_seq || los;
  assign fbdiv_rst_n = fbdiv_rst_n_seq || los;

`ifndef SYNTHESIS
  always @(posedge clk_logic)
    if (por_n) begin
      assert (!(lock && los)) else $error("ctrl: lock with the reference lost");
      assert (!(lock && hold)) else $error("ctrl: lock with the pump open");
    end
`endif

endmodule
