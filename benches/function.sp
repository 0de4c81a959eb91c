* function: the whole circuit as a follower through an overload, its pins from gd_trim_ctrl
.param lim_src=3 lim_snk=5 lim_src_b=5 lim_snk_b=3 tlc=42u trim=16 test=0
.include benches/harness.sp
.include cells/guepard_drive.sp
* Both codes change on one clock edge at tlc: at the default reltol the step collapsed
* 5 ns later, while the DAC's switches settled.
.option num_threads=1 reltol=1e-4

* follower 0.25 V above, then below VDD/2
Vin ins 0 pwl(0 {vdd/2+0.25} 41u {vdd/2+0.25} 41.1u {vdd/2-0.25})
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias src2 src1 src0 snk2 snk1 snk0 trim4 trim3 trim2 trim1
+ trim0 test flag_src flag_snk flag_tsd guepard_drive

* load
Vam op out 0
Cl out 0 1n
Rl out mid 1k

* 10 Ohm short, conductance in S with 10 ns edges
Vg gsh 0 pwl(0 0 10u 0 10.01u 0.1 30u 0.1 30.01u 0 50u 0 50.01u 0.1 70u 0.1 70.01u 0)
Bsh out mid I = v(out,mid)*v(gsh)

* tester pins
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {vddd})
Vtst tst 0 {vddd*test}
Vovr ovr 0 {vddd}
Vtp4 tp4 0 {vddd*bit(trim,4)}
Vtp3 tp3 0 {vddd*bit(trim,3)}
Vtp2 tp2 0 {vddd*bit(trim,2)}
Vtp1 tp1 0 {vddd*bit(trim,1)}
Vtp0 tp0 0 {vddd*bit(trim,0)}

* LIM_SRC_PIN 3 through the source short, LIM_SNK_PIN 3 through the sink short
* The code held by the other half differs (5), so a source and sink code swapped anywhere
* from pin to DAC shows as a wrong short current. Both buses change at tlc, between the
* first release and the sink short.
Vsp2 sp2 0 pwl(0 {vddd*bit(lim_src,2)} {tlc} {vddd*bit(lim_src,2)} {tlc+10n} {vddd*bit(lim_src_b,2)})
Vsp1 sp1 0 pwl(0 {vddd*bit(lim_src,1)} {tlc} {vddd*bit(lim_src,1)} {tlc+10n} {vddd*bit(lim_src_b,1)})
Vsp0 sp0 0 pwl(0 {vddd*bit(lim_src,0)} {tlc} {vddd*bit(lim_src,0)} {tlc+10n} {vddd*bit(lim_src_b,0)})
Vkp2 kp2 0 pwl(0 {vddd*bit(lim_snk,2)} {tlc} {vddd*bit(lim_snk,2)} {tlc+10n} {vddd*bit(lim_snk_b,2)})
Vkp1 kp1 0 pwl(0 {vddd*bit(lim_snk,1)} {tlc} {vddd*bit(lim_snk,1)} {tlc+10n} {vddd*bit(lim_snk_b,1)})
Vkp0 kp0 0 pwl(0 {vddd*bit(lim_snk,0)} {tlc} {vddd*bit(lim_snk,0)} {tlc+10n} {vddd*bit(lim_snk_b,0)})

* 10 MHz clock
* A digital clock: an analog pulse through a bridge cuts the time step at every edge and
* took three times as long.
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
Aout [d_src2 d_src1 d_src0 d_snk2 d_snk1 d_snk0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_a]
+ [src2_q src1_q src0_q snk2_q snk1_q snk0_q trim4_q trim3_q trim2_q trim1_q trim0_q test_q]
+ reg_out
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
* The step is held to 10 ns: with the drawn core, a free step stopped at fast_hot 0.4 us
* after the sink short opened (timestep too small).
tran 20n 82u 0 10n

* registers against the tester's pins from 9 us to the end, but for 1 us after the codes
* change at tlc (42 us): the registers take a new code 4 clocks after the pins settle.
* A .control meas reads no deck parameter, so the times are written out.
let hi = v(vddd)/2
let regs = 2048*(v(src2_q) gt hi) + 1024*(v(src1_q) gt hi) + 512*(v(src0_q) gt hi) + 256*(v(snk2_q) gt hi) + 128*(v(snk1_q) gt hi) + 64*(v(snk0_q) gt hi) + 32*(v(trim4_q) gt hi) + 16*(v(trim3_q) gt hi) + 8*(v(trim2_q) gt hi) + 4*(v(trim1_q) gt hi) + 2*(v(trim0_q) gt hi) + (v(test_q) gt hi)
let pins = 2048*(v(sp2) gt hi) + 1024*(v(sp1) gt hi) + 512*(v(sp0) gt hi) + 256*(v(kp2) gt hi) + 128*(v(kp1) gt hi) + 64*(v(kp0) gt hi) + 32*(v(tp4) gt hi) + 16*(v(tp3) gt hi) + 8*(v(tp2) gt hi) + 4*(v(tp1) gt hi) + 2*(v(tp0) gt hi) + (v(tst) gt hi)
let slip = abs(regs - pins)
meas tran reg_slip_a max slip from=9u to=42u
meas tran reg_slip_b max slip from=43u to=82u
if reg_slip_a > 0 or reg_slip_b > 0
  echo "Error: the logic's registers differ from the tester's pins after 9 us"
  quit 1
end

* follower error 10 us after each release, limited current at the end of each short
let verr = v(op)-v(inp)
meas tran e1 find verr at=40u
meas tran e2 find verr at=80u
meas tran is1 find i(vam) at=29.9u
meas tran is2 find i(vam) at=69.9u
let a1 = abs(e1)
let a2 = abs(e2)
let err_mv = 1000*a1
if a2 > a1
  let err_mv = 1000*a2
end
let ishort_src_ma = 1000*is1
let ishort_snk_ma = 1000*is2
let ishort_ma = abs(ishort_src_ma)
if abs(ishort_snk_ma) > ishort_ma
  let ishort_ma = abs(ishort_snk_ma)
end
echo "err_mv = $&err_mv"
echo "ishort_src_ma = $&ishort_src_ma"
echo "ishort_snk_ma = $&ishort_snk_ma"
echo "ishort_ma = $&ishort_ma"
wrdata function_wave.txt v(inp) v(op) i(vam)
.endc
.end
