`timescale 1ns / 1ps

// Conversion sequencer, one per array, on the free clock.
// Every output is a flop on a clock that fires only when the phase moves, so each output edge
// falls on a clock edge with no decode glitch; the window timer's low nibble is the only group
// that sees every clock, and only while a conversion runs.
module conv_ctrl (
    input  wire CLK,
    input  wire RST_N,
    input  wire START,
    input  wire SLEEP_EN,
    input  wire X8,
    input  wire STOPPED,
    output logic DIR,
    output logic EN,
    output logic CLR,
    output logic DONE,
    output logic OVR,
    output logic TX,
    output logic AZ1,
    output wire  AZ1_B,
    output logic AZ2,
    output wire  AZ2_B,
    output logic RAMP_EN,
    output logic RAMP_RST,
    output logic X8_OUT,
    output logic SLEEP,
    output wire  SLEEP_B
);
  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    WAKE0   = 4'd11,  // awake, auto-zero switches still open
    WAKE    = 4'd1,   // auto-zero, ramp source into the reset switch
    PRERAMP = 4'd2,   // ramp rises 16 counts above its start
    HOLD_A  = 4'd3,   // ramp held, auto-zero switches still closed
    HOLD_B  = 4'd4,   // both auto-zero switches open
    RAMPRST = 4'd5,   // ramp back to VSSA, counter cleared
    RCONV   = 4'd6,   // reset window, counting down
    TX_ON   = 4'd7,   // transfer pulse, ramp in reset, source steered off
    TX_OFF  = 4'd8,   // pixel settles
    SIGRST  = 4'd10,  // source on into the reset switch, as in RAMPRST
    SCONV   = 4'd9    // signal window, counting up
  } phase_t;

  phase_t phase;
  logic [10:0] timer;

  // phase lengths in clock counts, less one
  logic [10:0] last_count;
  always_comb
    case (phase)
      WAKE0:   last_count = 11'd15;
      WAKE:    last_count = 11'd15;
      PRERAMP: last_count = 11'd15;
      HOLD_A:  last_count = 11'd5;
      HOLD_B:  last_count = 11'd1;
      RAMPRST: last_count = 11'd7;
      RCONV:   last_count = 11'd63;
      TX_ON:   last_count = 11'd9;
      TX_OFF:  last_count = 11'd11;
      SIGRST:  last_count = 11'd7;
      SCONV:   last_count = X8_OUT ? 11'd199 : 11'd1247;
      default: last_count = 11'd0;
    endcase

  wire active    = (phase != IDLE);
  wire phase_end = active && timer == last_count;

  // window timer: low nibble while active, upper bits on its carry or at a phase end
  wire timer_clk, timer_hi_clk;
  // gates open under reset as well: the free clock then resets what a simulator's missing
  // reset edge left unknown
  // The START edge clocks the timer too, so it always starts a conversion from zero: a reset
  // released on a clock edge can leave it counted on.
  clock_gate timer_gate    (.CLK(CLK),       .GATE(!RST_N | active | START),                 .GCLK(timer_clk));
  clock_gate timer_hi_gate (.CLK(timer_clk), .GATE(!RST_N | !active | phase_end | &timer[3:0]), .GCLK(timer_hi_clk));

  always_ff @(posedge timer_clk or negedge RST_N)
    if (!RST_N)                   timer[3:0] <= 4'd0;
    else if (phase_end || !active) timer[3:0] <= 4'd0;
    else                          timer[3:0] <= timer[3:0] + 4'd1;

  always_ff @(posedge timer_hi_clk or negedge RST_N)
    if (!RST_N)                   timer[10:4] <= 7'd0;
    else if (phase_end || !active) timer[10:4] <= 7'd0;
    else                          timer[10:4] <= timer[10:4] + 7'd1;

  // next phase and its outputs
  phase_t phase_next;
  always_comb
    case (phase)
      IDLE:    if (START) phase_next = WAKE0; else phase_next = IDLE;
      WAKE0:   phase_next = WAKE;
      WAKE:    phase_next = PRERAMP;
      PRERAMP: phase_next = HOLD_A;
      HOLD_A:  phase_next = HOLD_B;
      HOLD_B:  phase_next = RAMPRST;
      RAMPRST: phase_next = RCONV;
      RCONV:   phase_next = TX_ON;
      TX_ON:   phase_next = TX_OFF;
      TX_OFF:  phase_next = SIGRST;
      SIGRST:  phase_next = SCONV;
      default: phase_next = IDLE;
    endcase

  // idle outputs follow SLEEP_EN
  wire idle_stale = !active && SLEEP != SLEEP_EN;
  wire advance    = active ? phase_end : (START | idle_stale);

  wire phase_clk;
  clock_gate phase_gate (.CLK(CLK), .GATE(!RST_N | advance), .GCLK(phase_clk));

  logic asleep;
  always_comb asleep = (phase_next == IDLE) && SLEEP_EN;

  // a window with no decision sets OVR; the flags hold from DONE to the next START
  wire window_end = (phase == RCONV || phase == SCONV) && phase_end;

  always_ff @(posedge phase_clk or negedge RST_N)
    if (!RST_N) begin
      phase    <= IDLE;
      SLEEP    <= 1'b1;
      AZ1      <= 1'b0;
      AZ2      <= 1'b0;
      RAMP_EN  <= 1'b0;
      RAMP_RST <= 1'b1;
      TX       <= 1'b0;
      EN       <= 1'b0;
      DIR      <= 1'b1;
      CLR      <= 1'b0;
      DONE     <= 1'b0;
      OVR      <= 1'b0;
      X8_OUT   <= 1'b0;
    end else begin
      phase    <= phase_next;
      SLEEP    <= asleep;
      // The auto-zero switches close 16 counts after wake-up and 16 before the pre-ramp. NB comes
      // up from its sleep clamp in about 150 ns at ss_cold, more slowly than VDDV, so D1 and OUT1
      // first overshoot towards VDDV, and G1 and G2 would follow them; from their sleep levels
      // they then need about 150 ns to settle, and settling left in the pre-ramp moves RAMP
      // through Cramp.
      // Both switches open on one edge: with G2's opened first, G1's loop followed OUT1 as it
      // moved with G2's switch charge and stored 2.5 mV of it. They open 6 counts into the hold,
      // since an array's ramp line reaches its far end about 20 ns late.
      AZ1      <= !asleep && (phase_next == IDLE || phase_next == WAKE || phase_next == PRERAMP
                              || phase_next == HOLD_A);
      AZ2      <= !asleep && (phase_next == IDLE || phase_next == WAKE || phase_next == PRERAMP
                              || phase_next == HOLD_A);
      // Both ramps start alike: the source is steered off while the ramp holds, then runs into the
      // closed reset switch for exactly 8 counts before each window. The switch itself closes at
      // TX, because after a decision with full overdrive the comparator needs more than 8 counts
      // at ss_cold to fall back before the signal window opens.
      RAMP_EN  <= !asleep && phase_next != HOLD_A && phase_next != HOLD_B
                  && phase_next != TX_ON && phase_next != TX_OFF;
      RAMP_RST <= phase_next == IDLE || phase_next == WAKE0 || phase_next == WAKE || phase_next == RAMPRST
                  || phase_next == TX_ON || phase_next == TX_OFF || phase_next == SIGRST;
      TX       <= phase_next == TX_ON;
      EN       <= phase_next == RCONV || phase_next == SCONV;
      DIR      <= phase_next != RAMPRST && phase_next != RCONV;
      CLR      <= phase_next == RAMPRST;
      if (phase == IDLE && START) begin
        X8_OUT <= X8;
        DONE   <= 1'b0;
        OVR    <= 1'b0;
      end
      if (window_end && !STOPPED) OVR <= 1'b1;
      if (phase == SCONV) DONE <= 1'b1;
    end

  assign AZ1_B   = ~AZ1;
  assign AZ2_B   = ~AZ2;
  assign SLEEP_B = ~SLEEP;
endmodule
