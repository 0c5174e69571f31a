`timescale 1ns / 1ps

// Reset test of column_logic and of array_logic (eight columns) in Icarus, for the RTL and for
// the gate-level netlists alike (tb/logic_reset.sh compiles it over each and passes +view=rtl or
// +view=gates, and ARRAY_GATES for the array's netlist, whose bus ports are split).
//
// Three columns take three sets of defined input levels from time zero. RST_N is unknown at time
// zero and driven low at 1 ns, as a reset driver that comes up low, with the clock stopped low.
// (Held low from time zero with no event, by a declaration's initial value, RST_N gives the RTL's
// flops no edge: their outputs stay x until the first clock edge, which the clock gates pass
// under reset, while the gate-level cells reset at once.)
// Two arrays take two sets: P asleep with every CMP low; Q awake with X8, mixed CMP levels and
// START held high through the reset.
// Every output of every column and array is checked for x or z: with the clock stopped, after
// each of the first two clock edges under reset, just after RST_N rises between two edges, and
// after each of the six edges that follow. Each unknown output prints a line "unknown: ..." and
// the run ends with "unknown_outputs = N", the number of (column or array, step, output bit)
// found unknown.
module logic_reset;
  // input levels of columns A, B and C: A asleep; B awake with X8 and CMP high; C with START held
  // high through the reset, so that it converts from the first edge after it
  logic [2:0] start    = 3'b100;
  logic [2:0] sleep_en = 3'b001;
  logic [2:0] x8       = 3'b010;
  logic [2:0] cmp      = 3'b010;
  logic clk = 1'b0;
  logic rst_n;

  wire [23:0] outs[3];
  for (genvar i = 0; i < 3; i++) begin : col
    column_logic dut (
        .CLK(clk), .RST_N(rst_n), .START(start[i]), .SLEEP_EN(sleep_en[i]), .X8(x8[i]),
        .CMP(cmp[i]), .AZ1(outs[i][23]), .AZ1_B(outs[i][22]), .AZ2(outs[i][21]),
        .AZ2_B(outs[i][20]), .RAMP_EN(outs[i][19]), .RAMP_RST(outs[i][18]),
        .X8_OUT(outs[i][17]), .SLEEP(outs[i][16]), .SLEEP_B(outs[i][15]), .TX(outs[i][14]),
        .DONE(outs[i][13]), .OVR(outs[i][12]), .DOUT(outs[i][11:0]));
  end

  // arrays P and Q
  logic [1:0] a_start    = 2'b10;
  logic [1:0] a_sleep_en = 2'b01;
  logic [1:0] a_x8       = 2'b10;
  logic [7:0] a_cmp[2]   = '{8'b00000000, 8'b10100101};

  wire [25:0] a_outs[2];
  for (genvar i = 0; i < 2; i++) begin : arr
`ifdef ARRAY_GATES
    array_logic dut (
        .CLK(clk), .RST_N(rst_n), .START(a_start[i]), .SLEEP_EN(a_sleep_en[i]), .X8(a_x8[i]),
        .\CMP[0] (a_cmp[i][0]), .\CMP[1] (a_cmp[i][1]), .\CMP[2] (a_cmp[i][2]),
        .\CMP[3] (a_cmp[i][3]), .\CMP[4] (a_cmp[i][4]), .\CMP[5] (a_cmp[i][5]),
        .\CMP[6] (a_cmp[i][6]), .\CMP[7] (a_cmp[i][7]),
        .AZ1(a_outs[i][25]), .AZ1_B(a_outs[i][24]), .AZ2(a_outs[i][23]), .AZ2_B(a_outs[i][22]),
        .RAMP_EN(a_outs[i][21]), .RAMP_RST(a_outs[i][20]), .X8_OUT(a_outs[i][19]),
        .SLEEP(a_outs[i][18]), .SLEEP_B(a_outs[i][17]), .TX(a_outs[i][16]), .DONE(a_outs[i][15]),
        .BUSY(a_outs[i][14]), .BUS_VALID(a_outs[i][13]), .BUS_OVR(a_outs[i][12]),
        .\BUS[0] (a_outs[i][0]), .\BUS[1] (a_outs[i][1]), .\BUS[2] (a_outs[i][2]),
        .\BUS[3] (a_outs[i][3]), .\BUS[4] (a_outs[i][4]), .\BUS[5] (a_outs[i][5]),
        .\BUS[6] (a_outs[i][6]), .\BUS[7] (a_outs[i][7]), .\BUS[8] (a_outs[i][8]),
        .\BUS[9] (a_outs[i][9]), .\BUS[10] (a_outs[i][10]), .\BUS[11] (a_outs[i][11]));
`else
    array_logic #(.N(8)) dut (
        .CLK(clk), .RST_N(rst_n), .START(a_start[i]), .SLEEP_EN(a_sleep_en[i]), .X8(a_x8[i]),
        .CMP(a_cmp[i]), .AZ1(a_outs[i][25]), .AZ1_B(a_outs[i][24]), .AZ2(a_outs[i][23]),
        .AZ2_B(a_outs[i][22]), .RAMP_EN(a_outs[i][21]), .RAMP_RST(a_outs[i][20]),
        .X8_OUT(a_outs[i][19]), .SLEEP(a_outs[i][18]), .SLEEP_B(a_outs[i][17]),
        .TX(a_outs[i][16]), .DONE(a_outs[i][15]), .BUSY(a_outs[i][14]),
        .BUS_VALID(a_outs[i][13]), .BUS_OVR(a_outs[i][12]), .BUS(a_outs[i][11:0]));
`endif
  end

  function automatic string out_name(input int b);
    case (b)
      23: out_name = "AZ1";      22: out_name = "AZ1_B";   21: out_name = "AZ2";
      20: out_name = "AZ2_B";    19: out_name = "RAMP_EN"; 18: out_name = "RAMP_RST";
      17: out_name = "X8_OUT";   16: out_name = "SLEEP";   15: out_name = "SLEEP_B";
      14: out_name = "TX";       13: out_name = "DONE";    12: out_name = "OVR";
      default: out_name = $sformatf("DOUT[%0d]", b);
    endcase
  endfunction

  function automatic string col_name(input int i);
    string letter;
    case (i)
      0: letter = "A";
      1: letter = "B";
      default: letter = "C";
    endcase
    col_name = $sformatf("column %s (START %b SLEEP_EN %b X8 %b CMP %b)", letter, start[i],
                         sleep_en[i], x8[i], cmp[i]);
  endfunction

  function automatic string a_out_name(input int b);
    case (b)
      25: a_out_name = "AZ1";       24: a_out_name = "AZ1_B";     23: a_out_name = "AZ2";
      22: a_out_name = "AZ2_B";     21: a_out_name = "RAMP_EN";   20: a_out_name = "RAMP_RST";
      19: a_out_name = "X8_OUT";    18: a_out_name = "SLEEP";     17: a_out_name = "SLEEP_B";
      16: a_out_name = "TX";        15: a_out_name = "DONE";      14: a_out_name = "BUSY";
      13: a_out_name = "BUS_VALID"; 12: a_out_name = "BUS_OVR";
      default: a_out_name = $sformatf("BUS[%0d]", b);
    endcase
  endfunction

  function automatic string a_name(input int i);
    a_name = $sformatf("array %s (START %b SLEEP_EN %b X8 %b CMP %b)", i ? "Q" : "P", a_start[i],
                       a_sleep_en[i], a_x8[i], a_cmp[i]);
  endfunction

  string view;
  int unknown = 0;

  // each bit compared with 0 and 1: Icarus 13 gives $isunknown of a bit of an array word, picked
  // by variable indices, as 1 whatever its value
  task automatic check_outputs(input string step);
    logic v;
    for (int i = 0; i < 3; i++)
      for (int b = 23; b >= 0; b--) begin
        v = outs[i][b];
        if (v !== 1'b0 && v !== 1'b1) begin
          unknown++;
          $display("unknown: %s, %s, %s: %s is %b", view, col_name(i), step, out_name(b), v);
        end
      end
    for (int i = 0; i < 2; i++)
      for (int b = 25; b >= 0; b--) begin
        v = a_outs[i][b];
        if (v !== 1'b0 && v !== 1'b1) begin
          unknown++;
          $display("unknown: %s, %s, %s: %s is %b", view, a_name(i), step, a_out_name(b), v);
        end
      end
  endtask

  // the gate-level cells switch with a unit delay of 1 ns: each check comes 4 ns after its edge
  initial begin
    if (!$value$plusargs("view=%s", view)) $fatal(1, "logic_reset: no +view=rtl or +view=gates");
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #19 check_outputs("reset held, clock stopped");
    #5 clk = 1'b1;
    #4 check_outputs("reset held, first clock edge");
    #1 clk = 1'b0;
    #5 clk = 1'b1;
    #4 check_outputs("reset held, second clock edge");
    #1 clk = 1'b0;
    #2 rst_n = 1'b1;
    #1 check_outputs("reset released, before the next edge");
    for (int k = 1; k <= 6; k++) begin
      #2 clk = 1'b1;
      #4 check_outputs($sformatf("running, edge %0d after the release", k));
      #1 clk = 1'b0;
      #3;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
