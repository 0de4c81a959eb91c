* step: overload steps of the follower, source and sink, and a change of limit code
* case 1: the source held in limit at 1 Ohm while LIM_SNK steps 0 -> 7 -> 0
* case 2: the sink held in limit at 1 Ohm while LIM_SRC steps 0 -> 7 -> 0
* case 3: the sink stepped at 1.45, 1.5 and 1.6 x the dc limit (k, l, m)
.param case=0
.csparam case={case}
.param inlim={case > 0.5 ? (case < 2.5 ? 1 : 0) : 0} hot={case > 2.5 ? 1 : 0}
.param lim_src={case == 2 ? 0 : 3} lim_snk={case == 1 ? 0 : 3} trim=16 test=0
.param lim_src_b={case == 1 ? 3 : (case == 2 ? 7 : 4)} lim_src_c={case == 2 ? 0 : (case == 1 ? 3 : 4)}
.param lim_snk_b={case == 1 ? 7 : (case == 2 ? 3 : 4)} lim_snk_c={case == 1 ? 0 : (case == 2 ? 3 : 4)}
.param tlc={inlim > 0.5 ? 10u : 161u} tlk={inlim > 0.5 ? 20u : 300u}
.param cl=1n
* 1.05, 1.3 and 1.5 x the dc limit, set in .control: cases b and e stay light at every
* corner, g to j ask past the 20 % band
.param gbs=0.084 gbk=0.084 gbs13=0.104 gbk13=0.104 gbs15=0.12 gbk15=0.12
.param gk145=0.116 gk15=0.12 gk16=0.128
.include benches/harness.sp
.include benches/pins.sp
.include cells/guepard_drive.sp
.option num_threads=1

* follower 0.25 V above, then below VDD/2
Vin ins0 0 pwl(0 {vdd/2+0.25} 75u {vdd/2+0.25} 75.1u {vdd/2-0.25} 153u {vdd/2-0.25}
+ 153.1u {vdd/2+0.25})
Vofs ins ins0 dc {case > 1.5 ? -0.5 : 0}
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim_src2 lim_src1 lim_src0 lim_snk2 lim_snk1
+ lim_snk0 trim4 trim3 trim2 trim1 trim0 test flag_src flag_snk flag_tsd guepard_drive

* load
Vam op out 0
Cl out 0 {cl}
Rl out mid 1k

* overloads, conductance in S with 10 ns edges: source a b g h c, sink d e i j f, then
* the LIM 3 -> 4 change in a 0.1 S source overload
Vg gsh 0 pwl(0 0 2u 0 2.01u 0.1 12u 0.1 12.01u 0 17u 0 17.01u {gbs} 27u {gbs} 27.01u 0
+ 32u 0 32.01u {gbs13} 42u {gbs13} 42.01u 0 47u 0 47.01u {gbs15} 57u {gbs15} 57.01u 0
+ 62u 0 62.01u 1 72u 1 72.01u 0
+ 80u 0 80.01u 0.1 90u 0.1 90.01u 0 95u 0 95.01u {gbk} 105u {gbk} 105.01u 0
+ 110u 0 110.01u {gbk13} 120u {gbk13} 120.01u 0 125u 0 125.01u {gbk15} 135u {gbk15} 135.01u 0
+ 140u 0 140.01u 1 150u 1 150.01u 0
+ 156u 0 156.01u 0.1 166u 0.1 166.01u 0)
* case 3: sink k l m
Vg3 gsh3 0 pwl(0 0 2u 0 2.01u {gk145} 12u {gk145} 12.01u 0 17u 0 17.01u {gk15} 27u {gk15}
+ 27.01u 0 32u 0 32.01u {gk16} 42u {gk16} 42.01u 0)
Bsh out mid I = v(out,mid)*(v(gsh)*(1-{inlim}-{hot})+v(gsh3)*{hot})
* 1 Ohm for the dc limit, on for the operating points only, and from 2 us in cases 1 and 2
Vgdc gdc 0 dc 0
Vgck gck 0 pwl(0 0 2u 0 2.01u {inlim})
Bdc out mid I = v(out,mid)*(v(gdc)+v(gck))

.control
if case > 2.5
alter vgdc dc=1
op
wrdata step_dc_snk.txt i(vam)
let g = 1.45*abs(i(vam))/0.25
set gk145_v = "$&g"
let g = 1.5*abs(i(vam))/0.25
set gk15_v = "$&g"
let g = 1.6*abs(i(vam))/0.25
set gk16_v = "$&g"
alterparam gk145 = $gk145_v
alterparam gk15 = $gk15_v
alterparam gk16 = $gk16_v
reset
option reltol=1e-4 abstol=1e-13
tran 25n 43u
wrdata step_hot_wave.txt i(vam)
else
if case > 0.5
  tran 10n 30u
  wrdata step_code_wave.txt i(vam)
else
alter vgdc dc=1
op
wrdata step_dc_src.txt i(vam)
let g = 1.05*abs(i(vam))/0.25
set gbs_v = "$&g"
let g = 1.3*abs(i(vam))/0.25
set gbs13_v = "$&g"
let g = 1.5*abs(i(vam))/0.25
set gbs15_v = "$&g"
alter vofs dc=-0.5
op
wrdata step_dc_snk.txt i(vam)
let g = 1.05*abs(i(vam))/0.25
set gbk_v = "$&g"
let g = 1.3*abs(i(vam))/0.25
set gbk13_v = "$&g"
let g = 1.5*abs(i(vam))/0.25
set gbk15_v = "$&g"
alterparam gbs = $gbs_v
alterparam gbk = $gbk_v
alterparam gbs13 = $gbs13_v
alterparam gbk13 = $gbk13_v
alterparam gbs15 = $gbs15_v
alterparam gbk15 = $gbk15_v
reset
* reltol 1e-4 and abstol 1e-13: at the defaults the step out of the light sink overload
* (105 us) collapsed the time step at typical with 100 pF, and at reltol 1e-4 alone at
* fast_hot with 100 pF
option reltol=1e-4 abstol=1e-13
tran 25n 167u
wrdata step_wave.txt i(vam)
end
end
.endc
.end
