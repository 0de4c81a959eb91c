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

Not run yet: the other crossings of the specification (fast and hot at low supply;
passives against transistors) for every block; they belong to the closing of the
corners.
