`timescale 1ns/1fs
// tp is the sign of the differential output. f = f_band + kvco (f_band / 4.5 ghz)^3 (v - v_hold)
// + curv (v - v_hold)^2, the gain following f^3 at a fixed varactor slope. the varactors see
// v = fast vctrl + (1 - fast) v_slow, v_slow following vctrl through one pole of tau (their
// bias network's memory); kvco is the gain at dc, as the loop drives vctrl through its filter
module vco (
  output logic       tp,
  input  real        vctrl,
  input  logic [3:0] b,
  input  logic       en,
  input  real        ib
);
  import params::*;

  real f_band[16];
  real kvco, curv, v_hold, t_start, fast, tau, v_slow, half;

  initial begin
    for (int i = 0; i < 16; i++) f_band[i] = param($sformatf("vco_f_b%0d_mhz", i)) * 1e-3;
    kvco    = param("vco_kvco_mhz_per_v") * 1e-3;
    curv    = param("vco_curv_mhz_per_v2") * 1e-3;
    v_hold  = param("cp_hold_v");
    t_start = param("vco_tstart_ns");
    fast    = param("vco_fast_frac");
    tau     = param("vco_memory_ns");
    if (!(fast > 0.0 && fast <= 1.0 && tau > 0.0))
      $fatal(1, "vco: fast share %f or memory %f ns out of range", fast, tau);
    v_slow  = 0.0;
    tp      = 0;
  end

  function automatic real f_ghz(input logic [3:0] band, input real v);
    real f0, dv;
    f0 = f_band[band];
    dv = v - v_hold;
    // kvco is the fitted slope at 4.5 GHz, its definition at any reference, scaling as f^3
    return f0 + kvco * (f0 / 4.5) ** 3 * dv + curv * dv * dv;
  endfunction

  always begin
    while (!(en && ib > 0.0)) @(en or ib);
    #(t_start);
    // the bias network has long settled at the present vctrl
    v_slow = vctrl;
    while (en && ib > 0.0) begin
      half = 0.5 / f_ghz(b, fast * vctrl + (1.0 - fast) * v_slow);
      #(half);
      v_slow = vctrl + (v_slow - vctrl) * $exp(-half / tau);
      tp = ~tp;
    end
    tp = 0;
  end
endmodule
