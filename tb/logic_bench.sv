`timescale 1ns / 1ps

// Self-checking bench of the column's logic (conv_ctrl and column_counter) around the
// real-number model of the ramp, the comparator and the pixel (column_model, design values).
//
// Every window's count is checked against the stop rule applied on the clock grid to the CMP
// edges that the model (or, in the directed stop-rule cases, the bench) put on the CMP net; each
// model decision is checked against the model's own equations, and each code against the pixel
// step. Around that: phase lengths and outputs of every phase, OVR, sleep and wake, START during a
// conversion and reset in the middle of one. Each failed check prints a FAIL line; the run ends
// with "checks = M" and "failures = N". tb/logic_bench.sh compiles and runs it.
module logic_bench;
  localparam longint T_CLK_PS = 10000;      // 100 MHz: posedges at 5 ns + k 10 ns
  localparam real LSB_X1 = 0.78125e-3;      // pixel step of one code, nominal slope
  localparam real LSB_X8 = 6.25e-3;         // and with X8: a code is eight nominal LSB
  localparam int L_RST = 64, L_SIG_X1 = 1248, L_SIG_X8 = 200;
  localparam int CONV_COUNTS = 158;         // START edge to the signal window, in counts
  // limits in clocks: a conversion is 1406 counts at most; the run takes about 120 000
  localparam int CONV_LIMIT = 1600;
  localparam longint RUN_LIMIT = 400000;

  // conv_ctrl's phase codes, as the bench reads dut.logic_.ctrl.phase
  localparam int IDLE = 0, WAKE = 1, PRERAMP = 2, HOLD_A = 3, HOLD_B = 4, RAMPRST = 5,
                 RCONV = 6, TX_ON = 7, TX_OFF = 8, SCONV = 9, SIGRST = 10, WAKE0 = 11;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, sleep_en = 1'b1, x8 = 1'b0, pix_rst = 1'b0;
  real v_reset = 1.5, v_signal = 1.5;
  wire [11:0] dout;
  wire done, ovr;

  column_model dut (
      .CLK(clk), .RST_N(rst_n), .START(start), .SLEEP_EN(sleep_en), .X8(x8), .PIX_RST(pix_rst),
      .V_RESET(v_reset), .V_SIGNAL(v_signal), .DOUT(dout), .DONE(done), .OVR(ovr));

  // RST_N is low from time zero: the clock gates open under reset, so the free clock resets
  // every flop before the first check
  always #5 clk = ~clk;

  // ---------------------------------------------------------------------------------------------
  // checks and limits

  int checks = 0, failures = 0;
  int ph = -1, ph_len = 0;                  // the phase monitor's phase and its length so far
  bit ph_ok = 1'b1;                         // and whether its outputs held
  string ph_msg = "";
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  longint n_clk = 0;                        // posedges so far; read only after the edge
  always @(posedge clk) begin
    n_clk++;
    if (n_clk > RUN_LIMIT) begin
      check(1'b0, $sformatf("run limit of %0d clocks reached: the bench hung", RUN_LIMIT));
      finish_run();
    end
  end

  function automatic longint now_ps();
    now_ps = $realtime * 1000.0;            // a real assigned to an integer rounds
  endfunction

  // ---------------------------------------------------------------------------------------------
  // the specification's phases

  function automatic int phase_len(input int p, input bit m_x8);
    case (p)
      WAKE0:   phase_len = 16;
      WAKE:    phase_len = 16;
      PRERAMP: phase_len = 16;
      HOLD_A:  phase_len = 6;
      HOLD_B:  phase_len = 2;
      RAMPRST: phase_len = 8;
      RCONV:   phase_len = L_RST;
      TX_ON:   phase_len = 10;
      TX_OFF:  phase_len = 12;
      SIGRST:  phase_len = 8;
      SCONV:   phase_len = m_x8 ? L_SIG_X8 : L_SIG_X1;
      default: phase_len = -1;
    endcase
  endfunction

  function automatic int phase_after(input int p);
    case (p)
      IDLE:    phase_after = WAKE0;
      WAKE0:   phase_after = WAKE;
      WAKE:    phase_after = PRERAMP;
      PRERAMP: phase_after = HOLD_A;
      HOLD_A:  phase_after = HOLD_B;
      HOLD_B:  phase_after = RAMPRST;
      RAMPRST: phase_after = RCONV;
      RCONV:   phase_after = TX_ON;
      TX_ON:   phase_after = TX_OFF;
      TX_OFF:  phase_after = SIGRST;
      SIGRST:  phase_after = SCONV;
      default: phase_after = IDLE;
    endcase
  endfunction

  function automatic string phase_name(input int p);
    case (p)
      IDLE: phase_name = "IDLE";       WAKE: phase_name = "WAKE";     PRERAMP: phase_name = "PRERAMP";
      WAKE0: phase_name = "WAKE0";
      HOLD_A: phase_name = "HOLD_A";   HOLD_B: phase_name = "HOLD_B"; RAMPRST: phase_name = "RAMPRST";
      RCONV: phase_name = "RCONV";     TX_ON: phase_name = "TX_ON";   TX_OFF: phase_name = "TX_OFF";
      SIGRST: phase_name = "SIGRST";   SCONV: phase_name = "SCONV";
      default: phase_name = $sformatf("phase %0d", p);
    endcase
  endfunction

  // {AZ1, AZ2, RAMP_EN, RAMP_RST, TX, EN} in each phase: auto-zero from wake into the hold (both
  // switches open together, 6 counts into it), the source steered off in the holds, TX_ON and TX_OFF, the ramp in reset
  // from TX_ON to the signal window and for 8 counts before the reset window, counting in the two
  // windows
  function automatic logic [5:0] phase_outputs(input int p, input logic asleep);
    case (p)
      IDLE:    phase_outputs = asleep ? 6'b000100 : 6'b111100;
      WAKE0:   phase_outputs = 6'b001100;
      WAKE:    phase_outputs = 6'b111100;
      PRERAMP: phase_outputs = 6'b111000;
      HOLD_A:  phase_outputs = 6'b110000;
      HOLD_B:  phase_outputs = 6'b000000;
      RAMPRST: phase_outputs = 6'b001100;
      RCONV:   phase_outputs = 6'b001001;
      TX_ON:   phase_outputs = 6'b000110;
      TX_OFF:  phase_outputs = 6'b000100;
      SIGRST:  phase_outputs = 6'b001100;
      SCONV:   phase_outputs = 6'b001001;
      default: phase_outputs = 6'bxxxxxx;
    endcase
  endfunction

  // ---------------------------------------------------------------------------------------------
  // phase monitor: at every negedge the phase and the outputs; each phase's length, successor and
  // outputs are judged when it ends. A reset ends tracking until the next phase begins.

  bit x8_taken;                             // X8 as the last START took it
  bit rst_seen;                             // RST_N fell since the last negedge
  bit sleep_en_edge, rst_n_edge;            // SLEEP_EN and RST_N as the last posedge took them

  always @(negedge rst_n) rst_seen = 1'b1;
  always @(posedge clk) begin
    sleep_en_edge = sleep_en;               // the bench moves inputs on negedges only
    rst_n_edge = rst_n;
  end

  wire [23:0] outs = {dut.AZ1, dut.AZ1_B, dut.AZ2, dut.AZ2_B, dut.RAMP_EN, dut.RAMP_RST,
                      dut.X8_OUT, dut.SLEEP, dut.SLEEP_B, dut.TX, done, ovr, dout};

  always @(negedge clk) begin : phase_monitor
    int p;
    logic [5:0] got, want;
    bit ok;
    p = dut.logic_.ctrl.phase;
    if (rst_n !== 1'b1 || rst_seen) begin
      ph = -1;
      ph_len = 0;
      rst_seen = 1'b0;
    end else begin
      if (p == ph) ph_len++;
      else begin
        if (ph >= 0) phase_done(ph, ph_len, p);
        ph = p;
        ph_len = 1;
        ph_ok = 1'b1;
        ph_msg = "";
      end
      got  = {dut.AZ1, dut.AZ2, dut.RAMP_EN, dut.RAMP_RST, dut.TX, dut.logic_.EN};
      want = phase_outputs(p, dut.SLEEP);
      ok = !$isunknown(outs) && got === want && dut.AZ1_B === ~dut.AZ1
           && dut.AZ2_B === ~dut.AZ2 && dut.SLEEP_B === ~dut.SLEEP
           && dut.logic_.CLR === (p == RAMPRST);
      if (p == RCONV) ok &= dut.logic_.DIR === 1'b0;
      if (p == SCONV) ok &= dut.logic_.DIR === 1'b1;
      // idle, SLEEP follows SLEEP_EN from the next edge; in a conversion, awake with X8 held
      if (p == IDLE) ok &= !rst_n_edge || dut.SLEEP === sleep_en_edge;
      else ok &= dut.SLEEP === 1'b0 && dut.X8_OUT === x8_taken;
      if (!ok && ph_ok) begin
        ph_ok = 1'b0;
        ph_msg = $sformatf({"%s outputs at count %0d: AZ1 AZ2 RAMP_EN RAMP_RST TX EN %b, want %b;",
                            " SLEEP %b (SLEEP_EN %b), X8_OUT %b (X8 taken %b), CLR %b, DIR %b,",
                            " all outputs %b"},
                           phase_name(p), ph_len, got, want, dut.SLEEP, sleep_en_edge,
                           dut.X8_OUT, x8_taken, dut.logic_.CLR, dut.logic_.DIR, outs);
      end
    end
  end

  task automatic phase_done(input int p, input int len, input int next);
    if (p != IDLE)
      check(len == phase_len(p, x8_taken),
            $sformatf("%s lasted %0d counts, want %0d", phase_name(p), len, phase_len(p, x8_taken)));
    check(next == phase_after(p),
          $sformatf("%s went to %s, want %s", phase_name(p), phase_name(next),
                    phase_name(phase_after(p))));
    check(ph_ok, ph_msg);
  endtask

  // ---------------------------------------------------------------------------------------------
  // CMP as the column's logic sees it: every transition of the net, with the value when the log
  // was cleared at the conversion's START

  longint cmp_t[$];
  bit cmp_v[$];
  bit cmp_v0;

  always @(dut.CMP) begin
    cmp_t.push_back(now_ps());
    cmp_v.push_back(dut.CMP === 1'b1);
    if (rst_n === 1'b1) check(!$isunknown(dut.CMP), "CMP unknown");
  end

  task automatic clear_cmp_log;
    cmp_t.delete();
    cmp_v.delete();
    cmp_v0 = dut.CMP === 1'b1;
  endtask

  // CMP as a flop clocked at t takes it: an edge that lands on the clock edge itself (the
  // model's delayed assignment, after the clock's event) is taken one edge later
  function automatic bit cmp_at(input longint t);
    cmp_at = cmp_v0;
    for (int i = 0; i < cmp_t.size(); i++) begin
      if (cmp_t[i] >= t) break;
      cmp_at = cmp_v[i];
    end
  endfunction

  // The stop rule as specified: the window's first two reads are skipped; two low reads arm it
  // and the next high read stops it. Read j (1..len) is taken at the window's j-th edge and sees
  // CMP as the synchroniser's first flop took it two edges before. Every edge before the stop
  // counts: count = j - 1 at a stop on read j, len with no stop. A stop read on the window's last
  // edge stops the count on the edge that ends the window, which sets OVR for want of a decision
  // before it (decided = 0); no case below decides that late.
  task automatic stop_rule(input longint t_open, input int len, output int count, output int stop_read,
                           output bit decided);
    int lows;
    bit r;
    lows = 0;
    count = len;
    stop_read = 0;
    for (int j = 1; j <= len; j++) begin
      r = cmp_at(t_open + (j - 2) * T_CLK_PS);
      if (j > 2) begin
        if (lows >= 2 && r) begin
          count = j - 1;
          stop_read = j;
          break;
        end
        if (!r) lows++;
      end
    end
    decided = stop_read != 0 && stop_read < len;
  endtask

  // ---------------------------------------------------------------------------------------------
  // the model's own decision: the ramp's time from its start in the window to the trip level,
  // the integral of dV / slope(V) (Simpson, 200 steps), plus the comparator's delay

  function automatic real ramp_time(input real v0, input real v1, input bit m_x8);
    real s0, k1, k2, h, v, sum;
    s0 = m_x8 ? dut.ramp.ramp_s0_x8 : dut.ramp.ramp_s0_x1;
    k1 = m_x8 ? dut.ramp.ramp_k1_x8 : dut.ramp.ramp_k1_x1;
    k2 = m_x8 ? dut.ramp.ramp_k2_x8 : dut.ramp.ramp_k2_x1;
    h = (v1 - v0) / 200.0;
    sum = 0.0;
    for (int i = 0; i <= 200; i++) begin
      v = v0 + i * h;
      sum += ((i == 0 || i == 200) ? 1.0 : (i % 2 ? 4.0 : 2.0)) / (s0 * (1.0 + k1 * v + k2 * v * v));
    end
    ramp_time = sum * h / 3.0;
  endfunction

  // levels held at the auto-zero, sampled by the bench as AZ1 falls in a conversion
  real az_ramp, az_pix;
  always @(negedge dut.AZ1) begin
    #0.001;
    if (rst_n === 1'b1 && dut.SLEEP === 1'b0) begin
      az_ramp = dut.RAMP;
      az_pix = dut.PIX;
    end
  end

  // ---------------------------------------------------------------------------------------------
  // window monitor: each window's open and close edges, DOUT at both, and the count the stop rule
  // gives from the CMP log

  // a ternary between two string literals pads the shorter one, so names come from functions
  function automatic string win_name(input int w);
    if (w == 0) win_name = "reset";
    else win_name = "signal";
  endfunction
  function automatic string updown(input bit up);
    if (up) updown = "up";
    else updown = "down";
  endfunction

  int n_win;                                // windows opened in this conversion
  longint w_t_open[2], w_n_open[2];
  bit w_dir[2], w_forced[2], w_closed[2], w_decided[2];
  int w_len[2], w_count[2], w_stop[2], w_dout_open[2], w_dout_close[2];
  real w_v0[2], w_pix[2];
  int force_win = -1;                       // window whose CMP the bench forces, -1 none

  always @(posedge dut.logic_.EN) if (rst_n === 1'b1) begin : window_open
    int w;
    w = n_win;
    n_win++;
    if (w < 2) begin
      w_t_open[w] = now_ps();
      w_n_open[w] = n_clk;
      w_dir[w] = dut.logic_.DIR;
      w_dout_open[w] = $signed(dout);
      w_forced[w] = force_win == w;
      w_closed[w] = 1'b0;
      #0.001;                               // the ramp's state at the edge, after its update
      w_v0[w] = dut.RAMP;
      w_pix[w] = dut.PIX;
    end
  end

  always @(negedge dut.logic_.EN) if (n_win > 0 && n_win <= 2 && !w_closed[n_win - 1]) begin : window_close
    int w, len_spec;
    longint n_close;
    bit m_x8;
    w = n_win - 1;
    n_close = n_clk;
    #1;                                     // DOUT after the edge's last count
    if (rst_n === 1'b1 && !rst_seen && n_close > w_n_open[w]) begin
      m_x8 = x8_taken;
      len_spec = w == 0 ? L_RST : (m_x8 ? L_SIG_X8 : L_SIG_X1);
      w_len[w] = n_close - w_n_open[w];
      w_dout_close[w] = $signed(dout);
      stop_rule(w_t_open[w], len_spec, w_count[w], w_stop[w], w_decided[w]);
      w_closed[w] = 1'b1;
      check(w_dir[w] === (w == 1), $sformatf("window %0d counts %s, want %s", w,
                                             updown(w_dir[w]), updown(w == 1)));
      check(w_len[w] == len_spec, $sformatf("%s window %0d counts, want %0d",
                                            win_name(w), w_len[w], len_spec));
      check(w_dout_close[w] == w_dout_open[w] + (w ? w_count[w] : -w_count[w]),
            $sformatf("%s window: DOUT %0d to %0d, want a count of %0d (stop read %0d)",
                      win_name(w), w_dout_open[w], w_dout_close[w], w_count[w], w_stop[w]));
      if (!w_forced[w] && w_decided[w]) model_decision(w, m_x8);
    end
  end

  // The model decides where its equations put the trip: RAMP_AZ + V_TH(PIX) - GAIN_PIX (PIX -
  // PIX_AZ), noise off; CMP follows TD after the crossing. The tolerance covers the 1 ps rounding
  // of the delay; the crossing's linear interpolation and the ramp's integration add far less.
  int n_model;                              // model decisions checked
  real model_dev = 0.0;                     // and their largest deviation (ps)

  task automatic model_decision(input int w, input bit m_x8);
    real v_trip, t_pred;
    longint t_rise;
    t_rise = -1;
    for (int i = 0; i < cmp_t.size(); i++)
      if (cmp_t[i] > w_t_open[w] && cmp_v[i] && t_rise < 0) t_rise = cmp_t[i];
    v_trip = az_ramp + dut.comparator.cmp_vth0 + dut.comparator.cmp_vth1 * (w_pix[w] - 1.5)
             - dut.comparator.cmp_gain_pix * (w_pix[w] - az_pix);
    t_pred = w_t_open[w] + 1000.0 * (ramp_time(w_v0[w], v_trip, m_x8) + dut.comparator.cmp_td);
    n_model++;
    if (t_rise - t_pred > model_dev) model_dev = t_rise - t_pred;
    if (t_pred - t_rise > model_dev) model_dev = t_pred - t_rise;
    check(t_rise >= 0 && t_rise - t_pred < 2.0 && t_pred - t_rise < 2.0,
          $sformatf("%s window: CMP rose %0d ps after the open, the model's equations give %.1f ps",
                    win_name(w), t_rise - w_t_open[w], t_pred - w_t_open[w]));
  endtask

  // ---------------------------------------------------------------------------------------------
  // CMP forced by the bench in one window: force_before from ahead of it, then one character a read
  // from the window's read 3 on (it holds over the window's edge k + 1 and is read at edge
  // k + 3): '0', '1', or 'p' (low at the edges, high for 3 ns between them). The last holds.

  bit cmp_force;
  bit force_before;
  string force_pattern;

  // Started ahead of the window; a forced reset window hands CMP back to the model as it closes.
  task automatic drive_cmp;
    cmp_force = force_before;
    force dut.CMP = cmp_force;
    @(posedge dut.logic_.EN);
    for (int k = 0; k < force_pattern.len(); k++) begin
      @(negedge clk);
      if (force_pattern[k] == "p") begin
        cmp_force = 1'b0;
        #1 cmp_force = 1'b1;
        #3 cmp_force = 1'b0;
      end else cmp_force = force_pattern[k] == "1";
    end
    if (force_win == 0) begin
      @(negedge dut.logic_.EN);
      @(negedge clk);
      release dut.CMP;
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // one conversion

  longint n_start, n_done;
  int code;
  bit got_done;
  real pix_drop = 0.0;                      // pixel reset level moved down after the auto-zero
  bit pix_dropped;                          // pix_drop as the conversion began
  int force_win_last;                       // the forced window, kept for conv_end's hand check

  // the pixel's reset and signal levels; then START for one clock with X8 at mode_x8, and X8
  // inverted for the rest of the conversion (it is taken at START only)
  task automatic conv_begin(input real v_rst, input real step, input bit mode_x8);
    @(negedge clk);
    v_reset = v_rst;
    v_signal = v_rst - step;
    pix_rst = 1'b1;
    @(negedge clk);
    pix_rst = 1'b0;
    repeat (2) @(negedge clk);
    clear_cmp_log();
    n_win = 0;
    got_done = 1'b0;
    x8 = mode_x8;
    start = 1'b1;
    @(negedge clk);
    n_start = n_clk;
    x8_taken = mode_x8;
    start = 1'b0;
    x8 = !mode_x8;
    check(!done && !ovr, "DONE and OVR cleared by START");
    if (force_win >= 0) begin
      if (force_win == 0) fork drive_cmp(); join_none
      else fork begin
        @(negedge dut.logic_.EN);
        @(negedge clk);
        drive_cmp();
      end join_none
    end
    if (pix_drop != 0.0) fork begin
      @(negedge dut.AZ1);
      @(negedge clk);
      v_reset = v_rst - pix_drop;
      pix_rst = 1'b1;
      @(negedge clk);
      pix_rst = 1'b0;
    end join_none
  endtask

  // DONE within the limit, then the code and OVR against the stop rule on both windows.
  // want_count (the forced window's count, worked out by hand) and want_ovr are checked unless
  // NONE.
  localparam int NONE = -9999;
  int sweep_n, sweep_min, sweep_max;
  real sweep_err;

  task automatic conv_end(input string name, input real step, input bit mode_x8,
                          input int want_count = NONE, input int want_ovr = NONE);
    int len_sig, exp_code;
    bit exp_ovr, ovr_now;
    real lsb, err;
    len_sig = mode_x8 ? L_SIG_X8 : L_SIG_X1;
    fork : wait_done
      begin
        @(posedge done);
        n_done = n_clk;
        got_done = 1'b1;
      end
      repeat (CONV_LIMIT) @(negedge clk);
    join_any
    disable wait_done;
    if (!got_done) begin
      check(1'b0, $sformatf("%s: no DONE within %0d clocks of START", name, CONV_LIMIT));
      recover();
      return;
    end
    #1;
    code = $signed(dout);
    ovr_now = ovr;
    if (force_win >= 0) begin
      @(negedge clk);
      release dut.CMP;
      force_win = -1;
    end
    pix_drop = 0.0;
    check(n_done - n_start == CONV_COUNTS + len_sig,
          $sformatf("%s: DONE %0d counts after START, want %0d", name, n_done - n_start,
                    CONV_COUNTS + len_sig));
    if (!(n_win == 2 && w_closed[0] && w_closed[1])) begin
      check(1'b0, $sformatf("%s: %0d windows closed of %0d opened, want 2", name,
                            w_closed[0] + w_closed[1], n_win));
      return;
    end
    exp_code = w_count[1] - w_count[0];
    exp_ovr = !w_decided[0] || !w_decided[1];
    check(code == exp_code && ovr_now == exp_ovr,
          $sformatf("%s: code %0d OVR %0d, want %0d OVR %0d (counts %0d and %0d from the CMP edges)",
                    name, code, ovr_now, exp_code, exp_ovr, w_count[0], w_count[1]));
    if (want_count != NONE)
      check(w_count[force_win_last] == want_count,
            $sformatf("%s: forced window counted %0d by the rule, want %0d", name,
                      w_count[force_win_last], want_count));
    if (want_ovr != NONE)
      check(ovr_now == want_ovr, $sformatf("%s: OVR %0d, want %0d", name, ovr_now, want_ovr));
    // the transfer: one code is step / 0.78125 mV (x8: / 6.25 mV), within one LSB of
    // quantisation and the ramp's bow (0.27 LSB at full scale at the design K1)
    lsb = mode_x8 ? LSB_X8 : LSB_X1;
    err = code - step / lsb;
    if (!exp_ovr && !w_forced[0] && !w_forced[1] && !pix_dropped) begin
      check(err < 1.5 && err > -1.5, $sformatf("%s: code %0d for a step of %.4f mV, %.2f LSB off",
                                               name, code, step * 1.0e3, err));
      sweep_n++;
      if (code < sweep_min) sweep_min = code;
      if (code > sweep_max) sweep_max = code;
      if (err > sweep_err) sweep_err = err;
      if (-err > sweep_err) sweep_err = -err;
    end
    // the flags and the code hold in idle; SLEEP follows SLEEP_EN
    repeat (3) @(negedge clk);
    check(done && ovr == ovr_now && $signed(dout) == code && dut.logic_.ctrl.phase == IDLE
          && dut.SLEEP === sleep_en,
          $sformatf("%s: after DONE: DONE %b OVR %b DOUT %0d phase %s SLEEP %b", name, done, ovr,
                    $signed(dout), phase_name(dut.logic_.ctrl.phase), dut.SLEEP));
  endtask

  task automatic convert(input string name, input real v_rst, input real step, input bit mode_x8,
                         input int want_count = NONE, input int want_ovr = NONE);
    force_win_last = force_win;
    pix_dropped = pix_drop != 0.0;
    conv_begin(v_rst, step, mode_x8);
    conv_end(name, step, mode_x8, want_count, want_ovr);
  endtask

  task automatic convert_forced(input string name, input int win, input bit pre,
                                input string pattern, input bit mode_x8, input int want_count,
                                input int want_ovr);
    force_win = win;
    force_before = pre;
    force_pattern = pattern;
    convert(name, 1.5, 0.1, mode_x8, want_count, want_ovr);
  endtask

  // after a conversion that never ended: release what the bench drove and reset the column
  task automatic recover;
    release dut.CMP;
    force_win = -1;
    pix_drop = 0.0;
    start = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic sweep_open;
    sweep_n = 0;
    sweep_min = 99999;
    sweep_max = -99999;
    sweep_err = 0.0;
  endtask

  task automatic sweep_close(input string name);
    $display("%s: %0d conversions, codes %0d to %0d, largest step error %.2f LSB", name, sweep_n,
             sweep_min, sweep_max, sweep_err);
  endtask

  // ---------------------------------------------------------------------------------------------
  // states checked directly

  task automatic check_reset_state(input string when);
    check(dut.SLEEP === 1'b1 && dut.SLEEP_B === 1'b0 && dut.AZ1 === 1'b0 && dut.AZ1_B === 1'b1
          && dut.AZ2 === 1'b0 && dut.AZ2_B === 1'b1 && dut.RAMP_EN === 1'b0
          && dut.RAMP_RST === 1'b1 && dut.TX === 1'b0 && dut.X8_OUT === 1'b0 && done === 1'b0
          && ovr === 1'b0 && dout === 12'd0 && dut.logic_.EN === 1'b0
          && dut.logic_.ctrl.phase == IDLE,
          $sformatf("%s: outputs %b, phase %s, want the reset state", when, outs,
                    phase_name(dut.logic_.ctrl.phase)));
  endtask

  // asleep: sleep devices off, both auto-zero switches open, the source off, the ramp in reset;
  // the model's ramp at VSSA and CMP low
  task automatic check_asleep(input string when);
    check(dut.SLEEP === 1'b1 && dut.SLEEP_B === 1'b0 && dut.AZ1 === 1'b0 && dut.AZ1_B === 1'b1
          && dut.AZ2 === 1'b0 && dut.AZ2_B === 1'b1 && dut.RAMP_EN === 1'b0
          && dut.RAMP_RST === 1'b1 && dut.TX === 1'b0 && dut.RAMP == 0.0 && dut.CMP === 1'b0,
          $sformatf("%s: outputs %b, RAMP %g V, CMP %b, want asleep", when, outs, dut.RAMP, dut.CMP));
  endtask

  // awake and idle: auto-zero closed, the source running into the closed reset switch
  task automatic check_awake_idle(input string when);
    check(dut.SLEEP === 1'b0 && dut.SLEEP_B === 1'b1 && dut.AZ1 === 1'b1 && dut.AZ1_B === 1'b0
          && dut.AZ2 === 1'b1 && dut.AZ2_B === 1'b0 && dut.RAMP_EN === 1'b1
          && dut.RAMP_RST === 1'b1 && dut.TX === 1'b0 && dut.CMP === 1'b0,
          $sformatf("%s: outputs %b, CMP %b, want awake and idle", when, outs, dut.CMP));
  endtask

  // the last lines: the model's deviation, the number of checks and of failures
  task automatic finish_run;
    if (ph >= 0) check(ph_ok, ph_msg);       // outputs of the phase still open
    $display("model decisions: %0d against the model's equations, largest deviation %.2f ps",
             n_model, model_dev);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // ---------------------------------------------------------------------------------------------
  // the run

  integer seed = 20261225;                  // fixed: the same steps every run
  real steps_x1[$], steps_x8[$];

  // pixel reset levels across the datasheet's 1.2 to 1.8 V
  function automatic real level(input int i);
    level = 1.2 + 0.15 * (i % 5);
  endfunction

  function automatic real uniform(input real lo, input real hi);
    uniform = lo + (hi - lo) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  initial begin
    $timeformat(-9, 3, " ns", 0);
    sleep_en = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_state("under reset, clock running");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_asleep("idle after reset, SLEEP_EN high");

    // --- nominal slope over the whole range, asleep between conversions -----------------------
    // steps in LSB: zero, fractions, powers of two and their neighbours, up to 1023 (0.8 V)
    steps_x1 = '{0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.5, 8.0, 15.5, 16.0, 31.0, 32.2, 63.7,
                 64.0, 100.0, 127.5, 128.0, 255.0, 256.3, 383.0, 511.0, 512.0, 640.6, 767.0,
                 800.0, 900.2, 960.0, 1000.0, 1010.5, 1020.0, 1022.6, 1023.0};
    for (int i = 0; i < 14; i++) steps_x1.push_back(uniform(0.0, 1023.0));
    sweep_open();
    foreach (steps_x1[i])
      convert($sformatf("x1 step %.2f LSB", steps_x1[i]), level(i), steps_x1[i] * LSB_X1, 1'b0);
    // negative steps: the signal level above the reset level
    convert("x1 step -1 LSB", 1.5, -1.0 * LSB_X1, 1'b0);
    convert("x1 step -5 mV", 1.4, -5.0e-3, 1'b0);
    convert("x1 step -15 mV", 1.3, -15.0e-3, 1'b0);
    sweep_close("nominal slope");

    // --- X8 over the whole range, awake between conversions ------------------------------------
    sleep_en = 1'b0;
    steps_x8 = '{0.0, 0.3, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0, 16.5, 32.0, 50.0, 64.0, 80.2, 96.0,
                 110.0, 120.0, 125.0, 127.0, 127.8};
    for (int i = 0; i < 8; i++) steps_x8.push_back(uniform(0.0, 127.9));
    sweep_open();
    foreach (steps_x8[i])
      convert($sformatf("x8 step %.2f codes", steps_x8[i]), level(i + 2), steps_x8[i] * LSB_X8, 1'b1);
    convert("x8 step -1 code", 1.5, -1.0 * LSB_X8, 1'b1);
    convert("x8 step -20 mV", 1.6, -20.0e-3, 1'b1);
    sweep_close("X8");

    // --- OVR: no decision in a window ----------------------------------------------------------
    // beyond full scale: the signal ramp ends below the trip level
    convert("x1 step 1.0 V, beyond full scale", 1.8, 1.0, 1'b0, NONE, 1);
    convert("x8 step 1.3 V, beyond full scale", 1.8, 1.3, 1'b1, NONE, 1);
    // no reset decision: the pixel's reset level falls after the auto-zero, so the reset ramp
    // (64 counts, 50 mV nominal, 400 mV x8) ends below the trip level
    pix_drop = 0.2;
    convert("x1 reset level 0.2 V down after the auto-zero", 1.6, 0.3, 1'b0, NONE, 1);
    check(w_count[0] == L_RST, $sformatf("no reset decision: reset window counted %0d, want %0d",
                                         w_count[0], L_RST));
    pix_drop = 0.5;
    convert("x8 reset level 0.5 V down after the auto-zero", 1.8, 0.3, 1'b1, NONE, 1);
    check(w_count[0] == L_RST, $sformatf("no reset decision, x8: reset window counted %0d, want %0d",
                                         w_count[0], L_RST));
    convert("x1 after OVR", 1.5, 300.0 * LSB_X1, 1'b0, NONE, 0);

    // --- stop rule, CMP forced (reads from 3 on; expected counts worked out by hand) ----------
    // stale high at the open is skipped: reads 3-42 low, 43 high
    convert_forced("stale high, then 40 lows", 1, 1'b1, {{40{"0"}}, "1"}, 1'b0, 42, 0);
    // one low read does not arm: low at 7, high 8-27, low at 28 arms, high at 29 stops
    convert_forced("one low between highs", 1, 1'b1, {"1111", "0", {20{"1"}}, "0", "1"}, 1'b0, 28, 0);
    // low reads need not be adjacent: low at 3 and 7, high at 8
    convert_forced("two lows apart", 1, 1'b1, {"0111", "0", "1"}, 1'b0, 7, 0);
    // a single low read never arms it: the window runs out
    convert_forced("a single low read", 1, 1'b1, {"0", "1"}, 1'b0, L_SIG_X1, 1);
    // high throughout: no decision
    convert_forced("high throughout", 1, 1'b1, "1", 1'b0, L_SIG_X1, 1);
    // the earliest decision: low at 3 and 4, high at 5
    convert_forced("earliest decision", 1, 1'b0, "001", 1'b0, 4, 0);
    // lows from before the window are skipped: reads 1-3 low, 4-6 high, 7 low arms, 8 high
    convert_forced("lows before the open", 1, 1'b0, {"0", "111", "0", "1"}, 1'b0, 7, 0);
    // a pulse between two edges is never read: low to read 23, high at 24
    convert_forced("pulse between edges", 1, 1'b0, {{10{"0"}}, "p", {10{"0"}}, "1"}, 1'b0, 23, 0);
    // the count holds after the stop, whatever CMP does
    convert_forced("CMP moves after the stop", 1, 1'b0, {{20{"0"}}, "1", {30{"0"}}, "11111", "0"},
                   1'b0, 22, 0);
    // the same rule in the reset window, counting down
    convert_forced("reset window, stale high", 0, 1'b1, {{25{"0"}}, "1"}, 1'b0, 27, 0);
    convert_forced("reset window, one low between highs", 0, 1'b1, {"111", "0", "11111", "0", "1"},
                   1'b0, 12, 0);
    convert_forced("reset window, high throughout", 0, 1'b0, "1", 1'b0, L_RST, 1);
    // and with X8
    convert_forced("x8, one low between highs", 1, 1'b1, {"1111", "0", {20{"1"}}, "0", "1"}, 1'b1,
                   28, 0);
    convert_forced("x8, a single low read", 1, 1'b1, {"0", "1"}, 1'b1, L_SIG_X8, 1);

    // --- sleep and wake ------------------------------------------------------------------------
    sleep_en = 1'b1;
    @(negedge clk);
    @(negedge clk);
    check_asleep("idle, one clock after SLEEP_EN rose");
    repeat (2000) @(negedge clk);           // a long sleep
    check_asleep("idle, after 2000 counts asleep");
    convert("first conversion after a long sleep", 1.7, 500.0 * LSB_X1, 1'b0);
    check_asleep("after DONE with SLEEP_EN high");
    convert("x8, first conversion after sleep", 1.3, 60.0 * LSB_X8, 1'b1);
    sleep_en = 1'b0;
    @(negedge clk);
    @(negedge clk);
    check_awake_idle("idle, one clock after SLEEP_EN fell");
    convert("first conversion after waking by SLEEP_EN", 1.5, 77.0 * LSB_X1, 1'b0);
    check_awake_idle("after DONE with SLEEP_EN low");
    // SLEEP_EN moved during a conversion takes effect at DONE only
    fork
      convert("SLEEP_EN rises in the signal window", 1.4, 700.0 * LSB_X1, 1'b0);
      begin repeat (500) @(negedge clk); sleep_en = 1'b1; end
    join
    check_asleep("DONE after SLEEP_EN rose mid-conversion");
    fork
      convert("SLEEP_EN falls in the reset window", 1.6, 40.0 * LSB_X8, 1'b1);
      begin repeat (60) @(negedge clk); sleep_en = 1'b0; end
    join
    check_awake_idle("DONE after SLEEP_EN fell mid-conversion");

    // --- START during a conversion: WAKE, HOLD_B, RCONV, TX_ON, SCONV and the DONE edge --------
    // conv_begin raises START on the fork's fourth negedge, so negedge e + 4 comes before the
    // conversion's edge e (START's edge is 0); the last pulse covers the DONE edge, 138 + L
    for (int m = 0; m < 2; m++) begin
      int len_sig, n_neg;
      int at[6];
      len_sig = m ? L_SIG_X8 : L_SIG_X1;
      sleep_en = m[0];
      at[0] = 5;                            // WAKE
      at[1] = 33;                           // HOLD_B
      at[2] = 60;                           // RCONV
      at[3] = 112;                          // TX_ON
      at[4] = 150;                          // SCONV
      at[5] = CONV_COUNTS + len_sig;        // the edge that ends SCONV
      fork
        convert(m ? "x8, START pulses during it" : "x1, START pulses during it", 1.5,
                m ? 90.0 * LSB_X8 : 900.0 * LSB_X1, m[0]);
        begin
          n_neg = 0;
          for (int i = 0; i < 6; i++) begin
            repeat (at[i] + 4 - n_neg) @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            n_neg = at[i] + 5;
          end
        end
      join
      repeat (10) @(negedge clk);
      check(dut.logic_.ctrl.phase == IDLE && done,
            "a START on the DONE edge is not taken: idle, DONE held");
    end
    // START held high from the conversion's edge 2 to the edge before DONE
    sleep_en = 1'b0;
    fork
      convert("START held through the conversion", 1.5, 333.0 * LSB_X1, 1'b0);
      begin
        repeat (6) @(negedge clk);
        start = 1'b1;
        repeat (CONV_COUNTS + L_SIG_X1 + 4 - 6) @(negedge clk);
        start = 1'b0;
      end
    join

    // --- reset in the middle of a conversion ---------------------------------------------------
    // in the signal window before its decision, held three clocks
    sleep_en = 1'b0;
    conv_begin(1.5, 600.0 * LSB_X1, 1'b0);
    repeat (700) @(negedge clk);
    #2 rst_n = 1'b0;
    #1 check_reset_state("at once when RST_N falls in the signal window");
    repeat (3) @(negedge clk);
    check_reset_state("reset held three clocks");
    check(dut.RAMP == 0.0 && dut.CMP === 1'b0, "under reset: model's ramp at VSSA and CMP low");
    rst_n = 1'b1;
    @(negedge clk);
    @(negedge clk);
    check_awake_idle("one clock after reset, SLEEP_EN low");
    convert("after reset in the signal window", 1.5, 600.0 * LSB_X1, 1'b0);

    // a 3 ns pulse between two edges in the reset window, x8, before its decision
    conv_begin(1.3, 100.0 * LSB_X8, 1'b1);
    repeat (50) @(negedge clk);
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    #0.5 check_reset_state("after a 3 ns reset pulse in the reset window");
    @(negedge clk);
    @(negedge clk);
    check_awake_idle("one clock after the reset pulse");
    convert("x8 after a reset pulse in the reset window", 1.3, 100.0 * LSB_X8, 1'b1);

    // in WAKE, asleep between conversions
    sleep_en = 1'b1;
    conv_begin(1.5, 10.0 * LSB_X1, 1'b0);
    repeat (5) @(negedge clk);
    rst_n = 1'b0;
    #1 check_reset_state("RST_N falls in WAKE");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_asleep("after reset in WAKE, SLEEP_EN high");
    convert("after reset in WAKE", 1.5, 10.0 * LSB_X1, 1'b0);

    // reset clears the flags of an overflowed conversion
    convert("x1 beyond full scale before a reset", 1.8, 1.0, 1'b0, NONE, 1);
    rst_n = 1'b0;
    #1 check_reset_state("reset after an overflowed conversion: DONE and OVR cleared");
    repeat (2) @(negedge clk);

    // released on a clock edge: the timer starts the next conversion from zero all the same
    @(posedge clk) rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_asleep("after a reset released on a clock edge");
    convert("after a reset released on a clock edge", 1.5, 250.0 * LSB_X1, 1'b0);

    finish_run();
  end
endmodule
