# guepard-drive benches

Each bench is one ngspice deck in `benches/` or, for the trim, the model, the logic and the
flow, a command that writes and runs its own decks. A bench prints its figures as
`name = number`, and the rows of `signoff/guepard.toml` and `signoff/core.toml` judge them.
Plain decks include `benches/harness.sp`, which holds the supplies, VDD/2 as the far end of
every load and the 10 uA IBIAS source with 10 MOhm and 1 pF in parallel, and
`benches/pins.sp`, the register pins, each driven through 1 kOhm with 10 ns edges (the
function and trim_logic benches drive them from gd_trim_ctrl instead). Every follower takes INP through 1 kOhm.
Currents are positive out of the IP unless a table says otherwise.

## Whole circuit

### trim

The trim bench runs the production trim and then measures the trimmed limit at the
corner. The trim itself always runs at 27 C, VDD 3.3 V and VDDD 1.2 V on the run's process
and mismatch seed, with TEST = 1, LIM_SRC = LIM_SNK = 3, the follower at VDD/2, 20 mA sunk from OUT and
1 nF on OUT. Each of the five SAR trials is a transient in which FLAG_SRC is read 15 us
after the trial code's edge. The limit is measured at the corner's supply and temperature
with TEST = 0 and both codes at 3, the follower at VDD/2 + 0.25 V for the source and
VDD/2 - 0.25 V for the sink, and the load to VDD/2 swept by one DC sweep from 1 kOhm to
1 Ohm. At the corners (not in the mismatch samples) four more sweeps at the trimmed code
read each side with the two codes apart. A sweep that stops is run again from 1 kOhm in
half steps, and then in half steps with itl2 500; each stopped try's log is kept as
NAME.tryN.log. The model bench's sweeps are the same.

| figure | definition | rows |
|---|---|---|
| code | trim code (0 to 31) that the SAR leaves, bits from the MSB, each kept while FLAG_SRC > VDDD/2 at the strobe | |
| fail | 1 when the code is 0 or 31, or when FLAG_SRC gave the same answer in all five trials | trim_fail, trim_fail_mismatch |
| sar_runs | trials that the SAR ran (5) | |
| sar_unsettled | trials whose FLAG_SRC still crossed VDDD/2 in the 4 us before the strobe; such a trial can land one code either way | trim_sar_unsettled, trim_sar_unsettled_mismatch |
| src_err_pct | 100 (I - 20 mA) / 20 mA of the source current with TRIM = code, at 1 Ohm and at 0.25 V / 22 mA (1.1 x the limit), the one of larger magnitude, sign kept | limit_source, limit_source_mismatch, limit_source_5pct |
| snk_err_pct | the same for the sink current, into OUT | limit_sink, limit_sink_mismatch, limit_sink_5pct |
| src_pre_pct, snk_pre_pct | as src_err_pct and snk_err_pct with TRIM = 16 (untrimmed) | |
| src_rail_pct | source error with TRIM = code after the far end of the 1 Ohm load moves on, in the same sweep, from VDD/2 to VSS | short_to_rail_source |
| snk_rail_pct | the same for the sink, the far end moved to VDD | short_to_rail_sink |
| split_src_pct | as src_err_pct at LIM_SRC 7, LIM_SNK 0, against 40 mA (1.1 x is 44 mA) | limit_split_source |
| split_snk_pct | as snk_err_pct at LIM_SRC 0, LIM_SNK 7, against 40 mA | limit_split_sink |
| split_low_pct | the source at LIM_SRC 0, LIM_SNK 7 and the sink at LIM_SRC 7, LIM_SNK 0, each against 5 mA, the one of larger magnitude | limit_split_low |

### step

The step bench holds the follower at VDD/2 + 0.25 V with both codes at 3, TRIM 16 and a load of
`cl` (1 nF by default) and 1 kOhm to VDD/2. Bench conductances to VDD/2 close with 10 ns
edges and hold for 10 us: case a is 10 Ohm at 2 us, b, g and h are 1.05, 1.3 and 1.5 x the
DC limit at 17, 32 and 47 us, and c is 1 Ohm at 62 us. INP then steps to VDD/2 - 0.25 V at
75 us, and the sink cases d, e, i, j and f follow at 80, 95, 110, 125 and 140 us. At 153 us
INP returns to VDD/2 + 0.25 V, 10 Ohm closes at 156 us, both codes go from 3 to 4 at 161 us
on one 10 ns edge, and the load opens at 166 us. Two operating points with 1 Ohm closed,
before the transient, give the DC limit of each side at the corner and set the loads of b,
e and g to j. b and e stay light overloads at every corner, and g to j ask past the 20 %
band. `benches/post_step.py` makes the figures.

| figure | definition | rows |
|---|---|---|
| settle_X_us | case X: the last time after the step that the output current is more than 20 % off its reference, which is its own final value (the mean over the last 1 us of the hold) for a, b, d, e and g to j, and the DC limit of its side for c and f | |
| settle_us | the worst of the ten cases | overload_settle |
| settle_short_us | the worse of settle_c_us and settle_f_us | overload_settle_short |
| ripple_X_pct | case X: peak-to-peak over the last 2 us of the hold, over the mean there | |
| ripple_pct | the worst of the ten cases | limit_loop_stability |
| lim34_dip_ma | how far the output current falls, within 2 us of the LIM 3 to 4 change, below its mean over the 1 us before (negative when it rises) | |
| lim34_after_ma | the mean output current over the last 1 us before the load opens | |
| ilim_dc_src_ma, ilim_dc_snk_ma | the DC limits at 1 Ohm | |

With `case` 1 the bench runs another transient. LIM_SRC stays at 3 and LIM_SNK starts at 0.
1 Ohm to VDD/2 closes at 2 us, so the source sits in limit, LIM_SNK steps to 7 at 10 us and
back to 0 at 20 us, and the run ends at 30 us. `case` 2 is its mirror: INP at VDD/2 - 0.25
V, the sink in limit at LIM_SNK 3 while LIM_SRC steps 0 -> 7 -> 0.

| figure | definition | rows |
|---|---|---|
| code_change_pct | the output current's largest deviation, sign kept, in the 5 us after each code step from its mean over the 1 us before the first, in % of 20 mA (into OUT for case 2) | code_change_undisturbed, code_change_undisturbed_sink |
| code_change_before_ma | that mean | |

With `case` 3 INP sits at VDD/2 - 0.25 V and the sink alone is stepped, to 1.45, 1.5 and
1.6 x its DC limit (cases k, l and m, at 2, 17 and 32 us, 10 us each; the run ends at 43
us). Its row runs it at 125 C and both supply ends, with typical and slow transistors.

| figure | definition | rows |
|---|---|---|
| settle_X_us | case X: as in the default case, against its own final value | |
| settle_X_dc_us | the same against the DC limit | |
| peak_X_ma | the largest sink current of case X | |
| settle_us | the worst of settle_k_us to settle_m_us | overload_settle_sink_hot |
| ilim_dc_snk_ma | the sink's DC limit at 1 Ohm | |

### pm, gain, swing, iq and offset

| bench | setup | figure | definition | rows |
|---|---|---|---|---|
| pm | follower at VDD/2; `cl` and `rl` to VDD/2; the loop broken at INN by a series AC source, T = -v(OUT)/v(INN) | pm_deg, pm_fc_khz | 180 - abs(angle T) at abs(T) = 1, the worst crossing, and its frequency (`benches/post_loop.py`) | phase_margin |
| gain | open loop; INP at VDD/2; a DC-only servo (1 GH, 1 F, corner 5 uHz) holds OUT at VDD/2; 1 nF and 1 kOhm to VDD/2 | av_db | 20 log10 abs(v(OUT)/v(INP)) at 0.1 Hz | dc_gain |
| | | servo_ratio | abs(v(INN)/v(OUT)) at 0.1 Hz, the servo's feedback; above 1e-7 the run stops with an error | |
| swing | LIM 7; open loop with INN at VDD/2 and INP 0.2 V above it for 0 to 40 us and 0.2 V below for 40 to 80 us; a bench source draws 20 mA out of OUT, then pushes 20 mA in; 100 pF | high_mv, low_mv | VDD - V(OUT) at 39.9 us, and V(OUT) at 79.9 us | swing_source, swing_sink |
| iq | LIM 3; follower at VDD/2; 1 nF and 1 kOhm to VDD/2; a 20 us transient | idd_ma | the mean VDD current over 19 to 20 us, with the 10 uA of the IBIAS source | quiescent |
| | | iddd_ua, iload_ua | the mean VDDD current, and the current in the 1 kOhm load | |
| offset | as iq, with mismatch samples | vos_mv | the mean of V(OUT) - V(INP) over 19 to 20 us | offset_sigma |

### startup

VDD ramps from 0 to its corner value in 10 us and VDDD from 15 to 20 us. The IBIAS source
ramps with VDD, and the pins come from registers on VDDD (LIM 3, TRIM 16, TEST 0) through
1 kOhm. A second copy of the IP has VDDD held at 0 and its follower at VDD/2 + 0.25 V into
a 10 Ohm short to VDD/2 all along.

| figure | definition | rows |
|---|---|---|
| settle_us | the follower at VDD/2 with 1 nF and 1 kOhm: the last time, from the start of the VDD ramp, that abs(OUT - INP) exceeds 10 mV (`benches/post_startup.py`) | startup |
| ishort_noddd_ma | the second copy's output current at 39.9 us, which the detector must hold at the 5 mA code | |

### sense and lloop

Both benches join the two partitions of the top as `cells/guepard_drive.sp` does, except at
the loop they break, and run one case a run. Their operating points start from the tables
`benches/sense_nodeset.sp` and `benches/lloop_nodeset.sp`, which `benches/nodeset.py` writes
from record runs (`signoff sim signoff/guepard.toml BENCH --corner CORNER --at record=1
--out FOLDER`, one folder a corner, then `python3 benches/nodeset.py BENCH FOLDER ...`).
They must be written again after a change to the cells, or the operating points fall back
to gmin stepping.

| bench | setup | figure | definition | rows |
|---|---|---|---|---|
| sense | each regulated-cascode loop broken at its booster input, a gate, T = -v(RDS)/v(BIN); twelve points: quiescent at LIM 3, 40 mA at LIM 7 with TEST = 1, the other half in limit at LIM 7 into 4 Ohm, and the range ends (source OUT at 1.0 V and VDD - 0.2 V, sink at 0.2 V and VDD/2 + 0.3 V) at 20 mA and, for the sink, at 40 mA (the bottom one at 0.35 V, which the slices can reach at 40 mA); each point's OUT must be within 20 mV of its aim and its load current within 2 % (the opposite-limit points: within 15 % of 40 mA), or the run stops with an error | src_pm_deg, snk_pm_deg | the worst margin over the points of each side, with its crossing frequency in src_pm_fc_khz and snk_pm_fc_khz | sense_stability_source, sense_stability_sink |
| lloop | the limit loop broken at the comparator's sense input by a current injected between two ammeters, T = -i(vy)/i(vx); follower at VDD/2 + 0.25 V (source) or - 0.25 V (sink); load of 1.05 x the DC limit found at 1 Ohm, with 1 kOhm and `cl` to VDD/2; `case` 1 and 2 source at LIM 0 and 7, 3 and 4 sink | pm_deg, pm_fc_khz | margin at the crossing, and its frequency | limit_loop_pm |

### tsd

A command bench (`benches/tsd.py`) that first runs blk_tsd at the corner through the run's
header and netlist to find the trip and release, then runs the whole circuit at
temperatures set from them after the header: `benches/tsd_off.sp` 10 C above the trip,
`benches/tsd_recovery.sp` 2 C under the release, started tripped by an `.ic` on the
detector's output and the gain nodes, which holds them for the operating point only.

| bench | figure | definition | rows |
|---|---|---|---|
| tsd | off_src_ua, off_snk_ua, off_ua | the output current (out of OUT positive) averaged over the last 1 us of a 5 us run, follower at VDD/2 + 0.25 V and at VDD/2 - 0.25 V into 1 Ohm to VDD/2 and 1 nF; off_ua the larger magnitude. FLAG_TSD must read high, or the run fails | tsd_off_current |
| tsd | recovery_us | follower to VDD/2 + 0.25 V into 1 nF and 1 kOhm: the time after which abs(OUT - INP) stays within 10 mV. FLAG_TSD must start high and end low | tsd_recovery |
| tsd | recovery_short_us, recovery_peak_ma, recovery_limit_ma | the same into 1 Ohm to VDD/2 at LIM 3: the time after which the output current stays within 20 % of its mean over the last 1 us of a 6 us run (the limit, which must be sourced), its peak, and that limit | tsd_recovery_short |
| tsd | block_trip_c, block_release_c | the temperatures the runs were set from | |

### function, model, logic and flow

| bench | figure | definition | rows |
|---|---|---|---|
| function | err_mv | the whole circuit with its pins from gd_trim_ctrl, a follower at VDD/2 + 0.25 V and then VDD/2 - 0.25 V through a 10 Ohm short that closes and opens, LIM_SRC_PIN 3 and LIM_SNK_PIN 5 for the source short, 5 and 3 for the sink short: the worse abs(OUT - INP) 10 us after each release | function_typical, function |
| model | ilim_err_pct | the model's limit against the transistors' at LIM 0, 3 and 7 (TRIM 16) and at TRIM 0 and 31 (LIM 3), source and sink, the one of larger magnitude; the model's parameters taken from block runs at the same corner | model_agreement |
| model | pre_src_pct, pre_snk_pct | the model's untrimmed limit at LIM 3, TRIM 16, against 20 mA | model_untrimmed_source, model_untrimmed_sink |
| model | tsd_trip_c, tsd_release_c | the model's trip and release on a temperature ramp of 0.01 C a ns from 125 C, the source in limit at 1 Ohm, with TSD_TRIP_C and TSD_RELEASE_C from blk_tsd at the same corner. The bench fails unless each is within 0.05 C of its parameter | |
| model | tsd_off_ma, tsd_restart_ma | the model's output current 10 C above the trip, and 10 us after the release at the release less 2 C. The bench fails above 1 uA while tripped, or more than 1 % away from model_src_lim3_ma after the release | |
| model | transistor_tsd_trip_c, transistor_tsd_release_c | blk_tsd's trip_c and release_c at the corner, which the model takes | |
| logic | failures, reset_unknowns | the failures of gd_trim_ctrl's Icarus bench around the model, and the unknown outputs of its reset test | logic_bench, logic_reset |
| flow | violations | after the stock flow on `rtl/gd_trim_ctrl.sv`, the router's DRC violations left, the nets that break the antenna rule, and the max slew, capacitance and fanout violations of the final report | flow_violations |
| flow | slack_slow_ns, slack_fast_ns | the worst setup or hold slack with the slow (fast) Liberty alone, 5 % derate, clocks propagated | flow_slack_slow, flow_slack_fast |

## Blocks

The five drawn blocks have one bench each in `signoff/core.toml`, simulated on the
extracted netlist; blk_tsd also runs in `signoff/guepard.toml`, on the same extracted
cell, for the shutdown's rows, and the two sense benches run again in
`signoff/sense_rc.toml` on the extraction with wire resistance. The other block benches in `signoff/guepard.toml` feed no row and are
run as records.

| bench | setup | figure | definition | rows |
|---|---|---|---|---|
| blk_sense_src | gd_sense_src with gd_bias; GP searched at each OUT level for 2 mA in the pair; OUT held through 1 Ohm; ISRC into the comparator's diode with 3 uA left in it | ratio_err_pct | 100 (20 I_replica - I_pair) / I_pair at OUT = VDD/2, I_replica being the current that ISRC delivers | sense_src_ratio |
| | | ratio_lo_err_pct, ratio_hi_err_pct | the same at OUT = 1.0 V and VDD - 0.2 V | sense_src_ratio_ends_lo, sense_src_ratio_ends_hi |
| | | drain_mid_mv, drain_lo_mv, drain_hi_mv | V(RDS) - V(OUT) at the three levels | |
| blk_sense_snk | the same for gd_sense_snk, GN searched, ISNK drawing from the sink diode | ratio_err_pct, ratio_lo_err_pct, ratio_hi_err_pct, drain_*_mv | as for the source, at VDD/2, 0.2 V and VDD/2 + 0.3 V | sense_snk_ratio, sense_snk_ratio_ends_lo, sense_snk_ratio_ends_hi |
| blk_cmp | gd_cmp with gd_bias; a LIM-3 preload of 100 uA and the 2 uA floors from bench sources; the pulls held at their levels in limit | trip_src_ua, trip_snk_ua | the sense current at which each half's pull reaches 12 uA, the loop's steady pull | |
| | | trip_diff_pct | 100 (trip_snk - trip_src) / preload | cmp_trip |
| blk_dac (core) | gd_dac at LIM 3, TRIM 16; each output into its comparator diode, whose sense stand-in is set to the preload plus 1.2 uA, the steady excess | match_pct | 100 (PRE_SNK - PRE_SRC) / PRE_SRC | dac_match |
| blk_dac_iso (core) | gd_dac into gd_cmp's comparison nodes (gd_bias biasing both), TRIM 16; the held half at code 3 with its sense stand-in at the preload plus the steady excess, the other half idle (no sensed current, so its output collapses as in the IP) while its code steps 0 -> 7 -> 0 | src_dev_pct | PRE_SRC's largest deviation, sign kept, after the first LIM_SNK step from its value before it, in % | dac_code_isolation |
| | | snk_dev_pct | the same for PRE_SNK while LIM_SRC steps | |
| blk_tsd (core and guepard) | gd_tsd with gd_bias, its own supply source; GP and GN loaded by 10 kOhm to the far rail (the class-AB pair's 0.3 mA); `dc temp` from -40 to 220 C in 0.5 C steps, then from 220 to -40 C, each from its own operating point | trip_c, release_c, hysteresis_c | the temperature at which TSD crosses VDD/2 rising and falling, and their difference | tsd_trip, tsd_trip_block, tsd_release, tsd_release_mismatch, tsd_release_mismatch_fast_hot, tsd_hysteresis |
| | | itsd_ua, itsd_max_ua | gd_tsd's supply current at 27 C, and its most from -40 C to 0.2 C under the trip | tsd_supply |
| | | gp_drop_mv, gn_mv | VDD - GP and GN at 220 C, tripped | |

### rail_short

A record, no row. The follower at VDD/2 + 0.25 V (source) or - 0.25 V (sink), both codes at
3, TRIM 16, 1 nF and 1 kOhm to VDD/2 and 1 Ohm to a far end, which moves from VDD/2 to the
far rail (VSS for the source, VDD for the sink) at 10 us with a 10 ns edge. The ammeter
carries the IP's own current, not the capacitor's.

| figure | definition |
|---|---|
| src_before_ma, snk_before_ma | the mean current over the 1 us before the jump |
| src_peak_ma, snk_peak_ma | the largest current within 5 us after it |
| src_after_ma, snk_after_ma | the mean over 15 to 16 us |
| src_over_ns, snk_over_ns | the time from the jump until the current last falls below 1.2 x its value at 15 to 16 us |

A search in a sense bench that fails prints no figure for its level, so that the row reads
as not measured.

### blk_dac

`benches/blk_dac.sp` records the DAC alone. IREF takes 10 uA plus (VDD - 1.05 V) over
10 MOhm, about 10.2 uA, so every current reads about 2 % above its nominal. Currents are in
uA, errors in %, times in ns, and DNL and steps in LSB.

| figure | definition |
|---|---|
| pre_src_lN_ua, pre_snk_lN_ua | the preloads at LIM N (0, 3, 7), TRIM 16 |
| ratio_err_lN_pct, ratio_err_max_pct | PRE_SRC / PRE_SNK - 1 at LIM N, and its worst magnitude over the eight codes |
| lim_lin_src_pct, lim_lin_snk_pct | the worst abs(I(LIM) / ((LIM + 1) I(0)) - 1) |
| flr_*_ua, frf_*_ua, flr_match_*_pct | the floors and their matched references, and their mismatch |
| iu_t0_ua, iu_t16_ua, iu_t31_ua, iu_lsb_ua | PRE_SRC at LIM 0 (one I_U) at TRIM 0, 16 and 31, and one trim step |
| dnl_src_lsb, dnl_snk_lsb, step_min_*_lsb | the worst DNL of the trim code, and the smallest step |
| pre_src_comp_lN_pct, pre_snk_comp_lN_pct | change of the output current over its compliance range (PRE_SRC 0.7 V to VDD - 0.5 V, PRE_SNK 0.5 V to VDD - 0.7 V) at LIM 3 and 7 |
| idd_ua, idd_max_ua | supply current less the currents sourced out of PRE_SNK, FLR_SRC and FRF_SNK, IREF included, at LIM 3, TRIM 16 and at LIM 7, TRIM 31 |
| settle_*_ns | the last time after a code edge that the current is more than 0.5 % off its value 3.9 us later |
| rec_pre_src_ns, rec_pre_snk_ns | the same with a 1 % band after a 0.5 us collapse of the output is released |
| v_pre_src_l3, v_pre_snk_l3, v_pre_*_collapsed | the output voltages at LIM 3, and at the depth of the collapse |

### blk_shift and blk_por

| bench | figure | definition |
|---|---|---|
| blk_shift | tplh_up_ns, tphl_up_ns, tplh_dn_ns, tphl_dn_ns | gd_lsup and gd_lsdn delays, from A through its half supply to Y through its own |
| blk_shift | ileak_vdd_na, ileak_vddd_na | the static VDD and VDDD current of the two shifters under test, the worse of A high and low |
| blk_shift | forced_low_v, forced_high_v | Y of gd_lsup with VDDD at 0 and FR or FS high |
| blk_shift | forced_low_a1_v | Y with FR high against A high, VDDD valid |
| blk_shift | y_high_v, y_low_v | Y of gd_lsup in its two states |
| blk_por | por_at_half_vdd_v, por_with_vddd0_v | POR at 5 us (VDD half up), and with VDDD still at 0 |
| blk_por | por_valid_v, por_float_v | POR with VDDD valid, and with the VDDD pin floating on 1 MOhm |
| blk_por | tfall_us | time from VDDD starting up (15 us) to POR falling through VDD/2 |
| blk_por | vth_rise_v, vth_fall_v, vth_hyst_mv | VDDD at which POR falls on the slow rise, at which it rises on the slow fall, and their difference |
| blk_por | idd_ua, idd_valid_ua, idd_invalid_ua, idd_peak_ua | VDD current, the worse of VDDD valid and absent, each of the two, and the peak over the slow ramps |
| blk_por | ivddd_na | the current drawn from VDDD while it is valid |
