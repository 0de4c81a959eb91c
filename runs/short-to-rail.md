# Short of OUT to either rail

The trim bench's own figures `src_rail_pct` and `snk_rail_pct`. After the production trim
(27 C, 3.3 V, on the corner's process), at LIM 3 and the trimmed code, one DC sweep takes
the load from 1 kOhm down to 1 Ohm to VDD/2 with the follower at VDD/2 +- 0.25 V, as the
limit measurement does, and then moves the far end of that 1 Ohm to the rail: VSS for the
source limit, VDD for the sink limit. The limit is read at the rail. From the CI run of
commit 2d75bc3 (fresh clone, empty HOME, 2026-12-22), the four drawn cells extracted, the
amplifier schematic.

| corner | code | source, OUT to VSS | sink, OUT to VDD | source at VDD/2, 1 Ohm and 1.1 x | sink at VDD/2 |
|---|---|---|---|---|---|
| typical | 14 | 20.44 mA (+2.22 %) | 21.01 mA (+5.03 %) | -1.44 % | -1.15 % |
| slow_cold | 15 | 20.36 mA (+1.79 %) | 20.80 mA (+4.02 %) | -1.97 % | -2.08 % |
| fast_hot | 14 | 20.66 mA (+3.29 %) | 21.33 mA (+6.67 %) | +1.15 % | +1.73 % |

Both limits read high at the rail, as the replica leaves its sense range there and
under-reads. Neither folds back or runs away, and both stay within 10 % of 20 mA at every
corner, so the two figures are project rows of `signoff/guepard.toml`
(`short_to_rail_source`, `short_to_rail_sink`, within +-10 %), judged at the three
corners. The trim runs with mismatch (12 seeds at typical process, -40 and 125 C) print
them too, though no row holds them there. In the CI run of commit 2d75bc3 the source read
+1.2 to +4.0 % and the sink +2.1 to +9.0 % (sample 3 at -40 C), closer to the 10 % than
any corner, because the sink replica's mismatch against the source one, which the shared
trim leaves, adds to its Vds error at the rail.

## Supply and temperature at typical process

`signoff sim signoff/guepard.toml trim --corner typical --samples 0 --at vdd=3.0,3.6 --at
temp=-40,125` on commit 3cc4443 (the four drawn cells extracted, the rest schematic),
2026-12-22. Each run trims at 27 C and 3.3 V on
the typical process (code 14 in all four) and then measures at its own supply and
temperature.

| VDD, temperature | source at VDD/2 | sink at VDD/2 | source, OUT to VSS | sink, OUT to VDD |
|---|---|---|---|---|
| 3.0 V, -40 C | -2.29 % | -2.32 % | +1.38 % | +3.70 % |
| 3.6 V, -40 C | +2.09 % | +2.23 % | +4.33 % | +9.93 % |
| 3.0 V, 125 C | -3.00 % | -2.60 % | +0.47 % | +2.22 % |
| 3.6 V, 125 C | -0.97 % | +0.97 % | +2.71 % | +5.98 % |

The sink's short to VDD at 3.6 V and -40 C reads +9.93 %, at the edge of the 10 % that the
project rows hold at the three corners. That combination (typical process, high supply,
cold) is no corner of the specification, and no row judges it. The sink replica's drain
sits farthest outside its range there, with OUT at VDD and the highest supply.

## Transient short to the far rail

`signoff sim signoff/guepard.toml rail_short --corner typical,slow_cold,fast_hot` on the same
tree: the follower in limit (LIM 3, TRIM 16) through 1 Ohm to VDD/2 with 1 nF and 1 kOhm,
and the far end of the 1 Ohm jumping to the far rail with a 10 ns edge. The current is the
IP's own, not the load capacitor's. "Over" is the time until the current last falls below
1.2 x its value 5 us later.

| corner | source: before, peak, after, over | sink: before, peak, after, over |
|---|---|---|
| typical | 20.43, 103.0, 20.85 mA, 71 ns | 20.48, 108.6, 21.42 mA, 51 ns |
| slow_cold | 20.12, 97.8, 20.56 mA, 80 ns | 20.09, 110.6, 21.01 mA, 53 ns |
| fast_hot | 20.64, 102.4, 21.07 mA, 66 ns | 20.76, 101.4, 21.75 mA, 51 ns |

The output current spikes to about 100 to 110 mA for 50 to 80 ns while the gain node and the
comparator's lag catch the jump of the output voltage, and then holds the limit of the
rail short.
