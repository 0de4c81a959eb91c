`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 100.0;        // ns, 10 MHz

  logic       CLK, RST_N, TEST, TRIM_OVR, FLAG_SRC;
  logic [4:0] TRIM_PIN;
  logic [2:0] LIM_SRC_PIN, LIM_SNK_PIN;
  logic [2:0] LIM_SRC, LIM_SNK;
  logic [4:0] TRIM;
  logic       TEST_A, DONE, TRIM_FAIL;
  int         unknowns = 0;
  bit         clock_on = 1'b0;

  gd_trim_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .TRIM_OVR(TRIM_OVR), .TRIM_PIN(TRIM_PIN),
    .LIM_SRC_PIN(LIM_SRC_PIN), .LIM_SNK_PIN(LIM_SNK_PIN), .FLAG_SRC(FLAG_SRC),
    .LIM_SRC(LIM_SRC), .LIM_SNK(LIM_SNK), .TRIM(TRIM), .TEST_A(TEST_A), .DONE(DONE),
    .TRIM_FAIL(TRIM_FAIL));

  task automatic sample(input string when);
    if ($isunknown(LIM_SRC))   begin $display("UNKNOWN %s: LIM_SRC %b", when, LIM_SRC); unknowns++; end
    if ($isunknown(LIM_SNK))   begin $display("UNKNOWN %s: LIM_SNK %b", when, LIM_SNK); unknowns++; end
    if ($isunknown(TRIM))      begin $display("UNKNOWN %s: TRIM %b", when, TRIM); unknowns++; end
    if ($isunknown(TEST_A))    begin $display("UNKNOWN %s: TEST_A %b", when, TEST_A); unknowns++; end
    if ($isunknown(DONE))      begin $display("UNKNOWN %s: DONE %b", when, DONE); unknowns++; end
    if ($isunknown(TRIM_FAIL)) begin $display("UNKNOWN %s: TRIM_FAIL %b", when, TRIM_FAIL); unknowns++; end
  endtask

  task automatic unknown_inputs(input logic value);
    TEST        = value;
    TRIM_OVR    = value;
    FLAG_SRC    = value;
    TRIM_PIN    = {5{value}};
    LIM_SRC_PIN = {3{value}};
    LIM_SNK_PIN = {3{value}};
  endtask

  always #(PERIOD / 2.0) if (clock_on) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;

  // one reset from power-up with x, one during a SAR run with z, then one that leaves
  // TEST low, so that both LIM registers take their pins after it
  task automatic reset_round(input logic value, input logic test_after, input string name);
    unknown_inputs(value);
    RST_N = value;
    repeat (3) @(posedge CLK);
    #20;
    RST_N = 1'b0;
    #1;
    sample($sformatf("%s, right after RST_N falls", name));
    for (int i = 1; i <= 5; i++) begin
      @(posedge CLK);
      #1;
      sample($sformatf("%s, clock %0d in reset", name, i));
    end

    TEST        = test_after;
    TRIM_OVR    = 1'b0;
    FLAG_SRC    = 1'b1;
    TRIM_PIN    = 5'd9;
    LIM_SRC_PIN = 3'd5;
    LIM_SNK_PIN = 3'd2;
    #30;
    RST_N = 1'b1;
    for (int i = 1; i <= 20; i++) begin
      @(posedge CLK);
      #1;
      sample($sformatf("%s, clock %0d after RST_N rises", name, i));
    end
  endtask

  initial begin
    CLK = 1'bx;
    unknown_inputs(1'bx);
    RST_N = 1'bx;
    #(2.0 * PERIOD);
    clock_on = 1'b1;

    reset_round(1'bx, 1'b1, "inputs x");
    reset_round(1'bz, 1'b1, "inputs z");
    reset_round(1'bx, 1'b0, "inputs x, TEST low after");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
