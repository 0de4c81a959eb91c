blk_por: gd_por thresholds, hysteresis and supply current over a slow VDDD ramp
.include cells/gd_por.sp
* supplies
* VDDD comes up at 15 to 20 us, then falls slowly over 40 to 140 us and rises back by 240 us.
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 PWL(0 0 15u 0 20u {vddd} 40u {vddd} 140u 0 140.1u 0 240u {vddd})

* detector
XP vdd 0 vddd ib por gd_por
II ib 0 2u
RI ib 0 10meg
CP por 0 200f

* detector with VDDD floating
VDDF vddf 0 PWL(0 0 10u {vdd})
XPF vddf 0 vdddf ibf porf gd_por
RF vdddf 0 1meg
IIF ibf 0 2u
RIF ibf 0 10meg
CPF porf 0 200f

* half-supply reference
VHV hv 0 PWL(0 0 10u {vdd/2})
.option num_threads=1
.control
tran 20n 240u
let dp = v(por)-v(hv)
meas tran p5 find v(por) at=5u
meas tran v5 find v(vdd) at=5u
meas tran p0 avg v(por) from=12u to=14.9u
meas tran pv avg v(por) from=30u to=39u
meas tran pf avg v(porf) from=30u to=39u
meas tran tf when dp=0 fall=1 from=15u to=39u
meas tran vfall find v(vddd) when dp=0 rise=1 from=41u to=140u
meas tran vrise find v(vddd) when dp=0 fall=1 from=141u to=240u
meas tran iv avg i(VDD) from=30u to=39u
meas tran ii avg i(VDD) from=12u to=14.9u
meas tran imax max i(VDD) from=41u to=240u
meas tran imin min i(VDD) from=41u to=240u
meas tran iwv avg i(VDDD) from=30u to=39u
let por_at_half_vdd_v = p5
let por_with_vddd0_v = p0
let por_valid_v = pv
let por_float_v = pf
let tfall_us = (tf-15u)*1e6
let vth_rise_v = vrise
let vth_fall_v = vfall
let vth_hyst_mv = (vrise-vfall)*1e3
let idd_ua = max(-iv, -ii)*1e6
let idd_valid_ua = -iv*1e6
let idd_invalid_ua = -ii*1e6
let idd_peak_ua = max(abs(imax), abs(imin))*1e6
let ivddd_na = abs(iwv)*1e9
echo "por_at_half_vdd_v = $&por_at_half_vdd_v"
echo "por_with_vddd0_v = $&por_with_vddd0_v"
echo "por_valid_v = $&por_valid_v"
echo "por_float_v = $&por_float_v"
echo "tfall_us = $&tfall_us"
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "vth_hyst_mv = $&vth_hyst_mv"
echo "idd_ua = $&idd_ua"
echo "idd_valid_ua = $&idd_valid_ua"
echo "idd_invalid_ua = $&idd_invalid_ua"
echo "idd_peak_ua = $&idd_peak_ua"
echo "ivddd_na = $&ivddd_na"
.endc
.end
