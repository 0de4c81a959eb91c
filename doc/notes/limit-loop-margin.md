# Limit-loop margin short of 60 degrees

Seen: the lloop bench, once it broke the loop at the comparator's sense input (current
injection between the sense cascode's drain and the comparison node), read 31.7 to 55.1
degrees at typical and 27.7 to 40.1 at fast_hot (schematic, 1.05 x the limit, LIM 0 and
7, source and sink, 100 pF and 1 nF), against the 60 of the project row limit_loop_pm.
A 1 uA step into the comparison node in limit rang at the crossing and overshot by what
that margin implies (runs/lloop-crosscheck.md).

Cause: the comparator's lag network had its pole at 0.4 MHz and its zero a decade higher,
so G fell from 10 to 1 only above 4 MHz, while the loop crosses unity between 0.7 and
3 MHz over corners and codes. The crossing sat in the lag's phase dip (about 55 degrees
at 1.7 MHz), on top of the gain node's integrator (-81 degrees) and the comparison diode's
pole near 10 MHz.

Attempts, each run as `signoff sim signoff/guepard.toml lloop --corner
typical,slow_cold,fast_hot --schematic` and `... step ...` on a copy of the project with
the comparator changed (2026-12-22); worst margin over the 24 cases, and the step bench's
worst ripple_pct and settle_us:

| attempt | direct : lagged part of G | lag R, C | worst margin | ripple | settle |
|---|---|---|---|---|---|
| first circuit | 1 : 9 | 160 kOhm, 2 pF | 27.7 deg (fast_hot, LIM 7 source, 100 pF) | 0.04 % | 1.22 us |
| 1 | 1 : 9 | 480 kOhm, 6 pF | 40.9 deg (fast_hot, LIM 7 source) | not run | not run |
| 2 | 2 : 8 | 480 kOhm, 6 pF | 65.2 deg (fast_hot, LIM 7 source) | 3.9 % (slow_cold) | 1.76 us |
| 3 | 3 : 7 | 480 kOhm, 6 pF | 73.2 deg (slow_cold, LIM 7 sink) | 2.3 % (slow_cold) | 1.40 us |
| 4 | 3 : 7 | 320 kOhm, 4 pF | 67.9 deg (fast_hot, LIM 7 source) | 0.11 % (slow_cold) | 1.39 us |

Moving the lag's pole down alone (attempt 1) still left fast_hot's crossing, 0.5 MHz, on
the lag's zero. A larger direct part raises the loop's gain above the zero, so the crossing
moves up and away from it, and a lag five to ten times slower than before keeps the zero
below the lowest crossing. A very slow lag, though, lets the light overload (1.05 x) creep
for several microseconds before G reaches 10, which the step bench reads as ripple in the
last 2 us of its hold (attempts 2 and 3).

Fix: attempt 4 in gd_cmp, G = 3 direct plus 7 through a 320 kOhm, 4 pF lag on each half
(XMN2A/XMN2B, XMP2A/XMP2B, XRLS/XCLS, XRLK/XCLK), drawn in layout/gd_cmp.tcl.
