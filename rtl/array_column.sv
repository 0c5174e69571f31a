`timescale 1ns / 1ps

// One column of the array: its CDS counter, a flag for a window without a decision, the output
// latch of code and flag, and the column's stage of the readout token. The flag is sampled on
// the edge after each window's last one (FLAG_CLK), so it holds a window whose last read brought
// no stop; CLR clears it with the counter. The latch loads on LOAD_CLK, and while the column
// holds the token its latch drives BUS_OUT, which is zero otherwise.
module array_column (
    input  wire        CLK,       // column clock, stopped asleep
    input  wire        RST_N,
    input  wire        CMP,
    input  wire        DIR,       // conv_ctrl's window controls
    input  wire        EN,
    input  wire        CLR,
    input  wire        FLAG_CLK,  // at CLR and on the edge after each window
    input  wire        LOAD_CLK,  // once a row, at the load
    input  wire        TOK_CLK,   // the token group's clock
    input  wire        TOK_IN,    // token from the column before
    output logic       TOK,       // this column is on the bus next
    output wire [12:0] BUS_OUT    // {OVR, CODE} while TOK, else zero
);
  wire [11:0] q;
  wire stopped;

  column_counter counter (
      .CLK(CLK), .RST_N(RST_N), .CMP(CMP), .DIR(DIR), .EN(EN), .CLR(CLR),
      .Q(q), .STOPPED(stopped));

  // no decision in a window of this conversion
  logic ovr;
  always_ff @(posedge FLAG_CLK or negedge RST_N)
    if (!RST_N)   ovr <= 1'b0;
    else if (CLR) ovr <= 1'b0;
    else          ovr <= ovr | !stopped;

  // output latch
  logic [12:0] held;
  always_ff @(posedge LOAD_CLK or negedge RST_N)
    if (!RST_N) held <= 13'd0;
    else        held <= {ovr, q};

  // token stage
  always_ff @(posedge TOK_CLK or negedge RST_N)
    if (!RST_N) TOK <= 1'b0;
    else        TOK <= TOK_IN;

  assign BUS_OUT = held & {13{TOK}};
endmodule
