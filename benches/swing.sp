* swing: output swing while 20 mA is forced out of and into OUT at LIM 7
.param lim_src=7 lim_snk=7 trim=16 test=0
.param lim_src_b=7 lim_src_c=7 lim_snk_b=7 lim_snk_c=7 tlc=1 tlk=2
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* open loop, 0.2 V overdrive
* Each phase lasts 40 us, because the gain node's last volt is slow once the output
* device is in triode and the Miller capacitor charges from the gate side alone.
Vip ips 0 pwl(0 {vdd/2+0.2} 40u {vdd/2+0.2} 40.1u {vdd/2-0.2})
Rip ips inp 1k
Vin ins 0 {vdd/2}
Rin ins inn 1k
XDUT vdd 0 vddd inp inn op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* load
Cl op 0 100p
Ild op 0 pwl(0 0 0.1u 20m 40u 20m 40.1u -20m)

.control
tran 20n 80u
meas tran vhi find v(op) at=39.9u
meas tran vlo find v(op) at=79.9u
meas tran vdd_now find v(vdd) at=39.9u
let high_mv = 1000*(vdd_now - vhi)
let low_mv = 1000*vlo
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
.endc
.end
