`timescale 1ns/1fs
// r in series with c1, c2 across, from vctrl to ground. units ma, kohm, pf, ns, v.
// for a constant current i over dt the charge grows by i dt and the voltage across r,
// d = vctrl - v1, relaxes to i r c1 / (c1 + c2) with tau = r c1 c2 / (c1 + c2)
module lpf (
  input  real i_in,
  output real vctrl
);
  import params::*;

  real r, c1, c2, tau, v1, vc, i_now, t_last;

  initial begin
    r      = param("lpf_r_kohm");
    c1     = param("lpf_c1_pf");
    c2     = param("lpf_c2_pf");
    tau    = r * c1 * c2 / (c1 + c2);
    v1     = 0.0;
    vc     = 0.0;
    vctrl  = 0.0;
    i_now  = 0.0;
    t_last = 0.0;
  end

  function automatic void advance();
    real dt, q, d_end, d;
    dt = $realtime - t_last;
    if (dt <= 0.0) return;
    q     = c1 * v1 + c2 * vc + i_now * dt;
    d_end = i_now * r * c1 / (c1 + c2);
    d     = d_end + (vc - v1 - d_end) * $exp(-dt / tau);
    v1    = (q - c2 * d) / (c1 + c2);
    vc    = v1 + d;
    t_last = $realtime;
  endfunction

  always @(i_in) begin
    advance();
    i_now = i_in;
  end

  // vctrl is read by the vco between current steps: fine steps while it moves
  always begin
    #((i_now > 1e-3 || i_now < -1e-3 || vc - v1 > 1e-4 || v1 - vc > 1e-4) ? 0.05 : 1.0);
    advance();
    vctrl = vc;
  end
endmodule
