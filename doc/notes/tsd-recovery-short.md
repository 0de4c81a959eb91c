# Thermal shutdown: recovery into a short at slow_cold

`tsd_recovery_short` starts the whole circuit tripped (FLAG_TSD and the gain nodes held for
the operating point) 2 C under the corner's release, with the follower asking 0.25 V above
VDD/2 into 1 Ohm at LIM 3, and reads the time after which the output current stays within
20 % of its final, limited value. Runs: `signoff sim signoff/guepard.toml tsd --corner C`
on the schematic view of gd_tsd, the four core cells extracted.

| attempt | change | slow_cold | typical | fast_hot |
|---|---|---|---|---|
| 1 | first cut, XMPU 16u | 2.018 us (peak 26.3 mA) | 1.709 us (27.4 mA) | 1.448 us (28.6 mA) |
| 2 | XMPU 8u: GP held 0.3 V under VDD, closer to the slices' turn-on | 2.010 us | not run | not run |
| 3 | XMPU 5u: GP about 0.45 V under VDD (off current 8.9 uA) | 2.007 us | not run | not run |

Cause: FLAG_TSD falls within 50 ns of the start, and GP then slews from VDD at the input
stage's full current, so the output current ramps at about 22 mA/us and crosses 20 mA at
1.45 us. The limit loop needs about 0.35 us from there to hold it (both comparison nodes
have sat without sensed current through the shutdown), so the current overshoots to
25.4 mA (27 %) and re-enters the 20 % band at 2.0 us. Where GP waits while tripped barely
moves this (attempts 2 and 3), since the slow part is the loop's engagement, not the
first few hundred millivolts of GP's travel. Attempts 2 and 3 were not kept: they buy
0.01 us for up to ten times the off current.

The comparison node held near its in-limit point while its half has no sensed current
(the idle-half hold, "guepard-drive: architecture and budgets", section 11) is the fix
that acts where the delay arises; until it is built the row stays in `signoff/pending`
with its figure.
