`timescale 1ns/1fs
// divides the injection by 3 while a third of its frequency lies within the locked range
// around the trim-state frequency of the code; runs free otherwise, at the trim-state frequency
// with injection off (trim = 1) and at the injected one with injection on. no tail current
// above ilfd_ib_min_ua, no oscillation.
module ilfd (
  output logic       tp,
  input  logic       injp,
  input  logic [2:0] c,
  input  logic       trim,
  input  real        ib
);
  import params::*;

  real f_trim[8], f_free[8];
  real lock_low, lock_high, ib_min, t_start, t_delay;
  real t_in, f_in;
  logic q;
  bit   in_lock;
  int   n;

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
    t_in      = -1.0e9;
    f_in      = 0.0;
    q         = 0;
    tp        = 0;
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

  always @(q) tp <= #(t_delay) q;

  always begin
    while (!(ib > ib_min)) @(ib);
    #(t_start);
    while (ib > ib_min) begin
      in_lock = locked();
      if (in_lock) begin
        // three input half-periods a half-period
        n = 0;
        while (n < 3 && !trim) begin
          @(injp or trim);
          if (!trim) n++;
        end
      end else begin
        #(0.5 / (trim ? f_trim[c] : f_free[c]));
      end
      q = ~q;
    end
    in_lock = 0;
  end
endmodule
