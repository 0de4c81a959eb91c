# CPU time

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
