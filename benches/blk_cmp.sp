blk_cmp: sink against source trip of the current comparator at its preload (LIM 3 unless set)
.include cells/gd_bias.sp
.include cells/gd_cmp.sp
.param ipre=100u ifloor=2u ipull=12u
.option num_threads=1

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp idac ipor gd_bias
* dac and detector loads
XLD idac idac vdd vdd sg13_hv_pmos w=10u l=20u m=10
XLP ipor ipor vdd vdd sg13_hv_pmos w=2u l=2u

XK vdd 0 xs xk frs frk pullp pulln testa flags flagk vbn vbp lims neark gd_cmp
Vta testa 0 0
Cfs flags 0 50f
Cfk flagk 0 50f

* source half, swept about the preload by Ids
Isen vdd xs dc {ipre}
Ids vdd xs dc 0
Vmp xs xsp 0
Ipre xsp 0 {ipre}
Iflr vdd xs {ifloor}
Ifrs frs 0 {ifloor}
* sink half, swept by Idk
Isnk xk 0 dc {ipre}
Idk xk 0 dc 0
Ipk vdd xk {ipre}
Iflk xk 0 {ifloor}
Ifrk vdd frk {ifloor}

* gain nodes at their levels in limit
Vpp pullp 0 {vdd-1.2}
Vpn pulln 0 1.0
* trip pull, as node voltages for meas
Vips ips 0 {ipull}
Vipk ipk 0 {-ipull}

.control
dc Ids -4u 6u 0.02u
meas dc excess_src when i(vpp)=v(ips)
meas dc ipre_a find i(vmp) at=0
dc Idk -4u 6u 0.02u
meas dc excess_snk when i(vpn)=v(ipk)
let src = 1e6*(dc1.ipre_a + dc1.excess_src)
let snk = 1e6*(dc1.ipre_a + excess_snk)
let diff = 100*(snk - src)/(1e6*dc1.ipre_a)
let pre = 1e6*dc1.ipre_a
echo "preload_ua = $&pre"
echo "trip_src_ua = $&src"
echo "trip_snk_ua = $&snk"
echo "trip_diff_pct = $&diff"
.endc
.end
