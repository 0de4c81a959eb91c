# Sense mirrors: a one-stage booster could not pull the cascode gate low enough

Seen: sense bench, typical, first cut (`signoff sim signoff/guepard.toml sense --corner
typical`, schematic, 2026-12-21). The source loop had no unity crossing at 40 mA and
at OUT = 1.0 V (|T| 0.5 and 0.13 at 1 Hz), and the sink loop none at any point (|T| 0.02):
the boosters were saturated.

Cause: the booster was a five-transistor amplifier whose output drove the cascode gate
directly. Its output cannot go below its tail node (about OUT - 0.8 V for the NMOS pair of
the source side), while the PMOS cascode needs its gate at OUT - Vsg, about 1 V below OUT
at 200 uA. The sink side had the mirror problem at the top, made worse by the NMOS
cascode's body effect.

Fix: two-stage boosters (the pair, then a common-source stage whose output reaches within
about 0.2 V of either rail), Miller-compensated with 2 pF and a series rppd (15 kOhm on
the source side, 5 kOhm on the sink side, whose NMOS second stage has more gm: with 15 kOhm
the sink loop's gain above the crossing stayed above 1). Source cascode 200 um, sink
cascode 160 um. Source loop 82 to 86 degrees at every point of the sense bench (the same
command, typical, schematic); sink loop 71 to 74 degrees where it closes. At every corner
(the CI run of runs/cpu.md) the source loop reads 75 to 88 degrees. Open: see sink-sense-range-top.md.
