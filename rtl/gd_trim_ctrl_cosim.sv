`timescale 1ns/1ps

// The shim of ngspice's d_cosim maps the first node of an XSPICE vector to the most
// significant bit, so the decks list their nodes in the order of these concatenations.
module gd_trim_ctrl_cosim (
  input  logic [15:0] pins_in,
  output logic [13:0] pins_out
);

  logic       clk, rst_n, test, trim_ovr, flag_src;
  logic [4:0] trim_pin, trim;
  logic [2:0] lim_src_pin, lim_snk_pin, lim_src, lim_snk;
  logic       test_a, done, trim_fail;

  assign {clk, rst_n, test, trim_ovr, trim_pin, lim_src_pin, lim_snk_pin, flag_src} = pins_in;
  assign pins_out = {lim_src, lim_snk, trim, test_a, done, trim_fail};

  gd_trim_ctrl logic_core (
    .CLK        (clk),
    .RST_N      (rst_n),
    .TEST       (test),
    .TRIM_OVR   (trim_ovr),
    .TRIM_PIN   (trim_pin),
    .LIM_SRC_PIN(lim_src_pin),
    .LIM_SNK_PIN(lim_snk_pin),
    .FLAG_SRC   (flag_src),
    .LIM_SRC    (lim_src),
    .LIM_SNK    (lim_snk),
    .TRIM       (trim),
    .TEST_A     (test_a),
    .DONE       (done),
    .TRIM_FAIL  (trim_fail)
  );

endmodule
