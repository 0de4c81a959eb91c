* lloop: phase margin of the current-limit loop, broken at the pull (R1, R2).
* The whole circuit as a follower in its lightest overload, 1.05 x its limit at LIM 0
* (5 mA) and LIM 7 (40 mA), trim 16: an operating point with 1 Ohm to VDD/2 gives each
* copy's DC limit I_L, then its load is set to 0.25 V / (1.05 I_L), to VDD/2 from
* VDD/2 + 0.25 V (source) or VDD/2 - 0.25 V (sink); {cl} and 1 kOhm to VDD/2 too. Each copy wires the
* partitions of cells/guepard_drive.sp as the top does, but with the comparator's pull
* (PULLP into GP, or PULLN into GN) broken by Middlebrook's injections: a series AC
* source (T_v = -v_y/v_x) in one copy and an AC current into the break node
* (T_i = -i_y/i_x) in a second copy at the same operating point; the pull's driver is a
* mirror drain and its load a Miller node, so both are needed. Files
* lloop_<side>_lim<code>_v.txt and _i.txt; benches/post_loop.py combines them and gives
* pm_deg, the worst margin.
.param lim=7 trim=16 test=0 lim_b=7 tlc=1
.param cl=1n
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1
* the top, with both pulls brought out through injection points (AC magnitudes: vs, is
* on the source pull, vk, ik on the sink pull; all zero leaves the top as it is)
.subckt dutl VDD VSS VDDD INP OUT IB LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST
+ params: vs=0 is=0 vk=0 ik=0
XA VDD VSS INP OUT OUT ib gp gn vbn vbp idac ipor gd_amp
XL VDD VSS VDDD OUT gp gn vbn vbp idac ipor LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TEST fs fk pp pn rdss rdss rdsk rdsk gd_limit
Vzs pp js dc 0 ac {vs}
Vxs js gp 0
Izs 0 js dc 0 ac {is}
Vzk pn jk dc 0 ac {vk}
Vxk jk gn 0
Izk 0 jk dc 0 ac {ik}
Cfs fs VSS 50f
Cfk fk VSS 50f
.ends dutl
Rlo lo 0 1k
* source limit, LIM 0 and 7
XS0V vdd 0 vddd is o1 ibias lo lo lo trim4 trim3 trim2 trim1 trim0 test dutl vs=1
XIB2 vdd ib2 ibsrc
XS0I vdd 0 vddd is o2 ib2 lo lo lo trim4 trim3 trim2 trim1 trim0 test dutl is=1
XIB3 vdd ib3 ibsrc
XS7V vdd 0 vddd is o3 ib3 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutl vs=1
XIB4 vdd ib4 ibsrc
XS7I vdd 0 vddd is o4 ib4 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutl is=1
* sink limit, LIM 0 and 7
XIB5 vdd ib5 ibsrc
XK0V vdd 0 vddd ik o5 ib5 lo lo lo trim4 trim3 trim2 trim1 trim0 test dutl vk=1
XIB6 vdd ib6 ibsrc
XK0I vdd 0 vddd ik o6 ib6 lo lo lo trim4 trim3 trim2 trim1 trim0 test dutl ik=1
XIB7 vdd ib7 ibsrc
XK7V vdd 0 vddd ik o7 ib7 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutl vk=1
XIB8 vdd ib8 ibsrc
XK7I vdd 0 vddd ik o8 ib8 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutl ik=1
Vis vis 0 {vdd/2+0.25}
Ris vis is 1k
Vik vik 0 {vdd/2-0.25}
Rik vik ik 1k
* overload loads: 1 Ohm for the DC limit, then 1.05 x the limit (set in .control)
.param rs0=1 rs7=1 rk0=1 rk7=1
R1 o1 mid {rs0}
R2 o2 mid {rs0}
R3 o3 mid {rs7}
R4 o4 mid {rs7}
R5 o5 mid {rk0}
R6 o6 mid {rk0}
R7 o7 mid {rk7}
R8 o8 mid {rk7}
Rb1 o1 mid 1k
Rb2 o2 mid 1k
Rb3 o3 mid 1k
Rb4 o4 mid 1k
Rb5 o5 mid 1k
Rb6 o6 mid 1k
Rb7 o7 mid 1k
Rb8 o8 mid 1k
C1 o1 0 {cl}
C2 o2 0 {cl}
C3 o3 0 {cl}
C4 o4 0 {cl}
C5 o5 0 {cl}
C6 o6 0 {cl}
C7 o7 0 {cl}
C8 o8 0 {cl}
.control
* tighter relative tolerance: the operating points of several copies in limit converge
* with it (doc/notes/dc-operating-point.md)
option reltol=1e-4
op
let r = 0.25*1/(1.05*abs(v(o1)-v(mid)))
alterparam rs0 = $&r
let r = 0.25*1/(1.05*abs(v(o3)-v(mid)))
alterparam rs7 = $&r
let r = 0.25*1/(1.05*abs(v(o5)-v(mid)))
alterparam rk0 = $&r
let r = 0.25*1/(1.05*abs(v(o7)-v(mid)))
alterparam rk7 = $&r
reset
ac dec 20 1 1g
let t = -v(xs0v.pp)/v(xs0v.js)
wrdata lloop_src_lim0_v.txt t
let t = -i(v.xs0i.vzs)/i(v.xs0i.vxs)
wrdata lloop_src_lim0_i.txt t
let t = -v(xs7v.pp)/v(xs7v.js)
wrdata lloop_src_lim7_v.txt t
let t = -i(v.xs7i.vzs)/i(v.xs7i.vxs)
wrdata lloop_src_lim7_i.txt t
let t = -v(xk0v.pn)/v(xk0v.jk)
wrdata lloop_snk_lim0_v.txt t
let t = -i(v.xk0i.vzk)/i(v.xk0i.vxk)
wrdata lloop_snk_lim0_i.txt t
let t = -v(xk7v.pn)/v(xk7v.jk)
wrdata lloop_snk_lim7_v.txt t
let t = -i(v.xk7i.vzk)/i(v.xk7i.vxk)
wrdata lloop_snk_lim7_i.txt t
.endc
.end
