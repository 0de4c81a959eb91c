# guepard-drive datasheet

guepard-drive is a rail-to-rail class-AB output buffer on IHP SG13G2 for 3.0 to 3.6 V and
-40 to 125 C. It drives cable loads of 100 pF to 1 nF in parallel with 1 kOhm to
mid-supply, and it holds its source and sink current each to its own programmable limit of
5 to 40 mA in 5 mA steps, trimmed once at production test to within 10 % of the 20 mA setting. No
series sense resistor is used.

The amplifier is a folded-cascode PMOS input pair (`gd_input`) with a Monticelli class-AB
bias cell (`gd_classab`), Miller-compensated by 2 x 7 pF (`gd_miller`), driving 20
identical output slices of hv PMOS and NMOS. Two of those slices, one PMOS pair and one
NMOS pair, run through the sense mirrors (`gd_sense_src`, `gd_sense_snk`). Each holds a
1/20 replica's drain at the output voltage with a regulated cascode, so the sensed current
is 1/200 of the output current at any output level in the sense range. A current
comparator (`gd_cmp`) compares each sensed current with a preload from the DAC (`gd_dac`):
(LIM_SRC + 1) trimmed unit currents for the source half and (LIM_SNK + 1) for the sink
half, one trim serving both. Above the preload it pulls on the gain node that drives
that side's output devices, with a gain of 10 at DC that falls to 3 above about 0.4 MHz.
The amplifier is then held in current limit by a second loop, and the output current stays
at the limit until the load asks for less. The comparator also reports each half's pull
as a flag (FLAG_SRC, FLAG_SNK).

The codes come from `gd_trim_ctrl`, a small synchronous block on sg13g2_stdcell at 1.2 V.
Its registers change on one clock edge, so that no code between the old and the new one
reaches the level shifters (`gd_lsup`) of the analog part. In test mode it searches the
5-bit trim code by successive approximation on FLAG_SRC while the tester sinks 20 mA. A
power-on detector (`gd_por`) holds the shifters at both codes 0, TRIM 16 and the pull enabled
until VDDD is valid, so the output current is limited to 5 mA while the logic is unpowered.

```
            VDD (3.0 to 3.6 V)                                           VDDD (1.2 V)
   INP ─┐   ┌──────────────┐  GP  ┌────────────┐
   INN ─┴──►│ gd_input     │─────►│ 18 x       │───┬──► OUT
            │ + gd_classab │  GN  │ gd_slice   │   │
            └──────▲───────┘─────►└────────────┘   │
                   │  gd_miller: 2 x 7 pF from GP and GN to OUT
                   │ pull on GP or GN              │
            ┌──────┴───────┐  ISRC, ISNK   ┌───────┴────────────┐
            │ gd_cmp       │◄──────────────│ gd_sense_src       │ 2 slice PMOS, 1/20 replica,
            │ source and   │               │ gd_sense_snk       │ regulated cascode at V(OUT)
            │ sink halves  │◄──┐           └────────────────────┘
            └──┬───────────┘   │ PRE_SRC, PRE_SNK
               │           ┌───┴───────┐  LIM_SRC, LIM_SNK,    ┌──────────────────┐◄── CLK, RST_N
               │ FLAG_SRC, │ gd_dac    │◄─ TRIM, TEST_A ───────│ gd_trim_ctrl     │◄── TEST, TRIM_OVR, TRIM_PIN
               │ FLAG_SNK  │ (code + 1)│  12 x gd_lsup, held   │ registers, SAR   │◄── LIM_SRC_PIN, LIM_SNK_PIN
               │ 2 x       │ x trimmed │  safe by gd_por       │ sg13g2_stdcell   │──► DONE, TRIM_FAIL, TRIM
               │ gd_lsdn   │ unit      │                       └────────▲─────────┘
               │           └───────────┘                                │
               └────────────────────────────────────────────────────────┘ FLAG_SRC
   IBIAS (10 uA in) ─► gd_bias ─► every block
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | | 3.0 to 3.6 V analog supply and ground |
| VDDD | supply | | 1.2 V logic supply (1.08 to 1.32 V) |
| INP, INN | input | VDD | amplifier inputs; common mode from VSS - 0.1 V to at least 1.9 V at 3.0 V |
| OUT | output | VDD | buffer output |
| IBIAS | input | VDD | 10 uA sunk by the IP from a source of at least 10 MOhm |
| CLK | input | VDDD | logic clock, 10 MHz at most |
| RST_N | input | VDDD | asynchronous reset of the logic, active low |
| TEST | input | VDDD | production-trim mode |
| TRIM_OVR | input | VDDD | takes TRIM from TRIM_PIN instead of the trim register |
| TRIM_PIN[4:0] | input | VDDD | stored trim code |
| LIM_SRC_PIN[2:0] | input | VDDD | source limit code, (LIM_SRC + 1) x 5 mA |
| LIM_SNK_PIN[2:0] | input | VDDD | sink limit code, (LIM_SNK + 1) x 5 mA |
| TRIM[4:0] | output | VDDD | the trim register: the search's result, or TRIM_PIN while TRIM_OVR is high |
| DONE | output | VDDD | the trim search has finished |
| TRIM_FAIL | output | VDDD | the search ended on code 0 or 31 |
| FLAG_SRC, FLAG_SNK | output | VDDD | the source or sink half is pulling (in limit) |

Inside the IP, LIM_SRC2..0, LIM_SNK2..0, TRIM4..0 and TEST of the analog top
(`cells/guepard_drive.sp`) are driven by the logic's registers LIM_SRC, LIM_SNK, TRIM and
TEST_A.

## Registers of gd_trim_ctrl

| register | reset | updated from | rule |
|---|---|---|---|
| LIM_SRC[2:0] | 0 (5 mA) | LIM_SRC_PIN | taken when two successive samples of the synchronised pins agree; forced to 3 while TEST is high |
| LIM_SNK[2:0] | 0 (5 mA) | LIM_SNK_PIN | as LIM_SRC, on its own pins |
| TRIM[4:0] | 16 | the SAR register, or TRIM_PIN while TRIM_OVR is high | a pin code is taken when two successive samples agree |
| TEST_A | 0 | TEST, synchronised | high cuts the comparator's pull; the flags still report |
| DONE | 0 | the SAR | rises after the fifth bit, held until the next search or reset |
| TRIM_FAIL | 0 | the SAR | set with DONE when the result is 0 or 31 |

Each pin passes two synchroniser stages. The search runs while TEST is high and TRIM_OVR is
low. It sets each bit from the MSB, waits SETTLE = 160 clocks after TRIM changes (16 us at
10 MHz, since the flag needs about 15 us after a trim step) and keeps the bit while
FLAG_SRC is high. DONE rises about 83 us after TEST. With TEST and TRIM_OVR both high the
tester can read FLAG_SRC at any code it sets on TRIM_PIN. The production procedure is in
`doc/tester.md`.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 125 C |
| load capacitance | 100 pF | | 1 nF |
| load resistance to VDD/2 | 1 kOhm | | open |
| IBIAS | | 10 uA | |
| CLK | | 10 MHz | 10 MHz |

The kit rates the hv devices' gates for 3.3 V. At VDD = 3.6 V the output devices see 10 %
more than that rating.

## Electrical characteristics

The figures below come from the CI run of commit 3f71c75 (`.ci/run` in a fresh clone with
an empty HOME, 2026-12-22), which ended on SIGNOFF PASS for both configurations. The view
"extracted core" is the whole circuit with the four drawn cells simulated from their
extracted, finger-merged netlists (capacitance only) and the rest from its schematic with
estimated wire loads. "Extracted block" is one drawn cell alone. "Model" is
`model/gd_model.sv` with its parameters from block runs at the same corner. Corners:
typical (tt, 3.3 V, 27 C, VDDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, slow passives, VDDD
1.08 V), fast_hot (ff, 3.6 V, 125 C, fast passives, VDDD 1.32 V).

### Current limit

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| trim code | production trim at 27 C, 3.3 V on the corner's process | 14 | 15 | 14 | 1 to 30 | extracted core |
| untrimmed source limit | LIM 3, TRIM 16, 1 Ohm and 1.1 x, the worse | +2.15 % | -0.99 % | +3.21 % | | extracted core |
| untrimmed sink limit | as above | +2.39 % | -1.10 % | +3.80 % | | extracted core |
| source limit after trim | LIM 3, 1 Ohm and 1.1 x the limit, the worse | -1.44 % | -1.97 % | +1.15 % | +-10 % | extracted core |
| sink limit after trim | as above | -1.15 % | -2.08 % | +1.73 % | +-10 % | extracted core |
| limit after trim, 12 mismatch seeds | trimmed at 27 C, read at -40 and 125 C, source / sink | -2.04 to +1.69 % / -3.28 to +3.69 % | | | +-10 % (stretch +-5 %) | extracted core |
| source limit, OUT shorted to VSS | trimmed, 1 Ohm to VSS | +2.22 % | +1.79 % | +3.29 % | +-10 % | extracted core |
| sink limit, OUT shorted to VDD | trimmed, 1 Ohm to VDD | +5.03 % | +4.02 % | +6.67 % | +-10 % | extracted core |
| overload settle | LIM 3, 1 nF, 10 Ohm, 1.05 x and 1 Ohm steps, source and sink, the worst | 1.22 us | 1.12 us | 1.35 us | 2 us | extracted core |
| ripple in steady limit | peak-to-peak over mean, 100 pF and 1 nF, the worse | 0.027 % | 0.094 % | 0.039 % | 5 % | extracted core |
| limit-loop phase margin | broken at the comparator's sense input, 1.05 x, LIM 0 and 7, 100 pF and 1 nF, the worst | 67.0 deg | 64.9 deg | 62.6 deg | 60 deg | extracted core |
| model against transistors | limit at LIM 3, TRIM 16, 1 Ohm, the worse side | +0.91 % | +0.73 % | +1.22 % | +-5 % | model |
| untrimmed limit, source / sink | LIM 3, TRIM 16 | +3.08 / +3.23 % | +1.26 / +1.16 % | +4.48 / +4.81 % | -16 to +15 % | model |
| limit delay | 1 Ohm short into 1 nF and 1 kOhm, within 20 % of the limit | 0.96 us | 0.89 us | 1.18 us | | model |

### Amplifier

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| open-loop DC gain | 1 kOhm to VDD/2 | 95.0 dB | 96.6 dB | 99.8 dB | 60 dB | extracted core |
| phase margin | unity gain, 100 pF and 1 nF, with and without 1 kOhm, the worst | 75.6 deg | 78.1 deg | 72.2 deg | 45 deg | extracted core |
| unity-gain bandwidth | follower, 100 pF (the model, from the pm bench's crossing) | 0.44 MHz | 0.40 MHz | 0.47 MHz | | model |
| slew rate | follower, 100 pF, 0.6 V about VDD/2 | 0.89 V/us | 0.80 V/us | 0.99 V/us | | extracted core |
| sense cascode phase margin, source / sink | worst of quiescent, 40 mA, opposite limit and range ends | 80.4 / 80.6 deg | 86.9 / 82.1 deg | 72.9 / 77.8 deg | 45 deg | extracted core |
| output swing at 20 mA, high / low | LIM 7, 3.0 V, slow, -40 C | | 178 / 100 mV | | 300 mV | extracted core |
| quiescent current | VDD and IBIAS, LIM 3, 3.3 V, 27 C | 0.868 mA | | | 1.5 mA | extracted core |
| start-up | VDD ramp of 10 us, VDDD 5 us later, until OUT stays within 10 mV | 14.3 us | 15.4 us | 13.2 us | 20 us | extracted core |
| follower error after an overload | 10 Ohm short released, 10 us later, with the logic through d_cosim | 0.049 mV | 0.035 mV | 0.015 mV | 5 mV typical, 10 mV | extracted core |
| input offset sigma | 30 mismatch seeds, typical | 2.2 mV | | | 3 mV (stretch) | extracted core |

### Drawn blocks alone

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| source sense ratio | pair at 2 mA, OUT at VDD/2 | +0.015 % | -0.073 % | +0.078 % | +-0.5 % | extracted block |
| source sense ratio, range ends | OUT at 1.0 V / VDD - 0.2 V | +0.02 / -0.50 % | -0.07 / -0.54 % | +0.08 / -0.57 % | +-1 % | extracted block |
| sink sense ratio | pair at 2 mA, OUT at VDD/2 | +0.047 % | +0.127 % | -0.011 % | +-0.5 % | extracted block |
| sink sense ratio, range ends | OUT at 0.2 V / VDD/2 + 0.3 V | +0.01 / +0.06 % | +0.00 / +0.14 % | +0.35 / -0.00 % | +-1 % | extracted block |
| DAC match, PRE_SNK against PRE_SRC | LIM 3, TRIM 16 | +0.007 % | +0.001 % | +0.045 % | +-0.5 % | extracted block |
| comparator trip, sink against source | LIM 3 preload, 12 uA of pull | +0.19 % | +0.12 % | +0.24 % | +-0.5 % | extracted block |

### Trim logic

| parameter | conditions | value | limit | view |
|---|---|---|---|---|
| bench failures | SAR from untrimmed -13 %, nominal and +14 %, stuck flags, TRIM_OVR, skewed LIM_PIN and TRIM_PIN changes | 0 | 0 | RTL around the model (Icarus) |
| unknown outputs after reset | inputs at x and then z during reset | 0 | 0 | RTL (Icarus) |
| routing and DRC violations | stock OpenROAD flow, sg13g2_stdcell | 0 | 0 | routed |
| worst slack, slow corner | 1.08 V, 125 C, 10 MHz, 5 % derate | 0.31 ns (hold) | 0 | routed |
| worst slack, fast corner | 1.32 V, -40 C, 10 MHz, 5 % derate | 0.10 ns (hold) | 0 | routed |
| trim code through d_cosim | the logic trims the transistors at typical | 14 (the trim bench: 14) | | extracted core with the RTL (`runs/trim-logic.md`) |

At typical and fast_hot the untrimmed limit lies 3 to 5 % above 20 mA in the model and 2
to 4 % above it in the transistors. A fixed part of the excess (the comparator's steady
pull over its gain) makes the lower codes read higher in relative terms, +6 % at LIM 0 in
the model (`runs/model-sweep.md`). The trim is made at LIM 3 only.

## Curves

The limit against the load, at the 20 mA code, untrimmed (TRIM 16) and at the trimmed code
14 (trim bench at typical, transistors with the extracted core, `make datasheet-plots` on
commit 3f71c75):

![limit against load](limit_vs_load.png)

The overload step into 1 nF and 1 kOhm, a 1 Ohm short closing at time zero (step bench at
typical, TRIM 16, same view and make target):

![overload step](overload_step.png)

The open-loop gain and phase with 1 nF and 1 kOhm (pm bench at typical, same view and make
target):

![open-loop gain and phase](open_loop.png)

The limit against the codes at 1 Ohm, from the model with its parameters from the block
runs at typical (`make model-sweep` on commit 3f71c75; table in `runs/model-sweep.md`):

![limit against LIM and TRIM](model_limit_codes.png)

## Layout

The sense mirrors, the comparator and the DAC are drawn in Magic from the kit's device
generators (`layout/`, `make layout`), with the replicas at the centroid of their slice
pairs and the DAC units in common-centroid groups. Every bench simulates their extracted
netlists.

| gd_sense_src | gd_sense_snk |
|---|---|
| ![gd_sense_src](gd_sense_src_layout.png) | ![gd_sense_snk](gd_sense_snk_layout.png) |

| gd_cmp | gd_dac |
|---|---|
| ![gd_cmp](gd_cmp_layout.png) | ![gd_dac](gd_dac_layout.png) |

The trim logic after the stock OpenROAD flow on sg13g2_stdcell, 224 cells after synthesis
with 4,556 um2 of cell area on a die of 140 x 140 um (the flow's own picture, `make
datasheet-plots` on commit 3f71c75):

![gd_trim_ctrl routed](gd_trim_ctrl_layout.png)

## Misses

Every binding row, stretch row and project row is met in the CI run above, and
`signoff/pending` holds no row. What stays outside a limit, or was only estimated, is
listed here with its best figure.

| item | best figure | limit | where it is recorded |
|---|---|---|---|
| CPU time of one step run and one start-up run | 66 s and 33 s, extracted core, commit 5c006ed | 60 s and 30 s | `runs/cpu.md` |
| sense ratio at the range ends with wire resistance (own check, not the signed-off view) | +1.7 to +1.9 % | 1 % (the range-end project row, on the C-only view) | `doc/notes/sense-wiring-resistance.md` |
| DAC settling after a LIM change, extracted | 1.5 us (LIM 0 to 7; 50 ns on the schematic) | none | `doc/notes/dac-layout-code-coupling.md` |
| the logic's density rules (the flow's KLayout deck, not the router) | 15 whole-block density errors, no spacing or width error | none at block level | `doc/notes/flow-drc-density.md` |
| model's limit delay against the transistors' settle time | 0.89 to 1.18 us against 1.12 to 1.35 us | none | above |
| SAR from an untrimmed limit of -15 % | trims from -13 % (code 30); at -15 % the search ends on 31 and raises TRIM_FAIL | trim range -16 to +15 % of the unit | `rtl/tb_gd_trim_ctrl.sv` |

The trim range is a percentage of the DAC's unit current, so an untrimmed limit 15 % low
would need 17.6 % more current, beyond code 31. Such a part is rejected by TRIM_FAIL at
test.
