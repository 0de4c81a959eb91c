blk_dac_match: PRE_SNK against PRE_SRC at LIM 3, TRIM 16, each output at its comparison node in limit
.include cells/gd_dac.sp
* sense stand-ins, reset in .control to the preload plus the steady excess
.param isen=150u isnk=150u
.option num_threads=1

Vdd vdd 0 {vdd}
* iref sink
Ii iref 0 10u
Rir iref 0 10meg

* LIM 3, TRIM 16
VLH lhi 0 {vdd}
VLL llo 0 0
RL2 llo lim2 1k
RL1 lhi lim1 1k
RL0 lhi lim0 1k
RT4 lhi trim4 1k
RT3 llo trim3 1k
RT2 llo trim2 1k
RT1 llo trim1 1k
RT0 llo trim0 1k

Xdut vdd 0 iref lim2 lim1 lim0 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 psrc psnk xs xk frs frk vdd vdd gd_dac

* source comparison node
XNS xs xs 0 0 sg13_hv_nmos w=8u l=2u ng=1
Isen vdd xs {isen}
Vms xs psrc 0
* sink comparison node
XPK xk xk vdd vdd sg13_hv_pmos w=16u l=2u ng=2
Isnk xk 0 {isnk}
Vmk psnk xk 0
* floor reference diodes
XPF frs frs vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XNF frk frk 0 0 sg13_hv_nmos w=2u l=2u ng=1

.control
op
let excess = 1.2e-6
let src = i(vms)
let snk = i(vmk)
let ts = src + excess
let tk = snk + excess
alterparam isen = $&ts
alterparam isnk = $&tk
reset
op
let src = i(vms)*1e6
let snk = i(vmk)*1e6
let match = 100*(snk - src)/src
let vs = v(xs)
let vk = v(vdd) - v(xk)
echo "pre_src_ua = $&src"
echo "pre_snk_ua = $&snk"
echo "v_pre_src = $&vs"
echo "vdd_less_v_pre_snk = $&vk"
echo "match_pct = $&match"
.endc
.end
