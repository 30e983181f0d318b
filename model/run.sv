`timescale 1ns/1fs
// the model's cases for sim.py: +case=power_up or +case=closed, +out=DIR
module run;
  import params::*;

  logic ref_clk = 0, rst_n;
  logic psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [7:0] pwdata = 0, prdata;
  logic clk_out, lock, lol, los, trim_fail;
  string kind, out;
  real t_ref, t_lock, t_end, t_r = 0, closure_err = 0, vctrl_max = 0;
  bit  is_closed = 0, ref_on = 0;
  int  ilfd_unlocks = 0;
  real t_unlock = -1, t_closed = 0;
  int fd, fd_fb, fd_swing = 0;
  int band_start;
  logic [3:0] park_band;
  logic [2:0] park_code;

  hagli dut (.*);

  initial begin
    if (!$value$plusargs("case=%s", kind)) kind = "power_up";
    if (!$value$plusargs("out=%s", out)) out = ".";
    t_ref = 1e3 / param("ref_mhz");
    band_start = int'(param("band_start"));
    if (kind == "power_up") power_up();
    else if (kind == "closed") closed();
    else $fatal(1, "no case %s", kind);
    $display("sim_us = %.4f", $realtime / 1e3);
    $finish;
  end

  task automatic power_up();
    fork
      forever #(t_ref / 2) ref_clk = ~ref_clk;
    join_none
    t_end = param("power_up_us") * 1e3;
    #(1.0) rst_n = 0;
    #(10.0) rst_n = 1;
    // after the first closure: its first feedback edge against the nearest reference edge, the
    // highest vctrl, and how often the ilfd falls out of lock
    fork
      forever @(posedge ref_clk) t_r = $realtime;
      begin
        wait (dut.vco_en);
        @(posedge dut.fb_rst_n);
        @(posedge dut.fb);
        closure_err = $realtime - t_r;
        t_closed = $realtime;
        if (closure_err > t_ref / 2) closure_err -= t_ref;
        is_closed = 1;
      end
      forever begin
        @(dut.vctrl);
        if (is_closed && !dut.hold && dut.vctrl > vctrl_max) vctrl_max = dut.vctrl;
      end
      // the vco's rising edges from align's release, for the closure's swing
      begin
        wait (dut.vco_en);
        @(posedge dut.fb_rst_n);
        $display("release_us = %.4f", $realtime / 1e3);
        fd_swing = $fopen({out, "/closure.txt"}, "w");
        if (fd_swing == 0) $fatal(1, "cannot write %s/closure.txt", out);
        $fdisplay(fd_swing, "# t_ns vctrl_v hold, one row a rising vco edge from align's release");
        // to the run's end, or to a retrim that stops the vco
        while (dut.vco_en) begin
          @(posedge dut.vco_out or negedge dut.vco_en);
          if (dut.vco_en) $fdisplay(fd_swing, "%.6f %.5f %0d", $realtime, dut.vctrl, dut.hold);
        end
        $fclose(fd_swing);
        fd_swing = 0;
      end
      // the vco parked on band_start, the ilfd code following it, before the search's first
      // trial: the sequencer waits meanwhile
      if (band_start >= 0) begin
        wait (dut.u_ctrl.u_seq.state == 4'd3);
        park_band = 4'(band_start);
        park_code = dut.u_ctrl.code_table[3*band_start +: 3];
        force dut.u_ctrl.u_seq.timer = '0;
        force dut.band = park_band;
        force dut.code = park_code;
        #(param("band_park_us") * 1e3);
        release dut.band;
        release dut.code;
        release dut.u_ctrl.u_seq.timer;
      end
      forever begin
        @(negedge dut.u_ilfd.in_lock);
        if (is_closed && dut.vco_en) begin
          ilfd_unlocks++;
          if (t_unlock < 0) t_unlock = $realtime;
        end
      end
    join_none
    fork : wait_lock
      begin @(posedge lock); end
      begin #(t_end); end
    join_any
    disable wait_lock;
    // no lock: no lock time; sim.py says so
    $display("model_locked = %0d", lock);
    if (lock) begin
      t_lock = $realtime;
      $display("lock_us = %.4f", t_lock / 1e3);
      // stays locked for a while
      #(2000.0);
      $display("locked_after_2us = %0d", lock);
    end
    $display("closure_err_ns = %.4f", closure_err);
    $display("vctrl_max_v = %.4f", vctrl_max);
    $display("ilfd_unlocks = %0d", ilfd_unlocks);
    if (is_closed) $display("closed_us = %.4f", t_closed / 1e3);
    if (ilfd_unlocks > 0) $display("first_unlock_us = %.4f", t_unlock / 1e3);
    $display("band = %0d", dut.band);
    $display("code = %0d", dut.code);
    $display("trim_fail = %0d", trim_fail);
    $display("vctrl_v = %.4f", dut.vctrl);
    $display("lol = %0d", lol);
    $display("los = %0d", los);
    if (fd_swing != 0) $fclose(fd_swing);
  endtask

  // closed from preset codes and vctrl, the first reference edge placed against a feedback edge
  task automatic closed();
    real v0, err, t_fb1, t_fb2, t_first, t_stop, step, t_last_ref, pe;
    v0     = param("closed_vctrl0_v");
    err    = param("closed_phase_err_ns");
    t_stop = param("closed_us") * 1e3;
    step   = param("closed_step_ns");
    rst_n = 0;
    force dut.band = 4'(int'(param("closed_band")));
    force dut.code = 3'(int'(param("closed_code")));
    force dut.vco_en = 1'b1;
    force dut.hold = 1'b0;
    force dut.fb_rst_n = 1'b1;
    // the detector idle until the reference starts: a dn that a feedback edge sets is cleared
    // at once (a force on its rst_n port would force fb_rst_n, the same net, and hold the
    // dividers)
    fork
      while (!ref_on) begin
        @(posedge dut.dn);
        if (!ref_on) dut.u_pfd.dn = 1'b0;
      end
    join_none
    #(1e-6);
    dut.u_lpf.v1 = v0;
    dut.u_lpf.vc = v0;
    dut.u_lpf.vctrl = v0;
    // the feedback's period from two edges once the ilfd has settled in lock (eight of its
    // lags), then the reference against the third
    repeat (6) @(posedge dut.fb);
    @(posedge dut.fb) t_fb1 = $realtime;
    @(posedge dut.fb) t_fb2 = $realtime;
    t_first = t_fb2 + (t_fb2 - t_fb1) - err;
    #(4.0);
    ref_on = 1;
    fork
      begin #(t_first - $realtime); forever begin ref_clk = 1; #(t_ref / 2); ref_clk = 0; #(t_ref / 2); end end
    join_none
    fd = $fopen({out, "/closed.txt"}, "w");
    if (fd == 0) $fatal(1, "cannot write %s/closed.txt", out);
    $fdisplay(fd, "# t_s vctrl_v phase_err_s");
    fd_fb = $fopen({out, "/closed_fb.txt"}, "w");
    if (fd_fb == 0) $fatal(1, "cannot write %s/closed_fb.txt", out);
    $fdisplay(fd_fb, "# t_s phase_err_s, one row a feedback edge");
    pe = err;
    // the feedback's edges from here, so that a first edge before the reference's (err < 0) is
    // written too
    fork
      forever begin
        @(posedge dut.fb);
        // the nearest reference edge of the ideal grid
        pe = $realtime - (t_first + $floor(($realtime - t_first) / t_ref + 0.5) * t_ref);
        $fdisplay(fd_fb, "%.9e %.6e", ($realtime - t_first) * 1e-9, pe * 1e-9);
      end
    join_none
    // the rows from 1 ns before the first reference edge, so that they hold a first feedback
    // edge up to 1 ns early and vctrl before it
    if (t_first - 1.0 < $realtime) $fatal(1, "the first reference edge comes too soon");
    #(t_first - 1.0 - $realtime);
    while ($realtime < t_first + t_stop) begin
      $fdisplay(fd, "%.6e %.6f %.6e", ($realtime - t_first) * 1e-9, dut.vctrl, pe * 1e-9);
      #(step);
    end
    $fclose(fd);
    $fclose(fd_fb);
    $display("vctrl_end_v = %.4f", dut.vctrl);
    $display("phase_err_end_ps = %.2f", pe * 1e3);
  endtask
endmodule
