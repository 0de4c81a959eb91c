# CPU time

Runs on this machine (8 cores), 2026-12-21, schematic.

| run | what | CPU | wall |
|---|---|---|---|
| one trim run | `signoff sim signoff/guepard.toml trim --corner typical --samples 0` at commit 52ccb9c (5 SAR transients, 4 DC sweeps) | 52.7 s user | 53 s |
| one trim run, mismatch | `benches/trim.py` by hand with the header of typical, seed 9, -40 C | 59.9 s user | 59.6 s |
| whole CI | `bash .ci/run` in a fresh clone of commit 429e70c with an empty HOME (unit tests, then `signoff run` whole: 24 rows, 27 trim runs, 30 offset samples) | 3201 s user, 28 s sys (54 CPU-minutes) | 443 s |

The budgets ("guepard-drive: architecture and budgets", section 7): trim 2 CPU-minutes a run (met), the whole CI within 30
minutes on 8 cores (met, 7.4 minutes). On 2 cores the same run would take about 28
minutes of wall time (54 CPU-minutes over 2), not run.

Per bench at typical (one ngspice thread a run; `signoff sim ... BENCH --corner typical
--samples 0`, 2026-12-21, commit 9039630, ten benches running at once):

| bench | runs at typical | CPU a run | budget a run |
|---|---|---|---|
| function | 1 | 20.8 s | 2 min |
| step | 3 (default load, 100 pF, 1 nF) | 54 s | 1 min |
| trim | 1 | 52.7 s | 2 min |
| pm | 4 | 3.8 s | 0.5 min |
| gain | 1 | 3.3 s | 0.5 min |
| swing | 1 | 19.5 s | 0.5 min |
| iq | 1 | 7.7 s | 0.5 min |
| offset | 1 (no samples) | 8.1 s | 0.5 min |
| startup | 1 | 27.7 s | 0.5 min |
| sense | 1 (ten copies of the IP) | 97 s | 0.5 min: over |
| lloop | 2 (100 pF, 1 nF; eight copies, two operating points each) | 116 s | 0.5 min: over |

Over budget: sense and lloop, whose operating points (several copies of the IP in limit)
converge only by gmin stepping, about 60 s an operating point.
