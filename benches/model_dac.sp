model_dac: the DAC fed by the bias block, as in the IP, for the model's preload and trim figures
.include cells/gd_bias.sp
.include cells/gd_dac.sp
.param lima=3 trima=16 trimb=16 tsw=200n
.func bit(c,k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}
.option num_threads=1

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp idac ipor gd_bias
XLP ipor ipor vdd vdd sg13_hv_pmos w=2u l=2u

* codes: 3.3 V levels through 1 kOhm, 10 ns edges; TRIM from trima to trimb at tsw
VL2 l2s 0 {vdd*bit(lima,2)}
VL1 l1s 0 {vdd*bit(lima,1)}
VL0 l0s 0 {vdd*bit(lima,0)}
VT4 t4s 0 PWL(0 {vdd*bit(trima,4)} {tsw} {vdd*bit(trima,4)} {tsw+10n} {vdd*bit(trimb,4)})
VT3 t3s 0 PWL(0 {vdd*bit(trima,3)} {tsw} {vdd*bit(trima,3)} {tsw+10n} {vdd*bit(trimb,3)})
VT2 t2s 0 PWL(0 {vdd*bit(trima,2)} {tsw} {vdd*bit(trima,2)} {tsw+10n} {vdd*bit(trimb,2)})
VT1 t1s 0 PWL(0 {vdd*bit(trima,1)} {tsw} {vdd*bit(trima,1)} {tsw+10n} {vdd*bit(trimb,1)})
VT0 t0s 0 PWL(0 {vdd*bit(trima,0)} {tsw} {vdd*bit(trima,0)} {tsw+10n} {vdd*bit(trimb,0)})
RL2 l2s lim2 1k
RL1 l1s lim1 1k
RL0 l0s lim0 1k
RT4 t4s trim4 1k
RT3 t3s trim3 1k
RT2 t2s trim2 1k
RT1 t1s trim1 1k
RT0 t0s trim0 1k

Xdut vdd 0 idac lim2 lim1 lim0 lim2 lim1 lim0 trim4 trim3 trim2 trim1 trim0 psrc psnk flrsrc flrsnk frfsrc
+ frfsnk vdd vdd gd_dac

* comparison nodes: the comparator's diodes, 130 uA of sense current standing in (above
* the largest preload at LIM 3, TRIM 31)
XLS psl psl 0 0 sg13_hv_nmos w=8u l=2u
ILS vdd psl 130u
Vms psl psrc 0
XLK pkl pkl vdd vdd sg13_hv_pmos w=16u l=2u ng=2
ILK pkl 0 130u
Vmk psnk pkl 0
* floors into the comparator's floor diodes
XLF1 f1l f1l 0 0 sg13_hv_nmos w=8u l=2u
Vf1 flrsrc f1l 0
XLF2 f2l f2l vdd vdd sg13_hv_pmos w=16u l=2u ng=2
Vf2 f2l flrsnk 0
XLF3 frfsrc frfsrc vdd vdd sg13_hv_pmos w=4u l=2u
XLF4 frfsnk frfsnk 0 0 sg13_hv_nmos w=2u l=2u

.control
op
let pre_src_ua = 1e6*i(vms)
let pre_snk_ua = 1e6*i(vmk)
echo "pre_src_ua = $&pre_src_ua"
echo "pre_snk_ua = $&pre_snk_ua"
alterparam trima = 0
reset
op
let lo_src_ua = 1e6*i(vms)
echo "pre_src_t0_ua = $&lo_src_ua"
alterparam trima = 31
reset
op
let hi_src_ua = 1e6*i(vms)
echo "pre_src_t31_ua = $&hi_src_ua"

* time constant of a trim step from 0 to 31
alterparam trima = 0
alterparam trimb = 31
reset
tran 5n 10u
let is = i(vms)
meas tran ifin find is at=10u
meas tran iini find is at=190n
let i63 = iini + 0.632*(ifin - iini)
meas tran t63 when is=i63 rise=1
let tau_dac_us = 1e6*(t63 - 200n)
echo "tau_dac_us = $&tau_dac_us"
.endc
.end
