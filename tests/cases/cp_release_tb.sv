`timescale 1ns/1fs
// model/cp.sv released from hold, beside a pump closed from time zero
module cp_release_tb;
  logic up = 1, dn = 0, hold = 1, hold_closed = 0;
  real  i_held, i_closed;
  real  vctrl = 0.85;

  cp held   (.up(up), .dn(dn), .hold(hold), .icp_scale(2'd1), .ib(0.02), .vctrl(vctrl),
             .i_out(i_held), .vlo(), .vhi());
  cp closed (.up(up), .dn(dn), .hold(hold_closed), .icp_scale(2'd1), .ib(0.02), .vctrl(vctrl),
             .i_out(i_closed), .vlo(), .vhi());

  task automatic show(input real after);
    $display("after %0.1f ns: held %.6f closed %.6f", after, i_held, i_closed);
  endtask

  initial begin
    #100 hold = 1'b0;
    #0.5 show(0.5);
    #149.5 show(150.0);
    #200 show(350.0);
    #3650 show(4000.0);
    #2000 show(6000.0);
    $finish;
  end
endmodule
