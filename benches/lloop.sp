* lloop: phase margin of the current-limit loop, broken at the comparator's sense input
.param cl=1n case=1
* case 1, 2: source limit at LIM 0, 7; case 3, 4: sink limit at LIM 0, 7
.param side={case < 2.5 ? 1 : 0}
.param lim={case == 1 ? 0 : (case == 3 ? 0 : 7)}
.param trim=16 test=0 lim_b={lim} tlc=1
.param point=1 rload=1 record=0
.csparam case={case}
.csparam record={record}
.include benches/harness.sp
.include cells/guepard_drive.sp
.include benches/lloop_nodeset.sp
.option num_threads=1

* the two partitions joined as in the top, but for the sense-to-comparator joins: the
* sense cascode's drain (high impedance) reaches the comparison node (a diode) through two
* ammeters, and the AC current enters between them, so T = -i(vy)/i(vx)
XA vdd 0 inp out out ibias gp gn vbn vbp idac ipor gd_amp
XL vdd 0 vddd out gp gn vbn vbp idac ipor lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0
+ test flag_src flag_snk gp gn rdss rdss rdsk rdsk isrc xs isnk xk gd_limit
Vys isrc js 0
Vxs js xs 0
Iis 0 js dc 0 ac {side}
Vyk isnk jk 0
Vxk jk xk 0
Iik 0 jk dc 0 ac {1-side}

* follower at VDD/2 + 0.25 V (source) or VDD/2 - 0.25 V (sink), through 1 kOhm
Vin vin 0 {vdd/2 + (2*side - 1)*0.25}
Rin vin inp 1k

* load: the IP's current through an ammeter, 1 Ohm for the DC limit I_L, then 1.05 I_L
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

* bias for benches/lloop_nodeset.sp (benches/nodeset.py)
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
