# Crossing runs (outside CI)

The worst crossing of the shifters and the power-on detector (R5): VDD 3.6 V with VDDD
1.08 V, slow process, -40 C. Run on 2026-12-21, schematic, as

    signoff sim signoff/guepard.toml blk_shift --corner slow_cold --at vdd=3.6
    signoff sim signoff/guepard.toml blk_por --corner slow_cold --at vdd=3.6

(slow_cold is ss, -40 C, VDDD 1.08 V; `--at vdd=3.6` raises its supply).

| bench | figure | value |
|---|---|---|
| blk_shift | tplh_up_ns, tphl_up_ns | 1.07, 3.98 |
| blk_shift | tplh_dn_ns, tphl_dn_ns | 1.37, 0.42 |
| blk_shift | ileak_vdd_na, ileak_vddd_na | 0.24, 0.012 |
| blk_shift | forced_low_v, forced_high_v (VDDD at 0) | 0.0, 3.6 |
| blk_por | por_with_vddd0_v, por_valid_v | 3.6, 0.0 |
| blk_por | vth_rise_v, vth_fall_v | 0.875, 0.798 |
| blk_por | idd_ua | 2.81 |

## Crossings of every block

Each block's shortest bench, on the schematic, at four crossings that the ranges allow:
ss MOS at 3.0 V and -40 C with slow passives (`ss_cold`, the CI's slow_cold); ff MOS at
3.0 V and 125 C with fast passives (`ff_low_supply`); ss MOS at 3.0 V and -40 C with rppd,
MIM and HBT at their fast (bcs) values (`ss_passive_fast`); ff MOS at 3.6 V and 125 C with
them at their slow (wcs) values (`ff_passive_slow`). VDDD is 1.08 V at the 3.0 V crossings
and 1.32 V at 3.6 V. The corners are in `runs/crossings.toml`, a configuration that holds
only them and the benches run here (outside CI). Run on 2026-12-22, on the cells of commit
7efe942 (the sense benches as in the commit after it), as

    signoff sim runs/crossings.toml blk_dac blk_shift blk_por blk_cmp gain iq --corner ss_cold,ff_low_supply,ss_passive_fast,ff_passive_slow -j 4
    signoff sim runs/crossings.toml pm --at cl=100p,1n --at rl=1k,1T --corner ss_cold,ff_low_supply,ss_passive_fast,ff_passive_slow -j 4
    signoff sim runs/crossings.toml startup --corner ss_cold,ff_low_supply,ss_passive_fast,ff_passive_slow -j 4
    signoff sim runs/crossings.toml blk_sense_src blk_sense_snk --corner ss_cold,ff_low_supply,ss_passive_fast,ff_passive_slow -j 4

| block | bench | figure | ss_cold | ff_low_supply | ss_passive_fast | ff_passive_slow | row or goal |
|---|---|---|---|---|---|---|---|
| gd_dac | blk_dac | ratio_err_max_pct (PRE_SRC/PRE_SNK - 1, LIM 0, 3, 7) | 0.045 | 0.091 | 0.054 | 0.044 | dac_match 0.5 |
| gd_dac | blk_dac | iu_t16_ua (unit at TRIM 16) | 24.07 | 24.20 | 24.08 | 24.41 | |
| gd_dac | blk_dac | lim_lin_src_pct, lim_lin_snk_pct | 0.18, 0.10 | 0.34, 0.22 | 0.22, 0.13 | 0.21, 0.14 | |
| gd_lsup, gd_lsdn | blk_shift | tphl_up_ns, tplh_dn_ns | 4.09, 1.39 | 3.33, 0.94 | 4.09, 1.39 | 2.55, 0.72 | |
| gd_lsup | blk_shift | forced_low_v, forced_high_v (VDDD 0) | 0.0, 3.0 | 0.0, 3.0 | 0.0, 3.0 | 0.0, 3.6 | |
| gd_por | blk_por | vth_rise_v, vth_fall_v | 0.873, 0.797 | 0.695, 0.594 | 0.872, 0.798 | 0.700, 0.594 | |
| gd_por | blk_por | por_with_vddd0_v, por_valid_v | 3.0, 0.0 | 3.0, 0.0 | 3.0, 0.0 | 3.6, 0.0 | |
| gd_cmp | blk_cmp | trip_diff_pct | 0.12 | 0.18 | 0.12 | 0.24 | cmp_trip 0.5 |
| gd_sense_src | blk_sense_src | ratio at VDD/2, 1.0 V, VDD-0.2 V (%) | -0.07, -0.07, -0.54 | 0.06, 0.06, -0.58 | -0.07, -0.07, -0.54 | 0.08, 0.08, -0.57 | 0.5, 1, 1 |
| gd_sense_snk | blk_sense_snk | ratio at VDD/2, 0.2 V, VDD/2 + 0.3 V (%) | 0.13, 0.00, 0.14 | 0.00, 0.01, 0.01 | 0.13, 0.00, 0.14 | -0.01, 0.35, 0.00 | 0.5, 1, 1 |
| amplifier | gain | av_db | 86.0 | 78.1 | 87.2 | 81.4 | dc_gain 60 |
| amplifier | pm | pm_deg, worst of 100 pF / 1 nF with and without 1 kOhm | 78.9 | 73.2 | 74.5 | 78.2 | phase_margin 45 |
| gd_bias, whole | iq | idd_ma | 0.823 | 0.833 | 0.823 | 0.898 | |
| gd_bias, whole | startup | settle_us | 14.3 | 13.1 | 13.9 | 13.6 | startup 20 |
| gd_por, whole | startup | ishort_noddd_ma (VDDD at 0, 10 Ohm) | 4.99 | 4.94 | 5.02 | 4.98 | |

Every block works at every crossing, and no row is missed. One bench was mended on the way:
the sink sense bench's comparison node sat too low and saturated the cascode at the range
top (doc/notes/blk-sense-comparison-node.md); the figures above are from the mended bench.
The passive corners move little here, because transistor ratios set the circuit's
currents and its passives set time constants and a few cascode levels. The clearest move
is in pm: its crossing frequency goes from 390 kHz (ss_cold) to 533 kHz with fast MIM, and
its margin from 78.9 to 74.5 degrees.
