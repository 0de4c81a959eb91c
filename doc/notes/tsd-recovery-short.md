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

Cause, from the slow_cold run with GP, GN and the comparison nodes saved: FLAG_TSD falls
within 50 ns of the start and GP drops from VDD to 2.45 V as the pull lets go; from there
it slews at about 0.7 V/us (the amplifier's slew into the Miller capacitor and the slices'
gates), so the output current ramps at about 22 mA/us and crosses 20 mA at 1.45 us. The
source half's comparison node XS has sat at 6 mV through the shutdown, with no sensed
current against its preload, and rises only with the sensed current: it reaches its
in-limit level (about 0.6 V) at 1.65 us, when the pull starts. The current overshoots to
25.6 mA at 1.7 us and, with 7 of the comparator's gain of 10 behind its 1.28 us lag, falls
back into the 20 % band only at 2.0 us. Where GP waits while tripped barely moves this
(attempts 2 and 3), since GP reaches 2.45 V within 50 ns in every case. Attempts 2 and 3
were not kept: they buy 0.01 us for up to ten times the off current.

A reading of the shutdown by a reviewer who had no part in it (row T2 of
`doc/design_review.rst`) put the miss where it belongs. The comparison node XS sits
collapsed in every state below the limit, not only after a trip, and at slow_cold's
process and supply the limit loop is slow at these temperatures whatever the start: the
step bench at 168.8 C with no trip shows the same 26 mA overshoot on the 1 Ohm source short
(settled in 1.45 us), and its 1 Ohm sink short misses on its own at 2.03 us. The trip adds
about 0.55 us, the ramp of GP from VDD, and the loop's late engagement does the rest. On
the extracted gd_tsd the recovery reads 2.029 us at slow_cold (`signoff sim
signoff/guepard.toml tsd --corner slow_cold`).

The idle hold of the comparator's lag node (`doc/notes/overload-settle-heavy.md`) brought
the recovery to 1.45 us at typical and 1.77 us at slow_cold, and the row was met; the idle
clamp of the DAC's psc (`doc/notes/sink-entry-collapse.md`) came after. The overload rows
above the rated 125 C are not judged anywhere.
