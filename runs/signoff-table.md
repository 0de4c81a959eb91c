# Sign-off table of the CI run

Copied from build/signoff/guepard/spec/table.md, which `signoff run signoff/guepard.toml`
writes; the run is the CI run of runs/cpu.md (fresh clone of commit 429e70c, 2026-12-21),
schematic with estimated wire loads, every row at typical, slow_cold and fast_hot unless the
row says otherwise. It ended on SIGNOFF OPEN (every failure on signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -3.3394 | % | slow_cold | -3.3394 | -1.9627 | met on the schematic |
| sink limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -3.29 | % | slow_cold | -3.29 | -1.1984 | met on the schematic |
| as limit_source, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -3.5827 | % | typical temp=125 sample 8 | -3.5827 | -1.0884 | met on the schematic |
| as limit_sink, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -5.6896 | % | typical temp=125 sample 6 | -5.6896 | 3.6933 | met on the schematic |
| stretch: source limit within 5% after trim, with mismatch | at least -5, at most 5 | -3.5827 | % | typical temp=125 sample 8 | -3.5827 | -1.0884 | met on the schematic (stretch) |
| stretch: sink limit within 5% after trim, with mismatch | at least -5, at most 5 | -5.6896 | % | typical temp=125 sample 6 | -5.6896 | 3.6933 | missed on the schematic (stretch) |
| after an overload step at the 20 mA code into 1 nF, output current within 20% of the limit | at most 2 | 1.2205 | us | fast_hot | 1.1092 | 1.2205 | met on the schematic |
| current-limit loop: peak-to-peak output current in steady limit, over its mean | at most 5 | 0.040591 | % | fast_hot cl=100p | 0.0044802 | 0.040591 | met on the schematic |
| unity gain, 100 pF and 1 nF, each with and without 1 kOhm to mid-supply | at least 45 | 73.8 | deg | fast_hot cl=1n rl=1T | 73.8 | 88.43 | met on the schematic |
| phase margin of the source sense mirror's regulated-cascode loop, worst operating point | at least 45 | 75.36 | deg | fast_hot | 75.36 | 87.92 | met on the schematic |
| phase margin of the sink sense mirror's regulated-cascode loop, worst operating point | at least 45 |  | deg |  |  |  | not measured |
| open-loop DC gain into 1 kOhm | at least 60 | 82.469 | dB | fast_hot | 82.469 | 85.992 | met on the schematic |
| power-up of the whole circuit: time until the follower output stays within 10 mV of its input | at most 20 | 14.273 | us | slow_cold | 12.988 | 14.273 | met on the schematic |
| VDD - OUT while a bench source draws 20 mA out, at the 40 mA code | at most 300 | 178.16 | mV | slow_cold | 178.16 | 178.16 | met on the schematic |
| OUT - VSS while a bench source pushes 20 mA in, at the 40 mA code | at most 300 | 100.22 | mV | slow_cold | 100.22 | 100.22 | met on the schematic |
| supply and bias current at the 20 mA code, from a transient | at most 1.5 | 0.87366 | mA | typical | 0.87366 | 0.87366 | met on the schematic |
| whole circuit: follower error after steps and after an overload short is released | at most 5 | 0.08468 | mV | typical | 0.08468 | 0.08468 | met on the schematic |
| whole circuit at every corner: follower error after steps and after an overload short is released | at most 10 | 0.08468 | mV | typical | 0.054925 | 0.08468 | met on the schematic |
| real-number model against transistors on limit current | at least -5, at most 5 |  | % |  |  |  | not measured |
| stretch: input offset sigma over 30 fixed mismatch seeds | at most 3 | 6.3727 | mV | typical, sigma of 30 samples | 6.3727 | 6.3727 | missed on the schematic (stretch) |
| failed checks of the trim logic's bench, SAR from either end of the range included | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the trim logic after the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| current-limit loop broken at the pull (Middlebrook), 1.05 x the limit, LIM 0 and 7, source and sink (R1, R2) | at least 60 | -48.99 | deg | typical cl=1n | -48.99 | -27.92 | missed on the schematic |
| a 1 Ohm short to VDD/2, source and sink, at both loads: the output current within 20 % of the DC limit at the same corner and code | at most 2 | 1.1076 | us | slow_cold cl=1n | 1.0176 | 1.1076 | met on the schematic |
