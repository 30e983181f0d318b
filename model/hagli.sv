`timescale 1ns/1fs
// the whole synthesiser: the blocks' models around the real sequencer
module hagli (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       clk_out,
  output logic       lock,
  output logic       lol,
  output logic       los,
  output logic       trim_fail
);
  import params::*;

  real        ib_cp, ib_vco, ib_cml, ib_ilfd, ib_buf;
  real        i_pump, vctrl;
  logic       up, dn, vlo, vhi;
  wire        vco_en, hold, fbdiv_rst_n, fb_rst_n;
  wire  [3:0] band;
  wire  [2:0] code;
  logic [1:0] icp_scale;
  logic       vco_out, inj, ilfd_out, clk_ilfd, clk_750, fb, fb4_q0, fb4_q1;
  logic       clk_logic, ref4_q1;

  bias     u_bias     (.en(1'b1), .ib_cp(ib_cp), .ib_vco(ib_vco), .ib_cml(ib_cml),
                       .ib_ilfd(ib_ilfd), .ib_buf(ib_buf));
  pfd      u_pfd      (.ref_clk(ref_clk), .fb(fb), .rst_n(fb_rst_n), .up(up), .dn(dn));
  cp       u_cp       (.up(up), .dn(dn), .hold(hold), .icp_scale(icp_scale), .ib(ib_cp),
                       .vctrl(vctrl), .i_out(i_pump), .vlo(vlo), .vhi(vhi));
  lpf      u_lpf      (.i_in(i_pump), .vctrl(vctrl));
  vco      u_vco      (.tp(vco_out), .vctrl(vctrl), .b(band), .en(vco_en), .ib(ib_vco));
  cml_buf  u_cml_buf  (.inp(vco_out), .outp(inj), .en(1'b1), .ib(ib_cml));
  ilfd     u_ilfd     (.tp(ilfd_out), .injp(inj), .c(code), .trim(!vco_en), .ib(ib_ilfd));
  ilfd_buf u_ilfd_buf (.inp(ilfd_out), .out(clk_ilfd));
  align    u_align    (.ref_clk(ref_clk), .clk(clk_ilfd), .rst_req_n(fbdiv_rst_n), .rst_n(fb_rst_n));
  div2     u_div2     (.clk(clk_ilfd), .rst_n(fb_rst_n), .q(clk_750));
  div5     u_div5     (.clk(clk_750), .rst_n(fb_rst_n), .q(fb));
  div4     u_div4_fb  (.clk(fb), .rst_n(fb_rst_n), .q0(fb4_q0), .q1(fb4_q1));
  div4     u_div4_ref (.clk(!ref_clk), .rst_n(rst_n), .q0(clk_logic), .q1(ref4_q1));
  drv      u_drv      (.in(clk_750), .out(clk_out));

  ctrl u_ctrl (
    .clk_logic(clk_logic), .rst_n(rst_n), .fb4_q0(fb4_q0), .fb4_q1(fb4_q1),
    .vlo(vlo), .vhi(vhi), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .vco_en(vco_en), .hold(hold), .band(band), .code(code),
    .icp_scale(icp_scale), .lock(lock), .lol(lol), .los(los), .trim_fail(trim_fail),
    .fbdiv_rst_n(fbdiv_rst_n)
  );
endmodule
