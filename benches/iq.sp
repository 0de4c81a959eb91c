* iq: quiescent supply current at the 20 mA code (LIM 3).
* Follower (INP at VDD/2 through 1 kOhm), 1 nF and 1 kOhm to VDD/2. From a transient (a
* DC operating point can leave the shifters' latches undecided): idd_ma is the mean
* current from VDD over 19-20 us, which includes the 10 uA of the IBIAS source (it hangs
* on VDD); iddd_ua is the mean current from VDDD; iload_ua the load's share.
.param lim=3 trim=16 test=0 lim_b=3 tlc=1
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1
Vin ins 0 {vdd/2}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test flag_src
+ flag_snk guepard_drive
Cl op 0 1n
Rl op mid 1k
.control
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
