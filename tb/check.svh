// included in a bench module that declares `failures` and `name`
task automatic check(input bit ok, input string what);
  if (!ok) begin
    failures++;
    $display("FAIL %s: %s at %.3f us", name, what, $realtime / 1e3);
  end
endtask
