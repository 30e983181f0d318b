`timescale 1ns/1fs
// divides the injection by 3 while a third of its frequency lies within the locked range
// around the trim-state frequency of the code; runs free otherwise, at the trim-state frequency
// with injection off (trim = 1) and at the injected one with injection on. no tail current
// above ilfd_ib_min_ua, no oscillation.
// in lock the output's phase phi (cycles) follows a third of the input's through a first-order
// lag: dphi/dt = f_c + (phi_in / 3 - phi) / lag, f_c the range's centre and lag = 1 / omega_l
// (adler). e = phi_in / 3 - phi then settles to lag (f_in / 3 - f_c).
module ilfd (
  output logic       tp,
  input  logic       injp,
  input  logic [2:0] c,
  input  logic       trim,
  input  real        ib
);
  import params::*;

  real f_trim[8], f_free[8];
  real lock_low, lock_high, ib_min, t_start, t_delay, lag;
  real t_in, f_in;
  real phi, e, e_next, phi_next, f_c, r, t_prev, t_half, dt, period;
  logic q;
  bit   in_lock;
  int   n_half;

  initial begin
    for (int i = 0; i < 8; i++) begin
      f_trim[i] = param($sformatf("ilfd_ftrim_c%0d_mhz", i)) * 1e-3;
      f_free[i] = param($sformatf("ilfd_ffree_c%0d_mhz", i)) * 1e-3;
    end
    lock_low  = param("ilfd_lock_low_pct") * 1e-2;
    lock_high = param("ilfd_lock_high_pct") * 1e-2;
    ib_min    = param("ilfd_ib_min_ua");
    t_start   = param("ilfd_tstart_ns");
    t_delay   = param("ilfd_delay_ps") * 1e-3;
    lag       = param("ilfd_lag_ns");
    if (!(lag > 0.0)) $fatal(1, "ilfd: lag %f ns is not positive", lag);
    t_in      = -1.0e9;
    f_in      = 0.0;
    q         = 0;
    tp        = 0;
    n_half    = 0;
    t_half    = 0.0;
  end

  // the injection's frequency from its last period
  always @(posedge injp) begin
    f_in = 1.0 / ($realtime - t_in);
    t_in = $realtime;
  end

  function automatic bit locked();
    return !trim && $realtime - t_in < 1.0
           && f_in / 3 >= f_trim[c] * (1 - lock_low) && f_in / 3 <= f_trim[c] * (1 + lock_high);
  endfunction

  // e after a time t of input at a third r
  function automatic real lagged(input real e0, input real r3, input real t);
    return lag * (r3 - f_c) + (e0 - lag * (r3 - f_c)) * $exp(-t / lag);
  endfunction

  always @(q) tp <= #(t_delay) q;

  always begin
    while (!(ib > ib_min)) @(ib);
    #(t_start);
    while (ib > ib_min) begin
      in_lock = locked();
      if (in_lock) begin
        // enter at an input edge in the steady state, the output's phase continuous
        @(posedge injp or posedge trim);
        f_c    = f_trim[c] * (1 + (lock_high - lock_low) / 2);
        phi    = n_half / 2.0 + ($realtime - t_half) * f_c;
        if (phi > (n_half + 1) / 2.0) phi = (n_half + 1) / 2.0;
        e      = lag * (f_in / 3 - f_c);
        t_prev = $realtime;
        while (!trim && locked() && ib > ib_min) begin
          @(posedge injp or posedge trim);
          if (trim) break;
          // a third of an input cycle on, phi = phi_in / 3 - e
          period = $realtime - t_prev;
          t_prev = $realtime;
          f_c    = f_trim[c] * (1 + (lock_high - lock_low) / 2);
          r      = 1.0 / (3 * period);
          e_next = lagged(e, r, period);
          phi    = phi + 1.0 / 3 + e - e_next;
          e      = e_next;
          // the next half-cycle edge, if it falls within the next input period
          e_next   = lagged(e, r, period);
          phi_next = phi + 1.0 / 3 + e - e_next;
          if (2 * phi_next >= n_half + 1) begin
            dt = ((n_half + 1) / 2.0 - phi) / (phi_next - phi) * period;
            if (dt < 0.0) dt = 0.0;
            n_half++;
            t_half = $realtime + dt;
            q <= #(dt) n_half[0];
          end
        end
        in_lock = 0;
      end else begin
        #(0.5 / (trim ? f_trim[c] : f_free[c]));
        n_half++;
        t_half = $realtime;
        q = n_half[0];
      end
    end
    in_lock = 0;
  end
endmodule
