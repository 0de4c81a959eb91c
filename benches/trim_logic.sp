* trim_logic: gd_trim_ctrl runs the production trim on the IP, at the typical corner
.param lim_src=5 lim_snk=2 trim=16 test=1
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1 reltol=1e-4

* follower at VDD/2
Rin mid inp 1k
XDUT vdd 0 vddd inp out out ibias src2 src1 src0 snk2 snk1 snk0 trim4 trim3 trim2 trim1
+ trim0 test flag_src flag_snk flag_tsd guepard_drive

* tester load, on once the logic has set both codes to 3 and TEST_A (1.45 us)
Cout out 0 1n
Itest out 0 pwl(0 0 2u 0 2.1u 20m)

* tester pins: reset, then TEST raised, then the load
* LIM_SRC_PIN and LIM_SNK_PIN hold codes other than 3 and apart, so that a half that TEST
* does not force fails the mode check below.
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {vddd})
Vtst tst 0 pwl(0 0 1.2u 0 1.21u {vddd*test})
Vovr ovr 0 0
Vtp4 tp4 0 {vddd*bit(trim,4)}
Vtp3 tp3 0 {vddd*bit(trim,3)}
Vtp2 tp2 0 {vddd*bit(trim,2)}
Vtp1 tp1 0 {vddd*bit(trim,1)}
Vtp0 tp0 0 {vddd*bit(trim,0)}
Vsp2 sp2 0 {vddd*bit(lim_src,2)}
Vsp1 sp1 0 {vddd*bit(lim_src,1)}
Vsp0 sp0 0 {vddd*bit(lim_src,0)}
Vkp2 kp2 0 {vddd*bit(lim_snk,2)}
Vkp1 kp1 0 {vddd*bit(lim_snk,1)}
Vkp0 kp0 0 {vddd*bit(lim_snk,0)}

* 10 MHz clock
Aclk 0 d_clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[1e7 1e7] duty_cycle=0.5 rise_delay=100p
+ fall_delay=100p)

* trim logic, vectors in the order of gd_trim_ctrl_cosim's ports
Ain [rst_n tst ovr tp4 tp3 tp2 tp1 tp0 sp2 sp1 sp0 kp2 kp1 kp0 flag_src]
+ [d_rst_n d_test d_ovr d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_sp2 d_sp1 d_sp0 d_kp2 d_kp1 d_kp0
+ d_flag] pin_in
Alogic [d_clk d_rst_n d_test d_ovr d_tp4 d_tp3 d_tp2 d_tp1 d_tp0 d_sp2 d_sp1 d_sp0 d_kp2 d_kp1
+ d_kp0 d_flag]
+ [d_src2 d_src1 d_src0 d_snk2 d_snk1 d_snk0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_a
+ d_done d_fail] trim_ctrl
Aout [d_src2 d_src1 d_src0 d_snk2 d_snk1 d_snk0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_a
+ d_done d_fail]
+ [src2_q src1_q src0_q snk2_q snk1_q snk0_q trim4_q trim3_q trim2_q trim1_q trim0_q test_q
+ done_q fail_q] reg_out
.model pin_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["gd_trim_ctrl_cosim.vvp"] delay=500p
.model reg_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

* register outputs into the IP's pins
Rsrc2 src2_q src2 1k
Rsrc1 src1_q src1 1k
Rsrc0 src0_q src0 1k
Rsnk2 snk2_q snk2 1k
Rsnk1 snk1_q snk1 1k
Rsnk0 snk0_q snk0 1k
Rtrim4 trim4_q trim4 1k
Rtrim3 trim3_q trim3 1k
Rtrim2 trim2_q trim2 1k
Rtrim1 trim1_q trim1 1k
Rtrim0 trim0_q trim0 1k
Rtest test_q test 1k

.control
* Compile the logic from this tree before every run. d_cosim goes on with its outputs at
* zero when its image is missing or stale, and shell ignores a failed compile.
shell rm -f gd_trim_ctrl_cosim.vvp
shell iverilog -g2012 -s gd_trim_ctrl_cosim -o gd_trim_ctrl_cosim.vvp $ROOT/rtl/gd_trim_ctrl_cosim.sv $ROOT/rtl/gd_trim_ctrl.sv || echo "Error: gd_trim_ctrl did not compile"
* DONE rises at about 83 us with the RTL's SETTLE of 160
* The step is held to 5 ns. With longer steps the transistors rejected one across the
* logic's output at 1.45 us, after d_cosim had already run Icarus to it, and the shim
* printed a time reversal, which voids the run.
tran 50n 90u 0 5n

* registers: both codes 3 and TEST_A held from the load on, DONE risen
let hi = v(vddd)/2
let trim_reg = 16*(v(trim4_q) gt hi) + 8*(v(trim3_q) gt hi) + 4*(v(trim2_q) gt hi) + 2*(v(trim1_q) gt hi) + (v(trim0_q) gt hi)
let src_reg = 4*(v(src2_q) gt hi) + 2*(v(src1_q) gt hi) + (v(src0_q) gt hi)
let snk_reg = 4*(v(snk2_q) gt hi) + 2*(v(snk1_q) gt hi) + (v(snk0_q) gt hi)
let done_reg = v(done_q) gt hi
let fail_reg = v(fail_q) gt hi
let test_reg = v(test_q) gt hi
let mode_slip = abs(src_reg - 3) + abs(snk_reg - 3) + 1 - test_reg
meas tran mode_slip_max max mode_slip from=2u to=90u
meas tran t_done when done_reg=0.5 rise=1
meas tran code_end find trim_reg at=90u
meas tran done_end find done_reg at=90u
meas tran fail_end find fail_reg at=90u
if mode_slip_max > 0
  echo "Error: LIM_SRC 3, LIM_SNK 3 and TEST_A did not hold through the trim"
  quit 1
end
if done_end < 1
  echo "Error: DONE did not rise"
  quit 1
end

* code, DONE and TRIM_FAIL at the end
let done_us = 1e6*t_done
echo "code = $&code_end"
echo "done = $&done_end"
echo "trim_fail = $&fail_end"
echo "done_us = $&done_us"
wrdata trim_logic_wave.txt trim_reg v(flag_src) v(out) done_reg
.endc
.end
