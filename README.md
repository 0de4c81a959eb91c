# guepard-drive

guepard-drive is an analog output-buffer IP on IHP SG13G2 (hv MOS, rppd, cap_cmim): a
rail-to-rail class-AB buffer for 3.0 to 3.6 V and -40 to 125 C that drives 100 pF to 1 nF
cables with 1 kOhm to mid-supply, and holds its source and sink current to a programmable,
trimmed limit (5 to 40 mA in 5 mA steps; 20 mA at code 3) with no series sense resistor.
Two of its 20 output slices feed a 1/20 replica whose drain a regulated cascode holds at
the output voltage, so the sensed current is 1/200 of the output current; a current
comparator sets it against a preload from a trimmed current DAC and pulls on the gain node
when the load asks for more.

```
            VDD (3.0-3.6 V)                                   VDDD (1.2 V logic)
   INP ─┐   ┌──────────────┐  GP ┌────────────┐        LIM[2:0], TRIM[4:0], TEST (1.2 V)
   INN ─┴──►│ gd_input     │────►│ 18 x       │──┬── OUT      │ 9 x gd_lsup (forced by
            │ folded casc. │  GN │ gd_slice   │  │            ▼   gd_por until VDDD valid)
            │ + gd_classab │────►│            │  │      ┌──────────┐   ┌─────────────┐
            └──▲───────────┘     └────────────┘  │      │ gd_dac   │──►│ gd_cmp      │─► FLAG_SRC/SNK
     gd_miller │ GP,GN ◄──── 2 x 7 pF ── OUT ◄───┤      │ preload  │   │ source and  │   (2 x gd_lsdn)
               │                                 │      │ x trim   │   │ sink halves │
   pull ───────┘  ┌────────────────┐ ISRC        │      └──────────┘   └──────┬──────┘
   (GP up: source │ gd_sense_src   │────────────►│ comparison nodes          │
    limit; GN     │ 2 slice PMOS + │ ISNK        │◄──────────────────────────┘ pull on GP / GN
    down: sink)   │ 1/20 replica + │────────────►│
                  │ reg. cascode   │   gd_sense_snk (2 slice NMOS + replica)
                  └────────────────┘
   IBIAS (10 uA in) ─► gd_bias ─► every block
```

## Results

From the CI run of `runs/cpu.md` (fresh clone of commit 5c006ed, 2026-12-22):
`signoff run signoff/guepard.toml`, in which every bench simulates the four drawn cells
(gd_sense_src, gd_sense_snk, gd_cmp, gd_dac) from their extracted netlists and the
amplifier, bias, shifters and detector from their schematics with estimated wire loads
("extracted core" below), and `signoff run signoff/core.toml`, which judges each drawn
block alone on its extracted netlist. Corners: typical (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C), fast_hot (ff, 3.6 V, 125 C). The full tables, with every corner's least and
greatest value, are in `runs/signoff-table.md`.

| row | limit | worst (where) | view | status |
|---|---|---|---|---|
| limit after trim, source / sink | +-10 % | -1.89 / -2.01 % (slow_cold) | extracted core | met |
| same, 12 mismatch seeds at -40 and 125 C, source / sink | +-10 % | -2.07 / +3.67 % | extracted core | met |
| stretch: same within +-5 %, source / sink | +-5 % | -2.07 / +3.67 % | extracted core | met |
| overload settle, 20 mA code, 1 nF | <= 2 us | 1.35 us (fast_hot) | extracted core | met |
| hard short (1 Ohm) settle, 100 pF and 1 nF (project row) | <= 2 us | 1.35 us (fast_hot) | extracted core | met |
| limit-loop ripple in steady limit | <= 5 % | 0.11 % (slow_cold, 100 pF) | extracted core | met |
| limit-loop margin, broken at the comparator's sense input (project row) | >= 60 deg | 62.7 deg (fast_hot, LIM 0 source, 100 pF) | extracted core | met |
| phase margin, 100 pF / 1 nF, with and without 1 kOhm | >= 45 deg | 73.8 deg (fast_hot, 1 nF) | extracted core | met |
| sense cascode margin, source / sink | >= 45 deg | 72.9 / 77.8 deg (fast_hot) | extracted core | met |
| open-loop DC gain into 1 kOhm | >= 60 dB | 82.5 dB (fast_hot) | extracted core | met |
| start-up | <= 20 us | 15.4 us (slow_cold) | extracted core | met |
| swing at 20 mA, 40 mA code, 3.0 V slow -40 C: high / low | <= 300 mV | 178 / 100 mV | extracted core | met |
| quiescent current, typical | <= 1.5 mA | 0.872 mA | extracted core | met |
| whole circuit, follower error after overload, typical / all corners | <= 5 / 10 mV | 0.085 mV (typical) | extracted core | met |
| short of OUT to VSS / VDD in limit (project rows) | +-10 % | +3.25 / +6.63 % (fast_hot) | extracted core | met |
| sense ratio at VDD/2, source / sink | +-0.5 % | +0.08 / +0.13 % | extracted block | met |
| sense ratio at the range ends, source / sink (project rows) | +-1 % | -0.57 / +0.35 % | extracted block | met |
| DAC match PRE_SNK against PRE_SRC | +-0.5 % | +0.045 % (fast_hot) | extracted block | met |
| comparator sink against source trip | +-0.5 % | +0.24 % (fast_hot) | extracted block | met |
| DRC, LVS of the four drawn cells | clean, match | 0 errors, match | layout | met |
| stretch: input offset sigma, 30 seeds | <= 3 mV | 6.4 mV | extracted core | missed |
| model agreement; logic bench and reset; flow | | not built | | open |

Open items, with their reasons, are in `signoff/pending`, which CI prints. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. This landing ends on `SIGNOFF OPEN` for
signoff/guepard.toml (every failure is a part not built yet, on the open list) and on
`SIGNOFF PASS` for signoff/core.toml.

## What you need

- `signoff`, the project's sign-off command (`signoff help`); it runs the benches at the
  corners, checks the drawn cells' DRC and LVS, and judges every figure against the locked
  limits in `signoff/guepard.limits.toml` and `signoff/core.limits.toml`.
- ngspice 45 with the OSDI PSP models, Magic 8.3, Netgen and KLayout, the IHP SG13G2 kit
  under `PDK_ROOT` (default `/opt/pdk`), GNU make, and python3 with numpy and the klayout
  module (pytest, matplotlib and klayout come from `make setup`).

## The two commands

- `make sim`: sets up the Python packages and runs the main job, the function bench at
  typical (the whole circuit as a follower through a 10 Ohm overload, source then sink),
  and plots OUT and the output current to `doc/function_typical.png`.
- `make test`: the unit tests (`tests/`), `make layout`, and the whole sign-off run of
  each configuration in `signoff/`; `.ci/run` calls it.

`make layout` draws the four core cells from their Magic scripts into `build/layout/`,
extracts them (capacitance only) and merges each device's fingers back, which gives the
netlists that every bench simulates; `make sim` and `make test` run it first.

![function bench](doc/function_typical.png)

The plot: `make sim` at commit 5c006ed with the plot's title mended, typical, the four core
cells extracted; the limit holds the 10 Ohm short at 20.2 mA (trim 16, untrimmed: the trim
bench reads +2.1 % there at 1 Ohm).

## Where things are

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`gd_*.sp`); `guepard_drive.sp` is the top |
| `layout/` | one Magic Tcl script a drawn cell (`gd_sense_src`, `gd_sense_snk`, `gd_cmp`, `gd_dac`) and the helper procedures they share (`common.tcl`) |
| `tools/` | the finger merge, the EXTBlock step and the layout plots that `make layout` uses |
| `benches/` | one ngspice deck a bench (names as in the limits), `harness.sp` (supplies, pins), post scripts, `trim.py` |
| `meas/` | measurement code used by the benches |
| `tests/` | pytest tests of `meas/`, the post scripts, the trim script, the finger merge and the cells; `tests/faults/` holds the planted faults |
| `signoff/` | `guepard.toml` (the whole IP), `core.toml` (the drawn blocks), the locked limits' copies, `pending` |
| `doc/` | block reference (`blocks.md`), review table (`design_review.rst`), design notes (`notes/`), plots |
| `runs/` | records of runs: sign-off table, CPU times, crossings |

## Status

Built: every analog block as transistors, the whole circuit, a bench for each transistor
row, the trim search in the trim bench's own script, the sensing core (both sense mirrors,
the comparator and the DAC) drawn in Magic from the kit's generators, extracted and
simulated in every bench, the crossing runs (`runs/crossings.md`), and two of the four
planted faults (a Miller capacitor at a tenth of its size, caught by `phase_margin`; a
replica gate strapped to VDD in the layout, caught by LVS). Not built yet (open list): the
real-number model and its bench, the trim logic `gd_trim_ctrl` with its bench and flow,
and the two faults that belong to them.

The kit rates the hv devices' gates for 3.3 V; at 3.6 V supply they see 10 % more.
