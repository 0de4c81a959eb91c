# Short of OUT to either rail

The trim bench's own figures `src_rail_pct` and `snk_rail_pct`: after the production trim
(27 C, 3.3 V, on the corner's process), LIM 3 at the trimmed code, the follower asks for the
far rail while its load, swept by DC from 1 kOhm down to 1 Ohm, returns to the near one. The
source limit is read with INP at VDD and the load to VSS, the sink limit with INP at VSS and
the load to VDD, both at 1 Ohm. Run as

    signoff sim signoff/guepard.toml trim --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out /tmp/gd/so_trim_rail

on 2026-12-22, schematic (gd_sense_snk with its widened cascode, flag threshold 7 uA, DAC
bias diode of 34 units).

| corner | code | source, short to VSS | sink, short to VDD | source at VDD/2, 1 Ohm | sink at VDD/2, 1 Ohm |
|---|---|---|---|---|---|
| typical | 15 | 20.58 mA (+2.92 %) | 21.19 mA (+5.96 %) | +0.82 % | +1.26 % |
| slow_cold | 15 | 20.30 mA (+1.51 %) | 20.79 mA (+3.94 %) | -0.65 % | -0.62 % |
| fast_hot | 14 | 20.59 mA (+2.96 %) | 21.31 mA (+6.54 %) | +0.80 % | +1.58 % |

Both limits read high at the rail, as the replica leaves its sense range there and
under-reads. Neither folds back or runs away, and both stay within 10 % of 20 mA at every
corner, so the two figures are project rows of `signoff/guepard.toml`
(`short_to_rail_source`, `short_to_rail_sink`, within +-10 %), judged on every trim run.
