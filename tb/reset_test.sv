`timescale 1ns/1ps
// fails on any unknown output of ctrl from the first clock edge after reset is applied
module reset_test;

  logic       clk_logic = 0, rst_n, fb4_q0 = 0, fb4_q1 = 0, vlo = 0, vhi = 0;
  logic       psel = 0, penable = 0, pwrite = 0;
  logic [3:0] paddr = 0;
  logic [7:0] pwdata = 0;
  logic [7:0] prdata;
  logic       vco_en, hold, lock, lol, los, trim_fail, fbdiv_rst_n;
  logic [3:0] band;
  logic [2:0] code;
  logic [1:0] icp_scale;
  bit         watch = 0, fb4_on = 0;
  int         unknowns = 0, checks = 0;
  // the reference's period in ns: make reset-test defines REF_MHZ from sequence.FREF
  // (a $value$plusargs call here makes Icarus's $isunknown below report outputs that are known)
  real        t_ref = 1e3 / `REF_MHZ;

  ctrl dut (.*);

  // clk_logic is the reference / 4; the feedback's johnson divide-by-4 steps at fb's period
  always #(2 * t_ref) clk_logic = ~clk_logic;
  always begin
    if (fb4_on) begin
      #(t_ref) fb4_q0 = ~fb4_q1;
      #(t_ref) fb4_q1 = fb4_q0;
    end else @(fb4_on);
  end

  always @(negedge clk_logic)
    if (watch) begin
      checks++;
      for (int a = 0; a < 16; a++) begin
        paddr = a[3:0];
        #0.001;
        if ($isunknown({prdata, vco_en, hold, band, code, icp_scale, lock, lol, los, trim_fail,
                        fbdiv_rst_n})) begin
          unknowns++;
          if (unknowns < 10)
            $display("unknown output at %.1f ns (paddr %0d): prdata %b vco_en %b hold %b band %b code %b icp_scale %b lock %b lol %b los %b trim_fail %b fbdiv_rst_n %b",
                     $realtime, a, prdata, vco_en, hold, band, code, icp_scale, lock, lol, los,
                     trim_fail, fbdiv_rst_n);
        end
      end
    end

  initial begin
    #(5.0) rst_n = 0;
    @(posedge clk_logic);
    watch = 1;
    repeat (4) @(posedge clk_logic);
    rst_n = 1;
    repeat (100) @(posedge clk_logic);
    fb4_on = 1;
    repeat (200) @(posedge clk_logic);
    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0 || checks == 0) $fatal(1, "reset test failed");
    $display("reset test passed");
    $finish;
  end
endmodule
