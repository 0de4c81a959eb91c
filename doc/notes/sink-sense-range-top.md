# Sink sense range ends near VDD - 1.15 V, not VDD - 1.0 V

Seen: sense bench, typical (`signoff sim ... sense --corner typical`, schematic,
2026-12-21; the same in the CI run of runs/cpu.md at every corner). At OUT = VDD - 1.0 V with
20 mA sunk (50 Ohm to VDD) the sink cascode's gate sat at VDD, its booster was saturated and
the replica drain stayed 0.13 V below OUT. The loop had no unity crossing there, so
`snk_pm_deg` was not printed.

Cause: two limits meet there. The NMOS cascode's source is at OUT, so body effect lifts its
Vt to about 1 V, and its gate can rise no higher than VDD. Its drain is the comparator's
node XK, a PMOS diode about 0.9 V below VDD, which leaves it no Vds at OUT = VDD - 1.0 V. No
sink path reaches VDD - 1.0 V at every corner ("guepard-drive: architecture and budgets",
section 4).

Fix: the sink range ends at VDD/2 + 0.3 V, since the loads return to mid-supply and the IP
sinks with OUT above mid only in a fault. The cascode XMC was widened from 160 to 320 um, so
that 200 uA needs less gate drive at the new top. A block run of gd_sense_snk alone
(`/tmp` deck, schematic, pair servoed to 2 and 4 mA, XK held at a PMOS diode's level at
3 uA, OUT swept by DC) then showed a second fault at the bottom: at OUT = 0.2 V, ff, 125 C,
the booster's PMOS pair (W 40u, deep weak inversion, Vsg 0.47 V) left its tail only 45 mV
above the NMOS mirror, so the pair ran in triode and the replica drain sat 12 mV below OUT
(ratio -5.5 %). The pair was narrowed to 10 um, the mirror widened to 8 um and the second
stage to 12 um at the mirror's current density, so that ba rests at ma.

| corner, pair current | ratio at OUT 0.2 V | at VDD/2 | range top reached | needed |
|---|---|---|---|---|
| typical, 2 / 4 mA | 0.02 / 0.05 % | 0.05 / 0.02 % | 2.22 / 2.20 V | 1.95 V |
| slow_cold, 2 / 4 mA | 0.00 / 0.02 % | 0.13 / 0.06 % | 1.88 / 1.86 V | 1.80 V |
| fast_hot, 2 / 4 mA | 0.39 / 0.43 % | -0.01 / -0.01 % | 2.6 / 2.56 V | 2.10 V |

The range top is the highest OUT at which the replica drain stays within 10 mV of OUT. The
booster loop, broken at BIN in the same block deck, kept 79 to 86 degrees at every corner,
at 50 uA, 2 mA and 4 mA and at OUT 0.2, 1.65 and 1.8 V, against 69 to 87 degrees before.
The sense bench of the whole circuit gives the row's figure.
