`timescale 1ns/1fs
// current into the filter (ma): icp = (3 + icp_scale) / 4 x cp_icp_ua, up above down by the
// mismatch, less the leakage, the sources running out at the rails; hold opens the pump and
// ties vctrl to cp_hold_v
module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic [1:0] icp_scale,
  input  real        ib,
  input  real        vctrl,
  output real        i_out,
  output logic       vlo,
  output logic       vhi
);
  import params::*;

  real icp, mismatch, leak, v_lo, v_hi, v_hold, r_hold, vdd;

  initial begin
    icp      = param("cp_icp_ua") * 1e-3;
    mismatch = param("cp_mismatch_pct") * 1e-2;
    leak     = param("cp_leak_ua") * 1e-3;
    v_lo     = param("cp_vlo_v");
    v_hi     = param("cp_vhi_v");
    v_hold   = param("cp_hold_v");
    r_hold   = param("cp_hold_kohm");
    vdd      = param("vdd_v");
    i_out    = 0.0;
  end

  always @(up or dn or hold or icp_scale or ib or vctrl) begin
    real i;
    i = icp * (3 + icp_scale) / 4.0;
    if (hold) i_out = (v_hold - vctrl) / r_hold;
    else if (ib <= 0.0) i_out = -leak;
    else i_out = (up && vctrl < vdd ? i * (1 + mismatch / 2) : 0.0)
                 - (dn && vctrl > 0.0 ? i * (1 - mismatch / 2) : 0.0) - leak;
    vlo = vctrl < v_lo;
    vhi = vctrl > v_hi;
  end
endmodule
