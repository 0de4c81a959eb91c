# CPU time

## Whole CI, commit 3e51b5e

`bash .ci/run` in a fresh clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, timed by `/usr/bin/time`: 12347 s user
(206 CPU-minutes), 45:12.27 of wall time on the 8 cores, 2694 s of it in `make test`.
`make latchup` on the five drawn cells took 0.7 s (in the work tree, timed alone); the five faults of
signoff/guepard.toml took 1277 s, and of these the model bench at typical under the
planted replica of two units 9.2 minutes (02:27:55 to 02:37:10 by its files), inside its
15, with the same two load sweeps run again in half steps.

## Whole CI, commit be6f3e9

`bash .ci/run` in a fresh clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, timed by `/usr/bin/time`: 10344 s user
(172 CPU-minutes), 38:00.28 of wall time on the 8 cores. The circuit and the first try of
every load sweep are those of 95e692c. Under the planted replica of two units the model
bench at typical ran two load sweeps again in half steps, and took 7.6 minutes (02:16:48
to 02:24:24 by its files), inside its 15; the five faults of signoff/guepard.toml took
1134 s.

## Whole CI, commit 95e692c

`bash .ci/run` in a fresh clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, timed by `/usr/bin/time`: 11962 s user
(199 CPU-minutes), 44:20.20 of wall time on the 8 cores. The IP now holds the DAC's
idle clamp (3 MOS, 2 rppd halves) and gd_cmp's cut signals (4 MOS), and the step bench
adds case 3 at four points.

## Per-run tally, commit 0e97cda

The whole circuit holds 424 MOS instances in its schematic: the 402 of the split-code
release, gd_tsd's 18 and the third gd_lsdn's 4 (FLAG_TSD). Five drawn cells are simulated
from their extracted, finger-merged netlists; gd_tsd adds 40 rppd units (15, 23 and 2 of
20 um) to every whole-circuit run.

| run | what | CPU | wall |
|---|---|---|---|
| whole CI, commit 0e97cda | `bash .ci/run` in a fresh clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, timed by `/usr/bin/time` (venv, unit tests, `make layout` of five cells, `signoff run` of signoff/guepard.toml: 54 rows, 27 trim runs, 30 offset samples, 24 shutdown samples, 3 model runs, 3 tsd runs, the logic benches, the stock flow, five faults; of signoff/core.toml: DRC, LVS, 11 block rows, the layout fault; and of signoff/sense_rc.toml: RC extraction, DRC, LVS, 6 rows) | 7076 s user (118 CPU-minutes) | 1327 s |
| the CI run of the commit before, d90aa59 | the same, when the whole circuit's operating points still fell back to transient ones in the trim, sense and lloop benches (`doc/notes/whole-circuit-op-tsd.md`) | 9118 s user (152 CPU-minutes) | 1990 s |

One run of each bench below, `signoff sim signoff/guepard.toml BENCH --corner CORNER -j 1`
on commit 9fc2172 (the cells of 0e97cda), five at a time on the 8 cores:

| bench | run | CPU | budget a run |
|---|---|---|---|
| blk_tsd | typical, both sweeps | 18 s | 0.5 min |
| tsd | slow_cold: blk_tsd and four whole-circuit runs (off current twice, both recoveries) | 91 s in all, about 18 s a whole-circuit run | 1 min a run |
| trim | typical, corner run (SAR, limit, rail and split sweeps) | 287 s | 3 min ("guepard-drive: architecture and budgets", section 9), 5 min (section 11): over the first |
| startup | typical | 129 s | 0.5 min: over |
| model | typical | 331 s | 3 min ("guepard-drive: architecture and budgets", section 9), 4 min (section 11): over both |

The RC configuration `signoff/sense_rc.toml` took 105 s of CPU with its DRC, LVS and
extraction (`runs/sense-wiring.md`), inside its 2 minutes. The start-up run has doubled
since commit 2d75bc3 (57 s): the power-up transient now carries gd_tsd's core start-up
and its 40 resistor units at reltol 1e-4; it stays a listed miss. The CI run stays within
its 30 minutes on 8 cores, at 22 minutes.

## Per-run tally, commit 2d75bc3 (split codes)

The whole circuit holds 402 MOS instances in its schematic: 69 in the amplifier (gd_bias
11, gd_input 12, gd_classab 10, 18 slices of 2) and 333 in the limit path (the two sense
cells 24, gd_dac 64, gd_cmp 36, gd_por 9, twelve gd_lsup of 16 and two gd_lsdn of 4). The
split codes added 60 of them to the 342 before: three shifters (48) and, in gd_dac, three
code inverters (6) and the compensation's six switches.

| run | what | CPU | wall |
|---|---|---|---|
| whole CI, commit 2d75bc3 | `bash .ci/run` in a fresh clone under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk`, timed by `/usr/bin/time` (venv, unit tests, `make layout`, `signoff run` of signoff/guepard.toml: 43 rows, 27 trim runs, 30 offset samples, 3 model runs, the logic benches, the stock flow, four faults; and of signoff/core.toml: DRC, LVS, 10 block rows, the layout fault) | 5945 s user, 77 s sys (99 CPU-minutes) | 1103 s |

One ngspice run of each bench, the run.sp of the CI run's folder run again alone with
`ngspice -b` (the start-up file that signoff writes, one thread), ten at a time on the 8
cores after the CI had finished:

| bench | run | ngspice, one run | budget a run |
|---|---|---|---|
| function | typical | 67.4 s | 2 min |
| step | typical, 1 nF | 48.7 s | 1 min |
| step | typical, case 1 | 22.3 s | 1 min |
| startup | typical | 64.0 s | 0.5 min: over |
| swing | slow_cold | 26.1 s | 0.5 min |
| sense | typical, twelve points | 21.0 s | 0.5 min |
| iq | typical | 10.6 s | 0.5 min |
| pm | typical, 1 nF, 1 kOhm | 6.2 s | 0.5 min |
| gain | typical | 5.8 s | 0.5 min |
| lloop | typical, case 1, 1 nF | 3.9 s | 0.5 min |

The step run alone, before the ten ran together, took 54.9 s and the start-up run 57.1 s.
The step bench is inside its budget since its print step went from 10 to 25 ns (its figures
moved by less than 0.1 %). The start-up run is over: the twelve shifters made it stop at
the default reltol (`doc/notes/startup-timestep-shifters.md`), and at 1e-4 it takes about
twice the 33 s it took before. The model bench at typical took 167 s of CPU on the extracted
core (`signoff sim signoff/guepard.toml model --corner typical -j 1`, commit 3cc4443),
inside its 3 minutes.
One trim corner run (`signoff sim signoff/guepard.toml trim --corner typical --samples 0 -j
1`, commit 2d75bc3: five SAR transients, the limit, untrimmed and rail sweeps and the four
split sweeps) took 160 s of CPU, inside its 3 minutes. A mismatch sample skips the split
sweeps; its own time was not measured alone here.

## Model bench with the thermal shutdown, commit 94616ed

`signoff sim signoff/guepard.toml model --corner CORNER -j 1`, timed by `/usr/bin/time`,
typical and slow_cold side by side, then fast_hot (extracted core, gd_tsd from its
schematic):

| corner | CPU | wall |
|---|---|---|
| typical | 283 s | 285 s |
| slow_cold | 292 s | 294 s |
| fast_hot | 156 s | 157 s |

The same bench on commit ad30760, before the model had its shutdown, took 280 s at
typical. The shutdown adds one blk_tsd run (under 1 s) and about 1.3 s of Icarus (the
model's Icarus run alone, 10.6 s before and 11.8 s after). Most of the rise from 167 s
(commit 3cc4443) is in the whole-circuit decks since gd_tsd joined the top
(`doc/notes/whole-circuit-op-tsd.md`), so the bench is over its budget of 3 CPU-minutes a
corner ("guepard-drive: architecture and budgets", section 9) at typical and slow_cold.

## Earlier records

Runs on this machine (8 cores), 2026-12-22: the four drawn cells (gd_sense_src,
gd_sense_snk, gd_cmp, gd_dac) simulated from their extracted, finger-merged netlists, the
rest of the IP from its schematic.

| run | what | CPU | wall |
|---|---|---|---|
| whole CI, commit 96c3c7c | `bash .ci/run` in a fresh clone with an empty HOME, timed by `/usr/bin/time` (unit tests, `make layout`, then `signoff run` of signoff/guepard.toml: 34 rows, 27 trim runs, 30 offset samples, 3 model runs, the logic benches, the stock flow, four faults; and of signoff/core.toml: DRC, LVS, 9 block rows, the layout fault) | 5296 s user, 81 s sys (89.6 CPU-minutes) | 936 s |
| model bench, typical | `signoff sim signoff/guepard.toml model --corner typical` on the tree of commit 96c3c7c (block runs, two DC sweeps of the transistors' limit, the Icarus run) | 96.3 s user | 97 s |
| logic bench and reset test | `signoff sim signoff/guepard.toml logic --corner typical`, both Icarus runs, 8 cores shared with other jobs | 54.9 s user | 55 s |
| stock flow | `signoff sim signoff/guepard.toml flow --corner typical`, NUM_CORES unset (all cores), the timing sessions included | 84.1 s user, 18.5 s sys | 97 s |
| one trim run, extracted core, commit 5c006ed | `signoff sim signoff/guepard.toml trim --corner typical --samples 0 -j 1` (5 SAR transients, 6 DC sweeps), with the command's own overhead | 89.8 s user | 98 s |
| `make layout` | Magic, EXTBlock, extraction and finger merge of the four cells | about 20 s | 20 s |

The budgets ("guepard-drive: architecture and budgets", section 7, and the model and logic
parts of the plan): trim 2 CPU-minutes a run (met), model 2 CPU-minutes a corner (met),
logic bench and reset test 1 minute each (met, 55 s for both), the flow 10 minutes on 8
cores (met), the whole CI within 30 minutes on 8 cores (met, 15.6 minutes). On 2 cores the
same run would take about 45 minutes of wall time (89.6 CPU-minutes over 2), not run.

Per bench at typical, at commit 5c006ed, one ngspice thread a run. "signoff sim" is the
user time of `signoff sim signoff/guepard.toml BENCH --corner typical --samples 0 -j 1`, all its runs
and its own overhead; "ngspice" is one run's deck (run.sp of that run folder) run again
alone with `ngspice -b` and timed. The eleven benches ran at the same time.

| bench | runs at typical | signoff sim, all runs | ngspice, one run | budget a run |
|---|---|---|---|---|
| trim | 1 (command) | 89.8 s | | 2 min |
| function | 1 | 49.7 s | 38.3 s | 2 min |
| step | 3 (default load, 100 pF, 1 nF) | 192 s | 66.3 s | 1 min: over |
| pm | 4 | 35.6 s | 8.4 s | 0.5 min |
| gain | 1 | 12.7 s | 4.5 s | 0.5 min |
| swing | 1 | 31.1 s | 20.4 s | 0.5 min |
| iq | 1 | 19.1 s | 8.1 s | 0.5 min |
| offset | 1 (no samples) | 17.5 s | | 0.5 min |
| startup | 1 | 43.1 s | 32.5 s | 0.5 min: over |
| sense | 1 (one copy, twelve points) | 20.8 s | | 0.5 min |
| lloop | 8 (4 cases, 2 loads) | 36.3 s | | 0.5 min |

Over budget: step (66 s against 60 s) and startup (33 s against 30 s), both long
transients of the whole circuit whose time grew with the extracted core's capacitors (step
54 s and startup 28 s on the schematic, runs/cpu.md of commit 7128c64). sense and lloop
are back inside their budget: one copy of the IP a deck and .nodeset tables took them from
97 s and 116 s a run to 21 s for the whole sense run and under 5 s a lloop case.
