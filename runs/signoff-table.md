# Sign-off tables of the CI run

Copied from build/signoff/guepard/spec/table.md, build/signoff/core/spec/table.md and
build/signoff/sense_rc/spec/table.md, which `signoff run` writes for each configuration;
the run is the CI run of commit 3e51b5e (`.ci/run` in a fresh clone, run with `env -i
PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, 2026-12-25). In
signoff/guepard.toml every bench simulates the five drawn cells (gd_sense_src,
gd_sense_snk, gd_cmp, gd_dac, gd_tsd) from their extracted, finger-merged netlists
(capacitance only) and the rest of the IP from its schematic with estimated wire loads;
signoff calls that mix "on the schematic". signoff/sense_rc.toml judges the two sense cells
on Magic's extraction with wire resistance. The model rows judge model/gd_model.sv with its
parameters from block runs at the same corner; the logic and flow rows run once. Every row
is at typical, slow_cold and fast_hot unless it says otherwise. All three configurations
ended on SIGNOFF PASS.

## signoff/guepard.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -1.967 | % | slow_cold | -1.967 | 1.144 | met on the schematic |
| sink limit at the 20 mA code after trim, error against 20 mA | at least -10, at most 10 | -2.0151 | % | slow_cold | -2.0151 | 1.7178 | met on the schematic |
| as limit_source, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -2.3447 | % | typical temp=125 sample 8 | -2.3447 | 1.9835 | met on the schematic |
| as limit_sink, 12 fixed mismatch seeds, each trimmed at 27 C and measured at -40 and 125 C | at least -10, at most 10 | -4.7816 | % | typical temp=-40 sample 3 | -4.7816 | 3.2461 | met on the schematic |
| stretch: source limit within 5% after trim, with mismatch | at least -5, at most 5 | -2.3447 | % | typical temp=125 sample 8 | -2.3447 | 1.9835 | met on the schematic (stretch) |
| stretch: sink limit within 5% after trim, with mismatch | at least -5, at most 5 | -4.7816 | % | typical temp=-40 sample 3 | -4.7816 | 3.2461 | met on the schematic (stretch) |
| after an overload step at the 20 mA code into 1 nF, output current within 20% of the limit | at most 2 | 1.4902 | us | slow_cold | 1.0516 | 1.4902 | met on the schematic |
| current-limit loop: peak-to-peak output current in steady limit, over its mean | at most 5 | 0.61121 | % | fast_hot cl=100p | 0.20759 | 0.61121 | met on the schematic |
| unity gain, 100 pF and 1 nF, each with and without 1 kOhm to mid-supply | at least 45 | 72.09 | deg | fast_hot cl=1n rl=1T | 72.09 | 87.66 | met on the schematic |
| phase margin of the source sense mirror's regulated-cascode loop, worst operating point | at least 45 | 72.6 | deg | fast_hot | 72.6 | 86.94 | met on the schematic |
| phase margin of the sink sense mirror's regulated-cascode loop, worst operating point | at least 45 | 75.03 | deg | typical | 75.03 | 82.33 | met on the schematic |
| open-loop DC gain into 1 kOhm | at least 60 | 95.719 | dB | typical | 95.719 | 105.39 | met on the schematic |
| power-up of the whole circuit: time until the follower output stays within 10 mV of its input | at most 20 | 15.113 | us | slow_cold | 13.232 | 15.113 | met on the schematic |
| VDD - OUT while a bench source draws 20 mA out, at the 40 mA code | at most 300 | 178.09 | mV | slow_cold | 178.09 | 178.09 | met on the schematic |
| OUT - VSS while a bench source pushes 20 mA in, at the 40 mA code | at most 300 | 100.07 | mV | slow_cold | 100.07 | 100.07 | met on the schematic |
| supply and bias current at the 20 mA code, from a transient | at most 1.5 | 0.98715 | mA | typical | 0.98715 | 0.98715 | met on the schematic |
| whole circuit: follower error after steps and after an overload short is released | at most 5 | 0.019738 | mV | typical | 0.019738 | 0.019738 | met on the schematic |
| whole circuit at every corner: follower error after steps and after an overload short is released | at most 10 | 0.019738 | mV | typical | 0.013406 | 0.019738 | met on the schematic |
| real-number model against transistors on limit current | at least -5, at most 5 | 0.3775 | % | slow_cold | 0.1313 | 0.3775 | met on the schematic |
| stretch: input offset sigma over 30 fixed mismatch seeds | at most 3 | 2.2055 | mV | typical, sigma of 30 samples | 2.2055 | 2.2055 | met on the schematic (stretch) |
| failed checks of the trim logic's bench, SAR from either end of the range included | at most 0 | 0 |  | typical | 0 | 0 | met |
| unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| routing and DRC violations of the trim logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.1786 | ns | typical | 0.1786 | 0.1786 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.0977 | ns | typical | 0.0977 | 0.0977 | met |
| current-limit loop broken at the comparator's sense input (current injection between the sense cascode's drain and the comparison node), 1.05 x the limit; case 1, 2 source at LIM 0, 7; case 3, 4 sink at LIM 0, 7 (R1, R2, C3) | at least 60 | 60.87 | deg | slow_cold case=4 cl=100p | 60.87 | 88.19 | met on the schematic |
| a 1 Ohm short to VDD/2, source and sink, at both loads: the output current within 20 % of the DC limit at the same corner and code | at most 2 | 0.80722 | us | fast_hot cl=1n | 0.70611 | 0.80722 | met on the schematic |
| as overload_settle at 125 C and both supply ends, typical and slow transistors: the sink stepped at 1.45, 1.5 and 1.6 x the dc limit into 1 nF, within 20 % of its final current | at most 2 | 1.1672 | us | slow_cold case=3 temp=125 vdd=3.0 | 0.98852 | 1.1672 | met on the schematic |
| source limit after trim, OUT shorted to VSS through 1 Ohm, the follower at VDD/2 + 0.25 V | at least -10, at most 10 | 3.2876 | % | fast_hot | 1.7898 | 3.2876 | met on the schematic |
| sink limit after trim, OUT shorted to VDD through 1 Ohm, the follower at VDD/2 - 0.25 V | at least -10, at most 10 | 6.6628 | % | fast_hot | 4.0913 | 6.6628 | met on the schematic |
| the model's source limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range, so that one trim serves it | at least -16, at most 15 | 3.3167 | % | fast_hot | 0.6182 | 3.3167 | met on the schematic |
| the model's sink limit at the 20 mA code, TRIM 16, against 20 mA: within the trim range | at least -16, at most 15 | 3.8998 | % | fast_hot | 0.5919 | 3.8998 | met on the schematic |
| source limit at LIM_SRC 7, LIM_SNK 0 after the corner's own trim, against 40 mA (worse of 1 Ohm and 1.1 x) | at least -10, at most 10 | 1.2621 | % | fast_hot | -1.1923 | 1.2621 | met on the schematic |
| sink limit at LIM_SRC 0, LIM_SNK 7 after the corner's own trim, against 40 mA (worse of 1 Ohm and 1.1 x) | at least -10, at most 10 | 1.625 | % | fast_hot | -1.2653 | 1.625 | met on the schematic |
| the 5 mA side of the split cases after trim: source at LIM_SRC 0, LIM_SNK 7 and sink at LIM_SRC 7, LIM_SNK 0, the worse | at least -10, at most 10 | -6.7554 | % | typical | -6.7554 | -6.3715 | met on the schematic |
| the source current in limit (LIM_SRC 3, 1 Ohm to VDD/2, 1 nF) while LIM_SNK steps 0 -> 7 -> 0: the largest deviation in the 5 us after each step from its value before, in % of 20 mA | at least -5, at most 5 | 1.9399 | % | fast_hot case=1 | 1.792 | 1.9399 | met on the schematic |
| the mirror of code_change_undisturbed: the sink current in limit (LIM_SNK 3, 1 Ohm to VDD/2, 1 nF) while LIM_SRC steps 0 -> 7 -> 0, in % of 20 mA | at least -5, at most 5 | -0.18412 | % | slow_cold case=2 | -0.18412 | -0.17698 | met on the schematic |
| the SAR ended on code 0 or 31 (TRIM_FAIL) | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| as trim_fail, the 12 fixed mismatch seeds of limit_source_mismatch | at most 0 | 0 |  | typical temp=-40 sample 1 | 0 | 0 | met on the schematic |
| SAR trials whose flag still moved in the last 4 us before the strobe | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| as trim_sar_unsettled, the 12 fixed mismatch seeds of limit_source_mismatch | at most 0 | 0 |  | typical temp=-40 sample 1 | 0 | 0 | met on the schematic |
| thermal shutdown trip, temperature swept up from -40 C on gd_tsd with gd_bias (models above 125 C extrapolated) | at most 190 | 184.73 | C | slow_cold | 152.74 | 184.73 | met on the schematic |
| thermal shutdown release, swept down from 220 C: above 125 C, so that the detector has one state wherever the other rows run (W1) | at least 130 | 139.26 | C | fast_hot | 139.26 | 172.25 | met on the schematic |
| as tsd_release, 12 fixed mismatch seeds at typical | at least 130 | 152.77 | C | typical sample 4 | 152.77 | 159.25 | met on the schematic |
| as tsd_release_mismatch at fast_hot, the corner with the lowest release, where a seed comes closest to the 125 C at which the other rows run | at least 130 | 134.78 | C | fast_hot sample 4 | 134.78 | 141.75 | met on the schematic |
| gd_tsd's own supply current, the most from -40 C to 0.2 C under its trip (the pulls still off) | at most 15 | 11.667 | uA | typical | 10.369 | 11.667 | met on the schematic |
| trip less release | at least 10, at most 25 | 12.477 | C | slow_cold | 12.477 | 13.484 | met on the schematic |
| output current 10 C above the corner's trip, follower asking to source and to sink into 1 Ohm to VDD/2, the larger | at most 100 | 0.8211 | uA | slow_cold | 0.637 | 0.8211 | met on the schematic |
| started tripped (FLAG_TSD and the gain nodes held for the operating point) 2 C under the corner's release: follower to VDD/2 + 0.25 V into 1 nF and 1 kOhm, error within 10 mV | at most 20 | 1.4521 | us | slow_cold | 0.8658 | 1.4521 | met on the schematic |
| as tsd_recovery into 1 Ohm to VDD/2 at LIM 3: the output current within 20 % of its final (limited) value; the peak is printed as tsd.recovery_peak_ma (W5) | at most 2 | 1.7751 | us | slow_cold | 1.1852 | 1.7751 | met on the schematic |

## signoff/core.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source sense mirror, pair at 2 mA (20 mA out), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.077929 | % | fast_hot | -0.072627 | 0.077929 | met |
| the same ratio at the bottom of the source sense range, OUT = 1.0 V | at least -1, at most 1 | 0.081526 | % | fast_hot | -0.069729 | 0.081526 | met |
| the same ratio at the top of the source sense range, OUT = VDD-0.2 V | at least -1, at most 1 | -0.57033 | % | fast_hot | -0.57033 | -0.50457 | met |
| sink sense mirror, pair at 2 mA (20 mA in), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted | at least -0.5, at most 0.5 | 0.12746 | % | slow_cold | -0.011026 | 0.12746 | met |
| the same ratio at the bottom of the sink sense range, OUT = 0.2 V | at least -1, at most 1 | 0.34756 | % | fast_hot | 0.0028474 | 0.34756 | met |
| the same ratio at the top of the sink sense range, OUT = VDD/2 + 0.3 V | at least -1, at most 1 | 0.14494 | % | slow_cold | -0.00067547 | 0.14494 | met |
| current comparator, LIM 3 preload of 100 uA from a bench source into each half: sense current at which each half's pull reaches the loop's steady 12 uA; 100 (sink trip - source trip) / preload, extracted | at least -0.5, at most 0.5 | 0.23695 | % | fast_hot | 0.18656 | 0.23695 | met |
| LIM 3, TRIM 16: 100 (PRE_SNK - PRE_SRC) / PRE_SRC with each output at its comparison node in limit (the comparator's diodes, sense stand-ins at the preload plus the steady excess), extracted | at least -0.5, at most 0.5 | 0.045774 | % | fast_hot | 0.0014376 | 0.045774 | met |
| LIM_SRC 3, TRIM 16, LIM_SNK stepping 0 -> 7 -> 0 (10 ns edges, 6 us each): 100 (PRE_SRC - its value before the first step) / that value at its largest, signed; both outputs on gd_cmp's comparison nodes with the floors, the source sense stand-in at the preload plus the steady excess, none into the idle sink half, extracted | at least -2, at most 2 | -1.3197 | % | slow_cold | -1.3197 | -1.0711 | met |
| thermal shutdown alone with gd_bias, temperature swept up from -40 C: the temperature at which TSD crosses VDD/2, extracted; the limit is the top of the 130 to 190 C trip window that the release and trip rows of the whole circuit hold | at most 190 | 184.73 | C | slow_cold | 152.74 | 184.73 | met |

## signoff/sense_rc.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| source sense mirror, pair at 2 mA (20 mA out), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted with wire resistance | at least -0.5, at most 0.5 | -0.10566 | % | slow_cold | -0.10566 | 0.049555 | met |
| the same ratio at the bottom of the source sense range, OUT = 1.0 V | at least -1, at most 1 | -0.10272 | % | slow_cold | -0.10272 | 0.053452 | met |
| the same ratio at the top of the source sense range, OUT = VDD-0.2 V | at least -1, at most 1 | -0.76199 | % | fast_hot | -0.76199 | -0.68992 | met |
| sink sense mirror, pair at 2 mA (20 mA in), OUT = VDD/2: 100 (20 I_replica - I_pair) / I_pair, extracted with wire resistance | at least -0.5, at most 0.5 | 0.079737 | % | slow_cold | -0.044503 | 0.079737 | met |
| the same ratio at the bottom of the sink sense range, OUT = 0.2 V | at least -1, at most 1 | 0.18165 | % | fast_hot | -0.17187 | 0.18165 | met |
| the same ratio at the top of the sink sense range, OUT = VDD/2 + 0.3 V | at least -1, at most 1 | 0.097404 | % | slow_cold | -0.033583 | 0.097404 | met |
