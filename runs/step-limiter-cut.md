# Step bench with the limiter cut (a limiter that never acts)

Run on 2026-12-21, schematic, typical:
`signoff sim signoff/guepard.toml step --corner typical --at test=1,cl=1n` (TEST = 1 cuts
the comparator's pull; the flag still works). The same at 100 pF read within 0.01 us.

| case | settle (us) | what it says |
|---|---|---|
| a, 10 Ohm, source | 1.39 | passes the 2 us row: settled against its own final value (25 mA) |
| b, 1.05 x the limit, source | 1.26 | passes likewise (21 mA) |
| d, e (sink) | 1.27, 1.16 | pass likewise |
| c, 1 Ohm, source | 2.46 | fails: the current takes that long to reach within 20 % of its DC value |
| f, 1 Ohm, sink | 2.65 | fails likewise |
| DC value at 1 Ohm, source / sink | 119 mA / -141 mA | no limit: the trim rows (+-10 % of 20 mA at 1 Ohm) fail on it |

The cases of the first bench (a, b, d, e) pass a limiter that never acts; the 1 Ohm cases
and the trim rows do not. With the limiter working (CI run of runs/cpu.md) every case
settles in 1.0 to 1.4 us and the DC limit is within 3.4 % of 20 mA after trim.
