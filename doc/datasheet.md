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

A thermal shutdown (`gd_tsd`) turns the output stage off when the die is too hot. It sets a
voltage proportional to absolute temperature, a gate-voltage difference of two PMOS in weak
inversion scaled by a ratio of rppd, against the gate voltage of an NMOS at a constant
current, so that neither IBIAS nor rppd's absolute value sets the trip, and it needs no
trim. Above the trip it pulls GP to VDD and GN to VSS through its own devices, so OUT goes
high-impedance, and raises FLAG_TSD; it restarts the amplifier by itself about 13 C lower.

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
   gd_tsd: PTAT gate-voltage difference x rppd ratio against a gate voltage; above the
   trip GP to VDD, GN to VSS ──► FLAG_TSD (third gd_lsdn)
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
| DONE | output | VDDD | the trim search has finished; TRIM[4:0] holds the result from one clock after DONE rises |
| TRIM_FAIL | output | VDDD | the search ended on code 0 or 31 |
| FLAG_SRC, FLAG_SNK | output | VDDD | the source or sink half is pulling (in limit) |
| FLAG_TSD | output | VDDD | the thermal shutdown holds the output stage off |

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
| DONE | 0 | the SAR | rises on the clock edge that ends the search, held until the next search or reset; TRIM[4:0] takes the result one clock later, so in DONE's first clock it still holds the last trial code |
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

The figures below come from the CI run of commit 3e51b5e (`.ci/run` in a fresh clone, run
with `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`,
2026-12-25), unless a row names another run. The
view "extracted core" is the whole circuit with the five drawn cells simulated from their extracted,
finger-merged netlists (capacitance only) and the rest from its schematic with estimated
wire loads. "Extracted block" is one drawn cell alone, "extracted block, RC" the same with
wire resistance. "Model" is
`model/gd_model.sv` with its parameters from block runs at the same corner. Corners:
typical (tt, 3.3 V, 27 C, VDDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, slow passives, VDDD
1.08 V), fast_hot (ff, 3.6 V, 125 C, fast passives, VDDD 1.32 V). "LIM" without a side
means both codes at that value. Every bench draws IBIAS from 10 uA beside 10 MOhm from VDD,
about 10.25 uA at 3.3 V. Before trim the limit scales with IBIAS, so a part biased with
10 uA from a source of at least 10 MOhm, as the pin table allows, reads lower untrimmed
limits and trims to higher codes than the rows below give.

### Current limit

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| trim code | production trim at 27 C, 3.3 V on the corner's process | 14 | 15 | 14 | 1 to 30 | extracted core |
| untrimmed source limit | LIM 3, TRIM 16, 1 Ohm and 1.1 x, the worse | +2.15 % | -0.99 % | +3.21 % | | extracted core |
| untrimmed sink limit | as above | +2.42 % | -1.04 % | +3.79 % | | extracted core |
| source limit after trim | LIM 3, 1 Ohm and 1.1 x the limit, the worse | -1.44 % | -1.97 % | +1.15 % | +-10 % | extracted core |
| sink limit after trim | as above | -1.12 % | -2.01 % | +1.72 % | +-10 % | extracted core |
| limit after trim, 12 mismatch seeds | trimmed at 27 C, read at 3.3 V, -40 and 125 C, source / sink | -2.34 to +1.98 % / -4.78 to +3.25 % | | | +-10 % (stretch +-5 %) | extracted core |
| source limit, split codes | LIM_SRC 7, LIM_SNK 0, after trim, against 40 mA | -0.56 % | -1.19 % | +1.26 % | +-10 % | extracted core |
| sink limit, split codes | LIM_SRC 0, LIM_SNK 7, after trim, against 40 mA | -0.41 % | -1.27 % | +1.63 % | +-10 % | extracted core |
| 5 mA side of the split codes | source at LIM_SRC 0 with LIM_SNK 7 and sink at LIM_SRC 7 with LIM_SNK 0, the worse, read at 1.1 x the limit | -6.75 % | -6.50 % | -6.36 % | +-10 % | extracted core |
| source limit while LIM_SNK steps | LIM_SRC 3, 1 Ohm, 1 nF, LIM_SNK 0 -> 7 -> 0, largest deviation in 5 us after each step, of 20 mA | +1.87 % | +1.79 % | +1.94 % | +-5 % | extracted core |
| sink limit while LIM_SRC steps | LIM_SNK 3, as above with the halves exchanged | -0.18 % | -0.18 % | -0.18 % | +-5 % | extracted core |
| source limit, OUT shorted to VSS | trimmed, 1 Ohm to VSS | +2.22 % | +1.79 % | +3.29 % | +-10 % | extracted core |
| sink limit, OUT shorted to VDD | trimmed, 1 Ohm to VDD | +5.06 % | +4.09 % | +6.66 % | +-10 % | extracted core |
| current spike, short jumping to the far rail | in limit, 1 Ohm from VDD/2 to the far rail in 10 ns, source / sink peak | 103 / 109 mA | 98 / 111 mA | 102 / 101 mA | | extracted core (`runs/short-to-rail.md`, commit 3cc4443) |
| duration of that spike | until the current stays within 1.2 x the limit, source / sink | 71 / 51 ns | 80 / 53 ns | 66 / 51 ns | | as above |
| overload settle | LIM 3, 1 nF, 10 Ohm, 1.05, 1.3 and 1.5 x and 1 Ohm steps, source and sink, the worst | 1.05 us | 1.49 us | 1.17 us | 2 us | extracted core |
| overload settle of the sink at 125 C | LIM 3, 1 nF, the sink at 1.45, 1.5 and 1.6 x, 3.0 / 3.6 V, at the corner's transistors (tt, ss) | 0.99 / 0.99 us | 1.17 / 1.16 us | | 2 us | extracted core |
| overload settle into 1 Ohm | LIM 3, 100 pF and 1 nF, source and sink, against the DC limit | 0.71 us | 0.76 us | 0.81 us | 2 us | extracted core |
| overload settle at LIM 0 / LIM 7 | as above, 1 nF, both codes at 0 or at 7 | 2.33 / 1.63 us | 2.95 / 1.63 us | 1.82 / 1.90 us | none (2 us holds at the 20 mA code) | extracted core (step bench with `--at lim_src --at lim_snk`, commit 2d75bc3; fast_hot at LIM 0 from a copy of the deck at reltol 1e-4) |
| ripple in steady limit | peak-to-peak over mean, 100 pF and 1 nF, the worse | 0.32 % | 0.21 % | 0.61 % | 5 % | extracted core |
| limit-loop phase margin | broken at the comparator's sense input, 1.05 x the DC limit (the margin is lower under heavier overloads), LIM 0 and 7, 100 pF and 1 nF, the worst | 62.8 deg | 60.9 deg | 61.2 deg | 60 deg | extracted core |
| model against transistors | LIM 0, 3, 7 at TRIM 16 and TRIM 0, 31 at LIM 3, 1 Ohm, both sides, the worst | +0.12 % | +0.38 % | +0.31 % | +-5 % | model |
| untrimmed limit, source / sink | LIM 3, TRIM 16 | +2.19 / +2.51 % | +0.62 / +0.59 % | +3.32 / +3.90 % | -16 to +15 % | model |
| limit delay | 1 Ohm short into 1 nF and 1 kOhm, within 20 % of the limit | 0.95 us | 0.88 us | 1.16 us | | model |

The model's overload step at every code is in `runs/model-sweep.md` (`make model-sweep` on
commit 2d75bc3). At LIM 0 the transistors settle more slowly than at the 20 mA code: the
10 Ohm and 1 Ohm overloads drive the output five to fifty times past a 5 mA limit, and the
gain node has further to travel. The 5 mA side of the split
codes reads about 6.5 % low at 1.1 x the limit and within 1 % at 1 Ohm: at 5 mA the
limit's knee takes a larger share of the light overload.

### Amplifier

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| open-loop DC gain | 1 kOhm to VDD/2, at 0.1 Hz | 95.7 dB | 96.3 dB | 105.4 dB | 60 dB | extracted core |
| phase margin | unity gain, 100 pF and 1 nF, with and without 1 kOhm, the worst | 75.6 deg | 78.1 deg | 72.1 deg | 45 deg | extracted core |
| unity-gain bandwidth | follower, 100 pF (the model, from the pm bench's crossing) | 0.44 MHz | 0.40 MHz | 0.47 MHz | | model |
| slew rate | follower, 100 pF, 0.6 V about VDD/2 | 0.89 V/us | 0.80 V/us | 0.99 V/us | | extracted core |
| sense cascode phase margin, source / sink | worst of quiescent, 40 mA, opposite limit and range ends | 80.2 / 75.0 deg | 86.9 / 82.3 deg | 72.6 / 77.7 deg | 45 deg | extracted core |
| output swing at 20 mA, high / low | LIM 7, 3.0 V, slow, -40 C | | 178 / 100 mV | | 300 mV | extracted core |
| quiescent current | VDD and IBIAS, LIM 3, 3.3 V, 27 C, with gd_tsd and the DAC's idle clamp | 0.987 mA | | | 1.5 mA | extracted core |
| start-up | VDD ramp of 10 us, VDDD 5 us later, until OUT stays within 10 mV | 14.3 us | 15.1 us | 13.2 us | 20 us | extracted core |
| follower error after an overload | 10 Ohm short released, 10 us later, with the logic through d_cosim | 0.020 mV | 0.017 mV | 0.013 mV | 5 mV typical, 10 mV | extracted core |
| input offset sigma | 30 mismatch seeds, typical | 2.2 mV | | | 3 mV (stretch) | extracted core |

The open-loop gain reads about 1 dB lower than in earlier releases: the gain bench's DC
servo now feeds back 2.5e-9 of OUT at 0.1 Hz, against -2.5e-6 before, which had overstated
the gain.

### Drawn blocks alone

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| source sense ratio | pair at 2 mA, OUT at VDD/2 | +0.015 % | -0.073 % | +0.078 % | +-0.5 % | extracted block |
| source sense ratio, range ends | OUT at 1.0 V / VDD - 0.2 V | +0.02 / -0.50 % | -0.07 / -0.54 % | +0.08 / -0.57 % | +-1 % | extracted block |
| sink sense ratio | pair at 2 mA, OUT at VDD/2 | +0.047 % | +0.127 % | -0.011 % | +-0.5 % | extracted block |
| sink sense ratio, range ends | OUT at 0.2 V / VDD/2 + 0.3 V | +0.01 / +0.06 % | +0.00 / +0.14 % | +0.35 / -0.00 % | +-1 % | extracted block |
| DAC match, PRE_SNK against PRE_SRC | LIM 3, TRIM 16 | +0.007 % | +0.001 % | +0.046 % | +-0.5 % | extracted block |
| DAC code isolation | PRE_SRC at LIM_SRC 3 while the idle sink half's code steps 0 -> 7 -> 0, largest deviation | -1.29 % | -1.32 % | -1.07 % | +-2 % | extracted block |
| comparator trip, sink against source | LIM 3 preload, 12 uA of pull | +0.22 % | +0.19 % | +0.24 % | +-0.5 % | extracted block |
| source sense ratio with wire resistance | VDD/2, then OUT at 1.0 V / VDD - 0.2 V | -0.02, -0.01 / -0.69 % | -0.11, -0.10 / -0.72 % | +0.05, +0.05 / -0.76 % | +-0.5 %, +-1 % | extracted block, RC |
| sink sense ratio with wire resistance | VDD/2, then OUT at 0.2 V / VDD/2 + 0.3 V | +0.01, -0.17 / +0.02 % | +0.08, -0.17 / +0.10 % | -0.04, +0.18 / -0.03 % | +-0.5 %, +-1 % | extracted block, RC |
| thermal shutdown trip | gd_tsd with gd_bias, temperature rising | 170.2 C | 184.7 C | 152.7 C | 190 C | extracted block |

### Trim logic

| parameter | conditions | value | limit | view |
|---|---|---|---|---|
| bench failures | SAR from untrimmed -13 %, nominal and +14 %, stuck flags, TRIM_OVR, skewed changes of LIM_SRC_PIN, LIM_SNK_PIN and TRIM_PIN, reset and test mode of both codes | 0 | 0 | RTL around the model (Icarus) |
| unknown outputs after reset | inputs at x and then z during reset | 0 | 0 | RTL (Icarus) |
| routing and DRC violations | stock OpenROAD flow, sg13g2_stdcell | 0 | 0 | routed |
| worst slack, slow corner | 1.08 V, 125 C, 10 MHz, 5 % derate | 0.18 ns | 0 | routed |
| worst slack, fast corner | 1.32 V, -40 C, 10 MHz, 5 % derate | 0.10 ns | 0 | routed |
| trim code through d_cosim | the logic trims the transistors at typical in the tester's order | 14 (the trim bench: 14) | | extracted core with the RTL (`runs/trim-logic.md`, commit 2d75bc3) |

With the bias of these runs (about 10.25 uA into IBIAS at 3.3 V) the untrimmed limit lies
2 to 4 % above 20 mA at typical and fast_hot, in the model and in the transistors alike. In limit the output stage's off side still carries 0.14 to
0.21 mA, which the sense pair sees with the load, so the low codes read lower in relative
terms than the high ones for the source: +1.6 % at LIM 0 against +2.2 % at LIM 3 in the
model at typical (the transistors: +1.5 %), and +2.8 % against +2.5 % for the sink
(`runs/model-sweep.md`). The trim is made at LIM 3 only.

### Thermal shutdown

| parameter | conditions | typical | slow_cold | fast_hot | limit | view |
|---|---|---|---|---|---|---|
| trip | temperature rising from -40 C, gd_tsd with gd_bias | 170.2 C | 184.7 C | 152.7 C | 190 C | extracted core |
| release | temperature falling from 220 C | 156.8 C | 172.3 C | 139.3 C | at least 130 C | extracted core |
| release, 12 mismatch seeds | at typical and at fast_hot | 152.8 to 159.3 C | | 134.8 to 141.8 C | at least 130 C | extracted core |
| hysteresis | trip less release | 13.5 C | 12.5 C | 13.5 C | 10 to 25 C | extracted core |
| supply of gd_tsd | at 27 C / the most up to 0.2 C under the trip | 1.8 / 11.7 uA | 1.7 / 10.4 uA | 2.0 / 11.1 uA | 15 uA | extracted core |
| output current while tripped | 10 C above the trip, 1 Ohm to VDD/2, follower asking to source or sink, the larger | 0.69 uA | 0.82 uA | 0.64 uA | 100 uA | extracted core |
| recovery into the follower load | started tripped 2 C under the release, 1 nF and 1 kOhm, error within 10 mV | 1.14 us | 1.45 us | 0.87 us | 20 us | extracted core |
| recovery into a short | as above, 1 Ohm to VDD/2, LIM 3, within 20 % of the final limited current | 1.46 us | 1.78 us | 1.19 us | 2 us | extracted core |
| peak current of that recovery | | 26.2 mA | 25.2 mA | 27.3 mA | | extracted core |

The temperatures come from the block bench `blk_tsd`, which sweeps gd_tsd with gd_bias
from -40 to 220 C and back in 0.5 C steps, each sweep from its own operating point, at the
corner's process and supply; the whole-circuit figures from the `tsd` command, which reads
the corner's trip and release from the same block sweep and runs the IP there. Every figure
is above 125 C, where the kit's PSP and rppd models are extrapolated: the kit's process
specification gives their temperature coefficients for -40 to 125 C ("SG13G2 Process
Specification", section 1.2). Between release and trip the detector has two states; the
release stays above 125 C at every corner and seed run, so wherever the other figures of
this datasheet hold (up to 125 C) the detector is untripped. The shutdown acts in test
mode too, and the production test checks only its flag's path (`doc/tester.md`).

![FLAG_TSD against temperature](tsd_hysteresis.png)

The curve: `make datasheet-plots` (its blk_tsd step) on commit 0e97cda, extracted gd_tsd.

### Thermal shutdown in the model

The model has a die-temperature input (`temperature`, in C, 27 C when left unconnected) and
shuts down as gd_tsd does. Above TSD_TRIP_C the output stage has no drive, its current
falls to zero (the stage's leakage is taken as zero) and `flag_tsd`, the model's FLAG_TSD,
is high. The flag stays high until the temperature falls below TSD_RELEASE_C, and the
amplifier then restarts by itself. While tripped the gain node is held at OUT, so the
model restarts from zero drive. It leaves out the time that the input stage needs to bring
GP and GN back from the rails. Between release and trip the model keeps its state. It
starts untripped anywhere below the trip, while a part powered between release and trip
may start off.

The model bench takes both temperatures from blk_tsd at the corner's process and supply
(the model's defaults, 167.7 and 154.3 C, are the first cut's typical figures). With the source in limit at
1 Ohm, the model's Icarus bench ramps the temperature from 125 C at 0.01 C a ns until the
flag rises, 10 C further, then down until the flag falls and 2 C below. The bench fails
unless the model trips and releases within 0.05 C of its parameters, carries at most 1 uA
while tripped, and is back within 1 % of its limit 10 us after the release. No row judges
these figures.

| parameter | conditions | typical | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| trip | blk_tsd, temperature rising | 170.23 C | 184.73 C | 152.74 C | extracted block (gd_tsd with gd_bias) |
| release | blk_tsd, temperature falling | 156.77 C | 172.25 C | 139.26 C | extracted block (gd_tsd with gd_bias) |
| trip | the model's ramp | 170.25 C | 184.74 C | 152.76 C | model |
| release | the model's ramp | 156.76 C | 172.24 C | 139.24 C | model |
| output current while tripped | 10 C above the trip | 0 | 0 | 0 | model |
| output current after the release | 10 us at the release less 2 C, 1 Ohm | 20.44 mA | 20.12 mA | 20.66 mA | model |

The figures come from the model bench at each corner in the CI run of commit 3e51b5e
(transistor_tsd_trip_c and transistor_tsd_release_c for the block, tsd_trip_c,
tsd_release_c, tsd_off_ma and tsd_restart_ma for the model).

## Curves

The limit against the load, at the 20 mA code, untrimmed (TRIM 16) and at the trimmed code
14 (trim bench at typical, IBIAS about 10.25 uA from the benches' source, transistors with the extracted core; `tools/plot_datasheet.py`,
the script of `make datasheet-plots`, over the CI run of commit 2d75bc3):

![limit against load](limit_vs_load.png)

The overload step into 1 nF and 1 kOhm, a conductance of 1.3 x the DC limit and a 1 Ohm
short closing at time zero (step bench at typical, TRIM 16, extracted core, the CI run of
commit 95e692c; `tools/plot_datasheet.py`):

![overload step](overload_step.png)

The open-loop gain and phase with 1 nF and 1 kOhm (pm bench at typical, extracted core,
the CI run of commit 2d75bc3):

![open-loop gain and phase](open_loop.png)

The limit against the codes at 1 Ohm, from the model with its parameters from the block
runs at typical on the extracted core (`make model-sweep` on commit 2d75bc3; table in
`runs/model-sweep.md`):

![limit against LIM and TRIM](model_limit_codes.png)

## Layout

The sense mirrors, the comparator, the DAC and the thermal shutdown are drawn in Magic from
the kit's device generators (`layout/`, `make layout`). In each sense cell the slice pair
and its replica are single-finger units at one pitch in one guard ring, the replica in the
middle and a dummy at each end, and the booster's OUT input and the replica's source are
Kelvin taps at the pair's centroid; the comparator's diodes and their copies are drawn the
same way; the DAC units sit in common-centroid groups; gd_tsd's PTAT pair is common
centroid along one axis, with its rppd in equal units. In gd_dac a device taller than
15 um has a tie on both sides. In every cell each part of the N+Activ outside NWell lies
within 20 um of a substrate tie (LU.b, read part by part by `make latchup` in the CI run of
3e51b5e; the kit's deck reads it shape by shape). Every bench simulates their extracted netlists. Their sizes,
from the GDS that `make layout` writes (commit 3e51b5e):

| cell | width x height | area |
|---|---|---|
| gd_sense_src | 61.6 x 108.2 um | 6,666 um2 |
| gd_sense_snk | 64.2 x 131.2 um | 8,423 um2 |
| gd_cmp | 193.1 x 199.8 um | 38,577 um2 |
| gd_dac | 552.9 x 234.5 um | 129,659 um2 |
| gd_tsd | 95.1 x 171.4 um | 16,305 um2 |

| gd_sense_src | gd_sense_snk |
|---|---|
| ![gd_sense_src](gd_sense_src_layout.png) | ![gd_sense_snk](gd_sense_snk_layout.png) |

| gd_cmp | gd_dac |
|---|---|
| ![gd_cmp](gd_cmp_layout.png) | ![gd_dac](gd_dac_layout.png) |

| gd_tsd |
|---|
| ![gd_tsd](gd_tsd_layout.png) |

The trim logic after the stock OpenROAD flow on sg13g2_stdcell, 254 cells after synthesis
with 5,301 um2 of cell area on a die of 140 x 140 um (the flow's own picture, from the flow
run of the CI run of commit 2d75bc3):

![gd_trim_ctrl routed](gd_trim_ctrl_layout.png)

## Misses

Every binding row, stretch row and project row is met in the CI run above.
`signoff/pending` holds none. The stretch rows with mismatch are read at 3.3 V only. What
stays outside a limit, or was only estimated, is listed here with its best figure.

| item | best figure | limit | where it is recorded |
|---|---|---|---|
| overload settle above the rated 125 C (no row): the step bench at slow_cold's process and supply at 168.8 C, the worst case (the 1.05 x sink, e; the 1 Ohm sink short, 2.03 us before the DAC's idle clamp, now 0.76 us) | 1.92 us (`signoff sim signoff/guepard.toml step --corner slow_cold --at case=0 --at temp=168.8`, commit 0d6f276) | 2 us at the rated corners | `doc/design_review.rst`, row T2 |
| CPU time of one start-up run | 129 s, extracted core (57 s at commit 2d75bc3, before gd_tsd) | 30 s | `runs/cpu.md` |
| CPU time of one model run, typical | 331 s | 4 min | `runs/cpu.md` |
| CPU time of one trim corner run, typical | 287 s | 3 min ("guepard-drive: architecture and budgets", section 9), 5 min (section 11) | `runs/cpu.md` |
| overload settle at LIM 0 (no row: the specification's row is at the 20 mA code) | 2.33 us typical, 2.95 us slow_cold | 2 us at the 20 mA code | above |
| sink limit with OUT shorted to VDD at typical process, 3.6 V, -40 C (no corner of the specification) | +9.93 % | 10 % at the corners | `runs/short-to-rail.md` |
| PRE_SNK settling after its own code step while the sink is in limit, extracted DAC | 1.4 to 2.0 us (LIM_SNK 0 to 7 and back; 1.0 to 1.3 us before the switched compensation) | none | `doc/blocks.md`, `doc/notes/dac-idle-half-collapse.md` |
| the logic's density rules (the flow's KLayout deck, not the router) | 15 whole-block density errors, no spacing or width error | none at block level | `doc/notes/flow-drc-density.md` |
| model's limit delay against the transistors' settle time | 0.88 to 1.16 us against 1.31 to 1.60 us | none | above |
| sink limit after trim with mismatch at 3.0 V, -40 C (stretch, +-5 %; the 12 seeds of the rows are read at 3.3 V only) | a seed within 5 % at 3.3 V reads beyond -5 % there (found outside the rows, which run no mismatch at 3.0 V) | 5 % (stretch) | this table |
| SAR from an untrimmed limit of -15 % | trims from -13 % (code 30); at -15 % the search ends on 31 and raises TRIM_FAIL | trim range -16 to +15 % of the unit | `rtl/tb_gd_trim_ctrl.sv` |

The trim range is a percentage of the DAC's unit current, so an untrimmed limit 15 % low
would need 17.6 % more current, beyond code 31. Such a part is rejected by TRIM_FAIL at
test.

## Not built yet

- The layout of the amplifier (gd_input, gd_classab, gd_miller), the output slices, the
  bias (gd_bias), the power-on detector (gd_por) and the level shifters (gd_lsup,
  gd_lsdn): these are simulated from their schematics with estimated wire loads.
- The assembly of the IP as one drawn macro, with its LEF.
- A sink balance trim. One trim serves both halves, so the sink keeps the difference of the
  two chains' mismatch (`doc/notes/sink-spread-by-block.md`).
