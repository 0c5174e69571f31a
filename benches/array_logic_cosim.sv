`timescale 1ns / 1ps

// array_logic of eight columns as one d_cosim instance: one input vector and one output vector,
// each within 32 bits (ivlng hangs on a wider port); element 0 is the first node of each list on
// the ngspice side.
module array_logic_cosim (
    input  wire [0:12] IN,   // CLK RST_N START SLEEP_EN X8 CMP0..CMP7
    output wire [0:25] OUT   // AZ1 AZ1_B AZ2 AZ2_B RAMP_EN RAMP_RST X8_OUT SLEEP SLEEP_B TX DONE BUSY BUS_VALID BUS_OVR BUS0..BUS11
);
  wire [7:0] cmp;
  wire [11:0] bus;

  // CMP0 first
  for (genvar i = 0; i < 8; i++) begin : cmp_bits
    assign cmp[i] = IN[5 + i];
  end

  array_logic #(.N(8)) logic_ (
      .CLK(IN[0]), .RST_N(IN[1]), .START(IN[2]), .SLEEP_EN(IN[3]), .X8(IN[4]), .CMP(cmp),
      .AZ1(OUT[0]), .AZ1_B(OUT[1]), .AZ2(OUT[2]), .AZ2_B(OUT[3]), .RAMP_EN(OUT[4]),
      .RAMP_RST(OUT[5]), .X8_OUT(OUT[6]), .SLEEP(OUT[7]), .SLEEP_B(OUT[8]), .TX(OUT[9]),
      .DONE(OUT[10]), .BUSY(OUT[11]), .BUS_VALID(OUT[12]), .BUS_OVR(OUT[13]), .BUS(bus));

  // BUS0 first
  for (genvar i = 0; i < 12; i++) begin : bus_bits
    assign OUT[14 + i] = bus[i];
  end
endmodule
