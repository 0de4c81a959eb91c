* sense: phase margin of each regulated-cascode loop of the sense mirrors
.param lim=3 trim=16 test=0
.param lim_src={lim} lim_snk={lim} lim_src_b={lim} lim_src_c={lim} lim_snk_b={lim}
.param lim_snk_c={lim} tlc=1 tlk=2
* OUT at out_v + out_k VDD, the load to ret_k VDD; side 1 breaks the source loop
.param point=1 side=1 out_v=0 out_k=0.5 ret_k=0.5 iload=0 rload=1k gain=1
.param record=0
.csparam record={record}
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.include benches/sense_nodeset.sp
.option num_threads=1

* partitions joined as in the top, each cascode loop broken at its booster's gate
XA vdd 0 inp inn out ibias gp gn vbn vbp idac ipor gd_amp
XL vdd 0 vddd out gp gn vbn vbp idac ipor lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0
+ test flag_src flag_snk flag_tsd gp gn rdss bins rdsk bink xs xs xk xk gd_limit
Vbs bins rdss dc 0 ac {side}
Vbk bink rdsk dc 0 ac {1-side}

* amplifier
* A gain of 5 holds OUT at VDD - 0.2 V, which a follower cannot reach.
Vin vin 0 {vdd/2 + (out_v + out_k*vdd - vdd/2)/gain}
Rin vin inp 1k
Rf out inn {gain > 1 ? (gain-1)*1k : 1}
Rg inn mid {gain > 1 ? 1k : 1T}

* load
Vret ret 0 {ret_k*vdd}
Vaml out outl 0
Rload outl ret {iload > 0 ? abs(out_v + out_k*vdd - ret_k*vdd)/iload : rload}
Cload out 0 1n

.control
option reltol=1e-4

* operating points, one a column
* The 40 mA points run with TEST = 1, so that the cut pull closes no second loop through
* the replica. At 40 mA the slices cannot pull OUT down to 0.2 V, so that point sits at 0.35 V.
set name  = ( src_q src_40ma src_snklimit src_out1v0 src_outtop snk_q snk_40ma snk_srclimit snk_out0v2 snk_out0v35_40ma snk_outtop snk_outtop_40ma )
set side  = ( 1     1        1            1          1          0     0        0            0          0               0          0 )
set lim   = ( 3     7        7            7          7          3     7        7            7          7               7          7 )
set test  = ( 0     1        0            0          0          0     1        0            0          1               0          1 )
set out_v = ( 0     0.25     -0.25        1.0        -0.2       0     -0.25    0.25         0.2        0.35            0.3        0.3 )
set out_k = ( 0.5   0.5      0.5          0          1          0.5   0.5      0.5          0          0               0.5        0.5 )
set ret_k = ( 0.5   0.5      0.5          0          0          0.5   0.5      0.5          1          1               1          1 )
set iload = ( 0     0.04     0            0.02       0.02       0     0.04     0            0.02       0.04            0.02       0.04 )
set rload = ( 1k    1k       4            1k         1k         1k    1k       4            1k         1k              1k         1k )
set gain  = ( 1     1        1            1          5          1     1        1            1          1               1          1 )
set inlim = ( 0     0        1            0          0          0     0        1            0          0               0          0 )

set missed = 0
set k = 1
foreach p $name
  alterparam point = $k
  alterparam side = $side[$k]
  alterparam lim = $lim[$k]
  alterparam test = $test[$k]
  alterparam out_v = $out_v[$k]
  alterparam out_k = $out_k[$k]
  alterparam ret_k = $ret_k[$k]
  alterparam iload = $iload[$k]
  alterparam rload = $rload[$k]
  alterparam gain = $gain[$k]
  reset

  ac dec 20 1 1g
  if $side[$k] = 1
    let t = -v(rdss)/v(bins)
  else
    let t = -v(rdsk)/v(bink)
  end
  wrdata sense_{$p}_v.txt t
  * the operating point again, from the one that the ac analysis found
  op

  * bias for the nodeset table
  if record > 0
    print all > sense_bias_{$k}.txt
  end

  * the point's OUT and load current, or the run fails
  * An opposite-limit point holds the far side at the LIM 7 limit, so OUT is not checked.
  let vt = $out_v[$k] + $out_k[$k]*v(vdd)
  let il = abs(i(vaml))
  let dv = abs(v(out) - vt)
  if $inlim[$k] = 1
    let iexp = 0.04
    let itol = 0.15*iexp
    let dv = 0
  else
    if $iload[$k] > 0
      let iexp = $iload[$k]
    else
      let iexp = abs(vt - v(ret))/$rload[$k]
    end
    let itol = 0.02*iexp + 50e-6
  end
  let di = abs(il - iexp)
  echo "* point $p: OUT $&v(out) V (aim $&vt), load $&il A (aim $&iexp)"
  if dv > 0.02
    echo "* missed: sense point $p: OUT $&v(out) V, aimed at $&vt V"
    let count = $missed + 1
    set missed = "$&count"
  end
  if di > itol
    echo "* missed: sense point $p: load current $&il A, aimed at $&iexp A"
    let count = $missed + 1
    set missed = "$&count"
  end

  let next = $k + 1
  set k = "$&next"
end
if $missed > 0
  echo "Error: $missed sense checks missed their OUT or load current"
  quit 1
end
.endc
.end
