model_slew: slew rate of the follower, the model's amplifier figure
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1
Vin ins 0 pwl(0 {vdd/2-0.6} 2u {vdd/2-0.6} 2.01u {vdd/2+0.6} 8u {vdd/2+0.6} 8.01u {vdd/2-0.6})
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive
Cl op 0 100p
.control
tran 10n 14u 0 10n
let vmid = v(vdd)[0]/2
let lo = vmid - 0.3
let hi = vmid + 0.3
meas tran tr1 when v(op)=lo rise=1 from=2u
meas tran tr2 when v(op)=hi rise=1 from=2u
meas tran tf1 when v(op)=hi fall=1 from=8u
meas tran tf2 when v(op)=lo fall=1 from=8u
let rise_vus = 0.6/(tr2 - tr1)/1e6
let fall_vus = 0.6/(tf2 - tf1)/1e6
echo "slew_rise_vus = $&rise_vus"
echo "slew_fall_vus = $&fall_vus"
.endc
.end
