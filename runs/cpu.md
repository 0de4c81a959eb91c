# CPU time

Runs on this machine (8 cores), 2026-12-22, at commit 5c006ed: the four drawn cells
(gd_sense_src, gd_sense_snk, gd_cmp, gd_dac) simulated from their extracted, finger-merged
netlists, the rest of the IP from its schematic.

| run | what | CPU | wall |
|---|---|---|---|
| whole CI | `bash .ci/run` in a fresh clone with an empty HOME (unit tests, `make layout`, then `signoff run` of signoff/guepard.toml, 26 rows, 27 trim runs, 30 offset samples, the Miller fault; and of signoff/core.toml, DRC, LVS, 8 block rows, the layout fault) | 3825 s user, 44 s sys (64.5 CPU-minutes) | 545 s |
| one trim run, extracted core | `signoff sim signoff/guepard.toml trim --corner typical --samples 0 -j 1` (5 SAR transients, 6 DC sweeps), with the command's own overhead | 89.8 s user | 98 s |
| `make layout` | Magic, EXTBlock, extraction and finger merge of the four cells | about 20 s | 20 s |

The budgets ("guepard-drive: architecture and budgets", section 7): trim 2 CPU-minutes a run
(met), the whole CI within 30 minutes on 8 cores (met, 9.1 minutes). On 2 cores the same
run would take about 33 minutes of wall time (64.5 CPU-minutes over 2), not run.

Per bench at typical, one ngspice thread a run. "signoff sim" is the user time of
`signoff sim signoff/guepard.toml BENCH --corner typical --samples 0 -j 1`, all its runs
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
