`timescale 1ns / 1ps

// Latch-based clock gate: GCLK = CLK while GATE was high during the low phase before the edge
module clock_gate (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  logic gate_latched;
  always_latch if (!CLK) gate_latched = GATE;
  assign GCLK = CLK & gate_latched;
`endif
endmodule
