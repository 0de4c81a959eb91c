# guepard-drive

guepard-drive is an analog output-buffer IP on IHP SG13G2 (hv MOS, rppd, cap_cmim): a
rail-to-rail class-AB buffer for 3.0 to 3.6 V and -40 to 125 C that drives 100 pF to 1 nF
cables with 1 kOhm to mid-supply, and holds its source and sink current each to its own
programmable, trimmed limit (LIM_SRC and LIM_SNK, 5 to 40 mA in 5 mA steps; 20 mA at code
3) with no series sense resistor.
Two of its 20 output slices feed a 1/20 replica whose drain a regulated cascode holds at
the output voltage, so the sensed current is 1/200 of the output current; a current
comparator sets it against a preload from a trimmed current DAC and pulls on the gain node
when the load asks for more. A small synchronous block, gd_trim_ctrl, holds the codes in
registers and trims the limit at production test by successive approximation on the
comparator's flag. A thermal shutdown, gd_tsd, turns the output stage off above about
150 to 185 C (by process corner) and restarts it about 12 C lower, with no trim.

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

## Results

From the CI run of commit 3e51b5e (`.ci/run` in a fresh clone, run with `env -i
PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, so with Debian's
python3 first on PATH and an empty HOME, 2026-12-25), about 45 minutes of wall time.
`signoff/guepard.toml`, `signoff/core.toml` and `signoff/sense_rc.toml` each ended on
`SIGNOFF PASS`, and `make latchup` passed on the five drawn cells. In
`signoff/guepard.toml` every bench
simulates the five drawn cells (gd_sense_src, gd_sense_snk, gd_cmp, gd_dac, gd_tsd) from
their extracted netlists and the rest from its schematic with estimated wire loads
("extracted core" below); `signoff/core.toml` judges each drawn block alone on its
extracted netlist ("extracted block"), and `signoff/sense_rc.toml` the sense cells on
Magic's extraction with wire resistance ("extracted block, RC"). "Model" is
`model/gd_model.sv` with its parameters from block runs at the same corner; the logic is
judged as RTL in Icarus and after the stock OpenROAD flow ("routed"). Corners: typical
(tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), fast_hot (ff, 3.6 V, 125 C). Every
corner's figure is in `doc/datasheet.md`, the full tables in `runs/signoff-table.md`. The
thermal shutdown's figures lie above 125 C, where the kit's models are extrapolated.

| row | limit | worst (where) | view | status |
|---|---|---|---|---|
| limit after trim, source / sink | +-10 % | -1.97 / -2.01 % (slow_cold) | extracted core | met |
| same, 12 mismatch seeds at -40 and 125 C, source / sink | +-10 % | -2.34 / -4.78 % | extracted core | met |
| stretch: same within +-5 %, 12 seeds at 3.3 V, -40 and 125 C, source / sink | +-5 % | -2.34 / -4.78 % | extracted core | met |
| split codes after trim: source at LIM_SRC 7, LIM_SNK 0 / sink at LIM_SRC 0, LIM_SNK 7, against 40 mA (project rows) | +-10 % | +1.26 / +1.63 % (fast_hot) | extracted core | met |
| split codes, the 5 mA side (project row) | +-10 % | -6.75 % (typical) | extracted core | met |
| source in limit while LIM_SNK steps 0 -> 7 -> 0, and the mirror case (project rows) | +-5 % of 20 mA | +1.94 % (fast_hot) / -0.18 % (slow_cold) | extracted core | met |
| SAR ended on 0 or 31, flag unsettled at the strobe, corners and 12 seeds (project rows) | 0 | 0 | extracted core | met |
| overload settle, 20 mA code, 1 nF | <= 2 us | 1.49 us (slow_cold) | extracted core | met |
| the same for the sink at 1.45, 1.5 and 1.6 x, 125 C, 3.0 and 3.6 V, typical and slow transistors (project row) | <= 2 us | 1.17 us (slow, 3.0 V) | extracted core | met |
| hard short (1 Ohm) settle, 100 pF and 1 nF (project row) | <= 2 us | 0.81 us (fast_hot) | extracted core | met |
| limit-loop ripple in steady limit | <= 5 % | 0.61 % (fast_hot, 100 pF) | extracted core | met |
| limit-loop margin at the comparator's sense input, at 1.05 x the DC limit (project row) | >= 60 deg | 60.9 deg (slow_cold) | extracted core | met |
| phase margin, 100 pF / 1 nF, with and without 1 kOhm | >= 45 deg | 72.1 deg (fast_hot, 1 nF) | extracted core | met |
| sense cascode margin, source / sink | >= 45 deg | 72.6 deg (fast_hot) / 75.0 deg (typical) | extracted core | met |
| open-loop DC gain into 1 kOhm | >= 60 dB | 95.7 dB (typical) | extracted core | met |
| start-up | <= 20 us | 15.1 us (slow_cold) | extracted core | met |
| swing at 20 mA, 40 mA code, 3.0 V slow -40 C: high / low | <= 300 mV | 178 / 100 mV | extracted core | met |
| quiescent current, typical, with the thermal shutdown | <= 1.5 mA | 0.987 mA | extracted core | met |
| whole circuit with its logic through d_cosim, follower error after overload, typical / all corners | <= 5 / 10 mV | 0.020 mV (typical) | extracted core and RTL | met |
| short of OUT to VSS / VDD in limit (project rows) | +-10 % | +3.29 / +6.66 % (fast_hot) | extracted core | met |
| thermal shutdown trip (project row) | <= 190 C | 184.7 C (slow_cold) | extracted core | met |
| thermal shutdown release, corners / 12 seeds at typical / 12 seeds at fast_hot (project rows) | >= 130 C | 139.3 / 152.8 / 134.8 C | extracted core | met |
| thermal shutdown hysteresis (project row) | 10 to 25 C | 12.5 to 13.5 C | extracted core | met |
| gd_tsd's own supply, up to 0.2 C under the trip (project row) | <= 15 uA | 11.7 uA (typical) | extracted core | met |
| output current 10 C above the trip, 1 Ohm to VDD/2 (project row) | <= 100 uA | 0.82 uA (slow_cold) | extracted core | met |
| recovery 2 C under the release, follower error within 10 mV (project row) | <= 20 us | 1.45 us (slow_cold) | extracted core | met |
| recovery 2 C under the release into 1 Ohm at LIM 3, within 20 % of the limit (project row) | <= 2 us | 1.78 us (slow_cold; peak 25 mA) | extracted core | met |
| model against transistors, LIM 0, 3, 7 and TRIM 0, 31, both sides | +-5 % | +0.38 % (slow_cold) | model | met |
| model's untrimmed limit, source / sink (project rows) | -16 to +15 % | +3.32 / +3.90 % (fast_hot) | model | met |
| logic bench around the model / reset test | 0 failures / 0 unknowns | 0 / 0 | RTL | met |
| flow: violations / slack slow / slack fast (5 % derate) | 0 / >= 0 / >= 0 ns | 0 / 0.18 / 0.10 ns | routed | met |
| sense ratio at VDD/2, source / sink | +-0.5 % | +0.08 / +0.13 % | extracted block | met |
| sense ratio at the range ends, source / sink (project rows) | +-1 % | -0.57 / +0.35 % | extracted block | met |
| sense ratio at VDD/2 / at the range ends, with wire resistance (project rows) | +-0.5 / +-1 % | -0.11 / -0.76 % | extracted block, RC | met |
| DAC match PRE_SNK against PRE_SRC | +-0.5 % | +0.046 % (fast_hot) | extracted block | met |
| DAC code isolation, PRE_SRC while the idle sink half steps (project row) | +-2 % | -1.32 % (slow_cold) | extracted block | met |
| comparator sink against source trip | +-0.5 % | +0.24 % (fast_hot) | extracted block | met |
| thermal shutdown trip, gd_tsd alone (project row) | <= 190 C | 184.7 C (slow_cold) | extracted block | met |
| DRC, LVS of the five drawn cells | clean, match | 0 errors, match | layout | met |
| LU.b, each part of N+Activ from a substrate tie, five drawn cells (own check, `make latchup`) | <= 20 um | 0 parts beyond | layout | met |
| stretch: input offset sigma, 30 seeds | <= 3 mV | 2.2 mV | extracted core | met |

Every planted fault is caught: the Miller capacitors at a tenth (phase_margin, 16.4 deg),
a replica of two units on limit_source (-43.1 %) and on the model's untrimmed source limit
(model_untrimmed_source, -50.2 %), the thermal shutdown's hysteresis switch with its gate
on VSS (tsd_hysteresis, 0.0 C), a SAR that tries its bits LSB first (logic_bench, 7
failures), and a replica gate strapped to VDD in the layout (LVS). Under the replica of two
units, two of the model bench's load sweeps at typical stop where a half enters limit and
pass when run again in half steps. Open items, with their reasons, stand in
`signoff/pending`, which CI prints; it holds none. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. Not built yet: the layout of the amplifier, the slices, the bias, the power-on detector and the level
shifters (the datasheet lists them).

## What you need

- `signoff`, the project's sign-off command (`signoff help`); it runs the benches at the
  corners, checks the drawn cells' DRC and LVS, and judges every figure against the locked
  limits in `signoff/guepard.limits.toml` and `signoff/core.limits.toml`.
- ngspice 45 with the OSDI PSP models and its d_cosim code model with the Icarus shim
  (ivlng), Icarus Verilog 13, Magic 8.3, Netgen, KLayout, Yosys with read_slang, OpenROAD
  and OpenSTA with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the
  IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), GNU make, and python3 with its
  venv module. `make setup` makes a virtual environment in `build/venv` and installs numpy,
  pytest, matplotlib and klayout there, never into the system Python (Debian's python3
  refuses a system-wide pip); the Makefile puts its bin first on PATH for pytest and every
  `signoff` call, since the configurations call a bare `python3`.

## The two commands

- `make sim`: sets up the venv and runs the main job, the function bench at
  typical (the whole circuit with gd_trim_ctrl through d_cosim, as a follower through a
  10 Ohm overload, source then sink), and plots OUT and the output current to
  `doc/function_typical.png`.
- `make test`: the unit tests (`tests/`), `make layout`, the latch-up check of the drawn
  cells (`make latchup`: LU.b for each part of their N+Activ, which the kit's deck reads
  by shape), and the whole sign-off run of each configuration in `signoff/`; `.ci/run`
  calls it.

`make layout` draws the five drawn cells from their Magic scripts into `build/layout/`,
extracts them (capacitance only) and merges each device's fingers back, which gives the
netlists that every bench simulates; `make sim` and `make test` run it first. Records too
long for CI are make targets whose results are committed: `make model-sweep` (the model's
limit at every code and its overload step at every LIM code, `runs/model-sweep.md`),
`make trim-logic` (the logic trims the transistors through d_cosim, `runs/trim-logic.md`)
and `make datasheet-plots` (the datasheet's curves).

![function bench](doc/function_typical.png)

The plot: the commands of `make sim` on commit 88d71df, typical, extracted core, the pins
from gd_trim_ctrl through d_cosim at TRIM 16 (untrimmed), LIM_SRC_PIN 3 and LIM_SNK_PIN 5
during the source short and the reverse during the sink short; the limit holds the 10 Ohm
short near 20.2 mA each way.

## Where things are

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`gd_*.sp`); `guepard_drive.sp` is the top |
| `rtl/` | the trim logic `gd_trim_ctrl.sv`, its d_cosim wrapper, its Icarus bench and reset test |
| `model/` | the real-number model `gd_model.sv`, its benches and the sweep of the codes |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim logic |
| `layout/` | one Magic Tcl script a drawn cell (`gd_sense_src`, `gd_sense_snk`, `gd_cmp`, `gd_dac`, `gd_tsd`) and the procedures they share (`common.tcl`) |
| `tools/` | the finger merge, the EXTBlock step, the layout plots, the records' writers and the datasheet plots |
| `benches/` | one ngspice deck a bench (names as in the limits), `harness.sp` (supplies, IBIAS) and `pins.sp` (register pins), post scripts and the command benches (`trim.py`, `model.py`, `tsd.py`, `logic.py`, `flow.py`) |
| `meas/` | measurement code used by the benches, and the latch-up check of the drawn cells |
| `tests/` | pytest tests of the measurement code, the command benches' parsing and the cells; `tests/faults/` holds the planted faults |
| `signoff/` | `guepard.toml` (the whole IP), `core.toml` (the drawn blocks), `sense_rc.toml` (the sense cells with wire resistance), the locked limits' copies, `pending` |
| `doc/` | datasheet (`datasheet.md`), production trim (`tester.md`), block reference (`blocks.md`), bench reference (`benches.md`), review table (`design_review.rst`), design notes (`notes/`), plots |
| `runs/` | records of runs: sign-off table, CPU times, crossings, model sweep, the logic's trim |

The kit rates the hv devices' gates for 3.3 V; at 3.6 V supply they see 10 % more.
