`timescale 1ns/1ps

module tb_sweep;

  localparam real VDD  = `VDD_V;
  localparam real VMID = VDD / 2.0;
  localparam real DV   = 0.25;

  real        inp = VMID, out, iout, cload = 1e-9, gload = 1e-3;
  logic [2:0] lim_src = 3'd0, lim_snk = 3'd0;
  logic [4:0] trim = 5'd16;
  logic       flag_src, flag_snk;

  gd_model #(
`include "gd_model_params.svh"
  ) dut (
    .inp(inp), .inn(out), .iload(0.0), .cload(cload), .gload(gload),
    .lim_src(lim_src), .lim_snk(lim_snk), .trim(trim), .test_a(1'b0),
    .out(out), .iout(iout), .flag_src(flag_src), .flag_snk(flag_snk)
  );

  real sign_list[2] = '{1.0, -1.0};
  real sign, i_final, i_peak, t_close, last_out;

  // codes: own on the driven side, other on the other side
  task automatic set_codes(input real sign, input int own, input int other);
    lim_src = sign > 0 ? own : other;
    lim_snk = sign > 0 ? other : own;
  endtask

  initial begin
    // limit at 1 Ohm against every code of its own side, the other side's code held at 0
    foreach (sign_list[k]) begin
      sign  = sign_list[k];
      inp   = VMID + sign * DV;
      gload = 1.0;
      for (int l = 0; l < 8; l++)
        for (int t = 0; t < 32; t++) begin
          set_codes(sign, l, 0);
          trim = t;
          #10000;
          $display("limit %s %0d %0d %.5f", sign > 0 ? "src" : "snk", l, t, 1e3 * sign * iout);
        end
    end

    // limit at its own LIM 3, TRIM 16, against every code of the other side
    trim = 5'd16;
    foreach (sign_list[k]) begin
      sign  = sign_list[k];
      inp   = VMID + sign * DV;
      gload = 1.0;
      set_codes(sign, 3, 0);
      #20000;
      for (int l = 0; l < 8; l++) begin
        set_codes(sign, 3, l);
        #10000;
        $display("cross %s %0d %.5f", sign > 0 ? "src" : "snk", l, 1e3 * sign * iout);
      end
    end

    // overload step at every code of its own side, the other side's at 0, TRIM 16, 1 nF
    // with 1 kOhm
    foreach (sign_list[k]) begin
      sign = sign_list[k];
      for (int l = 0; l < 8; l++) begin
        set_codes(sign, l, 0);
        inp   = VMID + sign * DV;
        gload = 1.0;
        #30000 i_final = sign * iout;
        gload = 1e-3;
        #20000;
        gload    = 1.0;
        t_close  = $realtime;
        last_out = t_close;
        i_peak   = 0.0;
        repeat (6000) begin
          #5;
          if (sign * iout > i_peak) i_peak = sign * iout;
          if (sign * iout > 1.2 * i_final || sign * iout < 0.8 * i_final) last_out = $realtime;
        end
        $display("step %s %0d %.5f %.5f %.4f", sign > 0 ? "src" : "snk", l, 1e3 * i_final,
                 1e3 * i_peak, (last_out - t_close) * 1e-3);
        gload = 1e-3;
        #20000;
      end
    end
    $finish;
  end

endmodule
