module gd_trim_ctrl #(
  parameter int SETTLE = 160     // clocks from a trim step to the flag's sample: the flag needs 15 us
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic       TRIM_OVR,
  input  logic [4:0] TRIM_PIN,
  input  logic [2:0] LIM_SRC_PIN,
  input  logic [2:0] LIM_SNK_PIN,
  input  logic       FLAG_SRC,
  output logic [2:0] LIM_SRC,
  output logic [2:0] LIM_SNK,
  output logic [4:0] TRIM,
  output logic       TEST_A,
  output logic       DONE,
  output logic       TRIM_FAIL
);

  localparam logic [2:0] LIM_RESET = 3'd0;
  localparam logic [2:0] LIM_TRIM  = 3'd3;
  localparam logic [4:0] TRIM_MID  = 5'd16;

  // The flag is sampled SETTLE clocks after the TRIM register changes. The code reaches
  // TRIM one clock after the SAR sets it and the flag's synchroniser adds two.
  localparam int WAIT      = SETTLE + 2;
  localparam int WAIT_BITS = $clog2(WAIT + 1);

  // pin synchronisers
  logic [1:0] test_sync, ovr_sync, flag_sync;
  logic [2:0] src_sync [2];
  logic [2:0] snk_sync [2];
  logic [4:0] trim_sync [2];
  logic [2:0] src_last;
  logic [2:0] snk_last;
  logic [4:0] trim_last;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      test_sync    <= '0;
      ovr_sync     <= '0;
      flag_sync    <= '0;
      src_sync[0]  <= LIM_RESET;
      src_sync[1]  <= LIM_RESET;
      src_last     <= LIM_RESET;
      snk_sync[0]  <= LIM_RESET;
      snk_sync[1]  <= LIM_RESET;
      snk_last     <= LIM_RESET;
      trim_sync[0] <= TRIM_MID;
      trim_sync[1] <= TRIM_MID;
      trim_last    <= TRIM_MID;
    end else begin
      test_sync    <= {test_sync[0], TEST};
      ovr_sync     <= {ovr_sync[0], TRIM_OVR};
      flag_sync    <= {flag_sync[0], FLAG_SRC};
      src_sync[0]  <= LIM_SRC_PIN;
      src_sync[1]  <= src_sync[0];
      src_last     <= src_sync[1];
      snk_sync[0]  <= LIM_SNK_PIN;
      snk_sync[1]  <= snk_sync[0];
      snk_last     <= snk_sync[1];
      trim_sync[0] <= TRIM_PIN;
      trim_sync[1] <= trim_sync[0];
      trim_last    <= trim_sync[1];
    end
  end

  wire test_mode = test_sync[1];
  wire override  = ovr_sync[1];
  wire flag      = flag_sync[1];

  // A bus is taken only when two successive samples agree, so a change skewed across
  // a clock edge never reaches the shifters as a code that was not on the pins. Each
  // bus has its own check, so a change on one never holds back the other.
  wire src_steady  = src_sync[1] == src_last;
  wire snk_steady  = snk_sync[1] == snk_last;
  wire trim_steady = trim_sync[1] == trim_last;

  // successive approximation from the MSB, a bit kept while FLAG_SRC is high
  typedef enum logic [1:0] {IDLE, TRIAL, FINISHED} sar_state_t;
  sar_state_t           state;
  logic [4:0]           code;
  logic [4:0]           bit_mask;
  logic [WAIT_BITS-1:0] wait_count;

  wire       sar_enable = test_mode && !override;
  wire       last_bit   = bit_mask[0];
  wire [4:0] kept       = flag ? code : (code & ~bit_mask);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state      <= IDLE;
      code       <= TRIM_MID;
      bit_mask   <= '0;
      wait_count <= '0;
      DONE       <= 1'b0;
      TRIM_FAIL  <= 1'b0;
    end else begin
      case (state)
        IDLE: if (sar_enable) begin
          state      <= TRIAL;
          code       <= 5'b10000;
          bit_mask   <= 5'b10000;
          wait_count <= WAIT_BITS'(WAIT);
          DONE       <= 1'b0;
          TRIM_FAIL  <= 1'b0;
        end

        TRIAL: if (!sar_enable) begin
          state <= IDLE;
          code  <= TRIM_MID;
        end else if (wait_count != 0) begin
          wait_count <= wait_count - 1'b1;
        end else if (last_bit) begin
          state     <= FINISHED;
          code      <= kept;
          DONE      <= 1'b1;
          // a flag that never changed ends on one of these codes
          TRIM_FAIL <= (kept == 5'd0) || (kept == 5'd31);
        end else begin
          code       <= kept | (bit_mask >> 1);
          bit_mask   <= bit_mask >> 1;
          wait_count <= WAIT_BITS'(WAIT);
        end

        // result, DONE and TRIM_FAIL held until the next run or reset
        FINISHED: if (!test_mode) state <= IDLE;

        default: state <= IDLE;
      endcase
    end
  end

  // output registers
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      LIM_SRC <= LIM_RESET;
      LIM_SNK <= LIM_RESET;
      TRIM    <= TRIM_MID;
      TEST_A  <= 1'b0;
    end else begin
      if (test_mode)
        LIM_SRC <= LIM_TRIM;
      else if (src_steady)
        LIM_SRC <= src_sync[1];
      if (test_mode)
        LIM_SNK <= LIM_TRIM;
      else if (snk_steady)
        LIM_SNK <= snk_sync[1];
      if (!override)
        TRIM    <= code;
      else if (trim_steady)
        TRIM    <= trim_sync[1];
      TEST_A  <= test_mode;
    end
  end

endmodule
