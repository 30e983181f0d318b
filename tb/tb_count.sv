`timescale 1ns/1fs
// the sequencer's count on its own, fed with ideal clocks: the phase bit q1 skewed by up to
// 1.5 ns against q0, which clocks the count (+scenario=count_skew), and a locked feedback at
// each of the four reset alignments with skews against the reference (+scenario=coincident_0
// to coincident_3)
module tb_count;

  real T_REF = 1e3 / params::param("ref_mhz");

  logic       ref_clk = 0, rst_n, clk_logic;
  logic [1:0] ref4 = 0, fb_j = 0;
  logic       fb = 0, fb4_q0 = 0, fb4_q1 = 0;
  logic       vco_en, hold, lock, lol, los, trim_fail, fbdiv_rst_n;
  logic [3:0] band;
  logic [2:0] code;
  logic [1:0] icp_scale;
  logic       psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [7:0] pwdata = 0, prdata;
  real        t_fb = T_REF, fb_skew = 0.0, q1_skew = 0.0;
  int         align = 0, skip = 0, failures = 0, windows = 0, worst = 0;
  string      name;

  ctrl dut (.*);

  // reference and its falling-edge divide-by-4
  always #(T_REF / 2) ref_clk = ~ref_clk;
  always @(negedge ref_clk or negedge rst_n)
    if (!rst_n) ref4 <= 2'b00;
    else ref4 <= {ref4[0], ~ref4[1]};
  assign clk_logic = ref4[0];

  // feedback: edges at fb_skew + i t_fb, the johnson divide-by-4 held with the dividers and
  // started `align` feedback edges after their release
  always begin
    real next;
    if (t_fb == T_REF) begin
      next = T_REF / 2 + fb_skew + $ceil(($realtime + 0.01 - T_REF / 2 - fb_skew) / T_REF) * T_REF;
      #(next - $realtime);
    end
    fb = 1;
    #(t_fb / 2);
    fb = 0;
    if (t_fb != T_REF) #(t_fb / 2);
  end
  always @(posedge fb or negedge fbdiv_rst_n)
    if (!fbdiv_rst_n) begin
      fb_j <= 2'b00;
      skip <= align;
    end else if (skip > 0) skip <= skip - 1;
    else fb_j <= {fb_j[0], ~fb_j[1]};
  always @(fb_j[0]) fb4_q0 <= #(4.0) fb_j[0];
  always @(fb_j[1]) fb4_q1 <= #(4.0 + q1_skew) fb_j[1];

  wire vlo = 1'b0, vhi = 1'b0;

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk_logic);
    {psel, pwrite, paddr, pwdata} <= {1'b1, 1'b1, a, d};
    @(posedge clk_logic);
    penable <= 1;
    @(posedge clk_logic);
    {psel, penable, pwrite} <= 3'b000;
  endtask

  `include "check.svh"

  // every window against the feedback cycles that it should hold
  always @(posedge clk_logic)
    if (dut.u_seq.armed && dut.u_seq.timer == 31 && (dut.u_seq.state == 7 || dut.u_seq.state == 8)
        || dut.u_seq.timer == 63 && (dut.u_seq.state == 2 || dut.u_seq.state == 4)) begin
      real ideal, err;
      ideal = (dut.u_seq.timer + 1) * 4.0 * T_REF / t_fb;
      err   = dut.u_seq.count - ideal;
      windows++;
      if (err > worst) worst = int'($ceil(err));
      if (-err > worst) worst = int'($ceil(-err));
      check(err <= 1.0 && err >= -1.0,
            $sformatf("window of %0d, %.2f expected (skew %.2f ns, q1 skew %.2f ns, alignment %0d)",
                      dut.u_seq.count, ideal, fb_skew, q1_skew, align));
    end

  // the reference never stops here
  always @(posedge los) check(0, "los with the reference running");

  task automatic start();
    rst_n = 1;
    #(1.0) rst_n = 0;
    #(3 * T_REF) rst_n = 1;
    // no trim, no search: straight to the closure with the overrides
    apb_write(4'd1, 8'h84);
    apb_write(4'd0, 8'h07);
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", name)) $fatal(1, "+scenario=NAME");
    if (name == "count_skew") begin
      // off frequency, so that the windows sweep every phase of the feedback: first the trim's
      // windows (the counts as they start at power-up), restarted after each failure, then the
      // lock windows after a closure
      t_fb = T_REF / 1.013;
      for (int i = 0; i < 7; i++) begin
        q1_skew = (i - 3) * 0.5;
        rst_n   = 1;
        #(1.0) rst_n = 0;
        #(3 * T_REF) rst_n = 1;
        wait (dut.u_seq.state == 5 || dut.u_seq.state == 9);
      end
      apb_write(4'd1, 8'h84);
      apb_write(4'd0, 8'h07);
      for (int i = 0; i < 7; i++) begin
        q1_skew = (i - 3) * 0.5;
        #(20 * 32 * 4 * T_REF);
      end
      check(windows > 100, $sformatf("only %0d windows", windows));
    end else if (name.substr(0, 10) == "coincident_") begin
      string k;
      k     = name.substr(11, 11);
      align = k.atoi();
      for (int i = 0; i < 11; i++) begin
        // -1 to 1 ns, then onto the window edges, half a reference period away
        fb_skew = i < 9 ? -1.0 + 0.25 * i : (i == 9 ? T_REF / 2 : -T_REF / 2);
        start();
        fork : w
          @(posedge lock);
          #(5000.0);
        join_any
        disable w;
        check(lock === 1'b1, $sformatf("no lock at skew %.2f ns", fb_skew));
        fork : l
          begin @(posedge lol); check(0, $sformatf("lol at skew %.2f ns", fb_skew)); end
          #(8 * 32 * 4 * T_REF);
        join_any
        disable l;
      end
    end else $fatal(1, "no scenario %s", name);
    $display("windows = %0d", windows);
    $display("worst_count_error = %0d", worst);
    $display("scenario %s: %0d failures", name, failures);
    $display("failures = %0d", failures);
    $display("scenarios = 1");
    $finish;
  end
endmodule
