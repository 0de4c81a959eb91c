# Limit-loop margin against the transient (typical)

## The first circuit

Run on 2026-12-22 at typical, with the sense mirrors from their extracted views and every
other block schematic (the working tree's configuration). The lloop bench breaks the loop
at the comparator's sense input and reads T = -i(vy)/i(vx) there.

| run | what |
|---|---|
| `signoff sim signoff/guepard.toml step --corner typical` | step bench, cases b (source) and e (sink): 1.05 x the DC limit at LIM 3, 100 pF and 1 nF |
| `signoff sim signoff/guepard.toml lloop --corner typical --at lim=3 --at case=1,3` | lloop at the step bench's code, LIM 3, source and sink, both loads |
| the lloop deck of that run with a transient added | at the same operating point (1.05 x, LIM 3, 1 nF), a 1 uA step into the comparison node at 2 us (10 ns edge); the output current over 6 us |

The margin of a second-order loop gives its damping and its overshoot to a step
(zeta from PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))).

| load | side | lloop margin | crossing | implied overshoot | small step in limit | step bench, 1.05 x |
|---|---|---|---|---|---|---|
| 1 nF | source | 36.1 deg | 1.82 MHz | 33.6 % | 33.4 %, rings at 1.8 MHz (extrema -64.8, +20.1, -6.0 uA of a -194 uA change) | 6.6 % of the step (peak 21.41 mA at 3.5 us, final 20.10 mA), then 0.06 mA under final |
| 1 nF | sink | 39.6 deg | 1.61 MHz | 29.4 % | 30.8 %, rings at 1.6 MHz (extrema 59.4, -16.0, 4.2 uA of a 193 uA change) | 7.2 % of the step (peak 21.58 mA at 3.9 us, final 20.16 mA), no undershoot |
| 100 pF | source | 33.9 deg | 1.80 MHz | 36.4 % | not run | 6.6 % of the step, as at 1 nF |
| 100 pF | sink | 37.4 deg | 1.59 MHz | 32.0 % | not run | 7.1 % of the step, as at 1 nF |

What agrees: a small disturbance inside the limit rings at the lloop crossing and
overshoots by what its margin implies for a second-order loop, within 1.5 points on both
sides. The break at the sense input reads the loop that the transient shows.

What does not: the step bench's light-overload case overshoots by 6.6 to 7.2 % whatever the
margin, and it hardly rings. Its overshoot is set by the demand, not by the loop: the
current rises for about 2 us before it first reaches its final value, and its peak (3.5 to
3.9 us after the step) stays just under the load's own demand, 1.05 x the 1 Ohm limit plus
the 0.25 mA of the 1 kOhm (21.7 mA); the loop then pulls the current back by 1.3 to 1.4 mA
in a slow large-signal approach that hardly excites the 1.6 to 1.8 MHz mode. Its ripple and
settle rows (0.0004 to 0.013 %, 1.07 us) therefore pass with a 36 deg loop. The margin row
(at least 60 deg) is missed: 31.8 to 55.0 deg over the eight cases at typical, 27.7 to 60.0
deg over the three corners.

What sets the margin, read from the same runs with the pull and the comparison-node
currents probed (typical, 100 pF):

| element | source, LIM 7 | sink, LIM 7 | effect at the crossing |
|---|---|---|---|
| loop gain at DC | 77 | 57 | |
| gain node (pull into GP or GN over the Miller node) | 83 kOhm, pole near 150 kHz, -81 deg at 1.8 MHz | 70 kOhm, pole near 170 kHz, -81 deg at 1.6 MHz | one integrator |
| lag network (rppd 160 kOhm, 2 pF) | pole 0.39 MHz; G from 9.1 at DC to 2.0 at 2 MHz, 1.1 at 5 MHz; lag 56 deg at 1 to 2 MHz | pole 0.34 MHz; G from 4.2 at DC to 0.83 at 2 MHz; lag 53 to 56 deg at 1 to 2 MHz | its greatest lag, about 55 deg for a ratio of 10 between its pole and its zero (3.9 MHz), sits on the crossing |
| comparison diode with the lag network's load | 36 kOhm, -11 to -17 deg from 0.3 to 2 MHz, its own pole near 10 MHz | 42 kOhm, -9 to -12 deg, pole near 10 MHz | about 11 deg |
| replica and sense cascode | pole near 10 MHz, -1 deg at 2 MHz | -3 deg at 2 MHz, -55 deg at 5 MHz | a few degrees |

So the phase at the crossing is about -81 - 55 - 11 - 2 = -149 deg, a margin of about 30 deg
as read. The lag network rolls G from 10 to 1 across 0.4 to 4 MHz, and the loop, with G
between 0.8 and 2 there, crosses at 1.1 to 1.8 MHz, inside that span rather than above it.
The sink side's lower DC gain and its smaller G at the crossing give it a few degrees more.
At LIM 0 the gain node sits at a lower impedance (27 kOhm against 83 kOhm at DC, -64 to -77
deg at 1 to 5 MHz), which gives the 40 to 55 deg cases.

Above the crossing |T| read by the current injection stays under 0.16 on the source side and
under 0.37 on the sink side, where it levels off above 100 MHz at the ratio of the sink
cascode's drain capacitance to the comparison node's: that is the injection's own error term
(Z_node / Z_drain), not loop gain. Both injections at the same break (a series voltage
source added beside the current one, Middlebrook's combination) read 31.6 deg against 31.8
deg (source, LIM 7) and 33.5 deg against 34.4 deg (sink, LIM 7) at typical, 100 pF, and |T|
under 0.001 above 100 MHz.

## After the lag was moved (G 3 direct and 7 through 320 kOhm, 4 pF)

Run on 2026-12-22 at typical on the four drawn cells' extracted views (the amplifier
schematic), after the fix of doc/notes/limit-loop-margin.md:

| run | what |
|---|---|
| `signoff sim signoff/guepard.toml lloop --corner typical --at lim=3 --at case=1,3 --at cl=100p,1n` | lloop at LIM 3, source and sink, both loads |
| that run's deck with `pwl(0 0 2u 0 2.01u 1u 8u 1u)` added to the injection source and `tran 2n 8u` before the AC analysis | a 1 uA step into the comparison node in limit (1.05 x, LIM 3, 1 nF) |
| `signoff sim signoff/guepard.toml step --corner typical` | step bench, cases b and e |

| load | side | lloop margin | crossing | implied overshoot (second order) | small step in limit | step bench, 1.05 x |
|---|---|---|---|---|---|---|
| 1 nF | source | 69.5 deg | 2.58 MHz | 3.1 % | 4.7 % at 0.12 us; 0.7 % off its final value 0.5 to 1 us after the step, 0.2 % 1 to 2 us after | 6.6 % of the step (peak 21.42 mA at 3.5 us, final 20.10 mA) |
| 1 nF | sink | 71.6 deg | 2.15 MHz | 2.0 % | 6.2 % at 0.14 us; 0.5 % off 0.5 to 1 us after, 0.1 % 1 to 2 us after | 7.1 % of the step (peak 21.57 mA at 3.9 us, final 20.16 mA) |
| 100 pF | source | 67.5 deg | 2.50 MHz | 3.7 % | not run | 6.6 % |
| 100 pF | sink | 69.5 deg | 2.10 MHz | 3.1 % | not run | 7.1 % |

The small step no longer rings: the response crosses its final level three times within
0.3 us and then settles, where it rang at 1.6 to 1.8 MHz before. Its first overshoot, 4.7
and 6.2 %, is above the 2 to 3 % that a second-order loop with a 70 degree margin would
show. The loop is not second order there: the lag's pole and zero (0.12 and 0.4 MHz) lie
below the crossing, and their slow part returns the last 0.5 to 0.7 % over about 1 to 2 us. The step
bench's light-overload case is unchanged (6.6 and 7.1 %), as before set by the load's own
demand and not by the loop.
