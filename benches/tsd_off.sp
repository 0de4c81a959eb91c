tsd_off: output current with the shutdown tripped, follower into 1 Ohm to VDD/2
* side 1 asks to source (input 0.25 V above VDD/2), side -1 to sink; the temperature is
* set after this deck by the tsd command, 10 C above the block's trip
.param side=1
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
* gmin 1e-11: at the default the sink case's operating point failed at fast_hot with the
* comparator's lag holds; itl1 500 and 50 gmin steps: at the defaults the source case's
* failed there with the DAC's idle clamp
.option num_threads=1 gmin=1e-11 itl1=500 gminsteps=50

* follower
Vin ins 0 {vdd/2 + side*0.25}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* short to VDD/2
Vam op out 0
Cl out 0 1n
Rsh out mid 1

.control
* from a transient, because an operating point can leave the shifters' latches undecided
tran 20n 5u
meas tran iout avg i(vam) from=4u to=5u
meas tran flag find v(flag_tsd) at=5u
meas tran gp find v(xdut.gp) at=5u
meas tran gn find v(xdut.gn) at=5u
let off_ua = 1e6*iout
let flag_v = flag
let gp_drop_mv = 1000*(v(vdd)[0] - gp)
let gn_mv = 1000*gn
echo "off_ua = $&off_ua"
echo "flag_tsd_v = $&flag_v"
echo "gp_drop_mv = $&gp_drop_mv"
echo "gn_mv = $&gn_mv"
.endc
.end
