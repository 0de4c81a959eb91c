* rail_short: the 1 Ohm short in limit jumps from VDD/2 to the far rail
.param lim_src=3 lim_snk=3 trim=16 test=0
.param lim_src_b=3 lim_src_c=3 lim_snk_b=3 lim_snk_c=3 tlc=1 tlk=2
* side 1: sourcing, the far end to VSS; side 0: sinking, the far end to VDD
.param side=1
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* follower 0.25 V beyond VDD/2 on the limited side
Vin ins 0 {vdd/2 + (2*side - 1)*0.25}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* load: 1 nF, 1 kOhm, and 1 Ohm to a far end that leaves VDD/2 at 10 us in 10 ns
Vam op out 0
Cl out 0 1n
Rl out mid 1k
Vfar far 0 pwl(0 {vdd/2} 10u {vdd/2} 10.01u {side > 0.5 ? 0 : vdd})
Rsh out far 1

.control
set sides = ( src snk )
set k = 1
foreach s $sides
  if $k = 2
    alterparam side = 0
    reset
  end
  tran 2n 16u 0 2n
  let i = abs(i(vam))
  meas tran i_before avg i from=9u to=10u
  meas tran i_after avg i from=15u to=16u
  meas tran i_peak max i from=10u to=15u
  let band = 1.2*i_after
  meas tran t_back when i=band fall=last from=10u to=16u
  let peak_ma = 1000*i_peak
  let before_ma = 1000*i_before
  let after_ma = 1000*i_after
  let over_ns = 1e9*(t_back - 10u)
  echo "{$s}_before_ma = $&before_ma"
  echo "{$s}_after_ma = $&after_ma"
  echo "{$s}_peak_ma = $&peak_ma"
  echo "{$s}_over_ns = $&over_ns"
  wrdata rail_short_{$s}.txt i(vam)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
