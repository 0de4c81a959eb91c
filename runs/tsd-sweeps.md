# Thermal shutdown sweeps

Trip and release of gd_tsd, from the block bench `blk_tsd` (gd_tsd with gd_bias, the
temperature swept by `dc temp` from -40 to 220 C in 0.5 C steps, then from 220 to -40 C,
each sweep from its own operating point), in the CI run of commit 0e97cda (`.ci/run` in a
fresh clone, 2026-12-23), extracted gd_tsd (capacitance only).

Models: the kit's hv MOS corner library (`cornerMOShv.lib`, sections mos_tt, mos_ss and
mos_ff, PSP 103.6 through its OSDI build) and its resistor and capacitor corners
(`cornerRES.lib`, `cornerCAP.lib`: typical at typical, wcs at slow_cold, bcs at fast_hot),
at each corner's supply (3.3, 3.0 and 3.6 V). The kit's process specification gives the
devices' temperature coefficients from -40 to 125 C ("SG13G2 Process Specification",
section 1.2), so every figure below lies where the models are extrapolated; no run here
checks them against silicon above 125 C.

| corner | trip (C) | release (C) | hysteresis (C) |
|---|---|---|---|
| typical | 170.2 | 156.8 | 13.5 |
| slow_cold | 184.7 | 172.3 | 12.5 |
| fast_hot | 152.7 | 139.3 | 13.5 |

| mismatch, 12 fixed seeds | release, least | greatest | mean | sigma |
|---|---|---|---|---|
| typical | 152.8 C | 159.3 C | 156.9 C | 1.7 C |
| fast_hot | 134.8 C | 141.8 C | 139.3 C | 1.9 C |

The rows hold the trip at most 190 C and the release at least 130 C: at slow_cold the trip
has 5.3 C left, at fast_hot the release 9.3 C, and the least of its seeds 4.8 C. The same
block on its schematic reads within 0.5 C of these trips and releases
(`doc/blocks.md`). The curve of FLAG_TSD against temperature is `doc/tsd_hysteresis.png`.
