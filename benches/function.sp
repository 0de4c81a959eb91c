* function: the whole circuit as a follower, through an overload and back.
* INP (through 1 kOhm, 100 ns edges) sits at VDD/2 + 0.25 V; a 10 Ohm short to VDD/2
* closes at 10 us and opens at 30 us (10 ns edges); INP steps to VDD/2 - 0.25 V at 41 us;
* the short closes again at 50 us and opens at 70 us. Load: 1 nF and 1 kOhm to VDD/2.
* err_mv: the worse |OUT - INP| 10 us after each release (40 us and 80 us), in mV.
* ishort_src_ma, ishort_snk_ma: the IP's output current at the end of each short (the
* limited current), in mA; ishort_ma: the larger magnitude of the two.
.param lim=3 trim=16 test=0 lim_b=3 tlc=1
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1
Vin ins 0 pwl(0 {vdd/2+0.25} 41u {vdd/2+0.25} 41.1u {vdd/2-0.25})
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test flag_src
+ flag_snk guepard_drive
* ammeter: the IP's own output current
Vam op out 0
Cl out 0 1n
Rl out mid 1k
* the short: a bench conductance ramped in 10 ns (0.1 S = 10 Ohm)
Vg gsh 0 pwl(0 0 10u 0 10.01u 0.1 30u 0.1 30.01u 0 50u 0 50.01u 0.1 70u 0.1 70.01u 0)
Bsh out mid I = v(out,mid)*v(gsh)
.control
* the step is held to 10 ns: with the drawn core, a free step stopped at fast_hot 0.4 us
* after the sink short opened (timestep too small)
tran 20n 82u 0 10n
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
