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

The transistor rows of the specification, from `signoff run signoff/guepard.toml`, on the
schematic with estimated wire loads (no block is drawn yet). Corners: typical (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C), fast_hot (ff, 3.6 V, 125 C).

| row | limit | worst (where) | status |
|---|---|---|---|
| limit after trim, source / sink | +-10 % | -3.3 % / -3.3 % (slow_cold) | met |
| same, 12 mismatch seeds at -40 and 125 C, source / sink | +-10 % | -3.6 % / -5.7 % | met |
| stretch: same within +-5 %, source / sink | +-5 % | -3.6 % / -5.7 % | source met, sink missed |
| overload settle, 20 mA code, 1 nF | <= 2 us | 1.22 us (fast_hot) | met |
| hard short (1 Ohm) settle, 100 pF and 1 nF | <= 2 us | 1.11 us (slow_cold) | met |
| limit-loop ripple in steady limit | <= 5 % | 0.04 % (fast_hot, 100 pF) | met |
| phase margin, 100 pF / 1 nF, with and without 1 kOhm | >= 45 deg | 73.8 deg (fast_hot, 1 nF) | met |
| sense cascode margin, source | >= 45 deg | 75.4 deg (fast_hot) | met |
| sense cascode margin, sink | >= 45 deg | not measured: loop saturated at OUT = VDD-1.0 V | open |
| open-loop DC gain into 1 kOhm | >= 60 dB | 82.5 dB (fast_hot) | met |
| start-up | <= 20 us | 14.3 us (slow_cold) | met |
| swing at 20 mA, 40 mA code, 3.0 V slow -40 C: high / low | <= 300 mV | 178 / 100 mV | met |
| quiescent current, typical | <= 1.5 mA | 0.87 mA | met |
| whole circuit, follower error after overload, typical / all corners | <= 5 / 10 mV | 0.085 mV | met |
| limit-loop margin at the pull (project row) | >= 60 deg | -49 deg read (typical, 1 nF) | open |
| stretch: input offset sigma, 30 seeds | <= 3 mV | 6.4 mV | missed |
| model agreement; logic bench and reset; flow | | not built | open |

From the CI run of `runs/cpu.md` (fresh clone of commit 429e70c, 2026-12-21), schematic; the
full table, with every corner's least and greatest value, is `runs/signoff-table.md`.

Open items, with their reasons, are in `signoff/pending`, which CI prints. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; this landing ends on `SIGNOFF OPEN`
(every failure is on the open list) at best.

## What you need

- `signoff`, the project's sign-off command (`signoff help`); it runs the benches at the
  corners and judges them against the locked limits in `signoff/guepard.limits.toml`.
- ngspice 45 with the OSDI PSP models, the IHP SG13G2 kit under `PDK_ROOT` (default
  `/opt/pdk`), GNU make, and python3 with numpy (pytest and matplotlib come from
  `make setup`).

## The two commands

- `make sim`: sets up the Python packages and runs the main job, the function bench at
  typical (the whole circuit as a follower through a 10 Ohm overload, source then sink),
  and plots OUT and the output current to `doc/function_typical.png`.
- `make test`: the unit tests (`tests/`) and the whole sign-off run; `.ci/run` calls it.

![function bench](doc/function_typical.png)

The plot: `make sim` at commit 9841e4f, schematic, typical; the limit holds the 10 Ohm
short at about 21.4 mA (trim 16, untrimmed: the trim bench reads +8 % there).

## Where things are

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`gd_*.sp`); `guepard_drive.sp` is the top |
| `benches/` | one ngspice deck a bench (names as in the limits), `harness.sp` (supplies, pins), post scripts, `trim.py` |
| `meas/` | measurement code used by the benches |
| `tests/` | pytest tests of `meas/`, the post scripts, the trim script and the cells |
| `signoff/` | `guepard.toml`, the locked limits' copy, `pending` |
| `doc/` | review table (`design_review.rst`), design notes (`notes/`), plots |
| `runs/` | records of runs: sign-off table, CPU times, crossings |

## Status

Built: every analog block as first-cut transistors, the whole circuit, a bench for each
transistor row, the trim search in the trim bench's own script. Not built yet (open list):
the drawn and extracted core, the real-number model and its bench, the trim logic
`gd_trim_ctrl` with its bench and flow, and the four planted faults.

The kit rates the hv devices' gates for 3.3 V; at 3.6 V supply they see 10 % more.
