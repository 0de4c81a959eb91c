* iq: quiescent supply current at the 20 mA code
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* follower
Vin ins 0 {vdd/2}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* load
Cl op 0 1n
Rl op mid 1k

.control
* from a transient, because an operating point can leave the shifters' latches undecided
tran 20n 20u
meas tran idd avg i(vdd) from=19u to=20u
meas tran iddd avg i(vddd) from=19u to=20u
let vload = v(op)-v(mid)
meas tran vo avg vload from=19u to=20u
let idd_ma = -1000*idd
let iddd_ua = -1e6*iddd
let iload_ua = 1e6*vo/1k
echo "idd_ma = $&idd_ma"
echo "iddd_ua = $&iddd_ua"
echo "iload_ua = $&iload_ua"
.endc
.end
