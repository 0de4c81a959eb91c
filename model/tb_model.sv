`timescale 1ns/1ps

module tb_model;

  localparam real VDD    = `VDD_V;
  localparam real VMID   = VDD / 2.0;
  localparam real I_NOM  = 20e-3;
  localparam real DV     = 0.25;
  localparam real R_OVL  = DV / (1.1 * I_NOM);

  // shutdown check: ramps of 0.01 C a ns from the top of the operating range, given up at
  // 250 C and at the bottom of the range
  localparam real T_START   = 125.0;
  localparam real T_STEP    = 0.01;
  localparam real T_HIGHEST = 250.0;
  localparam real T_LOWEST  = -40.0;

  // code points against the transistors, LIM 3 TRIM 16 apart (the limit task's)
  string point_name[4] = '{"lim0", "lim7", "trim0", "trim31"};
  int    point_lim[4]  = '{0, 7, 3, 3};
  int    point_trim[4] = '{16, 16, 0, 31};

  real        inp = VMID, out, iout, iload = 0.0, cload = 1e-9, gload = 1e-3;
  logic [2:0] lim = 3'd3;
  logic [4:0] trim = 5'd16;
  logic       test_a = 1'b0;
  logic       flag_src, flag_snk, flag_tsd;
  real        temperature = 27.0;

  gd_model #(
`include "gd_model_params.svh"
  ) dut (
    .inp(inp), .inn(out), .iload(iload), .cload(cload), .gload(gload),
    .lim_src(lim), .lim_snk(lim), .trim(trim), .test_a(test_a), .temperature(temperature),
    .out(out), .iout(iout), .flag_src(flag_src), .flag_snk(flag_snk), .flag_tsd(flag_tsd)
  );

  real i_short, i_ovl, i_final, t_close, t_settle, t_cross1, t_cross2;
  real a, b;

  function automatic real worse(input real x, input real y);
    return (x < 0 ? -x : x) >= (y < 0 ? -y : y) ? x : y;
  endfunction

  function automatic real pct(input real i);
    return 100.0 * (i - I_NOM) / I_NOM;
  endfunction

  // limit at 1 Ohm and at 1.1 x, source (sign +1) or sink (-1)
  task automatic limit(input real sign, output real at_short, output real at_ovl);
    inp   = VMID + sign * DV;
    cload = 1e-9;
    gload = 1e-3;
    #10000;
    gload = 1.0 / R_OVL;
    #20000 at_ovl = sign * iout;
    gload = 1.0;
    #20000 at_short = sign * iout;
  endtask

  // limit at 1 Ohm after each code change, 15 us apiece, printed as model_SIDE_POINT_ma
  task automatic codes(input real sign);
    string side;
    side  = sign > 0 ? "src" : "snk";
    inp   = VMID + sign * DV;
    cload = 1e-9;
    gload = 1.0;
    foreach (point_name[p]) begin
      lim  = point_lim[p];
      trim = point_trim[p];
      #15000 $display("model_%s_%s_ma = %.5f", side, point_name[p], 1e3 * sign * iout);
    end
    lim  = 3'd3;
    trim = 5'd16;
  endtask

  // time from a 1 Ohm short until the output current stays within 20 % of its final value
  task automatic delay(input real sign, input real c, output real t20);
    real final_i, last_out;
    inp   = VMID + sign * DV;
    cload = c;
    gload = 1e-3;
    #20000;
    gload   = 1.0;
    t_close = $realtime;
    last_out = t_close;
    fork
      begin : watch
        forever begin
          #5;
          if ((sign * iout) > 1.2 * i_final || (sign * iout) < 0.8 * i_final)
            last_out = $realtime;
        end
      end
      #20000 disable watch;
    join
    t20   = (last_out - t_close) * 1e-3;
  endtask

  // slew (V/us) between VMID - 0.3 V and VMID + 0.3 V, 100 pF, no resistive load
  task automatic slew(output real rise_vus);
    real t1, t2;
    cload = 100e-12;
    gload = 0.0;
    inp   = VMID - 0.6;
    #20000;
    inp = VMID + 0.6;
    wait (out > VMID - 0.3) t1 = $realtime;
    wait (out > VMID + 0.3) t2 = $realtime;
    rise_vus = 0.6 / ((t2 - t1) * 1e-3);
  endtask

  // unity-gain bandwidth from the follower's small-step time constant
  task automatic bandwidth(output real gbw_mhz);
    real v0, t1;
    cload = 100e-12;
    gload = 0.0;
    inp   = VMID;
    #20000 v0 = out;
    inp = VMID + 0.01;
    t1  = $realtime;
    wait (out > v0 + 0.00632);
    gbw_mhz = 1.0 / (2.0 * 3.141592653589793 * ($realtime - t1) * 1e-3);
  endtask

  // Thermal shutdown in the source limit at 1 Ohm: the temperature ramps up until the flag
  // rises, 10 C further, down until it falls, then 2 C lower. Each figure is printed only
  // where its event happened, so a missing trip or release fails the bench.
  task automatic shutdown();
    inp         = VMID + DV;
    cload       = 1e-9;
    gload       = 1.0;
    temperature = T_START;
    #10000;

    while (flag_tsd !== 1'b1 && temperature < T_HIGHEST) #1 temperature += T_STEP;
    if (flag_tsd !== 1'b1) return;
    $display("tsd_trip_c = %.3f", temperature);

    repeat (1000) #1 temperature += T_STEP;
    $display("tsd_off_ma = %.5f", 1e3 * iout);

    while (flag_tsd !== 1'b0 && temperature > T_LOWEST) #1 temperature -= T_STEP;
    if (flag_tsd !== 1'b0) return;
    $display("tsd_release_c = %.3f", temperature);

    repeat (200) #1 temperature -= T_STEP;
    #10000 $display("tsd_restart_ma = %.5f", 1e3 * iout);
    temperature = 27.0;
  endtask

  real src_short, src_ovl, snk_short, snk_ovl, d_src, d_snk, sr, gbw;

  initial begin
    limit(1.0, src_short, src_ovl);
    limit(-1.0, snk_short, snk_ovl);
    codes(1.0);
    codes(-1.0);
    i_final = src_short;
    delay(1.0, 1e-9, d_src);
    i_final = snk_short;
    delay(-1.0, 1e-9, d_snk);
    slew(sr);
    bandwidth(gbw);
    shutdown();

    $display("model_src_lim3_ma = %.5f", 1e3 * src_short);
    $display("model_snk_lim3_ma = %.5f", 1e3 * snk_short);
    $display("pre_src_pct = %.4f", worse(pct(src_short), pct(src_ovl)));
    $display("pre_snk_pct = %.4f", worse(pct(snk_short), pct(snk_ovl)));
    $display("delay_src_us = %.4f", d_src);
    $display("delay_snk_us = %.4f", d_snk);
    $display("slew_vus = %.4f", sr);
    $display("gbw_mhz = %.4f", gbw);
    $finish;
  end

endmodule
