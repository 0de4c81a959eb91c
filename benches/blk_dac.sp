blk_dac: codes, matching, compliance, floors, supply and settling of gd_dac, each half on its own code
.include cells/gd_dac.sp

* codes before and after the edge at tsw, each half from its own sources
.param srca=3 srcb=3 snka=3 snkb=3 trima=16 trimb=16 tsw=100n
* series sources on the outputs, for compliance and collapse
.param vcs=0 vck=0 tcol=100n trel=600n
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

Vdd vdd 0 {vdd}
* ammeter
Vdut vdd vdut 0
* iref sink
* The 10 MOhm adds about 0.2 uA, so every current reads about 2 % high.
Ii iref 0 10u
Rir iref 0 10meg

* codes at VDD levels
VS2 s2s 0 PWL(0 {vdd*bit(srca,2)} {tsw} {vdd*bit(srca,2)} {tsw+10n} {vdd*bit(srcb,2)})
VS1 s1s 0 PWL(0 {vdd*bit(srca,1)} {tsw} {vdd*bit(srca,1)} {tsw+10n} {vdd*bit(srcb,1)})
VS0 s0s 0 PWL(0 {vdd*bit(srca,0)} {tsw} {vdd*bit(srca,0)} {tsw+10n} {vdd*bit(srcb,0)})
VK2 k2s 0 PWL(0 {vdd*bit(snka,2)} {tsw} {vdd*bit(snka,2)} {tsw+10n} {vdd*bit(snkb,2)})
VK1 k1s 0 PWL(0 {vdd*bit(snka,1)} {tsw} {vdd*bit(snka,1)} {tsw+10n} {vdd*bit(snkb,1)})
VK0 k0s 0 PWL(0 {vdd*bit(snka,0)} {tsw} {vdd*bit(snka,0)} {tsw+10n} {vdd*bit(snkb,0)})
VT4 t4s 0 PWL(0 {vdd*bit(trima,4)} {tsw} {vdd*bit(trima,4)} {tsw+10n} {vdd*bit(trimb,4)})
VT3 t3s 0 PWL(0 {vdd*bit(trima,3)} {tsw} {vdd*bit(trima,3)} {tsw+10n} {vdd*bit(trimb,3)})
VT2 t2s 0 PWL(0 {vdd*bit(trima,2)} {tsw} {vdd*bit(trima,2)} {tsw+10n} {vdd*bit(trimb,2)})
VT1 t1s 0 PWL(0 {vdd*bit(trima,1)} {tsw} {vdd*bit(trima,1)} {tsw+10n} {vdd*bit(trimb,1)})
VT0 t0s 0 PWL(0 {vdd*bit(trima,0)} {tsw} {vdd*bit(trima,0)} {tsw+10n} {vdd*bit(trimb,0)})
RS2 s2s lsrc2 1k
RS1 s1s lsrc1 1k
RS0 s0s lsrc0 1k
RK2 k2s lsnk2 1k
RK1 k1s lsnk1 1k
RK0 k0s lsnk0 1k
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

Xdut vdut 0 iref lsrc2 lsrc1 lsrc0 lsnk2 lsnk1 lsnk0 trim4 trim3 trim2 trim1 trim0 psrc psnk flrsrc flrsnk frfsrc frfsnk vdut vdut gd_dac

* PRE_SRC load
* 260 uA stands for the sense current, above the largest preload; Vms reads positive when
* the dac sinks.
XLS psl psl 0 0 sg13_hv_nmos w=20u l=1u
ILS vdd psl 260u
Vms psl psrc dc 0 PWL(0 0 {tcol} 0 {tcol+10n} {vcs} {trel} {vcs} {trel+10n} 0)
* PRE_SNK load
* Vmk reads positive when the dac sources.
XLK pkl pkl vdd vdd sg13_hv_pmos w=20u l=1u
ILK pkl 0 260u
Vmk psnk pkl dc 0 PWL(0 0 {tcol} 0 {tcol+10n} {vck} {trel} {vck} {trel+10n} 0)
* floor loads
XLF1 f1l f1l 0 0 sg13_hv_nmos w=2u l=4u
Vf1 flrsrc f1l 0
XLF2 f2l f2l vdd vdd sg13_hv_pmos w=2u l=4u
Vf2 f2l flrsnk 0
XLF3 f3l f3l vdd vdd sg13_hv_pmos w=2u l=4u
Vf3 f3l frfsrc 0
XLF4 f4l f4l 0 0 sg13_hv_nmos w=2u l=4u
Vf4 frfsnk f4l 0

.option num_threads=1

.control
* operating point at LIM 3, TRIM 16
op
let isrc = i(vms)*1e6
let isnk = i(vmk)*1e6
let rerr = (isrc/isnk - 1)*100
let iflr1 = i(vf1)*1e6
let iflr2 = i(vf2)*1e6
let ifrf1 = i(vf3)*1e6
let ifrf2 = i(vf4)*1e6
let fm1 = (iflr1/ifrf1 - 1)*100
let fm2 = (iflr2/ifrf2 - 1)*100
let idd = i(vdut)*1e6 - isnk - iflr1 - ifrf2
let vps = v(psrc)
let vpk = v(psnk)
echo "pre_src_l3_ua = $&isrc"
echo "pre_snk_l3_ua = $&isnk"
echo "ratio_err_l3_pct = $&rerr"
echo "flr_src_ua = $&iflr1"
echo "flr_snk_ua = $&iflr2"
echo "frf_src_ua = $&ifrf1"
echo "frf_snk_ua = $&ifrf2"
echo "flr_match_src_pct = $&fm1"
echo "flr_match_snk_pct = $&fm2"
echo "idd_ua = $&idd"
echo "v_pre_src_l3 = $&vps"
echo "v_pre_snk_l3 = $&vpk"

* LIM sweep
setplot const
let lsrc = vector(8)
let lsnk = vector(8)
let kk = 0
while kk < 8
  alterparam srca = $&kk
  alterparam srcb = $&kk
  alterparam snka = $&kk
  alterparam snkb = $&kk
  reset
  op
  let const.lsrc[kk] = i(vms)*1e6
  let const.lsnk[kk] = i(vmk)*1e6
  let kk = kk + 1
end
setplot const
let lin = abs(lsrc/(lsrc[0]*(vector(8)+1)) - 1)*100
let linmax = vecmax(lin)
let link = abs(lsnk/(lsnk[0]*(vector(8)+1)) - 1)*100
let linkmax = vecmax(link)
let lrat = abs(lsrc/lsnk - 1)*100
let lratmax = vecmax(lrat)
let s0 = lsrc[0]
let s7 = lsrc[7]
let k0 = lsnk[0]
let k7 = lsnk[7]
let r0 = (lsrc[0]/lsnk[0] - 1)*100
let r7 = (lsrc[7]/lsnk[7] - 1)*100
echo "pre_src_l0_ua = $&s0"
echo "pre_src_l7_ua = $&s7"
echo "pre_snk_l0_ua = $&k0"
echo "pre_snk_l7_ua = $&k7"
echo "ratio_err_l0_pct = $&r0"
echo "ratio_err_l7_pct = $&r7"
echo "ratio_err_max_pct = $&lratmax"
echo "lim_lin_src_pct = $&linmax"
echo "lim_lin_snk_pct = $&linkmax"

* TRIM sweep at LIM 0
setplot const
let tsrc = vector(32)
let tsnk = vector(32)
alterparam srca = 0
alterparam srcb = 0
alterparam snka = 0
alterparam snkb = 0
let kk = 0
while kk < 32
  alterparam trima = $&kk
  alterparam trimb = $&kk
  reset
  op
  let const.tsrc[kk] = i(vms)*1e6
  let const.tsnk[kk] = i(vmk)*1e6
  let kk = kk + 1
end
setplot const
let lsb_s = (tsrc[31] - tsrc[0])/31
let lsb_k = (tsnk[31] - tsnk[0])/31
let dsrc = (tsrc[1,31] - tsrc[0,30])/lsb_s - 1
let dsnk = (tsnk[1,31] - tsnk[0,30])/lsb_k - 1
let dnls = vecmax(abs(dsrc))
let dnlk = vecmax(abs(dsnk))
let stepmin = vecmin(dsrc) + 1
let stepmink = vecmin(dsnk) + 1
let iu0 = tsrc[0]
let iu16 = tsrc[16]
let iu31 = tsrc[31]
let lsbn = lsb_s
echo "iu_t0_ua = $&iu0"
echo "iu_t16_ua = $&iu16"
echo "iu_t31_ua = $&iu31"
echo "iu_lsb_ua = $&lsbn"
echo "dnl_src_lsb = $&dnls"
echo "dnl_snk_lsb = $&dnlk"
echo "step_min_src_lsb = $&stepmin"
echo "step_min_snk_lsb = $&stepmink"

* supply at LIM 7, TRIM 31
alterparam srca = 7
alterparam srcb = 7
alterparam snka = 7
alterparam snkb = 7
alterparam trima = 31
alterparam trimb = 31
reset
op
let iddmax = i(vdut)*1e6 - i(vmk)*1e6 - i(vf1)*1e6 - i(vf4)*1e6
echo "idd_max_ua = $&iddmax"

* compliance sweeps
alterparam trima = 16
alterparam trimb = 16
alterparam srca = 3
alterparam srcb = 3
alterparam snka = 3
alterparam snkb = 3
reset
op
let inoms = i(vms)
let inomk = i(vmk)
let vhs = v(vdd) - 0.5
let vhk = v(vdd) - 0.7
set inoms = "$&inoms"
set inomk = "$&inomk"
set vhs = "$&vhs"
set vhk = "$&vhk"
dc Vms -3.0 0.7 0.01
meas dc i_src_lo_l3_a find i(vms) when v(psrc)=0.7
meas dc i_src_hi_l3_a find i(vms) when v(psrc)=$vhs
let cps = (i_src_hi_l3_a - i_src_lo_l3_a)/$inoms*100
echo "pre_src_comp_l3_pct = $&cps"
dc Vmk -3.0 0.9 0.01
meas dc i_snk_lo_l3_a find i(vmk) when v(psnk)=0.5
meas dc i_snk_hi_l3_a find i(vmk) when v(psnk)=$vhk
let cpk = (i_snk_lo_l3_a - i_snk_hi_l3_a)/$inomk*100
echo "pre_snk_comp_l3_pct = $&cpk"
alterparam srca = 7
alterparam srcb = 7
alterparam snka = 7
alterparam snkb = 7
reset
op
let inoms = i(vms)
let inomk = i(vmk)
let vhs = v(vdd) - 0.5
let vhk = v(vdd) - 0.7
set inoms = "$&inoms"
set inomk = "$&inomk"
set vhs = "$&vhs"
set vhk = "$&vhk"
dc Vms -3.0 0.7 0.01
meas dc i_src_lo_l7_a find i(vms) when v(psrc)=0.7
meas dc i_src_hi_l7_a find i(vms) when v(psrc)=$vhs
let cps = (i_src_hi_l7_a - i_src_lo_l7_a)/$inoms*100
echo "pre_src_comp_l7_pct = $&cps"
dc Vmk -3.0 0.9 0.01
meas dc i_snk_lo_l7_a find i(vmk) when v(psnk)=0.5
meas dc i_snk_hi_l7_a find i(vmk) when v(psnk)=$vhk
let cpk = (i_snk_lo_l7_a - i_snk_hi_l7_a)/$inomk*100
echo "pre_snk_comp_l7_pct = $&cpk"

* code-change settling
* each half's code steps with the other's held at 3, then the trim; both outputs are timed
setplot const
compose src_before values 0 7 3 3 3 3 3 3 3
compose src_after values 7 0 4 3 3 3 3 3 3
compose snk_before values 3 3 3 0 7 3 3 3 3
compose snk_after values 3 3 3 7 0 4 3 3 3
compose trim_before values 16 16 16 16 16 16 0 31 15
compose trim_after values 16 16 16 16 16 16 31 0 16
let kk = 0
foreach name src_up src_dn src_34 snk_up snk_dn snk_34 trim_up trim_dn trim_1516
  let ca = const.src_before[const.kk]
  let cb = const.src_after[const.kk]
  let ka = const.snk_before[const.kk]
  let kb = const.snk_after[const.kk]
  let ta = const.trim_before[const.kk]
  let tb = const.trim_after[const.kk]
  alterparam srca = $&ca
  alterparam srcb = $&cb
  alterparam snka = $&ka
  alterparam snkb = $&kb
  alterparam trima = $&ta
  alterparam trimb = $&tb
  reset
  tran 2n 4u
  let n = length(time)
  let is = i(vms)
  let ik = i(vmk)
  let fs = is[n-1]
  let fk = ik[n-1]
  let bs = (abs(is/fs - 1) gt 0.005) * time
  let bk = (abs(ik/fk - 1) gt 0.005) * time
  let ts = max(vecmax(bs) - 100e-9, 0)*1e9
  let tk = max(vecmax(bk) - 100e-9, 0)*1e9
  echo "settle_{$name}_src_ns = $&ts"
  echo "settle_{$name}_snk_ns = $&tk"
  let const.kk = const.kk + 1
end

* recovery after a collapse
alterparam srca = 3
alterparam srcb = 3
alterparam snka = 3
alterparam snkb = 3
alterparam trima = 16
alterparam trimb = 16
alterparam vcs = 0.85
alterparam vck = 0
reset
tran 2n 2u
let n = length(time)
let is = i(vms)
let fs = is[n-1]
let bs = (abs(is/fs - 1) gt 0.01) * time
let ts = (vecmax(bs) - 610e-9)*1e9
let vmin = vecmin(v(psrc))
echo "v_pre_src_collapsed = $&vmin"
echo "rec_pre_src_ns = $&ts"
alterparam vcs = 0
alterparam vck = 1.2
reset
tran 2n 2u
let n = length(time)
let ik = i(vmk)
let fk = ik[n-1]
let bk = (abs(ik/fk - 1) gt 0.01) * time
let tk = (vecmax(bk) - 610e-9)*1e9
let vmax = vecmax(v(psnk))
echo "v_pre_snk_collapsed = $&vmax"
echo "rec_pre_snk_ns = $&tk"
.endc
.end
