`timescale 1ns/1fs
// the currents come up bias_tstart_us after en
module bias (
  input  logic en,
  output real  ib_cp,
  output real  ib_vco,
  output real  ib_cml,
  output real  ib_ilfd,
  output real  ib_buf
);
  import params::*;

  real t_start, i_ref, i_ilfd;

  initial begin
    t_start = param("bias_tstart_us") * 1e3;
    i_ref   = param("bias_ref_ua");
    i_ilfd  = param("bias_ilfd_ua");
    set(0.0, 0.0);
  end

  function automatic void set(input real i, input real i_tail);
    ib_cp   = i;
    ib_vco  = i;
    ib_cml  = i;
    ib_buf  = i;
    ib_ilfd = i_tail;
  endfunction

  always begin
    while (!en) @(en);
    #(t_start);
    if (en) set(i_ref, i_ilfd);
    @(negedge en);
    set(0.0, 0.0);
  end
endmodule
