`timescale 1ns / 1fs

// Self-checking bench of the array's logic (array_logic, N columns) around the real-number
// model: one ramp_gen_model for all columns, and a comparator_model and a pixel_model a column,
// each column with pixel levels of its own.
//
// Every code read from the bus is checked against that column's code as the stop rule gives it
// on the clock grid from the CMP that the column's logic saw, and against the pixel step. Around
// that: rows at x8 with START raised at every DONE (BUSY paces them, each row read once and
// whole), sleep and wake during a readout (the column clock stopped asleep, opened before each
// first window), reset in the middle of a readout, and columns that never decide (OVR on the
// bus). The clock's edges sit half a picosecond off the models' picosecond grid, so no CMP move
// lands on an edge. Each failed check prints a FAIL line; the run ends with "checks = M" and
// "failures = N". tb/array_logic_bench.sh compiles and runs it.
module array_logic_bench #(
    parameter int N = 512
);
  localparam int L_RST = 64, L_SIG_X1 = 1248, L_SIG_X8 = 200;
  localparam int CONV_COUNTS = 158;         // START edge to the signal window, in counts
  localparam int CONV_X8 = CONV_COUNTS + L_SIG_X8;
  localparam int FIRST_WINDOW = 64;         // START edge to the reset window
  localparam real LSB_X1 = 0.78125e-3;      // pixel step of one code, nominal slope
  localparam real LSB_X8 = 6.25e-3;         // and with X8
  localparam int RING = 8;                  // rows converted and not yet read, at most
  localparam int IDLE = 0;                  // conv_ctrl's idle phase
  // limits in clocks: the run takes about 7000 (512 columns)
  localparam longint RUN_LIMIT = 20000;
  localparam int WAIT_LIMIT = 4000;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, sleep_en = 1'b1, x8 = 1'b0, pix_rst = 1'b0;
  logic [N-1:0] force_en = '0, force_val = '0;
  wire [N-1:0] cmp;
  wire az1, az1_b, az2, az2_b, ramp_en, ramp_rst, x8_out, sleep, sleep_b, tx, done;
  wire [11:0] bus;
  wire bus_ovr, bus_valid, busy;

  array_logic #(.N(N)) dut (
      .CLK(clk), .RST_N(rst_n), .START(start), .SLEEP_EN(sleep_en), .X8(x8), .CMP(cmp),
      .AZ1(az1), .AZ1_B(az1_b), .AZ2(az2), .AZ2_B(az2_b), .RAMP_EN(ramp_en), .RAMP_RST(ramp_rst),
      .X8_OUT(x8_out), .SLEEP(sleep), .SLEEP_B(sleep_b), .TX(tx), .DONE(done), .BUS(bus),
      .BUS_OVR(bus_ovr), .BUS_VALID(bus_valid), .BUSY(busy));

  // ---------------------------------------------------------------------------------------------
  // the model: one ramp, a pixel and a comparator a column; the bench may hold a column's CMP

  real ramp;
  ramp_gen_model ramp_gen (
      .RAMP_EN(ramp_en), .RAMP_RST(ramp_rst), .X8(x8_out), .SLEEP(sleep), .AZ(az1), .RAMP(ramp));

  real v_reset[N], v_signal[N];
  for (genvar i = 0; i < N; i++) begin : col
    real pix;
    wire cmp_model;
    pixel_model pixel (
        .V_RESET(v_reset[i]), .V_SIGNAL(v_signal[i]), .PIX_RST(pix_rst), .TX(tx), .PIX(pix));
    comparator_model comparator (
        .PIX(pix), .RAMP(ramp), .AZ1(az1), .SLEEP(sleep), .CMP(cmp_model));
    assign cmp[i] = force_en[i] ? force_val[i] : cmp_model;
  end

  // 100 MHz, posedges at 5 ns + k 10 ns + 0.5 ps
  initial begin
    #0.0005;
    forever #5 clk = ~clk;
  end

  // ---------------------------------------------------------------------------------------------
  // checks

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // conversions, rows and the bus, followed on every clock edge (values from before the edge)

  longint n_clk = 0;                        // clock edges so far
  longint n_col = 0;                        // column clock edges so far
  always @(posedge dut.col_clk) n_col++;

  // levels of the next conversion, and of the one running
  real step_now[N], step_conv[N];
  bit mode_conv;
  logic [N-1:0] forced_conv;
  longint n_start, n_col_start;
  int n_starts = 0;
  longint start_at[$];                      // edges that took START
  event conv_taken;

  // the stop rule's reads in the open window: read j of a window opened on edge e0 is the CMP
  // that the synchroniser's first flop took on edge e0 + j - 2; the first two are skipped, two
  // low reads arm it and the next high read stops it. A count is j - 1 for a stop on read j,
  // the window's length with none.
  bit win_open = 1'b0;
  int n_win = 0, win_len;
  longint win_e0;
  int lows[N], stop_read[N];
  int count_w[2][N];
  bit decided_w[2][N];
  int min_col_edges = 1 << 30;              // column clock edges from START to the first window

  // rows converted, loaded and read; ring of expected rows
  int rows_done = 0, loads = 0, rows_read = 0, word_idx = 0, words = 0;
  int rows_whole = 0, rows_dropped = 0;     // rows read to the end; rows a reset dropped
  int exp_code[RING][N];
  bit exp_ovr[RING][N];
  int row_ovr_read;
  int ovr_words[RING];                      // OVR words of each row read
  int n_ovr_read = 0;

  always @(posedge clk) begin : edge_
    logic [N-1:0] c;
    int j, r;
    n_clk++;
    if (n_clk > RUN_LIMIT) begin
      check(1'b0, $sformatf("run limit of %0d clocks reached: the bench hung", RUN_LIMIT));
      finish_run();
    end
    if (rst_n === 1'b1) begin
      // a conversion taken on this edge
      if (start === 1'b1 && busy === 1'b0 && dut.ctrl.phase == IDLE) begin
        check(loads == rows_done, $sformatf("START taken with %0d rows not loaded",
                                            rows_done - loads));
        n_start = n_clk;
        n_col_start = n_col;
        n_win = 0;
        for (int i = 0; i < N; i++) step_conv[i] = step_now[i];
        mode_conv = x8;
        forced_conv = force_en;
        n_starts++;
        start_at.push_back(n_clk);
        ->conv_taken;
      end
      // stop rule
      if (win_open) begin
        j = n_clk - win_e0 + 2;
        if (j >= 3 && j <= win_len) begin
          c = cmp;
          for (int i = 0; i < N; i++)
            if (stop_read[i] == 0) begin
              if (lows[i] >= 2 && c[i]) stop_read[i] = j;
              else if (!c[i]) lows[i]++;
            end
        end
      end
      // a load on this edge
      if (dut.load === 1'b1) begin
        check(rows_done - loads == 1, $sformatf("latches loaded with %0d rows waiting",
                                                rows_done - loads));
        loads++;
      end
      // the bus word held since the last edge; a word's XOR is x when a bit is (Icarus 13 gives
      // $isunknown of a concatenation of nets as 1 whatever its value)
      check((^{bus_valid, bus_ovr, bus, busy, done}) !== 1'bx, $sformatf(
          "bus, BUSY or DONE unknown: BUS_VALID %b BUS_OVR %b BUS %b BUSY %b DONE %b", bus_valid,
          bus_ovr, bus, busy, done));
      if (bus_valid === 1'b1) read_word();
      else begin
        check(bus === 12'd0 && bus_ovr === 1'b0, $sformatf(
              "bus idle but BUS %0d BUS_OVR %b", bus, bus_ovr));
        check(word_idx == 0, $sformatf("BUS_VALID fell after %0d of %0d words of row %0d",
                                       word_idx, N, rows_read));
        if (word_idx != 0) begin
          rows_read++;
          word_idx = 0;
        end
      end
    end
  end

  task automatic read_word;
    int r;
    if (word_idx == 0) begin
      check(rows_read < rows_done, $sformatf(
            "a row on the bus with rows %0d converted and %0d read: read twice", rows_done,
            rows_read));
      row_ovr_read = 0;
    end
    r = rows_read % RING;
    check($signed(bus) == exp_code[r][word_idx] && bus_ovr === exp_ovr[r][word_idx],
          $sformatf("row %0d column %0d: BUS %0d BUS_OVR %b, want %0d OVR %0d", rows_read, word_idx,
                    $signed(bus), bus_ovr, exp_code[r][word_idx], exp_ovr[r][word_idx]));
    row_ovr_read += bus_ovr;
    n_ovr_read += bus_ovr;
    words++;
    word_idx++;
    if (word_idx == N) begin
      ovr_words[rows_read % RING] = row_ovr_read;
      rows_read++;
      rows_whole++;
      word_idx = 0;
    end
  endtask

  // window open: the reference starts; the first window of a conversion had the column clock
  // running since START
  always @(posedge dut.EN) if (rst_n === 1'b1) begin
    if (n_win == 0) begin
      check(n_col - n_col_start >= FIRST_WINDOW, $sformatf(
            "%0d column clock edges from START to the reset window, want %0d", n_col - n_col_start,
            FIRST_WINDOW));
      if (n_col - n_col_start < min_col_edges) min_col_edges = n_col - n_col_start;
    end
    win_open = 1'b1;
    win_e0 = n_clk;
    win_len = (n_win == 0) ? L_RST : (mode_conv ? L_SIG_X8 : L_SIG_X1);
    for (int i = 0; i < N; i++) begin
      lows[i] = 0;
      stop_read[i] = 0;
    end
  end

  // window close: the counts; after the signal window the row's codes and the transfer
  always @(negedge dut.EN) if (rst_n === 1'b1 && win_open) begin : window_close
    int w;
    w = n_win;
    win_open = 1'b0;
    check(n_clk - win_e0 == win_len, $sformatf("window %0d lasted %0d counts, want %0d", w,
                                               n_clk - win_e0, win_len));
    check(w < 2, "a third window in one conversion");
    if (w < 2)
      for (int i = 0; i < N; i++) begin
        count_w[w][i] = (stop_read[i] != 0) ? stop_read[i] - 1 : win_len;
        decided_w[w][i] = stop_read[i] != 0;
      end
    n_win++;
    if (w == 1) record_row();
  end

  // the row's expected codes; each decided column's code within 1.5 LSB of its pixel step
  // (quantisation and the ramp's bow)
  int n_transfer = 0;
  real transfer_err = 0.0;
  task automatic record_row;
    int r, code, n_bad;
    real lsb, err;
    r = rows_done % RING;
    lsb = mode_conv ? LSB_X8 : LSB_X1;
    n_bad = 0;
    check(rows_done - rows_read <= 2, $sformatf("%0d rows converted and not read",
                                                rows_done - rows_read));
    for (int i = 0; i < N; i++) begin
      code = count_w[1][i] - count_w[0][i];
      exp_code[r][i] = code;
      exp_ovr[r][i] = !decided_w[0][i] || !decided_w[1][i];
      if (!exp_ovr[r][i] && !forced_conv[i]) begin
        err = code - step_conv[i] / lsb;
        if (err > 1.5 || err < -1.5) begin
          n_bad++;
          check(1'b0, $sformatf("row %0d column %0d: code %0d for a step of %.4f mV, %.2f LSB off",
                                rows_done, i, code, step_conv[i] * 1.0e3, err));
        end
        n_transfer++;
        if (err > transfer_err) transfer_err = err;
        if (-err > transfer_err) transfer_err = -err;
      end
    end
    check(n_bad == 0, $sformatf("row %0d: %0d columns off their pixel step", rows_done, n_bad));
    rows_done++;
  endtask

  // after a reset nothing converted is read
  always @(negedge rst_n) begin
    rows_dropped += rows_done - rows_read;
    win_open = 1'b0;
    n_win = 0;
    rows_read = rows_done;
    loads = rows_done;
    word_idx = 0;
  end

  // BUSY from the START it takes to the load; outputs known out of reset
  always @(negedge clk) if (rst_n === 1'b1) begin
    check(busy === (dut.ctrl.phase != IDLE || rows_done > loads),
          $sformatf("BUSY %b with phase %0d and %0d rows waiting", busy, dut.ctrl.phase,
                    rows_done - loads));
    check((^{az1, az1_b, az2, az2_b, ramp_en, ramp_rst, x8_out, sleep, sleep_b, tx}) !== 1'bx,
          $sformatf("a phase output unknown: %b",
                    {az1, az1_b, az2, az2_b, ramp_en, ramp_rst, x8_out, sleep, sleep_b, tx}));
  end

  // ---------------------------------------------------------------------------------------------
  // stimulus

  integer seed = 20270101;                  // fixed: the same levels every run

  function automatic real uniform(input real lo, input real hi);
    uniform = lo + (hi - lo) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  // a row's levels: reset levels across 1.2 to 1.8 V, steps across the range
  task automatic draw_levels(input bit mode_x8);
    real lsb, top;
    lsb = mode_x8 ? LSB_X8 : LSB_X1;
    top = mode_x8 ? 127.0 : 1020.0;
    for (int i = 0; i < N; i++) begin
      v_reset[i] = uniform(1.2, 1.8);
      step_now[i] = uniform(-2.0, top) * lsb;
      v_signal[i] = v_reset[i] - step_now[i];
    end
  endtask

  // the pixels' reset, one clock
  task automatic pixel_reset;
    @(negedge clk) pix_rst = 1'b1;
    @(negedge clk) pix_rst = 1'b0;
  endtask

  // START raised at a negedge and held until a conversion takes it
  task automatic request(input bit mode_x8);
    x8 = mode_x8;
    start = 1'b1;
    @(conv_taken);
    @(negedge clk);
    start = 1'b0;
    x8 = !mode_x8;
  endtask

  // a new row: levels, pixel reset, START
  task automatic next_row(input bit mode_x8);
    draw_levels(mode_x8);
    pixel_reset();
    request(mode_x8);
  endtask

  // waits by count of clocks
  task automatic wait_done(input string what);
    fork : w
      @(posedge done);
      begin
        repeat (WAIT_LIMIT) @(posedge clk);
        check(1'b0, $sformatf("%s: no DONE within %0d clocks", what, WAIT_LIMIT));
      end
    join_any
    disable w;
  endtask

  task automatic wait_word(input int row, input int word, input string what);
    fork : w
      wait (rows_read > row || (rows_read == row && word_idx >= word));
      begin
        repeat (WAIT_LIMIT) @(posedge clk);
        check(1'b0, $sformatf("%s: word %0d of row %0d not read within %0d clocks", what, word, row,
                              WAIT_LIMIT));
      end
    join_any
    disable w;
    @(negedge clk);
  endtask

  // every converted row read and the bus idle
  task automatic wait_all_read(input string what);
    fork : w
      wait (rows_read == rows_done && !win_open && !busy && !bus_valid && dut.ctrl.phase == IDLE);
      begin
        repeat (WAIT_LIMIT) @(posedge clk);
        check(1'b0, $sformatf("%s: rows %0d converted, %0d read after %0d clocks", what, rows_done,
                              rows_read, WAIT_LIMIT));
      end
    join_any
    disable w;
    repeat (2) @(negedge clk);
  endtask

  // asleep with nothing to read: the column clock stands still
  task automatic check_quiet(input int clocks, input string what);
    longint n_before;
    n_before = n_col;
    repeat (clocks) @(negedge clk);
    check(n_col == n_before && sleep === 1'b1, $sformatf(
          "%s: %0d column clock edges in %0d clocks asleep, SLEEP %b", what, n_col - n_before,
          clocks, sleep));
  endtask

  task automatic check_reset_state(input string when);
    check(sleep === 1'b1 && sleep_b === 1'b0 && az1 === 1'b0 && az1_b === 1'b1 && az2 === 1'b0
          && az2_b === 1'b1 && ramp_en === 1'b0 && ramp_rst === 1'b1 && tx === 1'b0
          && x8_out === 1'b0 && done === 1'b0 && busy === 1'b0 && bus_valid === 1'b0
          && bus_ovr === 1'b0 && bus === 12'd0 && dut.ctrl.phase == IDLE,
          $sformatf("%s: SLEEP %b AZ1 %b AZ2 %b RAMP_EN %b RAMP_RST %b TX %b X8_OUT %b DONE %b BUSY %b BUS_VALID %b BUS_OVR %b BUS %0d, want the reset state",
                    when, sleep, az1, az2, ramp_en, ramp_rst, tx, x8_out, done, busy, bus_valid,
                    bus_ovr, bus));
  endtask

  task automatic finish_run;
    $display("rows: %0d converted, %0d read whole, %0d dropped by a reset; %0d bus words, %0d OVR",
             rows_done, rows_whole, rows_dropped, words, n_ovr_read);
    $display("transfer: %0d codes against the pixel step, largest error %.2f LSB", n_transfer,
             transfer_err);
    $display("column clock: at least %0d edges from START to a reset window", min_col_edges);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // ---------------------------------------------------------------------------------------------
  // the run

  int k_low, k_high, k_rst, k_full, row_ovr;
  longint period;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int i = 0; i < N; i++) begin
      v_reset[i] = 1.5;
      v_signal[i] = 1.5;
      step_now[i] = 0.0;
    end
    repeat (4) @(negedge clk);
    check_reset_state("under reset, clock running");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(sleep === 1'b1 && busy === 1'b0, "idle after reset, SLEEP_EN high: asleep, not busy");
    check_quiet(20, "after reset, SLEEP_EN high");

    // --- x8, START raised at every DONE: BUSY paces rows 0 to 3 --------------------------------
    // Row 0 has four columns that never decide in a window: CMP held low (never rises), CMP
    // held high (never armed), CMP held high through the reset window only, and a step beyond
    // full scale.
    sleep_en = 1'b0;
    k_low = N / 3;
    k_high = N / 2 + 1;
    k_rst = N / 4;
    k_full = N - 1;
    draw_levels(1'b1);
    v_reset[k_full] = 1.8;
    step_now[k_full] = 1.3;
    v_signal[k_full] = 0.5;
    force_en[k_low] = 1'b1;
    force_val[k_low] = 1'b0;
    force_en[k_high] = 1'b1;
    force_val[k_high] = 1'b1;
    force_en[k_rst] = 1'b1;
    force_val[k_rst] = 1'b1;
    pixel_reset();
    row_ovr = rows_done;
    start_at.delete();
    request(1'b1);
    fork begin
      @(negedge dut.EN);
      @(negedge clk);
      force_en[k_rst] = 1'b0;
    end join_none
    for (int k = 1; k < 4; k++) begin
      wait_done($sformatf("x8 paced row %0d", k - 1));
      force_en = '0;
      next_row(1'b1);
    end
    check(exp_ovr[row_ovr % RING][k_low] && exp_ovr[row_ovr % RING][k_high]
          && exp_ovr[row_ovr % RING][k_rst] && exp_ovr[row_ovr % RING][k_full],
          "the stop rule gives OVR to the four columns");
    // the second START follows the first row's load; from the third on the readout paces them
    for (int k = 1; k < start_at.size(); k++) begin
      period = start_at[k] - start_at[k - 1];
      if (k == 1)
        check(period == CONV_X8 + 3, $sformatf(
              "x8 paced: rows 0 to 1 started %0d clocks apart, want %0d", period, CONV_X8 + 3));
      else
        check(period == ((N > CONV_X8 + 3) ? N : CONV_X8 + 3), $sformatf(
              "x8 paced: rows %0d to %0d started %0d clocks apart, want %0d", k - 1, k, period,
              (N > CONV_X8 + 3) ? N : CONV_X8 + 3));
    end
    $display("x8 paced: %0d rows, START to START %0d clocks (last)", start_at.size(),
             start_at[start_at.size() - 1] - start_at[start_at.size() - 2]);

    // --- sleep and wake during a readout -------------------------------------------------------
    // SLEEP_EN rises while row 3 is read; START wakes the array for row 4 while row 3 is read
    wait_done("x8 paced row 3");
    check(rows_read > row_ovr && ovr_words[row_ovr % RING] == 4, $sformatf(
          "row 0: %0d OVR words on the bus, want 4", ovr_words[row_ovr % RING]));
    wait_word(rows_done - 1, N / 5, "row 3");
    sleep_en = 1'b1;
    repeat (2) @(negedge clk);
    check(sleep === 1'b1 && bus_valid === 1'b1, $sformatf(
          "SLEEP_EN raised in a readout: SLEEP %b BUS_VALID %b, want asleep and reading", sleep,
          bus_valid));
    wait_word(rows_done - 1, N * 3 / 5, "row 3");
    next_row(1'b1);
    check(sleep === 1'b0, "row 4: START wakes the array during a readout");
    wait_done("row 4");
    repeat (2) @(negedge clk);
    check(sleep === 1'b1, "row 4 done with SLEEP_EN high: asleep");
    // row 4 read asleep; SLEEP_EN falls and rises again while it is read
    wait_word(rows_done - 1, N * 2 / 5, "row 4");
    sleep_en = 1'b0;
    repeat (2) @(negedge clk);
    check(sleep === 1'b0 && bus_valid === 1'b1, $sformatf(
          "SLEEP_EN lowered in a readout: SLEEP %b BUS_VALID %b, want awake and reading", sleep,
          bus_valid));
    wait_word(rows_done - 1, N * 3 / 5, "row 4");
    sleep_en = 1'b1;
    wait_all_read("rows 3 and 4");
    // a long sleep, then START
    check_quiet(1000, "a long sleep after row 4's readout");

    // --- reset in the middle of a readout ------------------------------------------------------
    // row 5 read while row 6 converts, reset held three clocks; row 7 after it; a 3 ns pulse
    // while row 7 is read; row 8 after that
    next_row(1'b1);
    wait_done("row 5, after a long sleep");
    sleep_en = 1'b0;
    next_row(1'b1);
    wait_word(rows_done - 1, N / 2, "row 5");
    check(dut.ctrl.phase != IDLE, "row 6 converting as row 5 is read");
    $display("reset in a readout: row 5 at word %0d, row 6 in phase %0d", word_idx,
             dut.ctrl.phase);
    #2 rst_n = 1'b0;
    #1 check_reset_state("at once when RST_N falls in a readout");
    repeat (3) @(negedge clk);
    check_reset_state("reset held three clocks");
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(sleep === 1'b0 && busy === 1'b0 && bus_valid === 1'b0,
          "after reset, SLEEP_EN low: awake, not busy, bus idle");
    next_row(1'b1);
    wait_done("row 7, after reset in a readout");
    wait_word(rows_done - 1, N / 5, "row 7");
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    #0.5 check_reset_state("after a 3 ns reset pulse in a readout");
    repeat (2) @(negedge clk);
    next_row(1'b1);
    wait_done("row 8, after a reset pulse in a readout");
    wait_all_read("row 8");

    finish_run();
  end
endmodule
