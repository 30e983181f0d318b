`timescale 1ns/1fs
// current into the filter (ma): icp = (3 + icp_scale) / 4 x cp_icp_ua, up above down by the
// mismatch, less the leakage, the sources running out at the rails; hold opens the pump and
// ties vctrl to cp_hold_v. after hold falls each current follows its measured recovery, a
// fraction of its settled value at the times of rel_ns, straight between them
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

  localparam int NREL = 12;

  real  rel_ns [NREL];
  real  icp, mismatch, leak, v_lo, v_hi, v_hold, r_hold, vdd;
  real  rel_up [NREL], rel_dn [NREL];
  real  t_release;

  initial begin
    icp      = param("cp_icp_ua") * 1e-3;
    mismatch = param("cp_mismatch_pct") * 1e-2;
    leak     = param("cp_leak_ua") * 1e-3;
    v_lo     = param("cp_vlo_v");
    v_hi     = param("cp_vhi_v");
    v_hold   = param("cp_hold_v");
    r_hold   = param("cp_hold_kohm");
    vdd      = param("vdd_v");
    rel_ns = '{0, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000};
    for (int k = 0; k < NREL; k++) begin
      rel_up[k] = param($sformatf("cp_release_up_%0dns_frac", int'(rel_ns[k])));
      rel_dn[k] = param($sformatf("cp_release_dn_%0dns_frac", int'(rel_ns[k])));
    end
    t_release = -1e12;
    i_out     = 0.0;
  end

  function automatic real recovered(input bit source, input real dt);
    real a, b;
    for (int k = 1; k < NREL; k++)
      if (dt >= 0.0 && dt < rel_ns[k]) begin
        a = source ? rel_up[k-1] : rel_dn[k-1];
        b = source ? rel_up[k] : rel_dn[k];
        return a + (b - a) * (dt - rel_ns[k-1]) / (rel_ns[k] - rel_ns[k-1]);
      end
    return 1.0;
  endfunction

  function automatic void update();
    real i, dt;
    i  = icp * (3 + icp_scale) / 4.0;
    dt = $realtime - t_release;
    if (hold) i_out = (v_hold - vctrl) / r_hold;
    else if (ib <= 0.0) i_out = -leak;
    else i_out = (up && vctrl < vdd ? i * (1 + mismatch / 2) * recovered(1'b1, dt) : 0.0)
                 - (dn && vctrl > 0.0 ? i * (1 - mismatch / 2) * recovered(1'b0, dt) : 0.0)
                 - leak;
    vlo = vctrl < v_lo;
    vhi = vctrl > v_hi;
  endfunction

  always @(up or dn or hold or icp_scale or ib or vctrl) update();

  // a release is hold falling after time zero: a loop closed from the start never held
  always @(negedge hold)
    if ($realtime > 0.0) begin
      t_release = $realtime;
      while (!hold && $realtime - t_release < rel_ns[NREL-1]) begin
        update();
        #1.0;
      end
      update();
    end
endmodule
