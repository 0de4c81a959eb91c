# Sign-off tables of the CI run

Copied from build/signoff/guepard/spec/table.md and build/signoff/core/spec/table.md, which
`signoff run` writes for each configuration; the run is the CI run of commit 3f71c75
(`.ci/run` in a fresh clone with an empty HOME, 2026-12-22). In signoff/guepard.toml every
bench simulates the four drawn cells (gd_sense_src, gd_sense_snk, gd_cmp, gd_dac) from
their extracted, finger-merged netlists and the rest of the IP from its schematic with
estimated wire loads; signoff calls that mix "on the schematic". The model rows judge
model/gd_model.sv with its parameters from block runs at the same corner; the logic and
flow rows run once. Every row is at typical, slow_cold and fast_hot unless it says
otherwise. Both configurations ended on SIGNOFF PASS.

## signoff/guepard.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -1.9662 | % | slow_cold | -1.9662 | 1.1458 | met on the schematic |
| sink limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -2.0782 | % | slow_cold | -2.0782 | 1.7257 | met on the schematic |
| as limit_source, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -2.0363 | % | typical temp=125 sample 1 | -2.0363 | 1.6891 | met on the schematic |
| as limit_sink, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | 3.6884 | % | typical temp=-40 sample 6 | -3.2826 | 3.6884 | met on the schematic |
| stretch: source limit within 5% after trim, with mismatch | at least -5, at most 5 | -2.0363 | % | typical temp=125 sample 1 | -2.0363 | 1.6891 | met on the schematic (stretch) |
| stretch: sink limit within 5% after trim, with mismatch | at least -5, at most 5 | 3.6884 | % | typical temp=-40 sample 6 | -3.2826 | 3.6884 | met on the schematic (stretch) |
| after an overload step at the 20 mA code into 1 nF, output current within 20% of the limit | at most 2 | 1.3523 | us | fast_hot | 1.124 | 1.3523 | met on the schematic |
| current-limit loop: peak-to-peak output current in steady limit, over its mean | at most 5 | 0.093932 | % | slow_cold cl=100p | 0.026405 | 0.093932 | met on the schematic |
| unity gain, 100 pF and 1 nF, each with and without 1 kOhm to mid-supply | at least 45 | 72.15 | deg | fast_hot cl=1n rl=1T | 72.15 | 87.67 | met on the schematic |
| phase margin of the source sense mirror's regulated-cascode loop, worst operating point | at least 45 | 72.87 | deg | fast_hot | 72.87 | 86.94 | met on the schematic |
| phase margin of the sink sense mirror's regulated-cascode loop, worst operating point | at least 45 | 77.8 | deg | fast_hot | 77.8 | 82.14 | met on the schematic |
| open-loop DC gain into 1 kOhm | at least 60 | 95.049 | dB | typical | 95.049 | 99.8 | met on the schematic |
| power-up of the whole circuit: time until the follower output stays within 10 mV of its input | at most 20 | 15.357 | us | slow_cold | 13.219 | 15.357 | met on the schematic |
| VDD - OUT while a bench source draws 20 mA out, at the 40 mA code | at most 300 | 178.09 | mV | slow_cold | 178.09 | 178.09 | met on the schematic |
| OUT - VSS while a bench source pushes 20 mA in, at the 40 mA code | at most 300 | 100.07 | mV | slow_cold | 100.07 | 100.07 | met on the schematic |
| supply and bias current at the 20 mA code, from a transient | at most 1.5 | 0.86809 | mA | typical | 0.86809 | 0.86809 | met on the schematic |
| whole circuit: follower error after steps and after an overload short is released | at most 5 | 0.049213 | mV | typical | 0.049213 | 0.049213 | met on the schematic |
| whole circuit at every corner: follower error after steps and after an overload short is released | at most 10 | 0.049213 | mV | typical | 0.015144 | 0.049213 | met on the schematic |
| real-number model against transistors on limit current | at least -5, at most 5 | 1.2244 | % | fast_hot | 0.7257 | 1.2244 | met on the schematic |
| stretch: input offset sigma over 30 fixed mismatch seeds | at most 3 | 2.2025 | mV | typical, sigma of 30 samples | 2.2025 | 2.2025 | met on the schematic (stretch) |
| failed checks of the trim logic's bench, SAR from either end of the range included | at most 0 | 0 |  | typical | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the trim logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.3123 | ns | typical | 0.3123 | 0.3123 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1004 | ns | typical | 0.1004 | 0.1004 | met |
| current-limit loop broken at the comparator's sense input (current injection between the sense cascode's drain and the comparison node), 1.05 x the limit; case 1, 2 source at LIM 0, 7; case 3, 4 sink at LIM 0, 7 (R1, R2, C3) | at least 60 | 62.63 | deg | fast_hot case=1 cl=100p | 62.63 | 91.12 | met on the schematic |
| a 1 Ohm short to VDD/2, source and sink, at both loads: the output current within 20 % of the DC limit at the same corner and code | at most 2 | 1.3523 | us | fast_hot cl=1n | 1.1215 | 1.3523 | met on the schematic |
| source limit after trim, OUT shorted to VSS through 1 Ohm, the follower at VDD/2 + 0.25 V | at least -10, at most 10 | 3.2876 | % | fast_hot | 1.7875 | 3.2876 | met on the schematic |
| sink limit after trim, OUT shorted to VDD through 1 Ohm, the follower at VDD/2 - 0.25 V | at least -10, at most 10 | 6.6678 | % | fast_hot | 4.0184 | 6.6678 | met on the schematic |
| the model's source limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range, so that one trim serves it | at least -16, at most 15 | 4.4758 | % | fast_hot | 1.2564 | 4.4758 | met on the schematic |
| the model's sink limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range | at least -16, at most 15 | 4.813 | % | fast_hot | 1.16 | 4.813 | met on the schematic |

## signoff/core.toml (each drawn block alone, extracted)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source sense mirror, pair at 2 mA (20 mA out), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.07793 | % | fast_hot | -0.072627 | 0.07793 | met |
| the same ratio at the bottom of the source sense range, OUT = 1.0 V | at least -1, at most 1 | 0.081527 | % | fast_hot | -0.069729 | 0.081527 | met |
| the same ratio at the top of the source sense range, OUT = VDD-0.2 V | at least -1, at most 1 | -0.57033 | % | fast_hot | -0.57033 | -0.50457 | met |
| sink sense mirror, pair at 2 mA (20 mA in), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.12746 | % | slow_cold | -0.011026 | 0.12746 | met |
| the same ratio at the bottom of the sink sense range, OUT = 0.2 V | at least -1, at most 1 | 0.34756 | % | fast_hot | 0.0028474 | 0.34756 | met |
| the same ratio at the top of the sink sense range, OUT = VDD/2 + 0.3 V | at least -1, at most 1 | 0.14494 | % | slow_cold | -0.00067537 | 0.14494 | met |
| current comparator, LIM 3 preload of 100 uA from a bench source into each half: sense current at which each half's pull reaches the loop's steady 12 uA; 100 (sink trip - source trip) / preload, extracted | at least -0.5, at most 0.5 | 0.241 | % | fast_hot | 0.1219 | 0.241 | met |
| LIM 3, TRIM 16: 100 (PRE_SNK - PRE_SRC) / PRE_SRC with each output at its comparison node in limit (the comparator's diodes, sense stand-ins at the preload plus the steady excess), extracted | at least -0.5, at most 0.5 | 0.044914 | % | fast_hot | 0.0013982 | 0.044914 | met |
