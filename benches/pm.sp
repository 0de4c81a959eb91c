* pm: phase margin of the follower at unity gain
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.param cl=1n rl=1k
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* follower
Vin ins 0 {vdd/2}
Rin ins inp 1k
XDUT vdd 0 vddd inp inn op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* loop broken at INN, a gate, where voltage injection is exact
Vinj inn op dc 0 ac 1

* load
Cl op 0 {cl}
Rl op mid {rl}

.control
ac dec 20 1 1g
let t = -v(op)/v(inn)
wrdata pm_v.txt t
.endc
.end
