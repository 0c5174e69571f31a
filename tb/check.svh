// Shared by the self-checking logic benches: a failure count and the check that adds to it.
// Each bench prints "failures = N" at its end, which make logic-test reads.
int failures = 0;
task automatic check(input bit ok, input string what);
  if (!ok) begin
    failures++;
    $display("FAIL %0t: %s", $time, what);
  end
endtask
