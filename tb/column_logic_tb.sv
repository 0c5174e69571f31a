`timescale 1ns / 1ps

// Self-checking bench of column_logic: sequence counts, CDS codes, stop rule, overflow, reset
module column_logic_tb;
  logic clk = 0, rst_n = 0, start = 0, sleep_en = 1, x8 = 0, cmp = 0;
  wire [0:23] out;
  wire [11:0] dout;
  column_logic dut (
      .CLK(clk), .RST_N(rst_n), .START(start), .SLEEP_EN(sleep_en), .X8(x8), .CMP(cmp),
      .AZ1(out[0]), .AZ1_B(out[1]), .AZ2(out[2]), .AZ2_B(out[3]), .RAMP_EN(out[4]),
      .RAMP_RST(out[5]), .X8_OUT(out[6]), .SLEEP(out[7]), .SLEEP_B(out[8]), .TX(out[9]),
      .DONE(out[10]), .OVR(out[11]), .DOUT(dout));
  for (genvar i = 0; i < 12; i++) begin : dout_bits
    assign out[12 + i] = dout[i];
  end

  wire az1 = out[0], az1_b = out[1], az2 = out[2], az2_b = out[3];
  wire ramp_en = out[4], ramp_rst = out[5], x8_out = out[6], sleep = out[7], sleep_b = out[8];
  wire tx = out[9], done = out[10], ovr = out[11];
  // out[12] is DOUT0
  logic [11:0] code;
  always_comb for (int i = 0; i < 12; i++) code[i] = out[12 + i];

  always #5 clk = ~clk;

  `include "check.svh"

  // clock count since the start of the conversion
  int cycle;
  always @(posedge clk) cycle <= cycle + 1;

  // comparator model: low while RAMP_RST is high, rises a set number of counts after the ramp
  // starts (3 ns after the edge, away from the sampling edge); stale-high and chatter options
  int rst_cross, sig_cross;       // counts after the window opens; <0: never
  bit stale_high, chatter;
  int window_index;
  // stale high: CMP high from the reset phase before each window
  always @(posedge dut.ctrl.CLR or posedge tx) if (stale_high) cmp = 1;

  initial begin
    int wopen;
    forever begin
      @(posedge dut.ctrl.EN);
      wopen = cycle;
      window_index++;
      fork
        begin : model
          int crossing;
          crossing = (window_index % 2 == 1) ? rst_cross : sig_cross;
          if (stale_high) begin #20 cmp = 0; end
          if (chatter) begin #3 cmp = 1; #10 cmp = 0; end
          if (crossing >= 0) begin
            wait (cycle == wopen + crossing);
            #3 cmp = 1;
          end
          @(negedge dut.ctrl.EN);
        end
        begin
          @(negedge dut.ctrl.EN);
        end
      join_any
      disable fork;
      cmp = 0;
    end
  end

  // edge log of the outputs in counts after START is taken
  int t0;
  int t_sleep_fall, t_rst_fall[$], t_rst_rise[$], t_en_rise[$], t_en_fall[$], t_az2_fall, t_az1_fall;
  int t_ramp_en_fall[$], t_ramp_en_rise[$], t_tx_rise, t_tx_fall, t_done_rise;
  always @(negedge sleep) if (t_sleep_fall < 0) t_sleep_fall = cycle - t0;
  always @(negedge ramp_rst) t_rst_fall.push_back(cycle - t0);
  always @(posedge ramp_rst) t_rst_rise.push_back(cycle - t0);
  always @(posedge dut.ctrl.EN) t_en_rise.push_back(cycle - t0);
  always @(negedge dut.ctrl.EN) t_en_fall.push_back(cycle - t0);
  always @(negedge az2) if (t_az2_fall < 0 && cycle - t0 > 32) t_az2_fall = cycle - t0;
  always @(negedge az1) if (t_az1_fall < 0 && cycle - t0 > 32) t_az1_fall = cycle - t0;
  always @(negedge ramp_en) t_ramp_en_fall.push_back(cycle - t0);
  always @(posedge ramp_en) if (cycle - t0 > 2) t_ramp_en_rise.push_back(cycle - t0);
  always @(posedge tx) if (t_tx_rise < 0) t_tx_rise = cycle - t0;
  always @(negedge tx) if (t_tx_fall < 0) t_tx_fall = cycle - t0;
  always @(posedge done) if (t_done_rise < 0) t_done_rise = cycle - t0;

  // one conversion; returns the code and OVR
  task automatic convert(input int n_rst, input int n_sig, input bit mode_x8,
                         output int result, output bit overflow);
    rst_cross = n_rst;
    sig_cross = n_sig;
    window_index = 0;
    t_rst_fall.delete(); t_rst_rise.delete(); t_en_rise.delete(); t_en_fall.delete();
    t_sleep_fall = -1; t_az2_fall = -1; t_az1_fall = -1; t_ramp_en_fall.delete(); t_ramp_en_rise.delete();
    t_tx_rise = -1; t_tx_fall = -1; t_done_rise = -1;
    @(negedge clk);
    x8 = mode_x8;
    start = 1;
    @(posedge clk);
    t0 = cycle;
    @(negedge clk);
    start = 0;
    x8 = 0;
    @(posedge done);
    #1;
    result = $signed(code);
    overflow = ovr;
    repeat (5) @(negedge clk);
  endtask

  task automatic check_sequence(input bit mode_x8, input bit from_sleep);
    int sig_len = mode_x8 ? 200 : 1248;
    check(!from_sleep || t_sleep_fall == 1, $sformatf("SLEEP falls at %0d, want 1", t_sleep_fall));
    // wake 32 from count 1 (switches open for its first 16): ramp reset released at 33, hold at 49,
    // AZ2 and AZ1 at 55
    check(t_rst_fall.size() == 3, "three RAMP_RST releases");
    check(t_rst_fall[0] == 33, $sformatf("PRE-RAMP at %0d, want 33", t_rst_fall[0]));
    // a third fall comes at DONE when the column goes back to sleep
    check(t_ramp_en_fall.size() == (from_sleep ? 3 : 2) && t_ramp_en_rise.size() == 2,
          $sformatf("two ramp holds, %0d falls and %0d rises", t_ramp_en_fall.size(), t_ramp_en_rise.size()));
    check(t_ramp_en_fall[0] == 49, $sformatf("HOLD at %0d, want 49", t_ramp_en_fall[0]));
    check(t_az2_fall == 55, $sformatf("AZ2 falls at %0d, want 55", t_az2_fall));
    check(t_az1_fall == 55, $sformatf("AZ1 falls at %0d, want 55", t_az1_fall));
    check(t_ramp_en_rise[0] == 57 && t_rst_rise[0] == 57,
          $sformatf("RESET-RAMP at %0d/%0d, want 57", t_ramp_en_rise[0], t_rst_rise[0]));
    check(t_rst_fall[1] == 65 && t_en_rise[0] == 65,
          $sformatf("reset window opens at %0d/%0d, want 65", t_rst_fall[1], t_en_rise[0]));
    check(t_en_fall[0] - t_en_rise[0] == 64,
          $sformatf("reset window %0d counts, want 64", t_en_fall[0] - t_en_rise[0]));
    // the source runs into the reset switch for 8 counts before the signal ramp, as before the reset ramp
    check(t_tx_rise == 129 && t_tx_fall == 139 && t_ramp_en_fall[1] == 129,
          $sformatf("TX %0d..%0d, ramp held at %0d, want 129..139", t_tx_rise, t_tx_fall, t_ramp_en_fall[1]));
    check(t_rst_rise[1] == 129 && t_ramp_en_rise[1] == 151,
          $sformatf("ramp reset at %0d, source on at %0d, want 129 and 151", t_rst_rise[1], t_ramp_en_rise[1]));
    check(t_rst_fall[2] == 159 && t_en_rise[1] == 159,
          $sformatf("signal window opens at %0d/%0d, want 159", t_rst_fall[2], t_en_rise[1]));
    check(t_en_fall[1] - t_en_rise[1] == sig_len,
          $sformatf("signal window %0d counts, want %0d", t_en_fall[1] - t_en_rise[1], sig_len));
    check(t_done_rise == 159 + sig_len, $sformatf("DONE at %0d", t_done_rise));
  endtask

  // outputs defined and complementary
  task automatic check_defined(input string when);
    check(!$isunknown(out), {"outputs defined ", when});
    check(az1_b == !az1 && az2_b == !az2 && sleep_b == !sleep, {"complements ", when});
  endtask

  int result;
  bit overflow;
  initial begin
    // reset with SLEEP_EN high: asleep (defined from the first clock edge)
    #12 check_defined("at reset, asleep");
    #20;
    check(sleep && !az1 && !az2 && !ramp_en && ramp_rst && !tx && !done,
          "asleep under reset");
    // reset with SLEEP_EN low: idle awake
    sleep_en = 0;
    #30;
    check_defined("at reset, awake");
    rst_n = 1;
    repeat (3) @(negedge clk);
    check(!sleep && az1 && az2 && ramp_en && ramp_rst && !tx, "idle awake after reset");
    sleep_en = 1;
    repeat (3) @(negedge clk);
    check(sleep && !az1 && !az2 && !ramp_en, "asleep when SLEEP_EN rises");

    // first conversion after reset (R9)
    convert(21, 521, 0, result, overflow);
    check_sequence(0, 1);
    check(result == 500 && !overflow, $sformatf("first conversion %0d ovr %0d, want 500", result, overflow));
    check(sleep, "asleep after DONE with SLEEP_EN");
    check_defined("after DONE");
    $display("normal: code %0d, OVR %0d", result, overflow);

    // stale high at window open (R3)
    stale_high = 1;
    convert(21, 821, 0, result, overflow);
    check(result == 800 && !overflow, $sformatf("stale high: %0d ovr %0d, want 800", result, overflow));
    $display("stale high: code %0d, OVR %0d", result, overflow);
    stale_high = 0;

    // a one-count chatter pulse as the window opens does not stop it
    chatter = 1;
    convert(18, 118, 0, result, overflow);
    check(result == 100 && !overflow, $sformatf("chatter: %0d ovr %0d, want 100", result, overflow));
    $display("chatter: code %0d, OVR %0d", result, overflow);
    chatter = 0;

    // negative code
    convert(30, 25, 0, result, overflow);
    check(result == -5 && !overflow, $sformatf("negative: %0d, want -5", result));
    $display("negative: code %0d, OVR %0d", result, overflow);

    // no decision in the signal window: count stops at the window, OVR
    convert(21, -1, 0, result, overflow);
    check(overflow, "OVR on a signal window with no decision");
    check(result == 1248 - 23, $sformatf("no decision: %0d, want 1225", result));
    $display("signal overflow: code %0d, OVR %0d", result, overflow);

    // no decision in the reset window
    convert(-1, 300, 0, result, overflow);
    check(overflow, "OVR on a reset window with no decision");
    $display("reset overflow: code %0d, OVR %0d", result, overflow);

    // eightfold mode, awake between conversions
    sleep_en = 0;
    repeat (3) @(negedge clk);
    convert(21, 171, 1, result, overflow);
    check_sequence(1, 0);
    check(result == 150 && !overflow, $sformatf("x8: %0d ovr %0d, want 150", result, overflow));
    check(!sleep && az1 && az2 && ramp_en && ramp_rst, "idle awake after DONE");
    $display("x8: code %0d, OVR %0d", result, overflow);
    convert(21, 260, 1, result, overflow);
    check(overflow && result == 200 - 23, $sformatf("x8 no decision: %0d ovr %0d, want 177", result, overflow));
    check(x8_out, "X8_OUT held");
    $display("x8 overflow: code %0d, OVR %0d", result, overflow);

    // full-scale code
    convert(21, 21 + 1200, 0, result, overflow);
    check(result == 1200 && !overflow, $sformatf("full scale: %0d", result));
    check(!x8_out, "X8_OUT back to 0");

    // reset in the middle of a signal window, then a clean conversion
    sleep_en = 1;
    rst_cross = 21; sig_cross = -1; window_index = 0;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    repeat (400) @(negedge clk);
    rst_n = 0;
    repeat (2) @(negedge clk);
    check_defined("reset mid-conversion");
    check(sleep && !dut.ctrl.EN && !done && !ovr && code == 0, "reset mid-conversion: asleep, cleared");
    rst_n = 1;
    repeat (2) @(negedge clk);
    convert(40, 340, 0, result, overflow);
    check(result == 300 && !overflow, $sformatf("after reset: %0d ovr %0d, want 300", result, overflow));
    $display("after reset: code %0d, OVR %0d", result, overflow);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
