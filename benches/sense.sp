* sense: phase margin of each regulated-cascode loop of the sense mirrors.
* The whole circuit as a follower, one copy per operating point, with the partitions of
* cells/guepard_drive.sp wired as in the top except that each copy breaks one cascode
* loop at its booster input (a MOS gate) with a series AC source: T = -v(RDS)/v(BIN).
* Operating points (R7): quiescent (q: INP VDD/2, 1 kOhm, LIM 3); 40 mA (LIM 7, follower
* at VDD/2 +- 0.25 V into 6 Ohm: 42 mA, with TEST = 1 so that the limit's pull, cut,
* does not close a second loop through the replica); the other half at its limit (LIM 7,
* 4 Ohm, TEST = 0: the source loop while the sink limits at 40 mA, and the reverse); the ends of the sense range
* (source: OUT 1.0 V sourcing 20 mA into 50 Ohm to VSS, and OUT VDD-0.2 V; sink: OUT
* 0.2 V, and OUT VDD-1.0 V sinking 20 mA from 50 Ohm to VDD). Each copy writes
* sense_<side>_<point>_v.txt; benches/post_loop.py gives the worst margins src_pm_deg and
* snk_pm_deg.
.param lim=7 trim=16 test=0 lim_b=7 tlc=1
.include benches/harness.sp
.include cells/guepard_drive.sp
.option num_threads=1
* the top, with the source (s = 1) or sink (s = 0) cascode loop broken
.subckt dutb VDD VSS VDDD INP OUT IB LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST
+ params: s=1
XA VDD VSS INP OUT OUT ib gp gn vbn vbp idac ipor gd_amp
XL VDD VSS VDDD OUT gp gn vbn vbp idac ipor LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TEST fs fk gp gn rdss bins rdsk bink gd_limit
Vis bins rdss dc 0 ac {s}
Vik bink rdsk dc 0 ac {1-s}
Cfs fs VSS 50f
Cfk fk VSS 50f
.ends dutb
* LIM 3 pins for the copies that run at the 20 mA code; TEST = 1 for the two 40 mA copies
Rlo lo 0 1k
Rte vddd test1 1k
* --- source loop ---
XSQ vdd 0 vddd iq oq ibias lo lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=1
XIB2 vdd ib2 ibsrc
XS40 vdd 0 vddd is oas ib2 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test1 dutb s=1
XIB3 vdd ib3 ibsrc
XSK40 vdd 0 vddd ik oak ib3 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=1
XIB4 vdd ib4 ibsrc
XSLO vdd 0 vddd i10 osl ib4 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=1
XIB5 vdd ib5 ibsrc
XSHI vdd 0 vddd ihs osh ib5 lo lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=1
* --- sink loop ---
XIB6 vdd ib6 ibsrc
XKQ vdd 0 vddd iq okq ib6 lo lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=0
XIB7 vdd ib7 ibsrc
XKS40 vdd 0 vddd is obs ib7 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=0
XIB8 vdd ib8 ibsrc
XK40 vdd 0 vddd ik obk ib8 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test1 dutb s=0
XIB9 vdd ib9 ibsrc
XKLO vdd 0 vddd i02 okl ib9 lo lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=0
XIB10 vdd ib10 ibsrc
XKHI vdd 0 vddd i1h okh ib10 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 test dutb s=0
* inputs (through 1 kOhm)
Viq viq 0 {vdd/2}
Riq viq iq 1k
Vis vis 0 {vdd/2+0.25}
Ris vis is 1k
Vik vik 0 {vdd/2-0.25}
Rik vik ik 1k
Vi10 vi10 0 1.0
Ri10 vi10 i10 1k
Vihs vihs 0 {vdd-0.2}
Rihs vihs ihs 1k
Vi02 vi02 0 0.2
Ri02 vi02 i02 1k
Vi1h vi1h 0 {vdd-1.0}
Ri1h vi1h i1h 1k
* loads
Rq1 oq mid 1k
Rq2 okq mid 1k
Rs1 oas mid 6
Rs2 obs mid 4
Rk1 oak mid 4
Rk2 obk mid 6
Rsl osl 0 50
Rsh osh mid 1k
Rkl okl mid 1k
Rkh okh vdd 50
Cq1 oq 0 1n
Cq2 okq 0 1n
Cs1 oas 0 1n
Cs2 obs 0 1n
Ck1 oak 0 1n
Ck2 obk 0 1n
Csl osl 0 1n
Csh osh 0 1n
Ckl okl 0 1n
Ckh okh 0 1n
.control
* tighter relative tolerance: the operating points of several copies in limit converge
* with it (doc/notes/dc-operating-point.md)
option reltol=1e-4
ac dec 20 1 1g
let t = -v(xsq.rdss)/v(xsq.bins)
wrdata sense_src_q_v.txt t
let t = -v(xs40.rdss)/v(xs40.bins)
wrdata sense_src_40ma_v.txt t
let t = -v(xsk40.rdss)/v(xsk40.bins)
wrdata sense_src_snklimit_v.txt t
let t = -v(xslo.rdss)/v(xslo.bins)
wrdata sense_src_out1v0_v.txt t
let t = -v(xshi.rdss)/v(xshi.bins)
wrdata sense_src_outtop_v.txt t
let t = -v(xkq.rdsk)/v(xkq.bink)
wrdata sense_snk_q_v.txt t
let t = -v(xks40.rdsk)/v(xks40.bink)
wrdata sense_snk_srclimit_v.txt t
let t = -v(xk40.rdsk)/v(xk40.bink)
wrdata sense_snk_40ma_v.txt t
let t = -v(xklo.rdsk)/v(xklo.bink)
wrdata sense_snk_out0v2_v.txt t
let t = -v(xkhi.rdsk)/v(xkhi.bink)
wrdata sense_snk_outlow_v.txt t
.endc
.end
