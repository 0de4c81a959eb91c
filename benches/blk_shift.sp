blk_shift: delays, leakage and forced states of gd_lsup and gd_lsdn
.include cells/gd_lsup.sp
.include cells/gd_lsdn.sp
* supplies
* VDDS feeds only the two shifters under test, for the leakage.
VDDS vdds 0 {vdd}
VDDDS vddds 0 {vddd}
VDDL vddl 0 {vdd}
VDDDL vdddl 0 {vddd}

* half-supply references
VHV hv 0 {vdd/2}
VHD hd 0 {vddd/2}

* up-shifter
VA ain 0 PWL(0 0 100n 0 101n {vddd} 400n {vddd} 401n 0)
RA ain a 1k
XU vdds 0 vddds a yu 0 0 gd_lsup
CU yu 0 20f
XLPU ybu yu vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1
XLNU ybu yu 0 0 sg13_hv_nmos w=1u l=0.6u ng=1

* down-shifter
VB bin 0 PWL(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
RB bin b 1k
XD vdds 0 vddds b yd gd_lsdn
CD yd 0 50f

* forced with VDDD at 0
XFR vddl 0 0 0 yfr vddl 0 gd_lsup
CFR yfr 0 20f
XFS vddl 0 0 0 yfs 0 vddl gd_lsup
CFS yfs 0 20f
* forced low against A high
XFRA vddl 0 vdddl vdddl yfra vddl 0 gd_lsup
CFRA yfra 0 20f
.option num_threads=1
.control
tran 0.1n 800n
let da = v(a)-v(hd)
let dyu = v(yu)-v(hv)
let db = v(b)-v(hv)
let dyd = v(yd)-v(hd)
meas tran tplh_u trig da val=0 rise=1 targ dyu val=0 rise=1
meas tran tphl_u trig da val=0 fall=1 targ dyu val=0 fall=1
meas tran tplh_d trig db val=0 rise=1 targ dyd val=0 rise=1
meas tran tphl_d trig db val=0 fall=1 targ dyd val=0 fall=1
meas tran ivh avg i(VDDS) from=300n to=390n
meas tran ivl avg i(VDDS) from=700n to=790n
meas tran iwh avg i(VDDDS) from=300n to=390n
meas tran iwl avg i(VDDDS) from=700n to=790n
meas tran vfl avg v(yfr) from=700n to=790n
meas tran vfh avg v(yfs) from=700n to=790n
meas tran vfla avg v(yfra) from=700n to=790n
meas tran yuh avg v(yu) from=300n to=390n
meas tran yul avg v(yu) from=700n to=790n
let tplh_up_ns = tplh_u*1e9
let tphl_up_ns = tphl_u*1e9
let tplh_dn_ns = tplh_d*1e9
let tphl_dn_ns = tphl_d*1e9
let ileak_vdd_na = max(abs(ivh), abs(ivl))*1e9
let ileak_vddd_na = max(abs(iwh), abs(iwl))*1e9
let forced_low_v = vfl
let forced_high_v = vfh
let forced_low_a1_v = vfla
let y_high_v = yuh
let y_low_v = yul
echo "tplh_up_ns = $&tplh_up_ns"
echo "tphl_up_ns = $&tphl_up_ns"
echo "tplh_dn_ns = $&tplh_dn_ns"
echo "tphl_dn_ns = $&tphl_dn_ns"
echo "ileak_vdd_na = $&ileak_vdd_na"
echo "ileak_vddd_na = $&ileak_vddd_na"
echo "forced_low_v = $&forced_low_v"
echo "forced_high_v = $&forced_high_v"
echo "forced_low_a1_v = $&forced_low_a1_v"
echo "y_high_v = $&y_high_v"
echo "y_low_v = $&y_low_v"
.endc
.end
