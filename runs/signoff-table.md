# Sign-off tables of the CI run

Copied from build/signoff/guepard/spec/table.md and build/signoff/core/spec/table.md, which
`signoff run` writes for each configuration; the run is the CI run of commit 2d75bc3
(`.ci/run` in a fresh clone, run with `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, 2026-12-22). In signoff/guepard.toml every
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
| sink limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -2.0782 | % | slow_cold | -2.0782 | 1.7264 | met on the schematic |
| as limit_source, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -2.243 | % | typical temp=125 sample 8 | -2.243 | 1.7992 | met on the schematic |
| as limit_sink, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -3.7723 | % | typical temp=-40 sample 9 | -3.7723 | 3.3831 | met on the schematic |
| stretch: source limit within 5% after trim, with mismatch | at least -5, at most 5 | -2.243 | % | typical temp=125 sample 8 | -2.243 | 1.7992 | met on the schematic (stretch) |
| stretch: sink limit within 5% after trim, with mismatch | at least -5, at most 5 | -3.7723 | % | typical temp=-40 sample 9 | -3.7723 | 3.3831 | met on the schematic (stretch) |
| after an overload step at the 20 mA code into 1 nF, output current within 20% of the limit | at most 2 | 1.6 | us | fast_hot | 1.3084 | 1.6 | met on the schematic |
| current-limit loop: peak-to-peak output current in steady limit, over its mean | at most 5 | 0.16194 | % | slow_cold cl=100p | 0.043304 | 0.16194 | met on the schematic |
| unity gain, 100 pF and 1 nF, each with and without 1 kOhm to mid-supply | at least 45 | 72.15 | deg | fast_hot cl=1n rl=1T | 72.15 | 87.67 | met on the schematic |
| phase margin of the source sense mirror's regulated-cascode loop, worst operating point | at least 45 | 72.87 | deg | fast_hot | 72.87 | 86.94 | met on the schematic |
| phase margin of the sink sense mirror's regulated-cascode loop, worst operating point | at least 45 | 77.8 | deg | fast_hot | 77.8 | 82.14 | met on the schematic |
| open-loop DC gain into 1 kOhm | at least 60 | 93.887 | dB | typical | 93.887 | 97.881 | met on the schematic |
| power-up of the whole circuit: time until the follower output stays within 10 mV of its input | at most 20 | 15.385 | us | slow_cold | 13.231 | 15.385 | met on the schematic |
| VDD - OUT while a bench source draws 20 mA out, at the 40 mA code | at most 300 | 178.09 | mV | slow_cold | 178.09 | 178.09 | met on the schematic |
| OUT - VSS while a bench source pushes 20 mA in, at the 40 mA code | at most 300 | 100.07 | mV | slow_cold | 100.07 | 100.07 | met on the schematic |
| supply and bias current at the 20 mA code, from a transient | at most 1.5 | 0.86809 | mA | typical | 0.86809 | 0.86809 | met on the schematic |
| whole circuit: follower error after steps and after an overload short is released | at most 5 | 0.049213 | mV | typical | 0.049213 | 0.049213 | met on the schematic |
| whole circuit at every corner: follower error after steps and after an overload short is released | at most 10 | 0.049213 | mV | typical | 0.015147 | 0.049213 | met on the schematic |
| real-number model against transistors on limit current | at least -5, at most 5 | 0.3936 | % | slow_cold | 0.1306 | 0.3936 | met on the schematic |
| stretch: input offset sigma over 30 fixed mismatch seeds | at most 3 | 2.197 | mV | typical, sigma of 30 samples | 2.197 | 2.197 | met on the schematic (stretch) |
| failed checks of the trim logic's bench, SAR from either end of the range included | at most 0 | 0 |  | typical | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the trim logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.1786 | ns | typical | 0.1786 | 0.1786 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.0977 | ns | typical | 0.0977 | 0.0977 | met |
| current-limit loop broken at the comparator's sense input (current injection between the sense cascode's drain and the comparison node), 1.05 x the limit; case 1, 2 source at LIM 0, 7; case 3, 4 sink at LIM 0, 7 (R1, R2, C3) | at least 60 | 62.47 | deg | fast_hot case=1 cl=100p | 62.47 | 90.96 | met on the schematic |
| a 1 Ohm short to VDD/2, source and sink, at both loads: the output current within 20 % of the DC limit at the same corner and code | at most 2 | 1.6 | us | fast_hot cl=1n | 1.3061 | 1.6 | met on the schematic |
| source limit after trim, OUT shorted to VSS through 1 Ohm, the follower at VDD/2 + 0.25 V | at least -10, at most 10 | 3.2876 | % | fast_hot | 1.7875 | 3.2876 | met on the schematic |
| sink limit after trim, OUT shorted to VDD through 1 Ohm, the follower at VDD/2 - 0.25 V | at least -10, at most 10 | 6.6686 | % | fast_hot | 4.0184 | 6.6686 | met on the schematic |
| the model's source limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range, so that one trim serves it | at least -16, at most 15 | 3.3163 | % | fast_hot | 0.6172 | 3.3163 | met on the schematic |
| the model's sink limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range | at least -16, at most 15 | 3.9038 | % | fast_hot | 0.5273 | 3.9038 | met on the schematic |
| source limit at LIM_SRC 7, LIM_SNK 0 after the corner's own trim, against 40 mA (worse of 1 Ohm and 1.1 x) | at least -10, at most 10 | 1.2628 | % | fast_hot | -1.1919 | 1.2628 | met on the schematic |
| sink limit at LIM_SRC 0, LIM_SNK 7 after the corner's own trim, against 40 mA (worse of 1 Ohm and 1.1 x) | at least -10, at most 10 | 1.6286 | % | fast_hot | -1.2969 | 1.6286 | met on the schematic |
| the 5 mA side of the split cases after trim: source at LIM_SRC 0, LIM_SNK 7 and sink at LIM_SRC 7, LIM_SNK 0, the worse | at least -10, at most 10 | -6.7483 | % | typical | -6.7483 | -6.3578 | met on the schematic |
| the source current in limit (LIM_SRC 3, 1 Ohm to VDD/2, 1 nF) while LIM_SNK steps 0 -> 7 -> 0: the largest deviation in the 5 us after each step from its value before, in % of 20 mA | at least -5, at most 5 | -1.2285 | % | fast_hot case=1 | -1.2285 | -1.1169 | met on the schematic |
| the mirror of code_change_undisturbed: the sink current in limit (LIM_SNK 3, 1 Ohm to VDD/2, 1 nF) while LIM_SRC steps 0 -> 7 -> 0, in % of 20 mA | at least -5, at most 5 | -0.1449 | % | fast_hot case=2 | -0.1449 | -0.12896 | met on the schematic |
| the SAR ended on code 0 or 31 (TRIM_FAIL) | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| as trim_fail, the 12 fixed mismatch seeds of limit_source_mismatch | at most 0 | 0 |  | typical temp=-40 sample 1 | 0 | 0 | met on the schematic |
| SAR trials whose flag still moved in the last 4 us before the strobe | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| as trim_sar_unsettled, the 12 fixed mismatch seeds of limit_source_mismatch | at most 0 | 0 |  | typical temp=-40 sample 1 | 0 | 0 | met on the schematic |

## signoff/core.toml (each drawn block alone, extracted)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source sense mirror, pair at 2 mA (20 mA out), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.07793 | % | fast_hot | -0.072627 | 0.07793 | met |
| the same ratio at the bottom of the source sense range, OUT = 1.0 V | at least -1, at most 1 | 0.081527 | % | fast_hot | -0.069729 | 0.081527 | met |
| the same ratio at the top of the source sense range, OUT = VDD-0.2 V | at least -1, at most 1 | -0.57033 | % | fast_hot | -0.57033 | -0.50457 | met |
| sink sense mirror, pair at 2 mA (20 mA in), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.12746 | % | slow_cold | -0.011026 | 0.12746 | met |
| the same ratio at the bottom of the sink sense range, OUT = 0.2 V | at least -1, at most 1 | 0.34756 | % | fast_hot | 0.0028474 | 0.34756 | met |
| the same ratio at the top of the sink sense range, OUT = VDD/2 + 0.3 V | at least -1, at most 1 | 0.14494 | % | slow_cold | -0.00067537 | 0.14494 | met |
| current comparator, LIM 3 preload of 100 uA from a bench source into each half: sense current at which each half's pull reaches the loop's steady 12 uA; 100 (sink trip - source trip) / preload, extracted | at least -0.5, at most 0.5 | 0.24103 | % | fast_hot | 0.12189 | 0.24103 | met |
| LIM 3, TRIM 16: 100 (PRE_SNK - PRE_SRC) / PRE_SRC with each output at its comparison node in limit (the comparator's diodes, sense stand-ins at the preload plus the steady excess), extracted | at least -0.5, at most 0.5 | 0.045673 | % | fast_hot | 0.0013956 | 0.045673 | met |
| LIM_SRC 3, TRIM 16, LIM_SNK stepping 0 -> 7 -> 0 (10 ns edges, 6 us each): 100 (PRE_SRC - its value before the first step) / that value at its largest, signed; both outputs on gd_cmp's comparison nodes with the floors, the source sense stand-in at the preload plus the steady excess, none into the idle sink half, extracted | at least -2, at most 2 | 0.68869 | % | slow_cold | -0.58652 | 0.68869 | met |
