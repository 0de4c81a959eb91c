blk_dac_iso: each DAC half's preload at code 3 in limit while the other, idle half's code steps 0 -> 7 -> 0, TRIM 16
.include cells/gd_bias.sp
.include cells/gd_dac.sp
.include cells/gd_cmp.sp

* codes before the first step (a) and between the steps (b); the steps at t1 and t2
.param srca=3 srcb=3 snka=0 snkb=7 t1=1u t2=7u tend=13u
* sense stand-ins, reset in .control: the held half's preload plus the steady excess, none
* into the idle half
.param isen=260u isnk=0
.csparam t1={t1} tend={tend}
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
.option num_threads=1

Vdd vdd 0 {vdd}
* iref sink
Ii iref 0 10u
Rir iref 0 10meg
* comparator bias
Iib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp idac ipor gd_bias
XLD idac idac vdd vdd sg13_hv_pmos w=10u l=20u m=10
XLP ipor ipor vdd vdd sg13_hv_pmos w=2u l=2u

* codes at VDD levels, 10 ns edges
VS2 s2s 0 PWL(0 {vdd*bit(srca,2)} {t1} {vdd*bit(srca,2)} {t1+10n} {vdd*bit(srcb,2)} {t2} {vdd*bit(srcb,2)} {t2+10n} {vdd*bit(srca,2)})
VS1 s1s 0 PWL(0 {vdd*bit(srca,1)} {t1} {vdd*bit(srca,1)} {t1+10n} {vdd*bit(srcb,1)} {t2} {vdd*bit(srcb,1)} {t2+10n} {vdd*bit(srca,1)})
VS0 s0s 0 PWL(0 {vdd*bit(srca,0)} {t1} {vdd*bit(srca,0)} {t1+10n} {vdd*bit(srcb,0)} {t2} {vdd*bit(srcb,0)} {t2+10n} {vdd*bit(srca,0)})
VK2 k2s 0 PWL(0 {vdd*bit(snka,2)} {t1} {vdd*bit(snka,2)} {t1+10n} {vdd*bit(snkb,2)} {t2} {vdd*bit(snkb,2)} {t2+10n} {vdd*bit(snka,2)})
VK1 k1s 0 PWL(0 {vdd*bit(snka,1)} {t1} {vdd*bit(snka,1)} {t1+10n} {vdd*bit(snkb,1)} {t2} {vdd*bit(snkb,1)} {t2+10n} {vdd*bit(snka,1)})
VK0 k0s 0 PWL(0 {vdd*bit(snka,0)} {t1} {vdd*bit(snka,0)} {t1+10n} {vdd*bit(snkb,0)} {t2} {vdd*bit(snkb,0)} {t2+10n} {vdd*bit(snka,0)})
RS2 s2s lsrc2 1k
RS1 s1s lsrc1 1k
RS0 s0s lsrc0 1k
RK2 k2s lsnk2 1k
RK1 k1s lsnk1 1k
RK0 k0s lsnk0 1k
VTH thi 0 {vdd}
VTL tlo 0 0
RT4 thi trim4 1k
RT3 tlo trim3 1k
RT2 tlo trim2 1k
RT1 tlo trim1 1k
RT0 tlo trim0 1k

* floors into the comparison nodes, as in the IP
Xdut vdd 0 iref lsrc2 lsrc1 lsrc0 lsnk2 lsnk1 lsnk0 trim4 trim3 trim2 trim1 trim0 psrc psnk xs xk
+ frs frk lims neark gd_dac
Vms xs psrc 0
Vmk psnk xk 0

* comparator, both halves
XK vdd 0 xs xk frs frk pullp pulln testa flags flagk vbn vbp lims neark gd_cmp
Vta testa 0 0
Cfs flags 0 50f
Cfk flagk 0 50f
* sense wires
CWXS xs 0 50f
CWXK xk 0 50f
* gain nodes at their levels in limit
Vpp pullp 0 {vdd-1.2}
Vpn pulln 0 1.0

* sense stand-ins
Isen vdd xs {isen}
Isnk xk 0 {isnk}

.control
let excess = 1.2e-6

* PRE_SRC held at 3 in limit, LIM_SNK 0 -> 7 -> 0 with the sink half idle
* The idle half's comparison node has no sensed current, so its output collapses as in
* the IP, its units in triode.
op
let ts = i(vms) + excess
alterparam isen = $&ts
alterparam isnk = 0
reset
tran 2n $&tend 0 5n
meas tran src_before find i(vms) at=$&t1
let dev = 100*(i(vms)/src_before - 1)*(time ge t1)
let hi = vecmax(dev)
let lo = vecmin(dev)
let srcdev = (hi ge -lo)*hi + (hi lt -lo)*lo
let srcua = src_before*1e6
echo "pre_src_ua = $&srcua"
echo "src_dev_pct = $&srcdev"

* PRE_SNK held at 3 in limit, LIM_SRC 0 -> 7 -> 0 with the source half idle
alterparam srca = 0
alterparam srcb = 7
alterparam snka = 3
alterparam snkb = 3
alterparam isen = 0
alterparam isnk = 260u
reset
op
let tk = i(vmk) + excess
alterparam isnk = $&tk
reset
tran 2n $&tend 0 5n
meas tran snk_before find i(vmk) at=$&t1
let dev = 100*(i(vmk)/snk_before - 1)*(time ge t1)
let hi = vecmax(dev)
let lo = vecmin(dev)
let snkdev = (hi ge -lo)*hi + (hi lt -lo)*lo
let snkua = snk_before*1e6
echo "pre_snk_ua = $&snkua"
echo "snk_dev_pct = $&snkdev"
.endc
.end
