`timescale 1ns/1ps

module gd_model #(
  // defaults: the block runs at typical; the model bench sets each corner's own

  // supply and time step
  parameter real VDD        = 3.3,
  parameter real DT_NS      = 0.5,

  // amplifier
  parameter real A0_DB      = 95.0,
  parameter real GBW_HZ     = 0.442e6,
  parameter real SLEW_VPUS  = 0.89,
  parameter real CC         = 14e-12,
  parameter real GM_OUT     = 10.6e-3,
  parameter real I_Q        = 0.5e-3,
  parameter real I_OUT_MAX  = 150e-3,

  // sense mirrors: I_sense = I_side / N, I_side the current of the sensed side
  parameter real N_SRC      = 200.0,
  parameter real N_SNK      = 200.0,

  // DAC: preload (LIM_SRC or LIM_SNK + 1) x unit, unit = IUNIT (1 + (TRIM - 16) TRIM_STEP)
  parameter real IUNIT      = 25.6e-6,
  parameter real TRIM_STEP  = 0.0100,
  parameter real GAIN_SRC   = 1.0,
  parameter real GAIN_SNK   = 1.0,
  parameter real TAU_DAC    = 0.95e-6,
  parameter real I_FLOOR    = 2.0e-6,

  // output stage in limit, INP V_HOLD from OUT: the off side's current and the pull that
  // holds the gain node
  parameter real V_HOLD     = 0.23,
  parameter real I_OFF_SRC  = 0.1745e-3,
  parameter real I_OFF_SNK  = 0.1446e-3,
  parameter real I_HOLD_SRC = 8.67e-6,
  parameter real I_HOLD_SNK = 8.67e-6,

  // comparator: pull = G (I_sense - trip), a share of G behind the lag,
  // trip = (1 + TRIP_SCALE) preload + TRIP_FIXED
  parameter real G_SRC          = 10.59,
  parameter real G_SNK          = 10.08,
  parameter real TRIP_SCALE_SRC = 0.0,
  parameter real TRIP_SCALE_SNK = 0.0,
  parameter real TRIP_FIXED_SRC = -0.221e-6,
  parameter real TRIP_FIXED_SNK = -0.090e-6,
  parameter real G_DIRECT       = 0.3,
  parameter real TAU_LAG        = 1.28e-6,
  parameter real I_PULL_MAX     = 2.0e-3,
  parameter real I_FLAG         = 7.0e-6,
  parameter real I_IDLE         = 1.0e-6,
  parameter real I_LAG_HOLD     = 1.5e-6,

  // thermal shutdown: off above the trip until the die cools below the release
  parameter real TSD_TRIP_C     = 167.7,
  parameter real TSD_RELEASE_C  = 154.3
) (
  input  real        inp,
  input  real        inn,
  input  real        iload,
  input  real        cload,
  input  real        gload = 0.0,
  input  logic [2:0] lim_src,
  input  logic [2:0] lim_snk,
  input  logic [4:0] trim,
  input  logic       test_a,
  input  real        temperature = 27.0,
  output real        out,
  output real        iout,
  output logic       flag_src,
  output logic       flag_snk,
  output logic       flag_tsd
);

  localparam real PI     = 3.141592653589793;
  localparam real DT     = DT_NS * 1e-9;
  localparam real VMID   = VDD / 2.0;
  localparam real GM1    = 2.0 * PI * GBW_HZ * CC;
  localparam real A0     = 10.0 ** (A0_DB / 20.0);
  localparam real R1     = A0 / GM1;
  localparam real I_SLEW = SLEW_VPUS * 1e6 * CC;

  // The pull holds one gain node against I_HOLD of the input stage's drive, which the
  // model's single node takes as its drive at V_HOLD, so the pull is scaled to that.
  localparam real I_DRIVE_HOLD    = GM1 * V_HOLD < I_SLEW ? GM1 * V_HOLD : I_SLEW;
  localparam real PULL_WEIGHT_SRC = I_DRIVE_HOLD / I_HOLD_SRC;
  localparam real PULL_WEIGHT_SNK = I_DRIVE_HOLD / I_HOLD_SNK;

  function automatic real clip(input real x, input real lo, input real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  // class AB output stage: linear to 4 I_Q, then the driven side alone, square law
  function automatic real stage(input real drive);
    real u;
    u = GM_OUT * drive / (4.0 * I_Q);
    if (u > 1.0)  return I_Q * (1.0 + u) ** 2;
    if (u < -1.0) return -I_Q * (1.0 - u) ** 2;
    return 4.0 * I_Q * u;
  endfunction

  function automatic real stage_gm(input real drive);
    real u;
    u = GM_OUT * drive / (4.0 * I_Q);
    if (u > 1.0)  return GM_OUT * (1.0 + u) / 2.0;
    if (u < -1.0) return GM_OUT * (1.0 - u) / 2.0;
    return GM_OUT;
  endfunction

  function automatic real preload(input logic [2:0] code, input logic [4:0] trim_code,
                                  input real gain);
    return (code + 1.0) * IUNIT * (1.0 + (trim_code - 16.0) * TRIM_STEP) * gain;
  endfunction

  function automatic real trip(input real pre, input real scale, input real fixed);
    return (1.0 + scale) * pre + fixed;
  endfunction

  // state
  real x = VMID;
  real pre_src, pre_snk;
  real lag_src = I_LAG_HOLD - I_FLOOR, lag_snk = I_LAG_HOLD - I_FLOOR;
  real i_stage, i_in, i_src, i_snk, e_src, e_snk, pull_src, pull_snk, c_out, out_prev, gm;

  initial begin
    out      = VMID;
    iout     = 0.0;
    flag_src = 1'b0;
    flag_snk = 1'b0;
    flag_tsd = 1'b0;
    pre_src  = preload(3'd0, 5'd16, GAIN_SRC);
    pre_snk  = preload(3'd0, 5'd16, GAIN_SNK);
  end

  always #(DT_NS) begin
    // thermal shutdown with hysteresis
    if (temperature > TSD_TRIP_C)
      flag_tsd = 1'b1;
    else if (temperature < TSD_RELEASE_C)
      flag_tsd = 1'b0;

    // input stage: transconductance into the gain node, clipped at the slew current
    i_in = clip(GM1 * (inp - inn), -I_SLEW, I_SLEW);

    // DAC preloads follow the codes
    pre_src += DT / TAU_DAC * (preload(lim_src, trim, GAIN_SRC) - pre_src);
    pre_snk += DT / TAU_DAC * (preload(lim_snk, trim, GAIN_SNK) - pre_snk);

    // sensed sides: each carries the load it drives and the off side's current
    i_src = (iout > 0.0 ? iout : 0.0) + I_OFF_SRC;
    i_snk = (iout < 0.0 ? -iout : 0.0) + I_OFF_SNK;

    // comparator halves: sense excess over the trip, floored at the standing current. An
    // idle half (its diode under I_IDLE) holds its lag at I_LAG_HOLD and cuts its pull.
    e_src = clip(i_src / N_SRC - trip(pre_src, TRIP_SCALE_SRC, TRIP_FIXED_SRC), -I_FLOOR, 1.0);
    e_snk = clip(i_snk / N_SNK - trip(pre_snk, TRIP_SCALE_SNK, TRIP_FIXED_SNK), -I_FLOOR, 1.0);
    if (e_src < I_IDLE - I_FLOOR) lag_src = I_LAG_HOLD - I_FLOOR;
    else lag_src += DT / TAU_LAG * (e_src - lag_src);
    if (e_snk < I_IDLE - I_FLOOR) lag_snk = I_LAG_HOLD - I_FLOOR;
    else lag_snk += DT / TAU_LAG * (e_snk - lag_snk);
    pull_src = clip(G_SRC * (G_DIRECT * e_src + (1.0 - G_DIRECT) * lag_src), 0.0, I_PULL_MAX);
    pull_snk = clip(G_SNK * (G_DIRECT * e_snk + (1.0 - G_DIRECT) * lag_snk), 0.0, I_PULL_MAX);
    if (e_src < I_IDLE - I_FLOOR) pull_src = 0.0;
    if (e_snk < I_IDLE - I_FLOOR) pull_snk = 0.0;
    flag_src = pull_src > I_FLAG;
    flag_snk = pull_snk > I_FLAG;
    if (test_a) begin
      pull_src = 0.0;
      pull_snk = 0.0;
    end

    // gain node, output-referred: one pole at GBW / A0, the pulls against the drive
    x += DT / CC * (i_in - (x - VMID) / R1 - PULL_WEIGHT_SRC * pull_src
                    + PULL_WEIGHT_SNK * pull_snk);
    x = clip(x, -VDD, 2.0 * VDD);

    // gd_tsd holds GP and GN at the rails while tripped. The gain node is held at OUT, so
    // the stage restarts from zero drive at the release.
    if (flag_tsd) x = out;

    // output stage into the load, OUT implicit about the last step
    c_out    = cload > 1e-15 ? cload : 1e-15;
    out_prev = out;
    if (flag_tsd) begin
      // both output devices off, their leakage taken as zero
      i_stage = 0.0;
      out     = (c_out / DT * out_prev + gload * VMID - iload) / (c_out / DT + gload);
    end else begin
      i_stage = stage(x - out_prev);
      gm      = stage_gm(x - out_prev);
      out     = (c_out / DT * out_prev + i_stage + gm * out_prev + gload * VMID - iload)
                / (c_out / DT + gm + gload);
      i_stage = stage(x - out);
      if (i_stage > I_OUT_MAX || i_stage < -I_OUT_MAX) begin
        i_stage = clip(i_stage, -I_OUT_MAX, I_OUT_MAX);
        out     = (c_out / DT * out_prev + i_stage + gload * VMID - iload)
                  / (c_out / DT + gload);
      end
    end
    out  = clip(out, 0.0, VDD);
    iout = i_stage;
  end

endmodule
