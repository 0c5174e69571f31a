`timescale 1ns / 1ps

// 12-bit up/down CDS counter with its CMP synchroniser and stop rule.
// Clock power sets the structure: at 100 MHz a kit flip-flop costs about 4.6 uW on its clock pin
// and a clock gate about 4 uW, so only bit 0, the two synchroniser flops and two clock gates see
// every clock; bits 1-3, 4-7 and 8-11 run on gated clocks that fire only on carry or borrow, each
// gate clocked by the gate below it.
module column_counter (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        CMP,
    input  wire        DIR,      // 1 up, 0 down
    input  wire        EN,       // counting window
    input  wire        CLR,      // synchronous clear
    output logic [11:0] Q,
    output wire        STOPPED
);
  // 2-FF synchroniser, free clock
  logic cmp_meta, cmp_sync;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {cmp_sync, cmp_meta} <= 2'b00;
    else        {cmp_sync, cmp_meta} <= {cmp_meta, CMP};

  // Stop rule: the first two reads of a window carry CMP from before it and are skipped; two
  // low reads of CMP taken in the window arm it, and the next high read stops it.
  typedef enum logic [2:0] {
    SKIP0 = 3'd0, SKIP1 = 3'd1, LOW0 = 3'd2, LOW1 = 3'd3, ARMED = 3'd4, STOP = 3'd5
  } stop_t;
  stop_t stop_state, stop_next;
  always_comb begin
    stop_next = stop_state;
    if (!EN) stop_next = SKIP0;
    else case (stop_state)
      SKIP0:   stop_next = SKIP1;
      SKIP1:   stop_next = LOW0;
      LOW0:    if (!cmp_sync) stop_next = LOW1;
      LOW1:    if (!cmp_sync) stop_next = ARMED;
      ARMED:   if (cmp_sync)  stop_next = STOP;
      default: stop_next = STOP;
    endcase
  end

  // stop-state flops clocked only when the state moves
  wire stop_clk;
  clock_gate stop_gate (.CLK(CLK), .GATE(!RST_N | stop_next != stop_state), .GCLK(stop_clk));
  always_ff @(posedge stop_clk or negedge RST_N)
    if (!RST_N) stop_state <= SKIP0;
    else        stop_state <= stop_next;
  assign STOPPED = (stop_state == STOP);

  // saturation at the two's-complement limits: no wrap
  wire saturated = DIR ? (Q == 12'h7ff) : (Q == 12'h800);
  wire counting  = EN && stop_next != STOP && !saturated;

  // A gate clocked by the gated clock below it fires only when that clock fires, so its enable
  // needs only its own group's carry: no signal launched by CLK races the later gated edge.
  wire carry0 = DIR ?  Q[0]     : ~Q[0];
  wire carry3 = DIR ? &Q[3:1]   : ~|Q[3:1];
  wire carry7 = DIR ? &Q[7:4]   : ~|Q[7:4];

  // Every gate also opens under reset, so that the free clock resets the gated groups even
  // where a simulator saw no reset edge.
  wire clear = CLR | !RST_N;
  wire clk_1, clk_4, clk_8;
  clock_gate gate_1 (.CLK(CLK),   .GATE(clear | (counting & carry0)), .GCLK(clk_1));
  clock_gate gate_4 (.CLK(clk_1), .GATE(clear | carry3),              .GCLK(clk_4));
  clock_gate gate_8 (.CLK(clk_4), .GATE(clear | carry7),              .GCLK(clk_8));

  // bit 0 on the free clock: a gate would cost as much as the flop it stops
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)   Q[0] <= 1'b0;
    else if (CLR) Q[0] <= 1'b0;
    else          Q[0] <= Q[0] ^ counting;

  always_ff @(posedge clk_1 or negedge RST_N)
    if (!RST_N)   Q[3:1] <= 3'd0;
    else if (CLR) Q[3:1] <= 3'd0;
    else          Q[3:1] <= DIR ? Q[3:1] + 3'd1 : Q[3:1] - 3'd1;

  always_ff @(posedge clk_4 or negedge RST_N)
    if (!RST_N)   Q[7:4] <= 4'd0;
    else if (CLR) Q[7:4] <= 4'd0;
    else          Q[7:4] <= DIR ? Q[7:4] + 4'd1 : Q[7:4] - 4'd1;

  always_ff @(posedge clk_8 or negedge RST_N)
    if (!RST_N)   Q[11:8] <= 4'd0;
    else if (CLR) Q[11:8] <= 4'd0;
    else          Q[11:8] <= DIR ? Q[11:8] + 4'd1 : Q[11:8] - 4'd1;
endmodule
