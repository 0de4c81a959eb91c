`timescale 1ns/1ps

module tb_gd_trim_ctrl;

  localparam real PERIOD  = 100.0;        // ns, 10 MHz
  localparam real T_LIMIT = 3.0e6;        // ns, the whole run must end before this

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  int   failures = 0;

  task automatic fail(input string what);
    $display("FAIL %s", what);
    failures++;
  endtask

  // clock and reset
  initial begin
    #0.2;
    forever #(PERIOD / 2.0) CLK = ~CLK;
  end

  initial #1030 RST_N = 1'b1;

  // SAR runs on the model, untrimmed limit low, nominal and high
  logic [6:0] finished;

  trim_case #(.NAME("untrimmed -13 %"), .UNTRIMMED(-0.13)) low (CLK, RST_N, finished[0]);
  trim_case #(.NAME("nominal"), .NOMINAL(1'b1), .OVERRIDE_STEPS(1'b1))
                                                           nominal (CLK, RST_N, finished[1]);
  trim_case #(.NAME("untrimmed +14 %"), .UNTRIMMED(0.14)) high (CLK, RST_N, finished[2]);

  // stuck flags
  stuck_case #(.NAME("flag stuck high"), .FLAG(1'b1)) stuck_high (CLK, RST_N, finished[3]);
  stuck_case #(.NAME("flag stuck low"), .FLAG(1'b0)) stuck_low (CLK, RST_N, finished[4]);

  // a flag that settles in 15 us
  settle_case #(.TARGET(21)) slow_flag (CLK, RST_N, finished[5]);

  // skewed LIM_SRC_PIN and LIM_SNK_PIN changes, test mode
  lim_case pins (CLK, RST_N, finished[6]);

  initial begin
    wait (&finished === 1'b1);
    #1000;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(T_LIMIT);
    fail($sformatf("time-out: cases finished %b", finished));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule


// every output change must fall on a rising clock edge
module edge_check #(parameter NAME = "dut") (
  input logic        clk,
  input logic        rst_n,
  input logic [13:0] outputs
);

  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(outputs)
    if (rst_n === 1'b1 && $realtime != last_edge)
      tb_gd_trim_ctrl.fail($sformatf("%s: outputs changed to %b at %0.1f ns, between clock edges",
                                     NAME, outputs, $realtime));

endmodule


// the production trim on the model, from the tester's side
module trim_case #(
  parameter      NAME           = "nominal",
  parameter real UNTRIMMED      = 0.0,    // untrimmed source limit at LIM 3, relative to 20 mA
  parameter bit  NOMINAL        = 1'b0,   // keep the model's own IUNIT
  parameter bit  OVERRIDE_STEPS = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic finished
);

  localparam real PERIOD    = 100.0;
  localparam real SCAN_WAIT = 10.0e3;     // ns at each code of the reference scan
  localparam real T_SETTLE  = 15.0e3;     // ns the flag needs after a trim step

  // tester: follower at VDD/2, 1 nF, 20 mA sunk from OUT
  real inp, out, iout;
  real iload = 20e-3;
  real cload = 1e-9;

  logic       test = 1'b0, trim_ovr = 1'b0;
  logic [4:0] trim_pin = 5'd16;
  logic [2:0] src_pin = 3'd0, snk_pin = 3'd0;
  logic [2:0] lim_src, lim_snk;
  logic [4:0] trim;
  logic       test_a, done, trim_fail;
  logic       flag_src, flag_snk;

  // the reference scan drives the model's pins directly
  logic       scan = 1'b1;
  logic [4:0] scan_code = 5'd0;
  wire  [2:0] model_src    = scan ? 3'd3 : lim_src;
  wire  [2:0] model_snk    = scan ? 3'd3 : lim_snk;
  wire  [4:0] model_trim   = scan ? scan_code : trim;
  wire        model_test_a = scan ? 1'b1 : test_a;

  if (NOMINAL) begin : model_block
    gd_model model (
      .inp(inp), .inn(out), .iload(iload), .cload(cload),
      .lim_src(model_src), .lim_snk(model_snk), .trim(model_trim), .test_a(model_test_a),
      .out(out), .iout(iout), .flag_src(flag_src), .flag_snk(flag_snk));
  end else begin : model_block
    gd_model #(.IUNIT(25e-6 * (1.0 + UNTRIMMED))) model (
      .inp(inp), .inn(out), .iload(iload), .cload(cload),
      .lim_src(model_src), .lim_snk(model_snk), .trim(model_trim), .test_a(model_test_a),
      .out(out), .iout(iout), .flag_src(flag_src), .flag_snk(flag_snk));
  end

  gd_trim_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .TRIM_OVR(trim_ovr), .TRIM_PIN(trim_pin),
    .LIM_SRC_PIN(src_pin), .LIM_SNK_PIN(snk_pin), .FLAG_SRC(flag_src),
    .LIM_SRC(lim_src), .LIM_SNK(lim_snk), .TRIM(trim), .TEST_A(test_a), .DONE(done),
    .TRIM_FAIL(trim_fail));

  edge_check #(.NAME(NAME)) check (clk, rst_n, {lim_src, lim_snk, trim, test_a, done, trim_fail});

  logic flag_at [32];
  int   expected, clocks, settle;
  logic early;
  bit   monotonic;

  // DONE rises and TRIM steps while the SAR runs
  int      done_rises = 0;
  bit      sar_running = 1'b0;
  realtime last_trim_step = -1.0;
  realtime shortest_trim_step = 1.0e12;

  always @(posedge done) if (rst_n === 1'b1) done_rises++;

  always @(trim)
    if (sar_running) begin
      if (last_trim_step >= 0.0 && $realtime - last_trim_step < shortest_trim_step)
        shortest_trim_step = $realtime - last_trim_step;
      last_trim_step = $realtime;
    end

  // under TRIM_OVR only the register's code and the pins' settled codes may show
  bit override_window = 1'b0;

  always @(trim)
    if (override_window && trim !== expected && trim !== 5'd5 && trim !== 5'd26)
      tb_gd_trim_ctrl.fail($sformatf("%s: TRIM shows %0d under TRIM_OVR", NAME, trim));

  task automatic check_within(input string what, input int after, input logic [4:0] got,
                              input logic [4:0] want);
    if (got !== want)
      tb_gd_trim_ctrl.fail($sformatf("%s: %s is %0d, not %0d, %0d clocks on", NAME, what, got,
                                     want, after));
  endtask

  initial begin
    finished = 1'b0;
    inp = model_block.model.VDD / 2.0;
    settle = dut.SETTLE;
    if (settle * PERIOD < T_SETTLE)
      tb_gd_trim_ctrl.fail($sformatf("%s: SETTLE of %0d clocks is under 15 us at 10 MHz",
                                     NAME, settle));

    // reference: the flag at every code, LIM 3, pull cut
    #(5.0 * SCAN_WAIT);
    for (int code = 0; code < 32; code++) begin
      scan_code = code;
      #(SCAN_WAIT / 2.0);
      early = flag_src;
      #(SCAN_WAIT / 2.0);
      if (flag_src !== early)
        tb_gd_trim_ctrl.fail($sformatf("%s: reference flag still moving at code %0d", NAME, code));
      flag_at[code] = flag_src;
    end

    // the floor code: the highest code at which the flag is still high
    expected = 0;
    for (int code = 0; code < 32; code++)
      if (flag_at[code] === 1'b1) expected = code;
    monotonic = 1'b1;
    for (int code = 0; code < 32; code++)
      if (flag_at[code] !== (code <= expected && flag_at[0] === 1'b1)) monotonic = 1'b0;
    if (!monotonic)
      tb_gd_trim_ctrl.fail($sformatf("%s: reference flag not monotonic in the code", NAME));
    $display("%s: floor code %0d from the reference scan", NAME, expected);

    // hand the model to the logic, then run the SAR
    scan = 1'b0;
    #(2.0 * SCAN_WAIT);
    @(posedge clk);
    #30;
    test = 1'b1;
    sar_running = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < 6 * settle) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    sar_running = 1'b0;

    if (done !== 1'b1)
      tb_gd_trim_ctrl.fail($sformatf("%s: no DONE within %0d clocks", NAME, clocks));
    else if (clocks < 5 * settle)
      tb_gd_trim_ctrl.fail($sformatf("%s: DONE after %0d clocks, under 5 x SETTLE", NAME, clocks));
    if (shortest_trim_step < settle * PERIOD)
      tb_gd_trim_ctrl.fail($sformatf("%s: a SAR trial held TRIM for %0.0f ns only", NAME,
                                     shortest_trim_step));
    if (test_a !== 1'b1 || lim_src !== 3'd3 || lim_snk !== 3'd3)
      tb_gd_trim_ctrl.fail($sformatf("%s: TEST_A %b, LIM_SRC %0d and LIM_SNK %0d in test mode",
                                     NAME, test_a, lim_src, lim_snk));

    repeat (2) @(posedge clk);
    #1;
    check_within("trimmed TRIM", 2, trim, expected);
    if (trim_fail !== (expected == 0 || expected == 31))
      tb_gd_trim_ctrl.fail($sformatf("%s: TRIM_FAIL %b at code %0d", NAME, trim_fail, trim));

    // the tester's code on TRIM_PIN, then back to the register
    if (OVERRIDE_STEPS) begin
      override_window = 1'b1;
      trim_pin = 5'd5;
      #10;
      trim_ovr = 1'b1;
      repeat (4) @(posedge clk);
      #1;
      check_within("TRIM under TRIM_OVR", 4, trim, 5'd5);

      @(posedge clk);
      #97;
      trim_pin[0] = 1'b0;
      trim_pin[2] = 1'b0;
      #5;
      trim_pin[4:3] = 2'b11;
      #3;
      trim_pin[1] = 1'b1;
      repeat (4) @(posedge clk);
      #1;
      check_within("TRIM under TRIM_OVR", 4, trim, 5'd26);

      @(posedge clk);
      #30;
      trim_ovr = 1'b0;
      repeat (4) @(posedge clk);
      #1;
      check_within("TRIM after TRIM_OVR", 4, trim, expected);
      if (done !== 1'b1)
        tb_gd_trim_ctrl.fail($sformatf("%s: DONE dropped under TRIM_OVR", NAME));

      trim_ovr = 1'b1;
      repeat (4) @(posedge clk);
      #1;
      check_within("TRIM under TRIM_OVR", 4, trim, 5'd26);
      trim_ovr = 1'b0;
      override_window = 1'b0;
    end

    // out of test mode the result stays
    @(posedge clk);
    #30;
    src_pin = 3'd5;
    snk_pin = 3'd2;
    test = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check_within("TRIM after the test", 4, trim, expected);
    if (test_a !== 1'b0 || lim_src !== 3'd5 || lim_snk !== 3'd2 || done !== 1'b1)
      tb_gd_trim_ctrl.fail($sformatf("%s: TEST_A %b, LIM_SRC %0d, LIM_SNK %0d, DONE %b after the test",
                                     NAME, test_a, lim_src, lim_snk, done));
    if (done_rises != 1)
      tb_gd_trim_ctrl.fail($sformatf("%s: DONE rose %0d times", NAME, done_rises));

    finished = 1'b1;
  end

endmodule


// a flag stuck high or low must end in TRIM_FAIL with DONE
module stuck_case #(parameter NAME = "flag stuck low", parameter bit FLAG = 1'b0) (
  input  logic clk,
  input  logic rst_n,
  output logic finished
);

  logic       test = 1'b0, trim_ovr = 1'b0;
  logic [4:0] trim_pin = 5'd9;
  logic [2:0] src_pin = 3'd6, snk_pin = 3'd1;
  logic [2:0] lim_src, lim_snk;
  logic [4:0] trim;
  logic       test_a, done, trim_fail;
  int         clocks, settle;

  gd_trim_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .TRIM_OVR(trim_ovr), .TRIM_PIN(trim_pin),
    .LIM_SRC_PIN(src_pin), .LIM_SNK_PIN(snk_pin), .FLAG_SRC(FLAG),
    .LIM_SRC(lim_src), .LIM_SNK(lim_snk), .TRIM(trim), .TEST_A(test_a), .DONE(done),
    .TRIM_FAIL(trim_fail));

  edge_check #(.NAME(NAME)) check (clk, rst_n, {lim_src, lim_snk, trim, test_a, done, trim_fail});

  initial begin
    finished = 1'b0;
    settle = dut.SETTLE;
    wait (rst_n === 1'b1);

    // TEST with TRIM_OVR: the tester's own code, no SAR
    @(posedge clk);
    #30;
    trim_ovr = 1'b1;
    test = 1'b1;
    repeat (6 * settle) @(posedge clk);
    #1;
    if (done !== 1'b0 || trim !== 5'd9 || lim_src !== 3'd3 || lim_snk !== 3'd3 ||
        test_a !== 1'b1)
      tb_gd_trim_ctrl.fail($sformatf("%s: DONE %b, TRIM %0d, LIM_SRC %0d, LIM_SNK %0d, TEST_A %b with TRIM_OVR",
                                     NAME, done, trim, lim_src, lim_snk, test_a));

    // the SAR on the stuck flag
    trim_ovr = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < 6 * settle) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    repeat (2) @(posedge clk);
    #1;
    if (done !== 1'b1 || trim_fail !== 1'b1 || trim !== (FLAG ? 5'd31 : 5'd0))
      tb_gd_trim_ctrl.fail($sformatf("%s: DONE %b, TRIM_FAIL %b, TRIM %0d", NAME, done,
                                     trim_fail, trim));

    // TEST low: back to the pins' codes, the result held
    test = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (lim_src !== 3'd6 || lim_snk !== 3'd1 || test_a !== 1'b0 || done !== 1'b1 ||
        trim_fail !== 1'b1)
      tb_gd_trim_ctrl.fail($sformatf("%s: LIM_SRC %0d, LIM_SNK %0d, TEST_A %b, DONE %b, TRIM_FAIL %b after the test",
                                     NAME, lim_src, lim_snk, test_a, done, trim_fail));

    finished = 1'b1;
  end

endmodule


// the SAR on a flag that reads wrong until 15 us after each code step
module settle_case #(parameter int TARGET = 21) (
  input  logic clk,
  input  logic rst_n,
  output logic finished
);

  localparam NAME     = "slow flag";
  localparam real LAG = 15.0e3 - 1.0;    // ns, so that a sample at exactly 15 us reads the settled flag

  logic       test = 1'b0;
  logic       flag_src = 1'b0;
  logic [2:0] lim_src, lim_snk;
  logic [4:0] trim;
  logic       test_a, done, trim_fail;
  int         generation = 0;
  int         clocks, settle;

  gd_trim_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .TRIM_OVR(1'b0), .TRIM_PIN(5'd16),
    .LIM_SRC_PIN(3'd0), .LIM_SNK_PIN(3'd0), .FLAG_SRC(flag_src),
    .LIM_SRC(lim_src), .LIM_SNK(lim_snk), .TRIM(trim), .TEST_A(test_a), .DONE(done),
    .TRIM_FAIL(trim_fail));

  edge_check #(.NAME(NAME)) check (clk, rst_n, {lim_src, lim_snk, trim, test_a, done, trim_fail});

  task automatic settle_flag(input int step);
    #(LAG);
    if (step == generation) flag_src = trim <= TARGET;
  endtask

  always @(trim or lim_src or lim_snk) begin
    generation++;
    flag_src = !(trim <= TARGET);
    fork
      settle_flag(generation);
    join_none
  end

  initial begin
    finished = 1'b0;
    settle = dut.SETTLE;
    wait (rst_n === 1'b1);
    @(posedge clk);
    #30;
    test = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < 6 * settle) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    repeat (2) @(posedge clk);
    #1;
    if (done !== 1'b1 || trim !== TARGET || trim_fail !== 1'b0)
      tb_gd_trim_ctrl.fail($sformatf("%s: DONE %b, TRIM %0d, not %0d, TRIM_FAIL %b", NAME, done,
                                     trim, TARGET, trim_fail));
    test = 1'b0;
    finished = 1'b1;
  end

endmodule


// LIM_SRC_PIN and LIM_SNK_PIN change with their bits a few ns apart across a clock edge,
// one bus at a time and both at once, then under TEST
module lim_case (
  input  logic clk,
  input  logic rst_n,
  output logic finished
);

  localparam NAME = "LIM pin skew";
  localparam int PERIOD_NS = 100;

  logic       test = 1'b0;
  logic [2:0] src_pin = 3'd0, snk_pin = 3'd0;
  logic [2:0] lim_src, lim_snk;
  logic [4:0] trim;
  logic       test_a, done, trim_fail;

  // TEST's window: LIM_SRC and LIM_SNK may show 3, and must hold it once held is set
  bit forced = 1'b0;
  bit held = 1'b0;

  gd_trim_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .TRIM_OVR(1'b1), .TRIM_PIN(5'd16),
    .LIM_SRC_PIN(src_pin), .LIM_SNK_PIN(snk_pin), .FLAG_SRC(1'b0),
    .LIM_SRC(lim_src), .LIM_SNK(lim_snk), .TRIM(trim), .TEST_A(test_a), .DONE(done),
    .TRIM_FAIL(trim_fail));

  edge_check #(.NAME(NAME)) check (clk, rst_n, {lim_src, lim_snk, trim, test_a, done, trim_fail});

  // The pins as each clock edge samples them, newest in the low bits. The bench never
  // moves a pin at an edge, so the sample is unambiguous.
  logic [23:0] src_history = '0;
  logic [23:0] snk_history = '0;

  always @(posedge clk) begin
    src_history = {src_history[20:0], src_pin};
    snk_history = {snk_history[20:0], snk_pin};
  end

  function automatic bit seen_twice(input logic [2:0] code, input logic [23:0] history);
    for (int i = 0; i < 7; i++)
      if (history[3 * i +: 3] === code && history[3 * (i + 1) +: 3] === code) return 1'b1;
    return 1'b0;
  endfunction

  // a new code must have been on its own pins at two successive edges lately
  task automatic check_change(input string bus, input logic [2:0] code,
                              input logic [23:0] history);
    if (rst_n !== 1'b1)
      return;
    if (held && code !== 3'd3)
      tb_gd_trim_ctrl.fail($sformatf("%s: %s left 3 for %b under TEST at %0.1f ns", NAME, bus,
                                     code, $realtime));
    else if (!seen_twice(code, history) && !(forced && code === 3'd3))
      tb_gd_trim_ctrl.fail($sformatf("%s: %s shows %b at %0.1f ns, never two samples on its pins",
                                     NAME, bus, code, $realtime));
  endtask

  always @(lim_src) check_change("LIM_SRC", lim_src, src_history);
  always @(lim_snk) check_change("LIM_SNK", lim_snk, snk_history);

  task automatic check_codes(input string what, input logic [2:0] src, input logic [2:0] snk);
    if (lim_src !== src || lim_snk !== snk)
      tb_gd_trim_ctrl.fail($sformatf("%s: LIM_SRC %b and LIM_SNK %b, not %b and %b, %s", NAME,
                                     lim_src, lim_snk, src, snk, what));
  endtask

  // bit b of a bus moves offset ns after the next rising edge (negative: before it)
  task automatic move(input bit sink, input int b, input logic value, input int offset);
    #(PERIOD_NS + offset);
    if (sink) snk_pin[b] = value;
    else src_pin[b] = value;
  endtask

  // new codes on both buses, each bit at its own offset; a bus given its present code
  // stays still
  task automatic skewed(input logic [2:0] src, input int s2, s1, s0,
                        input logic [2:0] snk, input int k2, k1, k0);
    @(posedge clk);
    fork
      move(1'b0, 2, src[2], s2);
      move(1'b0, 1, src[1], s1);
      move(1'b0, 0, src[0], s0);
      move(1'b1, 2, snk[2], k2);
      move(1'b1, 1, snk[1], k1);
      move(1'b1, 0, snk[0], k0);
    join

    repeat (4) @(posedge clk);
    #1;
    if (held)
      check_codes("under TEST", 3'd3, 3'd3);
    else
      check_codes("4 clocks after the pins settled", src, snk);
    repeat (2) @(posedge clk);
  endtask

  initial begin
    finished = 1'b0;

    // the safe state in reset
    #500;
    if (lim_src !== 3'd0 || lim_snk !== 3'd0 || trim !== 5'd16 || test_a !== 1'b0 ||
        done !== 1'b0 || trim_fail !== 1'b0)
      tb_gd_trim_ctrl.fail($sformatf("%s: LIM_SRC %b, LIM_SNK %b, TRIM %b, TEST_A %b, DONE %b, TRIM_FAIL %b in reset",
                                     NAME, lim_src, lim_snk, trim, test_a, done, trim_fail));

    wait (rst_n === 1'b1);
    repeat (3) @(posedge clk);

    // the source bus alone
    skewed(3'b011, 5, 2, -3, 3'b000, 1, 1, 1);
    skewed(3'b100, -3, 5, 2, 3'b000, 1, 1, 1);
    skewed(3'b001, -2, -30, 20, 3'b000, 1, 1, 1);

    // the sink bus alone
    skewed(3'b001, 1, 1, 1, 3'b011, 2, -3, 5);
    skewed(3'b001, 1, 1, 1, 3'b100, 4, 1, -1);
    skewed(3'b001, 1, 1, 1, 3'b110, 2, 20, -30);

    // both at once, bits of the two buses interleaved
    skewed(3'b110, -4, 1, 3, 3'b001, 3, -2, 1);
    skewed(3'b011, 2, -1, 4, 3'b100, -3, 5, -2);
    skewed(3'b100, -1, 3, -4, 3'b011, 1, -3, 2);
    skewed(3'b000, 30, -20, 3, 3'b111, -30, 20, -3);
    skewed(3'b101, 3, -2, -1, 3'b010, -3, 2, 1);
    skewed(3'b010, -5, 4, 2, 3'b101, 2, -4, 5);

    // one bit for one sample only, on each bus, then on both
    @(posedge clk);
    #(PERIOD_NS - 5);
    src_pin[2] = 1'b1;
    #10;
    src_pin[2] = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check_codes("after a one-sample glitch on LIM_SRC_PIN", 3'b010, 3'b101);

    @(posedge clk);
    #(PERIOD_NS - 5);
    snk_pin[1] = 1'b1;
    #10;
    snk_pin[1] = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check_codes("after a one-sample glitch on LIM_SNK_PIN", 3'b010, 3'b101);

    @(posedge clk);
    #(PERIOD_NS - 5);
    src_pin[0] = 1'b1;
    snk_pin[0] = 1'b0;
    #10;
    src_pin[0] = 1'b0;
    snk_pin[0] = 1'b1;
    repeat (6) @(posedge clk);
    #1;
    check_codes("after a one-sample glitch on both", 3'b010, 3'b101);

    // TEST forces both to 3 whatever the pins do, then both return to the pins
    forced = 1'b1;
    @(posedge clk);
    #30;
    test = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_codes("4 clocks after TEST rose", 3'd3, 3'd3);
    held = 1'b1;
    skewed(3'b110, -2, 3, 1, 3'b000, 4, -1, -3);
    skewed(3'b111, 1, 1, -2, 3'b001, 1, 1, 2);
    @(posedge clk);
    #30;
    held = 1'b0;
    test = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check_codes("4 clocks after TEST fell", 3'b111, 3'b001);
    forced = 1'b0;

    // under TEST with the pins at 3 already, then back
    skewed(3'b011, 2, -1, 1, 3'b011, -2, 1, 3);
    @(posedge clk);
    #30;
    test = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_codes("4 clocks after TEST rose on pins at 3", 3'd3, 3'd3);
    test = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check_codes("4 clocks after TEST fell on pins at 3", 3'd3, 3'd3);

    finished = 1'b1;
  end

endmodule
