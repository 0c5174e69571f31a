`timescale 1ns / 1ps

// Self-checking bench of column_counter: counts against a reference across every group carry,
// saturation at both limits, clear, stop and freeze
module column_counter_tb;
  logic clk = 0, rst_n = 0, cmp = 0, dir = 1, en = 0, clr = 0;
  wire [11:0] q;
  wire stopped;
  column_counter dut (.CLK(clk), .RST_N(rst_n), .CMP(cmp), .DIR(dir), .EN(en), .CLR(clr),
                      .Q(q), .STOPPED(stopped));
  always #5 clk = ~clk;

  `include "check.svh"

  // reference: counts at every edge while EN is high (CMP held low, no stop)
  int ref_count;
  always @(posedge clk)
    if (clr) ref_count <= 0;
    else if (en && !stopped)
      ref_count <= dir ? (ref_count < 2047 ? ref_count + 1 : ref_count)
                       : (ref_count > -2048 ? ref_count - 1 : ref_count);

  always @(negedge clk)
    if (rst_n && !cmp) check($signed(q) == ref_count, $sformatf("q %0d, reference %0d", $signed(q), ref_count));

  task automatic window(input bit up, input int counts);
    @(negedge clk) dir = up;
    @(negedge clk) en = 1;
    repeat (counts) @(negedge clk);
    en = 0;
  endtask

  initial begin
    #12 check(!$isunknown(q) && !stopped, "defined under reset");
    #20 rst_n = 1;
    @(negedge clk) clr = 1;
    @(negedge clk) clr = 0;
    window(1, 300);                 // across the group carries
    window(0, 700);                 // down through zero
    window(1, 3000);                // up to the positive limit
    check($signed(q) == 2047, $sformatf("saturates at %0d, want 2047", $signed(q)));
    @(negedge clk) clr = 1;
    @(negedge clk) clr = 0;
    check(q == 0, "clear");
    window(0, 2100);                // down to the negative limit
    check($signed(q) == -2048, $sformatf("saturates at %0d, want -2048", $signed(q)));

    // stop and freeze: CMP low for the whole window, rising after 40 counts
    @(negedge clk) clr = 1;
    @(negedge clk) clr = 0;
    dir = 1;
    @(negedge clk) en = 1;
    repeat (40) @(negedge clk);
    cmp = 1;
    repeat (10) @(negedge clk);
    check(stopped, "STOPPED after the rising edge");
    check(q == 42, $sformatf("stopped at %0d, want 42 (two counts of synchroniser)", q));
    repeat (20) @(negedge clk);
    check(q == 42, "frozen");
    en = 0;
    @(negedge clk);
    @(negedge clk);
    check(!stopped, "STOPPED falls with EN");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
