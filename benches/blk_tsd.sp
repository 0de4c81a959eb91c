blk_tsd: gd_tsd trip and release, temperature swept up and down, with gd_bias
.include cells/gd_bias.sp
.include cells/gd_tsd.sp

* supplies, the detector on its own
Vdd vdd 0 {vdd}
Vdt vdt 0 {vdd}

* ibias source
Ib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp idac ipor gd_bias
* the dac's and the detector's reference diodes stand in for their 10 and 2 uA
XLD idac idac vdd vdd sg13_hv_pmos w=20u l=20u ng=2
XLP ipor ipor vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* detector; the gain nodes carry the class-AB pair's 0.3 mA
XT vdt 0 vbp gp gn tsd gd_tsd
Rgp gp 0 10k
Rgn gn vdd 10k
* flag into its level shifter's input
Ctsd tsd 0 20f

.option num_threads=1

.control
* rising from -40 C, then falling from 220 C; each sweep starts from its own operating
* point, outside the window where the detector has two states
dc temp -40 220 0.5
wrdata tsd_up.txt v(tsd) v(gp) v(gn)
let half = v(vdd)/2
meas dc t_rise when v(tsd)=half rise=1
let itsd_ua = -1e6*i(vdt)
meas dc itsd_27 find itsd_ua at=27
* the block's own current up to 0.2 C under the trip, where the pulls are still off
let below = t_rise - 0.2
meas dc itsd_max max itsd_ua from=-40 to=$&below
let gp_drop = 1000*(v(vdd)-v(gp))
let gn_up = 1000*v(gn)
meas dc gp_hot find gp_drop at=220
meas dc gn_hot find gn_up at=220
* figures of the rising sweep, kept past the next analysis
set trip = $&t_rise
set itsd = $&itsd_27
set itsd_max = $&itsd_max
set gp_drop = $&gp_hot
set gn = $&gn_hot
dc temp 220 -40 -0.5
wrdata tsd_down.txt v(tsd) v(gp) v(gn)
let half = v(vdd)/2
meas dc t_fall when v(tsd)=half fall=1
let hyst = $trip - t_fall
echo "trip_c = $trip"
echo "release_c = $&t_fall"
echo "hysteresis_c = $&hyst"
echo "itsd_ua = $itsd"
echo "itsd_max_ua = $itsd_max"
echo "gp_drop_mv = $gp_drop"
echo "gn_mv = $gn"
.endc
.end
