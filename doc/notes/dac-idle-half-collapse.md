# gd_dac: the idle half's collapsed output and the other half's preload

Seen: the step bench's case 1 (the source held in limit at LIM_SRC 3 through 1 Ohm with
1 nF, LIM_SNK 0 -> 7 -> 0) read +13.7 % of 20 mA on the extracted core at typical, against
the 5 % of code_change_undisturbed, while blk_dac_iso read +0.9 % against its 2 %.

Cause: while the source is in limit the sink half of gd_cmp has no sensed current. Its
diode XMP1 is off, XK rises to about VDD - 20 mV and PRE_SNK collapses: XMPC and the PMOS
units are in triode and only the floor's few uA flow. A group that switches on in this
state dumps no channel charge onto yb, but XDP, whose channels sat on LIM_SNK, still
injected its charge, so yb rose by about 45 mV and ya by about 30 mV, and the NMOS
reference of PRE_SRC (fed through XMPFD on yb and XMPFC on ya) fell for about 3 us.
blk_dac_iso had held the stepping half in compliance with a stand-in at its code-7
preload, a state that a half never has while the other half is in limit, since the IP
either sources or sinks.

The bench was changed first. blk_dac_iso now loads the DAC with gd_cmp itself (both
halves, biased by gd_bias, floors into the comparison nodes as in the IP), the held half's
stand-in at its preload plus the steady excess and none into the idle half. On the
extracted cell of the starting point it read -11.2 % (src_dev_pct, typical), the
disturbance that the whole circuit shows.

A scratch copy of that run with XDP's channels tied to VDD read -0.95 % with the idle half
collapsed, but -9.5 % with the old bench's stepping half in compliance, so the capacitors
are needed only where the units dump charge.

Fix (one attempt): XDP's channels now swing between psc and VDD instead of between the
code's rails. Two small PMOS switches a group tie its capacitor to VDD while the group is
on (gate on the complement of the code bit) and to psc while it is off (gate on the code
bit). In compliance psc sits 0.45 to 0.56 V below VDD (LIM_SNK 7 to 0, typical, extracted), where the capacitor's channel is
nearly gone, so it returns about the same charge as before. In collapse psc sits near VDD
and the capacitor does not move, just as the units do not. Widths are unchanged. XDN was
left as it is: a copy with its channels on switched nodes as well did not reduce the
mirror case (-3.7 % against -2.7 % in blk_dac_iso), because xb feeds nothing of PRE_SNK.

| figure (extracted gd_dac and gd_cmp) | typical | slow_cold | fast_hot |
|---|---|---|---|
| blk_dac_iso src_dev_pct, before (ce9f40c) | -11.19 % | | |
| blk_dac_iso src_dev_pct, after | +0.67 % | +0.69 % | -0.59 % |
| blk_dac_iso snk_dev_pct, before (ce9f40c) | -2.67 % | | |
| blk_dac_iso snk_dev_pct, after | -2.65 % | -2.59 % | +2.39 % |
| step case 1, code_change_pct, before (ce9f40c) | +13.70 % | | |
| step case 1, code_change_pct, after | -1.18 % | -1.12 % | -1.23 % |
| mirror of case 1 (sink in limit at LIM_SNK 3, LIM_SRC 0 -> 7 -> 0), after | 0.13 % | 0.13 % | 0.14 % |
| PRE_SNK settling to 0.5 %, LIM_SNK 0 -> 7, 7 -> 0 (blk_dac), after | 1641, 1703 ns | 1409, 1479 ns | 1929, 1983 ns |

The mirror case was run by hand on a copy of the step deck (follower below VDD/2, LIM_SNK
held at 3), and read 0.12 % on the starting point's extracted cell at typical. The step
bench's whole-circuit runs take gd_dac, gd_cmp and both sense cells extracted and the
other cells from their schematics. snk_dev_pct in blk_dac_iso is a spike within 50 ns of
each LIM_SRC edge, which the limit loop does not pass.

Cost: PRE_SNK's own settling on LIM_SNK 0 -> 7 and 7 -> 0, with its output in compliance,
rose from 1003 and 1177 ns to 1641 and 1703 ns at typical (797 and 987 to 1409 and 1479 ns
at slow_cold, 1307 and 1453 to 1929 and 1983 ns at fast_hot): the 0.28 x width was fitted
for the old swing and now returns a little less charge. No row bounds this settling. The
cell gains six PMOS switches (2 um by 0.5 um) and three lines on the PMOS bus. On the
whole circuit at typical the trim bench's rows, the step bench's default case
(settle 1.44 us, ripple 0.044 %) and lloop (66.7 degrees at the worst point) stay met,
and `signoff run signoff/core.toml` passes (dac_match, cmp_trip, DRC, LVS).

## Cost on entering limit

A reading of the change by worked cases, with runs on the extracted core (1 nF, LIM 3),
found its price. While the sink half is idle, the XDP of every group that is off sits on
psc, which is at VDD. When the sink enters limit, psc falls to its working level and those
capacitors draw charge off yb in the same direction as the units that turn on, so every
code below 7 behaves almost like code 7 on entry. yb dips -66 mV instead of -34 mV at
LIM_SNK 0 (block run, typical), and the 1 Ohm sink short of the step bench (case f) became
the slowest case of `overload_settle`:

| corner | settle_us before | after |
|---|---|---|
| typical | 1.218 us | 1.440 us |
| slow_cold | 1.126 us | 1.309 us |
| fast_hot | 1.353 us | 1.601 us |
| ff, 125 C, 3.0 V | 1.362 us | 1.611 us |

The row (2 us) holds at every corner, so the change was kept. The idle clamp of psc
(`doc/notes/sink-entry-collapse.md`) later removed most of this cost, since psc no longer
sits at VDD while both halves are idle: case f settles in 0.31 us at typical.
