`timescale 1ns / 1ps

// The array's logic: one conversion sequencer for N columns, each with its counter and output
// latch, and a token that puts one column a clock on the 12-bit bus, so a row is read while the
// next converts. The latches load after DONE once the token has passed the last column; BUSY
// holds START off from the START it takes to that load, so no code is overwritten or read twice.
// The columns run on one gated clock that stops when the array sleeps with nothing to read, and
// opens with START or with the wake, well before the first window.
module array_logic #(
    parameter int N = 512,         // columns, at least two
    parameter int GROUP = 16       // token stages a clock gate
) (
    input  wire         CLK,
    input  wire         RST_N,
    input  wire         START,
    input  wire         SLEEP_EN,
    input  wire         X8,
    input  wire [N-1:0] CMP,
    output wire         AZ1,
    output wire         AZ1_B,
    output wire         AZ2,
    output wire         AZ2_B,
    output wire         RAMP_EN,
    output wire         RAMP_RST,
    output wire         X8_OUT,
    output wire         SLEEP,
    output wire         SLEEP_B,
    output wire         TX,
    output wire         DONE,
    output logic [11:0] BUS,
    output logic        BUS_OVR,
    output logic        BUS_VALID,
    output logic        BUSY
);
  localparam int N_GROUPS = (N + GROUP - 1) / GROUP;

  wire DIR, EN, CLR;
  logic full;           // the latches hold a row not yet read
  logic en_q;           // EN one column clock late
  wire [N-1:0] tok;

  // Each column flags its own windows, so the sequencer's row-wide STOPPED is tied high and its
  // OVR left open: a row flag would be an AND over the whole line that no output needs.
  conv_ctrl ctrl (
      .CLK(CLK), .RST_N(RST_N), .START(START & !BUSY), .SLEEP_EN(SLEEP_EN), .X8(X8),
      .STOPPED(1'b1), .DIR(DIR), .EN(EN), .CLR(CLR), .DONE(DONE), .OVR(), .TX(TX),
      .AZ1(AZ1), .AZ1_B(AZ1_B), .AZ2(AZ2), .AZ2_B(AZ2_B), .RAMP_EN(RAMP_EN),
      .RAMP_RST(RAMP_RST), .X8_OUT(X8_OUT), .SLEEP(SLEEP), .SLEEP_B(SLEEP_B));

  // Column clock: stopped only asleep with no row to convert, load or read. It opens with START,
  // on the edge that wakes the sequencer, 64 counts before the first window, so every
  // synchroniser runs well before it; it opens under reset as the column's gates do.
  wire col_clk;
  clock_gate col_gate (
      .CLK(CLK), .GATE(!RST_N | !SLEEP | START | BUSY | full | BUS_VALID), .GCLK(col_clk));

  // The row's flags are final on the edge after DONE (en_q low); the latches load then, or on the
  // edge that takes the last column's code to the bus.
  wire load = BUSY & DONE & !en_q & (!full | tok[N-1]);

  always_ff @(posedge col_clk or negedge RST_N)
    if (!RST_N) begin
      BUSY <= 1'b0;
      full <= 1'b0;
      en_q <= 1'b0;
    end else begin
      BUSY <= BUSY ? !load : START;
      full <= load | (full & !tok[N-1]);
      en_q <= EN;
    end

  // shared clocks of the flags and the latches
  wire flag_clk, load_clk;
  clock_gate flag_gate (.CLK(col_clk), .GATE(!RST_N | CLR | (en_q & !EN)), .GCLK(flag_clk));
  clock_gate load_gate (.CLK(col_clk), .GATE(!RST_N | load), .GCLK(load_clk));

  // columns; a token group's clock runs only while the token is in it or enters it
  wire [N-1:0] tok_in = {tok[N-2:0], load};
  wire [12:0] col_bus[N];

  for (genvar g = 0; g < N_GROUPS; g++) begin : group
    localparam int LO = g * GROUP;
    localparam int HI = (LO + GROUP < N) ? LO + GROUP - 1 : N - 1;
    wire tok_clk;
    clock_gate tok_gate (
        .CLK(col_clk), .GATE(!RST_N | tok_in[LO] | (|tok[HI:LO])), .GCLK(tok_clk));
    for (genvar i = LO; i <= HI; i++) begin : column
      array_column col (
          .CLK(col_clk), .RST_N(RST_N), .CMP(CMP[i]), .DIR(DIR), .EN(EN), .CLR(CLR),
          .FLAG_CLK(flag_clk), .LOAD_CLK(load_clk), .TOK_CLK(tok_clk), .TOK_IN(tok_in[i]),
          .TOK(tok[i]), .BUS_OUT(col_bus[i]));
    end
  end

  // the bus: an OR over the columns of each bit, registered
  wire [N-1:0] lane[13];
  wire [12:0] bus_d;
  for (genvar b = 0; b < 13; b++) begin : bus_bit
    for (genvar i = 0; i < N; i++) begin : lane_bit
      assign lane[b][i] = col_bus[i][b];
    end
    assign bus_d[b] = |lane[b];
  end

  wire bus_clk;
  clock_gate bus_gate (.CLK(col_clk), .GATE(!RST_N | full | BUS_VALID), .GCLK(bus_clk));

  always_ff @(posedge bus_clk or negedge RST_N)
    if (!RST_N) begin
      BUS_VALID <= 1'b0;
      {BUS_OVR, BUS} <= 13'd0;
    end else begin
      BUS_VALID <= full;
      {BUS_OVR, BUS} <= bus_d;
    end
endmodule
