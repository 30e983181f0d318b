`timescale 1ns/1fs
// the sequencer closing its loops around the block models; +scenario=NAME
module tb_loop;
  import params::*;

  typedef enum int {
    S_WAIT = 0, S_TRIM_SETTLE = 1, S_TRIM_COUNT = 2, S_BAND_SETTLE = 3, S_BAND_COUNT = 4,
    S_CLOSE = 5, S_RELEASE = 6, S_ACQUIRE = 7, S_LOCKED = 8, S_FAIL = 9
  } state_t;

  logic       ref_clk = 0, rst_n;
  logic       psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [7:0] pwdata = 0, prdata;
  logic       clk_out, lock, lol, los, trim_fail;
  bit         ref_on = 0, ref_glitch = 0;
  real        t_ref, t_fb4;
  int         failures = 0, seed = 7;
  string      name;

  hagli dut (.*);

  wire [3:0] state = dut.u_ctrl.u_seq.state;

  // reference: clean, stopped, or runt pulses at random spacing
  always begin
    if (ref_on) begin
      ref_clk = 1;
      #(t_ref / 2);
      ref_clk = 0;
      #(t_ref / 2);
    end else if (ref_glitch) begin
      #(0.5 * $urandom_range(1, 40));
      ref_clk = 1;
      #(0.1 + 0.05 * $urandom_range(0, 10));
      ref_clk = 0;
    end else @(ref_on or ref_glitch);
  end

  `include "check.svh"

  task automatic wait_for_lock(input real us, output real t);
    real t0;
    t0 = $realtime;
    t  = -1;
    fork : w
      begin @(posedge lock); t = $realtime; end
      begin #(us * 1e3); end
    join_any
    disable w;
    if (t >= 0) t = (t - t0) / 1e3;
  endtask

  task automatic power_up();
    ref_on = 1;
    #(1.0) rst_n = 0;
    #(20.0) rst_n = 1;
  endtask

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge dut.clk_logic);
    {psel, pwrite, paddr, pwdata} <= {1'b1, 1'b1, a, d};
    @(posedge dut.clk_logic);
    penable <= 1;
    @(posedge dut.clk_logic);
    {psel, penable, pwrite} <= 3'b000;
  endtask

  function automatic int nearest_code();
    real f10, d, best_d;
    int best;
    f10    = 10 * param("ref_mhz");
    best_d = 1e9;
    for (int c = 0; c < 8; c++) begin
      d = dut.u_ilfd.f_trim[c] * 1e3 - f10;
      d = d < 0 ? -d : d;
      if (d < best_d) begin best_d = d; best = c; end
    end
    return best;
  endfunction

  function automatic int nearest_band();
    real f30, d, best_d;
    int best;
    f30    = 30 * param("ref_mhz") * 1e-3;
    best_d = 1e9;
    for (int b = 0; b < 16; b++) begin
      d = dut.u_vco.f_band[b] - f30;
      d = d < 0 ? -d : d;
      if (d < best_d) begin best_d = d; best = b; end
    end
    return best;
  endfunction

  // while the reference is lost the sequencer stands in reset with the vco off and the pump held
  bit los_watch = 0;
  always @(posedge dut.u_ctrl.u_seq.clk or state or los)
    if (los_watch && los && dut.u_ctrl.seq_rst_n === 1'b0)
      check(state == S_WAIT && dut.hold && !dut.vco_en && !lock, "sequencer active during los");

  // after los clears, the first state out of the wait is the trim
  task automatic expect_restart_at_trim(input real us);
    real t, t0;
    t0 = $realtime;
    @(negedge los);
    $display("los_clear_us = %.3f", ($realtime - t0) / 1e3);
    wait (state != S_WAIT);
    check(state == S_TRIM_SETTLE, $sformatf("restart in state %0d, not the trim", state));
    wait_for_lock(us, t);
    check(t > 0, "no relock after the reference returned");
  endtask

  // the reference's last edge (the falling edge, which clocks its divide-by-4) and fb4's period
  real t_ref_fall = 0, t_fb4_rise = 0, t_fb4_period = 0;
  always @(negedge ref_clk) t_ref_fall = $realtime;
  always @(posedge dut.fb4_q0) begin
    t_fb4_period = $realtime - t_fb4_rise;
    t_fb4_rise   = $realtime;
  end

  // the reference stops after its current period; los is due within 8 fb4 cycles of its last
  // edge, counted at fb4's own period, which is off 37.5 mhz during the trim and the search
  task automatic lose_reference(input real gap_ns);
    real t0, cycles;
    ref_on = 0;
    t0 = $realtime;
    fork : w
      @(posedge los);
      #(t_ref + 12 * t_fb4);
    join_any
    disable w;
    cycles = ($realtime - t_ref_fall) / t_fb4_period;
    check(los === 1'b1 && cycles <= 8.0,
          $sformatf("los %.2f fb4 cycles after the reference's last edge, not within 8", cycles));
    $display("los_after_fb4_cycles = %.2f", cycles);
    #(0.001) check(dut.hold === 1'b1, "hold not raised with los");
    #(gap_ns - ($realtime - t0));
  endtask

  // with the feedback dividers held for the closure, fb4 stands still: align frees them after 16
  // ilfd cycles of a still reference, and los is due within 8 fb4 cycles (320 ilfd cycles) more
  localparam real LOS_HELD_ILFD = 16 + 8 * 40;
  real t_ilfd_rise = 0, t_ilfd_period = 0;
  always @(posedge dut.clk_ilfd) begin
    t_ilfd_period = $realtime - t_ilfd_rise;
    t_ilfd_rise   = $realtime;
  end

  task automatic lose_reference_held(input real gap_ns, output bit seen);
    real t0, cycles;
    int  fb4_edges;
    check(dut.fb_rst_n === 1'b0, "the feedback dividers not held as the reference stops");
    ref_on = 0;
    t0 = $realtime;
    fork : w
      @(posedge los);
      #(t_ref + 2 * LOS_HELD_ILFD * t_ref / 10);
    join_any
    disable w;
    cycles = ($realtime - t_ref_fall) / t_ilfd_period;
    check(los === 1'b1 && cycles <= LOS_HELD_ILFD,
          $sformatf("los %.1f ilfd cycles after the reference's last edge, not within %.0f", cycles,
                    LOS_HELD_ILFD));
    seen = los === 1'b1;
    $display("los_after_ilfd_cycles = %.1f", cycles);
    #(0.001) check(dut.hold === 1'b1 && dut.fbdiv_rst_n === 1'b1,
                   "hold not raised, or the dividers' request held, with los");
    // the feedback dividers run while los is set, about one fb4 edge in 40 ilfd cycles
    fb4_edges = 0;
    fork : f
      forever @(posedge dut.fb4_q0) fb4_edges++;
      #(gap_ns - ($realtime - t0));
    join_any
    disable f;
    check(fb4_edges > 0.8 * (gap_ns - LOS_HELD_ILFD * t_ilfd_period) / (40 * t_ilfd_period),
          $sformatf("%0d fb4 edges while los was set", fb4_edges));
    check(los === 1'b1, "los cleared with the reference lost");
  endtask

  real t_lock, t_lol;

  initial begin
    if (!$value$plusargs("scenario=%s", name)) $fatal(1, "+scenario=NAME");
    t_ref = 1e3 / param("ref_mhz");
    t_fb4 = 4 * t_ref;
    void'($urandom(seed));
    los_watch = 1;

      if (name == "trim") begin
        power_up();
        wait (state == S_BAND_SETTLE);
        #(1.0);
        check(!trim_fail, "trim_fail set");
        check(dut.u_ctrl.trim_code == nearest_code(),
              $sformatf("trimmed code %0d, nearest %0d", dut.u_ctrl.trim_code, nearest_code()));
        check(dut.vco_en && dut.hold, "band search without the vco held");
      end

      else if (name == "band_search") begin
        power_up();
        wait (state == S_CLOSE);
        #(1.0);
        check(dut.u_ctrl.band_found == nearest_band(),
              $sformatf("band %0d, nearest %0d", dut.u_ctrl.band_found, nearest_band()));
        check(dut.code == dut.u_ctrl.trim_code, "code not back at its trimmed value");
        wait_for_lock(20, t_lock);
        check(t_lock > 0, "no lock");
      end

      else if (name == "los_lock") begin
        // the reference's last edge 0 to 3 of its periods after the edge that moved the activity
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no lock");
        for (int k = 0; k < 4; k++) begin
          #(500.0);
          @(posedge dut.clk_logic);
          repeat (k) @(negedge ref_clk);
          lose_reference(3000);
          ref_on = 1;
          expect_restart_at_trim(40);
        end
      end

      else if (name == "los_trim") begin
        power_up();
        wait (state == S_TRIM_COUNT && dut.u_ctrl.u_seq.mask == 4'b0010);
        lose_reference(2000);
        ref_on = 1;
        expect_restart_at_trim(40);
      end

      else if (name == "los_search") begin
        power_up();
        wait (state == S_BAND_COUNT && dut.u_ctrl.u_seq.mask == 4'b0100);
        lose_reference(2000);
        ref_on = 1;
        expect_restart_at_trim(40);
      end

      else if (name == "los_close") begin
        // the reference stops with the feedback dividers held for the closure: as the hold
        // begins, half-way through it, and as the request rises before align sees a reference edge
        bit seen;
        power_up();
        for (int k = 0; k < 3; k++) begin
          if (k > 0) apb_write(4'd0, 8'h01);
          if (k < 2) wait (state == S_CLOSE);
          else wait (state == S_RELEASE);
          if (k == 1) begin
            @(posedge dut.clk_logic);
            repeat (2) @(negedge ref_clk);
          end
          #(1.0);
          lose_reference_held(3000, seen);
          ref_on = 1;
          // with no los there is nothing to clear: the rest would wait for ever
          if (!seen) break;
          expect_restart_at_trim(40);
        end
      end

      else if (name == "glitch_return") begin
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no lock");
        lose_reference(1000);
        // a return in bursts of runts and of clean cycles with gaps, then clean
        repeat (6) begin
          ref_glitch = 1;
          #(200.0 + 100.0 * $urandom_range(0, 8));
          ref_glitch = 0;
          ref_on = 1;
          #(100.0 * $urandom_range(1, 10));
          ref_on = 0;
          #(300.0 + 100.0 * $urandom_range(0, 5));
        end
        check(los === 1'b1, "los cleared during the glitching return");
        ref_on = 1;
        expect_restart_at_trim(50);
      end

      else if (name == "relock") begin
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no lock");
        apb_write(4'd0, 8'h01);
        @(negedge lock);
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no relock after restart");
        check(dut.u_ctrl.u_regs.events == 2'b00, "events raised by a restart");
      end

      else if (name == "dead_ilfd") begin
        dut.u_ilfd.ib_min = 1e9;
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock < 0, "locked with a dead ilfd");
        check(trim_fail === 1'b1, "no trim_fail");
        check(state == S_FAIL && !dut.vco_en, "not stopped after the retry");
      end

      else if (name == "ilfd_unlock") begin
        real lock_low, lock_high, t0;
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no lock");
        #(1000.0);
        lock_low  = dut.u_ilfd.lock_low;
        lock_high = dut.u_ilfd.lock_high;
        dut.u_ilfd.lock_low  = -1;
        dut.u_ilfd.lock_high = -1;
        t0 = $realtime;
        fork : w
          @(posedge lol);
          #(3 * 32 * t_fb4);
        join_any
        disable w;
        // two whole windows after the one in which it happened
        check(lol === 1'b1 && $realtime - t0 <= 3 * 32 * t_fb4,
              $sformatf("lol %.2f us after the ilfd unlocked", ($realtime - t0) / 1e3));
        $display("lol_after_windows = %.2f", ($realtime - t0) / (32 * t_fb4));
        dut.u_ilfd.lock_low  = lock_low;
        dut.u_ilfd.lock_high = lock_high;
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no relock");
      end

      else if (name == "lock_long") begin
        power_up();
        wait_for_lock(40, t_lock);
        check(t_lock > 0, "no lock");
        fork : w
          begin @(posedge los or negedge lock or posedge lol); check(0, "los, lol or lock lost in lock"); end
          #(10000 * t_fb4);
        join_any
        disable w;
      end

      else if (name == "fast_feedback") begin
        // the feedback from 3.9 to 5.2 ghz, above band 15 at ff_cold (5.163 ghz), the ilfd
        // following: fb4 up to 1.16 x clk_logic, 200 fb4 cycles a step and 4,000 at the top,
        // while the overrides keep the sequence on band 15 and code 7 from power-up
        real t_logic, t_min, f_ghz;
        int  still_max;
        power_up();
        dut.u_vco.kvco       = 0;
        dut.u_vco.curv       = 0;
        dut.u_ilfd.lock_low  = 0.3;
        dut.u_ilfd.lock_high = 0.3;
        apb_write(4'd1, 8'hf7);
        apb_write(4'd0, 8'h07);
        t_logic   = 4 * t_ref;
        still_max = 0;
        for (int i = 0; i <= 13; i++) begin
          f_ghz = 3.9 + 0.1 * i;
          dut.u_vco.f_band[15] = f_ghz;
          t_min = 1e9;
          fork : w
            begin @(posedge los); check(0, $sformatf("los at %.1f ghz with the reference running", f_ghz)); end
            forever @(posedge dut.fb4_q0) if (t_fb4_period < t_min && t_fb4_period > 0) t_min = t_fb4_period;
            forever @(posedge dut.fb4_q0) if (dut.u_ctrl.u_los.still > still_max) still_max = dut.u_ctrl.u_los.still;
            #((i == 13 ? 4000 : 200) * 120 / f_ghz);
          join_any
          disable w;
        end
        check(t_logic / t_min > 1.15, $sformatf("fb4 at %.3f x clk_logic, not at the top", t_logic / t_min));
        $display("fb4_over_clk_logic = %.3f", t_logic / t_min);
        $display("los_still_max = %0d", still_max);
      end

      else if (name == "untested_neighbour") begin
        // code 0 on target: every trial of the search lies above it
        for (int c = 0; c < 8; c++)
          dut.u_ilfd.f_trim[c] = (1 + 0.0235 * c) * 10 * param("ref_mhz") / 1e3;
        power_up();
        wait (state == S_BAND_SETTLE || state == S_FAIL);
        #(1.0);
        check(dut.u_ctrl.trim_code == 0, $sformatf("trimmed code %0d, not 0", dut.u_ctrl.trim_code));
        check(!trim_fail, "trim_fail set");
      end

      else if (name == "reach") begin
        // the top code 0.5% below target, within half a step: no trim_fail
        for (int c = 0; c < 8; c++) dut.u_ilfd.f_trim[c] = 1.5 * 0.995 * (1 - 0.0235 * (7 - c));
        power_up();
        wait (state == S_BAND_SETTLE || state == S_FAIL);
        #(1.0);
        check(dut.u_ctrl.trim_code == 7, $sformatf("trimmed code %0d, not 7", dut.u_ctrl.trim_code));
        check(!trim_fail && state == S_BAND_SETTLE, "trim_fail within reach");
      end

      else if (name == "beyond_reach") begin
        // the top code 2.5% below target: trim_fail, one retry, no lock
        for (int c = 0; c < 8; c++) dut.u_ilfd.f_trim[c] = 1.5 * 0.975 * (1 - 0.0235 * (7 - c));
        power_up();
        wait_for_lock(30, t_lock);
        check(t_lock < 0, "locked beyond reach");
        check(trim_fail === 1'b1 && state == S_FAIL, "no trim_fail beyond reach");
        check(dut.u_ctrl.u_seq.retried, "no retry");
      end

      else $fatal(1, "no scenario %s", name);

    $display("scenario %s: %0d failures", name, failures);
    $display("failures = %0d", failures);
    $display("scenarios = 1");
    $finish;
  end
endmodule
