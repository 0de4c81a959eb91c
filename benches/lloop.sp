* lloop: phase margin of the current-limit loop, broken at the comparator's sense input
.param cl=1n case=1
* cases 1 and 2 source at LIM 0 and 7, 3 and 4 sink
.param side={case < 2.5 ? 1 : 0}
.param lim={case == 1 ? 0 : (case == 3 ? 0 : 7)}
.param lim_src={lim} lim_snk={lim} trim=16 test=0
.param lim_src_b={lim} lim_src_c={lim} lim_snk_b={lim} lim_snk_c={lim} tlc=1 tlk=2
.param point=1 rload=1 record=0
.csparam case={case}
.csparam record={record}
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.include benches/lloop_nodeset.sp
.option num_threads=1

* partitions joined as in the top
* The sense cascode's drain reaches the comparison node through two ammeters with the AC
* current injected between them, where the high-impedance side meets the diode.
XA vdd 0 inp out out ibias gp gn vbn vbp idac ipor gd_amp
XL vdd 0 vddd out gp gn vbn vbp idac ipor lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd gp gn rdss rdss rdsk rdsk isrc xs isnk xk gd_limit
Vys isrc js 0
Vxs js xs 0
Iis 0 js dc 0 ac {side}
Vyk isnk jk 0
Vxk jk xk 0
Iik 0 jk dc 0 ac {1-side}

* follower 0.25 V off VDD/2
Vin vin 0 {vdd/2 + (2*side - 1)*0.25}
Rin vin inp 1k

* load, 1 Ohm for the DC limit, then 1.05 x that limit
Vam out load 0
Rload load mid {rload}
Rbase load mid 1k
Cload load 0 {cl}

.control
option reltol=1e-4
set name = ( src_lim0 src_lim7 snk_lim0 snk_lim7 )
set k = "$&case"
let point = 2*$k - 1
set first = "$&point"
let point = 2*$k
set second = "$&point"

alterparam point = $first
reset
op
if record > 0
  print all > lloop_bias_{$first}.txt
end
let r = 0.25/(1.05*abs(i(vam)))
alterparam rload = $&r
alterparam point = $second
reset

* bias for the nodeset table
if record > 0
  op
  print all > lloop_bias_{$second}.txt
end

ac dec 20 1 1g
if $k < 3
  let t = -i(vys)/i(vxs)
else
  let t = -i(vyk)/i(vxk)
end
wrdata lloop_{$name[$k]}_i.txt t
.endc
.end
