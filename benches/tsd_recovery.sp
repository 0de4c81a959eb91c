tsd_recovery: the shutdown released below its trip, started tripped
* short 0: follower to VDD/2 + 0.25 V into 1 nF and 1 kOhm; short 1: the same into 1 Ohm
* to VDD/2 at LIM 3. The tsd command sets the temperature after this deck, 2 C under the
* block's release, where the detector has one state.
.param short=0
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.param tstop=20u
.csparam tstop={tstop}
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* follower
Vin ins 0 {vdd/2 + 0.25}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* load
Vam op out 0
Cl out 0 1n
Rl out mid {short > 0.5 ? 1 : 1k}

* tripped at the start: the detector's output and the gain nodes held for the operating point
.ic v(xdut.xl.tsd)={vdd} v(xdut.gp)={vdd} v(xdut.gn)=0

.control
tran 20n $&tstop
let err = v(op) - v(inp)
let iout = i(vam)
wrdata tsd_recovery_wave.txt err iout v(flag_tsd)
.endc
.end
