# Short of OUT to either rail

The trim bench's own figures `src_rail_pct` and `snk_rail_pct`. After the production trim
(27 C, 3.3 V, on the corner's process), at LIM 3 and the trimmed code, one DC sweep takes
the load from 1 kOhm down to 1 Ohm to VDD/2 with the follower at VDD/2 +- 0.25 V, as the
limit measurement does, and then moves the far end of that 1 Ohm to the rail: VSS for the
source limit, VDD for the sink limit. The limit is read at the rail. From the CI run of
runs/cpu.md (fresh clone of commit 5c006ed, 2026-12-22), the four drawn cells extracted,
the amplifier schematic.

| corner | code | source, OUT to VSS | sink, OUT to VDD | source at VDD/2, 1 Ohm | sink at VDD/2, 1 Ohm |
|---|---|---|---|---|---|
| typical | 14 | 20.44 mA (+2.19 %) | 21.00 mA (+5.00 %) | +0.08 % | +0.31 % |
| slow_cold | 15 | 20.35 mA (+1.77 %) | 20.80 mA (+4.00 %) | -0.41 % | -0.56 % |
| fast_hot | 14 | 20.65 mA (+3.25 %) | 21.33 mA (+6.63 %) | +1.08 % | +1.66 % |

Both limits read high at the rail, as the replica leaves its sense range there and
under-reads. Neither folds back or runs away, and both stay within 10 % of 20 mA at every
corner, so the two figures are project rows of `signoff/guepard.toml`
(`short_to_rail_source`, `short_to_rail_sink`, within +-10 %), judged at the three
corners. The same CI run's trim runs with mismatch (12 seeds at typical process, -40 and
125 C) print them too, though no row holds them there: the source reads +1.5 to +3.7 %, the
sink +1.9 to +9.1 % (seed 6 at -40 C), closer to the 10 % than any corner, because the sink
replica's mismatch against the source one, which the shared trim leaves, adds to its Vds
error at the rail.
