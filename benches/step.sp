* step: overload steps of the follower, source and sink, and a change of limit code.
* Follower (INP through 1 kOhm) at VDD/2 + 0.25 V, LIM 3 (20 mA), trim 16; load {cl}
* and 1 kOhm to VDD/2. Bench conductances to VDD/2 close with 10 ns edges and hold 10 us:
*   a 10 Ohm (2-12 us), b 1.05 x the DC limit at 0.25 V (17-27 us; the conductance is
*   set from the operating point below, so that the case is a light overload whatever
*   the corner and the untrimmed limit),
*   c 1 Ohm (32-42 us); INP steps to VDD/2 - 0.25 V at 45 us; then the sink cases
*   d, e, f at 50, 65 and 80 us. At 93 us INP returns to VDD/2 + 0.25 V; 10 Ohm closes at
*   96 us and LIM goes 3 -> 4 at 101 us (all bits on one 10 ns edge); opens at 106 us.
* Before the transient, two operating points with 1 Ohm closed give the DC limit at this
* corner and code (source and sink): the reference of cases c and f, and the load of
* cases b and e (1.05 x that limit).
* The figures are made by benches/post_step.py from step_wave.txt and step_dc_src.txt, step_dc_snk.txt.
.param lim=3 trim=16 test=0 lim_b=4 tlc=101u
.param cl=1n
* conductances of cases b (source) and e (sink), set in .control from the DC limit
.param gbs=0.084 gbk=0.084
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1
Vin ins0 0 pwl(0 {vdd/2+0.25} 45u {vdd/2+0.25} 45.1u {vdd/2-0.25} 93u {vdd/2-0.25}
+ 93.1u {vdd/2+0.25})
Vofs ins ins0 dc 0
Rin ins inp 1k
XDUT vdd 0 vddd inp op op ibias lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test flag_src
+ flag_snk guepard_drive
* ammeter: the IP's own output current
Vam op out 0
Cl out 0 {cl}
Rl out mid 1k
* the overload: a bench conductance (S) ramped in 10 ns
Vg gsh 0 pwl(0 0 2u 0 2.01u 0.1 12u 0.1 12.01u 0 17u 0 17.01u {gbs} 27u {gbs} 27.01u 0
+ 32u 0 32.01u 1 42u 1 42.01u 0 50u 0 50.01u 0.1 60u 0.1 60.01u 0 65u 0 65.01u {gbk}
+ 75u {gbk} 75.01u 0 80u 0 80.01u 1 90u 1 90.01u 0 96u 0 96.01u 0.1 106u 0.1 106.01u 0)
Bsh out mid I = v(out,mid)*v(gsh)
* the DC-limit load (1 Ohm), on for the operating points only
Vgdc gdc 0 dc 0
Bdc out mid I = v(out,mid)*v(gdc)
.control
alter vgdc dc=1
op
wrdata step_dc_src.txt i(vam)
let g = 1.05*abs(i(vam))/0.25
set gbs_v = "$&g"
alter vofs dc=-0.5
op
wrdata step_dc_snk.txt i(vam)
let g = 1.05*abs(i(vam))/0.25
set gbk_v = "$&g"
alterparam gbs = $gbs_v
alterparam gbk = $gbk_v
reset
tran 10n 107u
wrdata step_wave.txt i(vam)
.endc
.end
